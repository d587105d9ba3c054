// Test input: a self-checking bench that made no check and so prints no failure.
module ctrl_tb;
    initial begin
        $display("checks = 0");
        $display("failures = 0");
        $finish;
    end
endmodule
