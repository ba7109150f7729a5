// SDF check design for sky130_fd_sc_hd: one instance of each arc kind CI fits, on one
// chain from input a: a21oi_2 B1 (combinational unate, under A1=1 A2=0), mux2i_1 S
// (non-unate, A0=1 A1=0), inv_8, and ebufn_2 TE_B (three-state enable and disable, A=1).
// Every cell instanced by name: nothing for ABC to map.
module twins_sdf (input a, output z);
  wire n1, n2, n3;
  sky130_fd_sc_hd__a21oi_2 u_a21oi (.A1(1'b1), .A2(1'b0), .B1(a), .Y(n1));
  sky130_fd_sc_hd__mux2i_1 u_mux2i (.A0(1'b1), .A1(1'b0), .S(n1), .Y(n2));
  sky130_fd_sc_hd__inv_8   u_inv   (.A(n2), .Y(n3));
  sky130_fd_sc_hd__ebufn_2 u_ebufn (.A(1'b1), .TE_B(n3), .Z(z));
endmodule
