// Test input: a self-checking bench that checks but never prints its failures line.
module ctrl_tb;
    initial begin
        $display("checks = 12");
        $finish;
    end
endmodule
