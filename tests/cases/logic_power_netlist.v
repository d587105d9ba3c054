// Test input: a gate-level netlist of ctrl written with the cells' power pins.
module ctrl(pd, code0, code1, en0, en1, en2, en3, enb0, enb1, enb2, enb3, pdo, pdbo);
  input pd, code0, code1;
  output en0, en1, en2, en3, enb0, enb1, enb2, enb3, pdo, pdbo;
  sky130_fd_sc_hd__inv_1 _0_ (.A(pd), .Y(pdbo), .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0));
endmodule
