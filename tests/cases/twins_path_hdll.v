// Twins sign-off design: one clock-free path a -> y through the hdll twins
// a21oi_2 -> o2bb2ai_1 -> mux2i_1 -> xnor2_1 -> inv_8 -> ebufn_2, every cell
// instanced by name.  There is no free logic on purpose: a library of only the
// twins has no buffer and no NAND2/AND2, so ABC cannot map onto it (it warns and
// fails); with nothing left to map Yosys never calls ABC.  The xnor2's B is tied
// to 1 so OpenSTA times it as a positive-unate stage and its rise and fall paths
// carry the same edges as the circuit does.  Inputs b..g are the side inputs,
// te_b enables the output buffer.
module twins_path_hdll (input a, input b, input c, input d, input e, input f, input s,
                   input g, input te_b, output y);
  wire n1, n2, n3, n4, n5;
  sky130_fd_sc_hdll__a21oi_2   u_a21oi   (.A1(b), .A2(a), .B1(c), .Y(n1));
  sky130_fd_sc_hdll__o2bb2ai_1 u_o2bb2ai (.A1_N(n1), .A2_N(d), .B1(e), .B2(f), .Y(n2));
  sky130_fd_sc_hdll__mux2i_1   u_mux2i   (.A0(n2), .A1(g), .S(s), .Y(n3));
  sky130_fd_sc_hdll__xnor2_1   u_xnor2   (.A(n3), .B(1'b1), .Y(n4));
  sky130_fd_sc_hdll__inv_8     u_inv     (.A(n4), .Y(n5));
  sky130_fd_sc_hdll__ebufn_2   u_ebufn   (.A(n5), .TE_B(te_b), .Z(y));
endmodule
