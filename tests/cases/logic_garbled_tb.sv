// Test input: a self-checking bench whose failures line is not an integer.
module ctrl_tb;
    initial begin
        $display("checks = 12");
        $display("failures = 0x");
        $finish;
    end
endmodule
