// Yosys techmap: a tristate buffer (active-high enable E) as the kit builds it from hd cells:
// ebufn (active-low TE_B) behind an inverter.
module \$_TBUF_ (input A, input E, output Y);
  wire en_n;
  sky130_fd_sc_hd__clkinv_8 _ttw_inv_ (.A(E), .Y(en_n));
  sky130_fd_sc_hd__ebufn_4 _ttw_tbuf_ (.A(A), .TE_B(en_n), .Z(Y));
endmodule
