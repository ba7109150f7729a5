// SDF check design for sky130_fd_sc_hdll: one instance of each arc kind CI fits in hdll,
// on one chain from input a: mux2i_1 S (non-unate, A0=1 A1=0), inv_8 (unate), and
// ebufn_2 TE_B (three-state enable and disable, A=1).  Every cell instanced by name:
// nothing for ABC to map.
module twins_sdf_hdll (input a, output z);
  wire n1, n2;
  sky130_fd_sc_hdll__mux2i_1 u_mux2i (.A0(1'b1), .A1(1'b0), .S(a), .Y(n1));
  sky130_fd_sc_hdll__inv_8   u_inv   (.A(n1), .Y(n2));
  sky130_fd_sc_hdll__ebufn_2 u_ebufn (.A(1'b1), .TE_B(n2), .Z(z));
endmodule
