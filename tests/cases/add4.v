// 4-bit adder for the end-to-end power check (issue 21): the function of ripple4_fa.v (a + b + cin ->
// {cout, s}), written as behaviour so that Yosys maps it onto our characterised cells only.
module add4 (a, b, cin, s, cout);
  input [3:0] a, b;
  input cin;
  output [3:0] s;
  output cout;
  assign {cout, s} = a + b + cin;
endmodule
