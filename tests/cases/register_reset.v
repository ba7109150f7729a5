// A small register of our own for mapping onto a scan flop: async active-low reset
// (posedge clk, negedge rst_n), inverters into a 2-bit register, which feeds a nand and
// an inverter into a second 2-bit register.  It needs only a reset flop, an inverter and
// a nand2.  The input inverters give the hold check at the first register a data
// transition of its own, not the input transition that the clock has.  Scalar nets only,
// so that our netlist reader takes the mapped Verilog.
module register_reset (input clk, input rst_n, input d0, input d1, output q0, output q1);
  reg a0, a1, b0, b1;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a0 <= 1'b0;
      a1 <= 1'b0;
      b0 <= 1'b0;
      b1 <= 1'b0;
    end else begin
      a0 <= ~d0;
      a1 <= ~d1;
      b0 <= ~a0;
      b1 <= ~(a1 & a0);
    end
  end
  assign q0 = b0;
  assign q1 = b1;
endmodule
