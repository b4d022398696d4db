// 4-bit ripple-carry adder, each bit the reference's AND/OR/XOR full adder (two half adders + OR):
//   half adder: x = a ^ b, g = a & b;  sum = x ^ c, carry = g | (x & c).
// Built from sky130 hd gates (issue 10 variant of ripple4_fa.v; same ports).
module ripple4_gates (a, b, cin, s, cout);
  input [3:0] a, b;
  input cin;
  output [3:0] s;
  output cout;
  wire c1, c2, c3;
  wire x0, x1, x2, x3, g0, g1, g2, g3, p0, p1, p2, p3;
  sky130_fd_sc_hd__xor2_1 ux0 (.A(a[0]), .B(b[0]), .X(x0));
  sky130_fd_sc_hd__and2_1 ug0 (.A(a[0]), .B(b[0]), .X(g0));
  sky130_fd_sc_hd__xor2_1 us0 (.A(x0), .B(cin), .X(s[0]));
  sky130_fd_sc_hd__and2_1 up0 (.A(x0), .B(cin), .X(p0));
  sky130_fd_sc_hd__or2_1  uc0 (.A(g0), .B(p0), .X(c1));
  sky130_fd_sc_hd__xor2_1 ux1 (.A(a[1]), .B(b[1]), .X(x1));
  sky130_fd_sc_hd__and2_1 ug1 (.A(a[1]), .B(b[1]), .X(g1));
  sky130_fd_sc_hd__xor2_1 us1 (.A(x1), .B(c1), .X(s[1]));
  sky130_fd_sc_hd__and2_1 up1 (.A(x1), .B(c1), .X(p1));
  sky130_fd_sc_hd__or2_1  uc1 (.A(g1), .B(p1), .X(c2));
  sky130_fd_sc_hd__xor2_1 ux2 (.A(a[2]), .B(b[2]), .X(x2));
  sky130_fd_sc_hd__and2_1 ug2 (.A(a[2]), .B(b[2]), .X(g2));
  sky130_fd_sc_hd__xor2_1 us2 (.A(x2), .B(c2), .X(s[2]));
  sky130_fd_sc_hd__and2_1 up2 (.A(x2), .B(c2), .X(p2));
  sky130_fd_sc_hd__or2_1  uc2 (.A(g2), .B(p2), .X(c3));
  sky130_fd_sc_hd__xor2_1 ux3 (.A(a[3]), .B(b[3]), .X(x3));
  sky130_fd_sc_hd__and2_1 ug3 (.A(a[3]), .B(b[3]), .X(g3));
  sky130_fd_sc_hd__xor2_1 us3 (.A(x3), .B(c3), .X(s[3]));
  sky130_fd_sc_hd__and2_1 up3 (.A(x3), .B(c3), .X(p3));
  sky130_fd_sc_hd__or2_1  uc3 (.A(g3), .B(p3), .X(cout));
endmodule
