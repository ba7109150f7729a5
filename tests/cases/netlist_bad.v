// Not a mapped netlist: behavioural code on line 4.
module netlist_bad (a, y);
  input a; output y;
  always @(*) y = a;
endmodule
