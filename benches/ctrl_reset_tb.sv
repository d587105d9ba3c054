// shadowband control: reset test of ctrl (the RTL, or a gate-level netlist).
//
// PD is high from time zero, CLK runs at 16 MHz from time zero, and the code pins, TUNE
// and the missing-clock flag start unknown. Once PD has had SETTLE to act, the code pins,
// TUNE and the flag walk through 0, 1, X and Z, each from its own bits of a fixed-seed
// sequence, changing every 1 ns, one pin alone or several together, and every output is
// sampled twice between changes. Power-down has to hold every output at a known level
// whatever those pins do, and the clock has to move nothing: ck low, the chopper phase
// and both bias-current selects low.
//
// Prints "samples = N" and "unknown_outputs = N": each output that reads X or Z at a
// sample counts once for that sample.
`timescale 1ns / 1ps

module ctrl_reset_tb;
    localparam int SETTLE = 20;
    localparam int STEPS = 2000;

    localparam real PERIOD = 62.5;
    localparam int OUTPUTS = 15;

    // PD rises from unknown at time zero, once every process waits (#0): the rising edge
    // that an asynchronous reset written as an edge acts on, as the supply's rise does
    logic pd = 1'bx;
    initial #0 pd = 1'b1;
    logic code0 = 1'bx;
    logic code1 = 1'bx;
    logic clk = 1'b0;
    logic tune = 1'bx;
    logic mclk = 1'bx;
    wire en0, en1, en2, en3, enb0, enb1, enb2, enb3, pdo, pdbo, ck, chp, chpb, seli, selt;

    ctrl dut (
        .pd(pd), .code0(code0), .code1(code1), .clk(clk), .tune(tune), .mclk(mclk),
        .en0(en0), .en1(en1), .en2(en2), .en3(en3),
        .enb0(enb0), .enb1(enb1), .enb2(enb2), .enb3(enb3),
        .pdo(pdo), .pdbo(pdbo), .ck(ck), .chp(chp), .chpb(chpb), .seli(seli), .selt(selt)
    );

    // CLK running throughout
    always #(PERIOD / 2) clk = ~clk;

    int samples = 0;
    int unknown_outputs = 0;
    logic [31:0] state = 32'h5eed_0001;

    // four-valued level from two bits of a fixed-seed LFSR
    function automatic logic level(input logic [1:0] pick);
        case (pick)
            2'd0: return 1'b0;
            2'd1: return 1'b1;
            2'd2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic [31:0] next(input logic [31:0] s);
        // Galois LFSR, taps 32 22 2 1
        return {1'b0, s[31:1]} ^ (s[0] ? 32'h8020_0003 : 32'h0);
    endfunction

    task automatic sample(input string where);
        logic [OUTPUTS-1:0] outs;
        outs = {en3, en2, en1, en0, enb3, enb2, enb1, enb0, pdo, pdbo, ck, chp, chpb, seli, selt};
        samples++;
        for (int i = 0; i < OUTPUTS; i++)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
                unknown_outputs++;
                $display("unknown at %t, %s: output %0d (selt up to en3) reads %b (code1 %b code0 %b tune %b mclk %b clk %b)",
                         $time, where, i, outs[i], code1, code0, tune, mclk, clk);
            end
    endtask

    initial $timeformat(-9, 1, " ns", 1);

    initial begin
        #(SETTLE);
        sample("after power-up, code pins unknown");
        for (int step = 0; step < STEPS; step++) begin
            state = next(state);
            // which pins move: code0 alone, code1 alone, both, or those and TUNE and
            // the flag
            case (state[1:0])
                2'd0: code0 = level(state[3:2]);
                2'd1: code1 = level(state[5:4]);
                2'd2: begin
                    code0 = level(state[3:2]);
                    code1 = level(state[5:4]);
                end
                default: begin
                    tune = level(state[7:6]);
                    mclk = level(state[9:8]);
                end
            endcase
            #0.1;
            sample("0.1 ns after a pin change");
            #0.8;
            sample("0.9 ns after a pin change");
            #0.1;
        end
        // PD still high: the pins left unknown
        code0 = 1'bx;
        code1 = 1'bx;
        tune = 1'bx;
        mclk = 1'bx;
        #(SETTLE);
        sample("pins unknown at the end");
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #10ms;
        $fatal(1, "ctrl_reset_tb: watchdog, the sequence did not finish");
    end
endmodule
