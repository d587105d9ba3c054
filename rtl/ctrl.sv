// Code decoder, power-down, clock gating, chopper phase, lock counter and bias-current
// selects of the shadowband control.
module ctrl (
    input  logic pd,
    input  logic code0,
    input  logic code1,
    input  logic clk,
    input  logic tune,
    input  logic mclk,
    output logic en0,
    output logic en1,
    output logic en2,
    output logic en3,
    output logic enb0,
    output logic enb1,
    output logic enb2,
    output logic enb3,
    output logic pdo,
    output logic pdbo,
    output logic ck,
    output logic chp,
    output logic chpb,
    output logic seli,
    output logic selt
);
    // ck periods from a wake, or from the end of a missing clock, to the hand-over to
    // ITUNE: 16 us at 16 MHz, longer than the slowest lock
    localparam int LOCK_PERIODS = 256;
    localparam int COUNT_BITS = $clog2(LOCK_PERIODS) + 1;

    logic [1:0] code;
    logic [3:0] group;

    assign code = {code1, code0};

    // thermometer decode
    always_comb begin
        group[0] = 1'b1;
        group[1] = (code >= 2'd1);
        group[2] = (code >= 2'd2);
        group[3] = (code == 2'd3);
    end

    assign {en3, en2, en1, en0} = pd ? 4'b0000 : group;

    // The break-before-make interlock of each enable pair is transistor-only. In the
    // macro two cross-coupled NORs let EN rise only after ENB has fallen and the reverse;
    // as gates here they would be combinational loops, which synthesis refuses. This
    // model holds the settled outputs, and the hop bench measures the pairs' overlap.
    assign {enb3, enb2, enb1, enb0} = ~{en3, en2, en1, en0};
    assign pdo = pd;
    assign pdbo = ~pd;

    // CLOCK
    // CLK gated by PD at its input: in power-down a running CLK moves nothing inside
    assign ck = clk & ~pd;

    // CHOPPER PHASE
    // fclk/2, toggling on ck's rising edge; low in power-down
    logic phase;
    always_ff @(posedge ck or posedge pd)
        if (pd)
            phase <= 1'b0;
        else
            phase <= ~phase;
    assign chp = phase;
    assign chpb = ~phase;

    // LOCK COUNTER
    // Counts ck's rising edges from the release of its reset (PD or the missing-clock
    // flag, either at once), and holds at LOCK_PERIODS: its top bit is the lock.
    logic count_reset;
    logic [COUNT_BITS-1:0] count;
    logic locked;
    assign count_reset = pd | mclk;
    always_ff @(posedge ck or posedge count_reset)
        if (count_reset)
            count <= '0;
        else if (!locked)
            count <= count + 1'b1;
    assign locked = count[COUNT_BITS-1];

    // BIAS-CURRENT SELECTS
    // ITUNE's switch only in TUNE = 1, locked and with the clock present; IREF's
    // otherwise; both open in power-down. The missing-clock flag opens ITUNE's switch
    // through its own term at once, and through the counter's reset keeps it open for
    // LOCK_PERIODS after the clock returns. As with the enable pairs, the
    // break-before-make interlock of selt and seli is transistor-only (two cross-coupled
    // NORs in the macro): this model holds the settled outputs, and the transistor bench
    // of ctrl measures their overlap.
    logic use_tune;
    assign use_tune = ~pd & tune & locked & ~mclk;
    assign selt = use_tune;
    assign seli = ~pd & ~use_tune;
endmodule
