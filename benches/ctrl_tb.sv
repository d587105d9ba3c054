// shadowband control: self-checking bench of ctrl (the RTL, or a gate-level netlist).
//
// With CLK stopped: every PD and code combination, then every hop between two codes
// while running (each ordered pair of codes, either code pin first, the pins together, a
// short skew and a skew long enough for the intermediate code to settle), then PD rising
// and falling at every place in a hop. After each settling time every output is checked
// against the reference table below, which is typed from the architecture's decoder
// table, and enb against ~en, pdbo against ~pdo.
//
// Then with CLK running, at 16 MHz and at the range's ends (14.4 and 17.6 MHz): power-
// down, a wake and the lock counter's hand-over to ITUNE after 256 periods and not
// before, its hold past 512 periods, TUNE off and on, the missing-clock flag (fallback
// to IREF at once, a new count of 256 from its fall), PD in mid-count and while locked,
// a wake in TUNE = 0. PD and the flag change in CLK's low phase, a quarter period after
// its falling edge (a release in the high phase may count that phase's edge or not: one
// period in 256); TUNE changes at either phase. Every output is checked in each high and
// each low phase against a reference that counts CLK's rising edges itself: ck against
// CLK and not PD, chp against the parity of the edges since PD fell, chpb against ~chp,
// selt against TUNE, the 256 edges since PD and the flag last fell and the flag, seli
// against not PD and not selt. Monitors count, as failures, a ck edge in power-down and
// seli and selt high at once at any time.
//
// Prints "checks = N" and "failures = N" (mismatching output bits over all checks, and
// the monitors' finds).
`timescale 1ns / 1ps

module ctrl_tb;
    // every check follows the last input edge by SETTLE; SHORT is a skew under it
    localparam int SETTLE = 20;
    localparam real SHORT = 0.3;
    // the lock counter's hand-over, typed from the architecture's section on the tuning
    // loop: 256 CLK periods after a wake or after the missing-clock flag falls
    localparam int LOCK = 256;
    // an output that follows an input at once is checked this long after the input
    localparam real FAST = 2.0;

    logic pd, code0, code1, clk, tune, mclk;
    wire en0, en1, en2, en3, enb0, enb1, enb2, enb3, pdo, pdbo, ck, chp, chpb, seli, selt;

    ctrl dut (
        .pd(pd), .code0(code0), .code1(code1), .clk(clk), .tune(tune), .mclk(mclk),
        .en0(en0), .en1(en1), .en2(en2), .en3(en3),
        .enb0(enb0), .enb1(enb1), .enb2(enb2), .enb3(enb3),
        .pdo(pdo), .pdbo(pdbo), .ck(ck), .chp(chp), .chpb(chpb), .seli(seli), .selt(selt)
    );

    int checks = 0;
    int failures = 0;

    // CLOCK
    // CLK runs while run_clk is set, from its low phase, at period (ns)
    logic run_clk = 1'b0;
    real period = 62.5;
    initial clk = 1'b0;
    always begin
        wait (run_clk);
        #(period / 2) clk = 1'b1;
        #(period / 2) clk = 1'b0;
    end

    // REFERENCE COUNTS
    // CLK's rising edges since PD last fell (the chopper's parity), and since PD and the
    // missing-clock flag were last both low (the lock); PD and the flag never change at
    // a CLK edge here
    int edges_pd = 0;
    int edges_lock = 0;
    always @(posedge clk) begin
        if (pd === 1'b0) edges_pd++;
        if (pd === 1'b0 && mclk === 1'b0) edges_lock++;
    end
    always @(pd or mclk) begin
        if (pd !== 1'b0) edges_pd = 0;
        if (pd !== 1'b0 || mclk !== 1'b0) edges_lock = 0;
    end

    // MONITORS
    // the selects as settled: each change is judged 1 ps later, once its time step's
    // zero-delay events have run (the interlock that keeps them apart while they move is
    // transistor-only, and the transistor bench measures it)
    always @(seli or selt) begin
        #0.001;
        if (seli !== 1'b0 && selt !== 1'b0) begin
            failures++;
            $display("mismatch at %t: seli %b and selt %b high at once", $time, seli, selt);
        end
    end
    always @(ck)
        if (pd === 1'b1 && ck !== 1'b0) begin
            failures++;
            $display("mismatch at %t: ck = %b in power-down", $time, ck);
        end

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
        check_clocked(where);
    endtask

    // the outputs of the clock, the chopper, the counter and the selects
    task automatic check_clocked(input string where);
        logic want_t;
        want_t = ~pd & tune & (edges_lock >= LOCK) & ~mclk;
        expect_bit("ck", ck, clk & ~pd, where);
        expect_bit("chp", chp, ~pd & edges_pd[0], where);
        expect_bit("chpb", chpb, ~(~pd & edges_pd[0]), where);
        expect_pair("chp/chpb", chp, chpb, where);
        expect_bit("selt", selt, want_t, where);
        expect_bit("seli", seli, ~pd & ~want_t, where);
    endtask

    // n rising edges of CLK, with a check a quarter period into each high and each low
    // phase; starts and ends a quarter period after a falling edge
    task automatic periods(input int n, input string where);
        for (int i = 0; i < n; i++) begin
            @(posedge clk);
            #(period / 4);
            check($sformatf("%s, period %0d high", where, i + 1));
            @(negedge clk);
            #(period / 4);
            check($sformatf("%s, period %0d low", where, i + 1));
        end
    endtask

    // an input that acts at once: a check FAST after it, and the rest of the phase
    task automatic after_change(input string where);
        #(FAST);
        check(where);
    endtask

    // the clocked sequences at one CLK period
    task automatic clocked(input real clk_period);
        string at;
        at = $sformatf("CLK %.1f ns", clk_period);
        // start from power-down with the clock stopped in its low phase
        pd = 1'b1;
        tune = 1'b1;
        mclk = 1'b0;
        {code1, code0} = 2'd0;
        run_clk = 1'b0;
        wait (clk === 1'b0);
        period = clk_period;
        run_clk = 1'b1;
        @(negedge clk);
        #(period / 4);

        // power-down with CLK running: ck quiet, chopper low, both selects low
        periods(8, {at, ", power-down"});

        // a wake: no hand-over before the 256th period, then held past 512
        pd = 1'b0;
        after_change({at, ", wake"});
        periods(LOCK - 1, {at, ", counting from a wake"});
        periods(1, {at, ", the hand-over"});
        periods(2 * LOCK + 8, {at, ", locked"});

        // TUNE off and on, in each phase: selt follows at once, the lock held
        tune = 1'b0;
        after_change({at, ", TUNE falls in the low phase"});
        periods(4, {at, ", TUNE = 0, locked"});
        @(posedge clk);
        #(period / 8);
        tune = 1'b1;
        after_change({at, ", TUNE rises in the high phase"});
        periods(4, {at, ", TUNE back to 1"});
        @(posedge clk);
        #(period / 8);
        tune = 1'b0;
        after_change({at, ", TUNE falls in the high phase"});
        @(negedge clk);
        #(period / 4);
        tune = 1'b1;
        after_change({at, ", TUNE rises in the low phase"});
        periods(2, {at, ", TUNE back to 1"});

        // the missing-clock flag, rising in the high phase: IREF at once, and a new
        // count of 256 from the flag's fall
        @(posedge clk);
        #(period / 8);
        mclk = 1'b1;
        after_change({at, ", flag rises"});
        periods(LOCK + 8, {at, ", flag high"});
        mclk = 1'b0;
        after_change({at, ", flag falls"});
        periods(LOCK - 1, {at, ", counting from the flag"});
        periods(1, {at, ", the hand-over after the flag"});
        periods(4, {at, ", locked again"});

        // the flag rising in the low phase, a short one
        mclk = 1'b1;
        after_change({at, ", flag rises in the low phase"});
        periods(1, {at, ", flag high"});
        mclk = 1'b0;
        after_change({at, ", flag falls"});
        periods(LOCK - 1, {at, ", counting from a short flag"});
        periods(1, {at, ", the hand-over after a short flag"});

        // PD while locked, then in mid-count: the count starts over
        pd = 1'b1;
        after_change({at, ", PD while locked"});
        periods(4, {at, ", power-down"});
        pd = 1'b0;
        after_change({at, ", wake"});
        periods(LOCK / 2, {at, ", half a count"});
        pd = 1'b1;
        after_change({at, ", PD in mid-count"});
        periods(3, {at, ", power-down"});
        pd = 1'b0;
        after_change({at, ", wake"});
        periods(LOCK - 1, {at, ", counting after PD in mid-count"});
        periods(1, {at, ", the hand-over after PD in mid-count"});

        // a wake in TUNE = 0: IREF throughout; TUNE = 1 once locked hands over at once
        pd = 1'b1;
        tune = 1'b0;
        after_change({at, ", PD, TUNE = 0"});
        periods(2, {at, ", power-down"});
        pd = 1'b0;
        after_change({at, ", wake in TUNE = 0"});
        periods(LOCK + 4, {at, ", TUNE = 0 past the count"});
        tune = 1'b1;
        after_change({at, ", TUNE rises once locked"});
        periods(2, {at, ", TUNE = 1"});

        // the flag in power-down changes nothing
        pd = 1'b1;
        after_change({at, ", PD"});
        mclk = 1'b1;
        after_change({at, ", flag in power-down"});
        periods(2, {at, ", flag in power-down"});
        mclk = 1'b0;
        after_change({at, ", flag falls in power-down"});
        periods(2, {at, ", power-down"});
        run_clk = 1'b0;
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
            // at gap 0 a PD pulse is SHORT wide, the other events of its side in the same
            // time step: a pulse of no width (PD up and down in one time step) is no
            // pulse to a flip-flop's asynchronous reset, and an RTL simulator reads it as
            // a clock edge (the reset's edge finds PD low again)
            if (gap == 0 && order[i] == "U")
                #(SHORT);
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
        tune = 1'b1;
        mclk = 1'b0;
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

        // CLK running: 16 MHz, then the range's ends
        clocked(62.5);
        clocked(1000.0 / 14.4);
        clocked(1000.0 / 17.6);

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
