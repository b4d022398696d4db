// A small sequential design for the sequential-cell checks (issue 20): a 4-bit counter with a
// synchronous active-high reset and a count enable.
module counter4 (input clk, input rst, input en, output reg [3:0] q);
  always @(posedge clk)
    if (rst)
      q <= 4'd0;
    else if (en)
      q <= q + 4'd1;
endmodule
