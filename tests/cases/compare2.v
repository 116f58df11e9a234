// ----------------------------------------------------------------------
// compare2.v   Two-bit dual-rail equality pipeline, one cell of each kind
// ----------------------------------------------------------------------

module eladia_compare2 (a, b, clk, pc0, pc1, pc2, pc3, eq);
  input  [1:0] a;
  input  [1:0] b;
  input        clk;
  input        pc0;
  input        pc1;
  input        pc2;
  input        pc3;
  output       eq;

  wire a0, a0_n, a1, a1_n, b0, b0_n, b1, b1_n;
  wire x0, x0_n, x1, x1_n;
  wire ne2, eq2, eq3, ne3;
  wire same;

  // Static inputs to dual rail on pc0
  el_cmos2ad_1 in_a0 (.A(a[0]), .PC(pc0), .Y(a0), .Y_N(a0_n));
  el_cmos2ad_1 in_a1 (.A(a[1]), .PC(pc0), .Y(a1), .Y_N(a1_n));
  el_cmos2ad_1 in_b0 (.A(b[0]), .PC(pc0), .Y(b0), .Y_N(b0_n));
  el_cmos2ad_1 in_b1 (.A(b[1]), .PC(pc0), .Y(b1), .Y_N(b1_n));

  // Bit differences on pc1
  el_ecrl_xor2_1 diff0 (.A(a0), .A_N(a0_n), .B(b0), .B_N(b0_n), .PC(pc1), .Y(x0), .Y_N(x0_n));
  el_ecrl_xor2_1 diff1 (.A(a1), .A_N(a1_n), .B(b1), .B_N(b1_n), .PC(pc1), .Y(x1), .Y_N(x1_n));

  // Both bits equal on pc2, the rails swapped for the inversion
  el_ecrl_nand2_1 both (.A(x0_n), .A_N(x0), .B(x1_n), .B_N(x1), .PC(pc2), .Y(ne2), .Y_N(eq2));

  // Balance stage on pc3
  el_ecrl_buf_1 hold3 (.A(eq2), .A_N(ne2), .PC(pc3), .Y(eq3), .Y_N(ne3));

  // Back to static CMOS and into the output flip-flop on clk
  el_ad2cmos_1 out_sense (.A(eq3), .A_N(ne3), .Y(same));
  sky130_fd_sc_hd__dfxtp_1 out_reg (.CLK(clk), .D(same), .Q(eq));
endmodule
