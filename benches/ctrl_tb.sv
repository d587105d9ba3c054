// shadowband control: self-checking bench of ctrl (the RTL, or a gate-level netlist).
//
// Drives every PD and code combination, then every hop between two codes while running
// (each ordered pair of codes, either code pin first, the pins together, a short skew
// and a skew long enough for the intermediate code to settle), then PD rising and
// falling at every place in a hop. After each settling time every output is checked
// against the reference table below, which is typed from the architecture's decoder
// table, and enb against ~en, pdbo against ~pdo.
//
// Prints "checks = N" and "failures = N" (mismatching output bits over all checks).
`timescale 1ns / 1ps

module ctrl_tb;
    // every check follows the last input edge by SETTLE; SHORT is a skew under it
    localparam int SETTLE = 20;
    localparam real SHORT = 0.3;

    logic pd, code0, code1;
    wire en0, en1, en2, en3, enb0, enb1, enb2, enb3, pdo, pdbo;

    ctrl dut (
        .pd(pd), .code0(code0), .code1(code1),
        .en0(en0), .en1(en1), .en2(en2), .en3(en3),
        .enb0(enb0), .enb1(enb1), .enb2(enb2), .enb3(enb3),
        .pdo(pdo), .pdbo(pdbo)
    );

    int checks = 0;
    int failures = 0;

    // REFERENCE TABLE
    // PD, code k -> EN3 EN2 EN1 EN0 (groups of 1, 1, 2, 4 units: 1, 2, 4, 8 units run)
    function automatic logic [3:0] table_en(input logic p, input logic c1, input logic c0);
        case ({p, c1, c0})
            3'b0_00: return 4'b0001;
            3'b0_01: return 4'b0011;
            3'b0_10: return 4'b0111;
            3'b0_11: return 4'b1111;
            3'b1_00: return 4'b0000;
            3'b1_01: return 4'b0000;
            3'b1_10: return 4'b0000;
            3'b1_11: return 4'b0000;
            default: return 4'bxxxx;
        endcase
    endfunction

    // one output bit against its expected level: X, Z or the wrong level count
    task automatic expect_bit(input string name, input logic got, input logic want,
                              input string where);
        if (got !== want) begin
            failures++;
            $display("mismatch at %t, %s: %s = %b, expected %b (pd %b code1 %b code0 %b)",
                     $time, where, name, got, want, pd, code1, code0);
        end
    endtask

    // a complementary pair: counts unless both are known and opposite
    task automatic expect_pair(input string name, input logic a, input logic b,
                               input string where);
        if ((a ^ b) !== 1'b1) begin
            failures++;
            $display("mismatch at %t, %s: %s not complementary (%b %b)",
                     $time, where, name, a, b);
        end
    endtask

    task automatic check(input string where);
        logic [3:0] want, en, enb;
        want = table_en(pd, code1, code0);
        en = {en3, en2, en1, en0};
        enb = {enb3, enb2, enb1, enb0};
        checks++;
        for (int g = 0; g < 4; g++) begin
            expect_bit($sformatf("en%0d", g), en[g], want[g], where);
            expect_bit($sformatf("enb%0d", g), enb[g], ~want[g], where);
            expect_pair($sformatf("en%0d/enb%0d", g, g), en[g], enb[g], where);
        end
        expect_bit("pdo", pdo, pd, where);
        expect_bit("pdbo", pdbo, ~pd, where);
        expect_pair("pdo/pdbo", pdo, pdbo, where);
    endtask

    // gap 0: same time step; 1: SHORT skew, no check; 2: SETTLE, then a check
    task automatic wait_gap(input int gap, input string where);
        case (gap)
            0: ;
            1: #(SHORT);
            default: begin
                #(SETTLE);
                check(where);
            end
        endcase
    endtask

    // one event of a hop: L lead pin to the new code, O the other pin, U pd up, D pd down
    task automatic apply(input byte event_name, input int to, input int lead);
        case (event_name)
            "L": if (lead == 0) code0 = to[0]; else code1 = to[1];
            "O": if (lead == 0) code1 = to[1]; else code0 = to[0];
            "U": pd = 1'b1;
            "D": pd = 1'b0;
        endcase
    endtask

    task automatic run_sequence(input int from, input int to, input int lead, input int gap,
                                input string order);
        string hop;
        hop = $sformatf("hop %0d to %0d, events %s, code%0d first, gap %0d",
                        from, to, order, lead, gap);
        pd = 1'b0;
        {code1, code0} = from[1:0];
        #(SETTLE);
        check({hop, ", before"});
        for (int i = 0; i < order.len(); i++) begin
            apply(order[i], to, lead);
            if (i < order.len() - 1)
                wait_gap(gap, $sformatf("%s, after %s", hop, order.substr(0, i)));
        end
        #(SETTLE);
        check({hop, ", at the end"});
    endtask

    // the orders of a hop's two pin changes (L before O) with a PD pulse (U before D)
    string orders[7] = '{"LO", "LOUD", "LUOD", "LUDO", "ULOD", "ULDO", "UDLO"};

    initial $timeformat(-9, 1, " ns", 1);

    initial begin
        pd = 1'b1;
        code0 = 1'b0;
        code1 = 1'b0;
        #(SETTLE);

        // every PD and code combination, in turn from the last
        for (int p = 0; p < 2; p++)
            for (int k = 0; k < 4; k++) begin
                pd = p[0];
                {code1, code0} = k[1:0];
                #(SETTLE);
                check($sformatf("static pd %0d code %0d", p, k));
            end

        // hops while running and PD through hops: every ordered pair of codes, either pin
        // first, every gap between the events
        foreach (orders[o])
            for (int from = 0; from < 4; from++)
                for (int to = 0; to < 4; to++)
                    if (to != from)
                        for (int lead = 0; lead < 2; lead++)
                            for (int gap = 0; gap < 3; gap++)
                                run_sequence(from, to, lead, gap, orders[o]);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that hangs fails: far more simulated time than the sequences take
    initial begin
        #10ms;
        $fatal(1, "ctrl_tb: watchdog, the sequences did not finish");
    end
endmodule
