// A small design for the landing gate: 4-bit adder, a mux, a tristate output bus (bufif0 gates).
module adder4 (input [3:0] a, input [3:0] b, input cin, input sel, input oe_n,
               output [3:0] y, output cout);
  wire [4:0] s = a + b + cin;
  wire [3:0] m = sel ? s[3:0] : ~(a | b);
  bufif0 t0 (y[0], m[0], oe_n);
  bufif0 t1 (y[1], m[1], oe_n);
  bufif0 t2 (y[2], m[2], oe_n);
  bufif0 t3 (y[3], m[3], oe_n);
  assign cout = s[4];
endmodule
