// A flop: the spine library has no sequential cell, so Yosys cannot map this cleanly.
module spine_flop (input clk, input d, output reg q);
  always @(posedge clk) q <= d;
endmodule
