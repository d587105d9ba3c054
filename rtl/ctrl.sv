// shadowband control: code decoder and power-down, the logic of spice/ctrl.spice.
//
// Code k = 2*code1 + code0 enables unit groups 0 to k (groups of 1, 1, 2, 4 units, so
// 1, 2, 4 or 8 units run and the feedback gain is G0, 2 G0, 4 G0 or 8 G0). pd = 1
// powers the macro down: every enable low, every complement high, pdo high, pdbo low.
//
// Transistor-only: the break-before-make interlock. In spice/ctrl.spice each enable
// pair is two cross-coupled NOR gates (en = ~(xb | enb), enb = ~(x | en)), so that en
// rises only once enb has fallen and the reverse. Written here as gates that would be
// four combinational loops, which synthesis refuses. This model holds the settled
// outputs, enb = ~en; the hop bench measures the overlap time of the transistor pairs.
module ctrl (
    input  logic pd,
    input  logic code0,
    input  logic code1,
    output logic en0,
    output logic en1,
    output logic en2,
    output logic en3,
    output logic enb0,
    output logic enb1,
    output logic enb2,
    output logic enb3,
    output logic pdo,
    output logic pdbo
);
    logic [1:0] code;
    logic [3:0] group;

    assign code = {code1, code0};

    // thermometer decode: group g runs when k >= g
    always_comb begin
        group[0] = 1'b1;
        group[1] = (code >= 2'd1);
        group[2] = (code >= 2'd2);
        group[3] = (code == 2'd3);
    end

    assign {en3, en2, en1, en0} = pd ? 4'b0000 : group;
    assign {enb3, enb2, enb1, enb0} = ~{en3, en2, en1, en0};
    assign pdo = pd;
    assign pdbo = ~pd;
endmodule
