// Register-to-register case (issue 20): ff1 launches; ff2 captures through five characterised gates
// (nand2_1 A, clkinv_8, buf_1, nand2_1 B, inv_1: non-inverting; the other nand2 inputs on tie1 = 1);
// ff3 captures ff1's Q directly (the short path of the hold check). One clock, no wires.
// Used by ttw/check/reg2reg.py for OpenSTA and, instance by instance, for the ngspice deck.
module reg2reg (clk, d, tie1, q2, q3);
  input clk, d, tie1;
  output q2, q3;
  wire q1, n1, n2, n3, n4, n5;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(d), .Q(q1));
  sky130_fd_sc_hd__nand2_1 u1 (.A(q1), .B(tie1), .Y(n1));
  sky130_fd_sc_hd__clkinv_8 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__buf_1 u3 (.A(n2), .X(n3));
  sky130_fd_sc_hd__nand2_1 u4 (.A(tie1), .B(n3), .Y(n4));
  sky130_fd_sc_hd__inv_1 u5 (.A(n4), .Y(n5));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(n5), .Q(q2));
  sky130_fd_sc_hd__dfxtp_1 ff3 (.CLK(clk), .D(q1), .Q(q3));
endmodule
