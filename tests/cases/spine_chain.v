// Spine sign-off design: one clock-free path a -> y through NAND, INV and
// BUF stages.  The two buffers are instanced by name so that ABC keeps them
// as stage boundaries (ABC never inserts a plain buffer); the logic between
// them is left to ABC, which with a library of only inv_8, nand2_1 and
// buf_1 must build it from nand2_1 and inv_8.  Input b is the side input.
module spine_chain (input a, input b, output y);
  wire s1, s2, s4, s5;
  assign s1 = ~(a & b);                     // nand2
  sky130_fd_sc_hd__buf_1 u_buf0 (.A(s1), .X(s2));
  assign s4 = ~(~s2 & b);                   // inv + nand2
  sky130_fd_sc_hd__buf_1 u_buf1 (.A(s4), .X(s5));
  assign y = ~(~(s5 & b));                  // nand2 + inv
endmodule
