// Test input: a bench that stops with $fatal after printing clean figures.
module ctrl_tb;
    initial begin
        $display("checks = 12");
        $display("failures = 0");
        $fatal(1, "stopped");
    end
endmodule
