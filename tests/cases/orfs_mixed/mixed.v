// A small mixed block: every Apscan slice with a function among kit cells (sg13g2_stdcell).
// Used by the rails check (apscan/flow/rows.py) and the ORFS run (config.mk here; docs/using.md).
module mixed (clk, te, s, a, b, d, rn, si, sc, q, z, so, gclk, clko);
  input clk, te, s, rn, si;
  input [3:0] a, b, d;
  input [2:0] sc;
  output [3:0] q, z;
  output so, gclk, clko;
  wire [3:0] ab, bb, zb;
  wire z0, z1, z2, l1, l2, ck1, ck2, g1, g2;
  sg13g2_buf_1 ib0 (.A(a[0]), .X(ab[0]));
  sg13g2_buf_1 ib1 (.A(b[0]), .X(bb[0]));
  sg13g2_inv_1 iv0 (.A(a[1]), .Y(ab[1]));
  sg13g2_nand2_1 nd0 (.A(a[2]), .B(b[2]), .Y(ab[2]));
  apscan_celem_1 c0 (.A(ab[0]), .B(bb[0]), .Z(z0));
  apscan_scelem_after_1 s0 (.A(ab[1]), .B(b[1]), .SI(si), .SC(sc), .Z(z1));
  apscan_scelem_before_1 s1 (.A(ab[2]), .B(b[3]), .SI(z1), .SC(sc), .Z(z2));
  apscan_lssd_1 l0 (.D(d[0]), .C(clk), .I(si), .A(te), .B(s), .L1(l1), .L2(l2));
  apscan_lssd_2 l3 (.D(d[3]), .C(clk), .I(l2), .A(te), .B(s), .L1(), .L2(so));
  apscan_dlatrn_1 dl0 (.D(d[1]), .G(clk), .RN(rn), .Q(q[0]));
  apscan_dlatrn_2 dl1 (.D(d[2]), .G(clk), .RN(rn), .Q(q[1]));
  apscan_icgte_1 cg0 (.CLK(clk), .E(z2), .TE(te), .GCLK(g1));
  apscan_icgte_2 cg1 (.CLK(clk), .E(z0), .TE(te), .GCLK(gclk));
  apscan_clkmux2_1 cm0 (.CLK0(clk), .CLK1(g1), .S(s), .CLKO(ck1));
  apscan_clkmux2_2 cm1 (.CLK0(ck1), .CLK1(clk), .S(te), .CLKO(clko));
  sg13g2_dfrbpq_1 ff0 (.D(l1), .CLK(ck1), .RESET_B(rn), .Q(q[2]));
  sg13g2_inv_2 iv1 (.A(z0), .Y(z[0]));
  sg13g2_buf_2 ob1 (.A(z1), .X(z[1]));
  sg13g2_buf_2 ob2 (.A(z2), .X(z[2]));
  sg13g2_and2_1 an (.A(a[3]), .B(q[0]), .X(z[3]));
  sg13g2_xor2_1 xo (.A(q[1]), .B(d[3]), .X(q[3]));
endmodule
