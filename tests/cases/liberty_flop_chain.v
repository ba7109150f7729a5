// A small design with flip-flops and gates, mapped onto hd by Yosys, for
// OpenSTA before and after a Liberty round trip.
module liberty_flop_chain (input clk, input a, input b, output q, output y);
  reg r1, r2;
  always @(posedge clk) begin
    r1 <= ~(a & b);
    r2 <= r1 ^ a;
  end
  assign q = r2;
  assign y = ~r1;
endmodule
