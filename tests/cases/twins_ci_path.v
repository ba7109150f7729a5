// CI's twins path for sky130_fd_sc_hd: a -> a21oi_2 (B1) -> mux2i_1 (S) -> inv_8 -> y, the
// combinational arcs CI fits in hd (one of each combinational class).  Side inputs are
// tied so that each stage has one sense and STA and the circuit agree on every edge:
// a21oi_2 under A1=1, A2=0 (the vector its B1 tables take their worst from), mux2i_1
// with A0=1, A1=0 (S positive-unate).  Every cell is instanced by name: a library of
// only these cells has no buffer or NAND for ABC to map free logic onto.
module twins_ci_path (input a, output y);
  wire n1, n2;
  sky130_fd_sc_hd__a21oi_2 u_a21oi (.A1(1'b1), .A2(1'b0), .B1(a), .Y(n1));
  sky130_fd_sc_hd__mux2i_1 u_mux2i (.A0(1'b1), .A1(1'b0), .S(n1), .Y(n2));
  sky130_fd_sc_hd__inv_8   u_inv   (.A(n2), .Y(y));
endmodule
