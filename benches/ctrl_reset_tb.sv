// shadowband control: reset test of ctrl (the RTL, or a gate-level netlist).
//
// PD is high from time zero and the code pins start unknown. Once PD has had SETTLE to
// act, the code pins walk through 0, 1, X and Z, each pin from its own fixed-seed
// sequence, changing every 1 ns with the other pin, alone or together, and every
// output is sampled twice between changes. Power-down has to hold every output at a
// known level whatever the code pins do.
//
// Prints "samples = N" and "unknown_outputs = N": each output that reads X or Z at a
// sample counts once for that sample.
`timescale 1ns / 1ps

module ctrl_reset_tb;
    localparam int SETTLE = 20;
    localparam int STEPS = 2000;

    logic pd = 1'b1;
    logic code0 = 1'bx;
    logic code1 = 1'bx;
    wire en0, en1, en2, en3, enb0, enb1, enb2, enb3, pdo, pdbo;

    ctrl dut (
        .pd(pd), .code0(code0), .code1(code1),
        .en0(en0), .en1(en1), .en2(en2), .en3(en3),
        .enb0(enb0), .enb1(enb1), .enb2(enb2), .enb3(enb3),
        .pdo(pdo), .pdbo(pdbo)
    );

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
        logic [9:0] outs;
        outs = {en3, en2, en1, en0, enb3, enb2, enb1, enb0, pdo, pdbo};
        samples++;
        for (int i = 0; i < 10; i++)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
                unknown_outputs++;
                $display("unknown at %t, %s: output %0d (en3 down to pdbo) reads %b (code1 %b code0 %b)",
                         $time, where, i, outs[i], code1, code0);
            end
    endtask

    initial $timeformat(-9, 1, " ns", 1);

    initial begin
        #(SETTLE);
        sample("after power-up, code pins unknown");
        for (int step = 0; step < STEPS; step++) begin
            state = next(state);
            // which pins move: code0 alone, code1 alone, or both
            case (state[1:0])
                2'd0: code0 = level(state[3:2]);
                2'd1: code1 = level(state[5:4]);
                default: begin
                    code0 = level(state[3:2]);
                    code1 = level(state[5:4]);
                end
            endcase
            #0.1;
            sample("0.1 ns after a code pin change");
            #0.8;
            sample("0.9 ns after a code pin change");
            #0.1;
        end
        // PD still high: the code pins left unknown
        code0 = 1'bx;
        code1 = 1'bx;
        #(SETTLE);
        sample("code pins unknown at the end");
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #10ms;
        $fatal(1, "ctrl_reset_tb: watchdog, the sequence did not finish");
    end
endmodule
