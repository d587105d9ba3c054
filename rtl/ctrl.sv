// Code decoder and power-down of the shadowband control.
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
endmodule
