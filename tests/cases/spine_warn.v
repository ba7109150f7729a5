// Maps, but Yosys warns: net t on line 3 is used without a declaration.
module spine_warn (input a, input b, output y);
  assign t = ~(a & b);
  assign y = ~t;
endmodule
