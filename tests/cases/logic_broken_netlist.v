// Test input: a gate-level netlist of ctrl that does not compile (a cell with a port the
// kit's nand2 does not have).
module ctrl(pd, code0, code1, en0, en1, en2, en3, enb0, enb1, enb2, enb3, pdo, pdbo);
  input pd, code0, code1;
  output en0, en1, en2, en3, enb0, enb1, enb2, enb3, pdo, pdbo;
  sky130_fd_sc_hd__nand2_1 _0_ (.A(code0), .B(code1), .C(pd), .Y(enb3));
endmodule
