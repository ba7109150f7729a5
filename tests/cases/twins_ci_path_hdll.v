// CI's twins path for sky130_fd_sc_hdll: a -> mux2i_1 (S) -> inv_8 -> y, the combinational
// arcs CI fits in hdll (one of each combinational class).  mux2i_1 is tied A0=1, A1=0 so
// that S is positive-unate and STA and the circuit agree on every edge.  Every cell is
// instanced by name: a library of only these cells has no buffer or NAND for ABC to map
// free logic onto.
module twins_ci_path_hdll (input a, output y);
  wire n1;
  sky130_fd_sc_hdll__mux2i_1 u_mux2i (.A0(1'b1), .A1(1'b0), .S(a), .Y(n1));
  sky130_fd_sc_hdll__inv_8   u_inv   (.A(n1), .Y(y));
endmodule
