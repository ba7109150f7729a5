// The seven twins of sky130_fd_sc_hd (a21oi_2, o2bb2ai_1, mux2i_1, xnor2_1, ebufn_2,
// sdfrtp_1, inv_8) in one gate-level design with a flip-flop: OpenSTA times it before
// and after a Liberty round trip.
module liberty_twins (input clk, input rst_n, input a, input b, input c, input d, input s,
                      input te_b, output z, output q);
  wire n1, n2, n3, n4, n5, r;
  sky130_fd_sc_hd__a21oi_2 u_a21oi (.A1(a), .A2(b), .B1(c), .Y(n1));
  sky130_fd_sc_hd__o2bb2ai_1 u_o2bb2ai (.A1_N(n1), .A2_N(d), .B1(a), .B2(b), .Y(n2));
  sky130_fd_sc_hd__mux2i_1 u_mux2i (.A0(n2), .A1(n1), .S(s), .Y(n3));
  sky130_fd_sc_hd__xnor2_1 u_xnor2 (.A(n3), .B(r), .Y(n4));
  sky130_fd_sc_hd__sdfrtp_1 u_sdfrtp (.CLK(clk), .D(n4), .SCD(a), .SCE(d), .RESET_B(rst_n), .Q(r));
  sky130_fd_sc_hd__inv_8 u_inv (.A(r), .Y(n5));
  sky130_fd_sc_hd__ebufn_2 u_ebufn (.A(n5), .TE_B(te_b), .Z(z));
  assign q = r;
endmodule
