// 4-bit ripple-carry adder from four sky130_fd_sc_hd__fa_2 (issue 10: energy per operation vs VDD).
// Structural, one cell per line; power pins are implicit (ttw.energy ties VPWR/VPB to the adder supply).
module ripple4_fa (a, b, cin, s, cout);
  input [3:0] a, b;
  input cin;
  output [3:0] s;
  output cout;
  wire c1, c2, c3;
  sky130_fd_sc_hd__fa_2 fa0 (.A(a[0]), .B(b[0]), .CIN(cin), .SUM(s[0]), .COUT(c1));
  sky130_fd_sc_hd__fa_2 fa1 (.A(a[1]), .B(b[1]), .CIN(c1),  .SUM(s[1]), .COUT(c2));
  sky130_fd_sc_hd__fa_2 fa2 (.A(a[2]), .B(b[2]), .CIN(c2),  .SUM(s[2]), .COUT(c3));
  sky130_fd_sc_hd__fa_2 fa3 (.A(a[3]), .B(b[3]), .CIN(c3),  .SUM(s[3]), .COUT(cout));
endmodule
