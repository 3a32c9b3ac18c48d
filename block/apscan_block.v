// apscan_block: the Apscan demonstrator, a corner of a sensor interface's self-timed
// handshake controller with its full scan path, placed and routed by OpenROAD among the
// kit's cells (block/config.mk; docs/block.md). Structural: every Apscan cell and drive,
// kit cells around them.
//
// Scan path (the paper's B-scan path): SI -> stage1 -> ... -> stage8 -> SO, the "after"
// (odd stages) and "before" (even stages) scan C-elements alternating. Each stage's SI is
// the previous stage's Z. Two SC groups, buffered by kit cells: L1SC[2:0] to the odd
// stages, L2SC[2:0] to the even ones, so a shift is L1 load, hold, L2 load, hold (one SC
// bit at a time, Algorithm 1). The functional inputs A[k], B[k] come through kit buffers,
// the stage outputs leave through kit buffers (Z[7:1], SO).
//
// Muller ring: three C-elements, each fed by its predecessor and the inverse of its
// successor; the ring closes through a kit NAND2 with RUN (RUN = 0 stops it with every
// stage at a known value). RING is its last stage, buffered.
//
// Clocks: two glitch-free muxes pick the system clock CLK (TM = 0) or the test clock TCLK
// (TM = 1); each feeds a clock gate (E = EN, TE = TM). gclk1 clocks two D latches with
// active-low reset and a kit flip-flop; gclk2 is the LSSD pair's system clock C, whose
// scan clocks A and B come from the tester (SA, SB) and whose scan path runs LSI -> L1/L2
// -> L1/L2 -> LSO.
module apscan_block (
    input  wire       CLK,
    input  wire       TCLK,
    input  wire       TM,
    input  wire       EN,
    input  wire       RN,
    input  wire       SA,
    input  wire       SB,
    input  wire       LSI,
    input  wire       RUN,
    input  wire       SI,
    input  wire [2:0] L1SC,
    input  wire [2:0] L2SC,
    input  wire [8:1] A,
    input  wire [8:1] B,
    input  wire [3:0] D,
    output wire       SO,
    output wire [7:1] Z,
    output wire       GCLK,
    output wire [2:0] Q,
    output wire       LSO,
    output wire       LQ,
    output wire       RING
);
    // --- the scan C-element path ------------------------------------------------------
    wire [2:0] sc1, sc2;
    wire [8:1] a, b, z;
    sg13g2_buf_2 bsc1_0 (.A(L1SC[0]), .X(sc1[0]));
    sg13g2_buf_2 bsc1_1 (.A(L1SC[1]), .X(sc1[1]));
    sg13g2_buf_2 bsc1_2 (.A(L1SC[2]), .X(sc1[2]));
    sg13g2_buf_2 bsc2_0 (.A(L2SC[0]), .X(sc2[0]));
    sg13g2_buf_2 bsc2_1 (.A(L2SC[1]), .X(sc2[1]));
    sg13g2_buf_2 bsc2_2 (.A(L2SC[2]), .X(sc2[2]));
    genvar k;
    generate
        for (k = 1; k <= 8; k = k + 1) begin : in
            sg13g2_buf_1 ba (.A(A[k]), .X(a[k]));
            sg13g2_buf_1 bb (.A(B[k]), .X(b[k]));
        end
    endgenerate
    apscan_scelem_after_1  stage1 (.A(a[1]), .B(b[1]), .SI(SI),   .SC(sc1), .Z(z[1]));
    apscan_scelem_before_1 stage2 (.A(a[2]), .B(b[2]), .SI(z[1]), .SC(sc2), .Z(z[2]));
    apscan_scelem_after_1  stage3 (.A(a[3]), .B(b[3]), .SI(z[2]), .SC(sc1), .Z(z[3]));
    apscan_scelem_before_1 stage4 (.A(a[4]), .B(b[4]), .SI(z[3]), .SC(sc2), .Z(z[4]));
    apscan_scelem_after_1  stage5 (.A(a[5]), .B(b[5]), .SI(z[4]), .SC(sc1), .Z(z[5]));
    apscan_scelem_before_1 stage6 (.A(a[6]), .B(b[6]), .SI(z[5]), .SC(sc2), .Z(z[6]));
    apscan_scelem_after_1  stage7 (.A(a[7]), .B(b[7]), .SI(z[6]), .SC(sc1), .Z(z[7]));
    apscan_scelem_before_1 stage8 (.A(a[8]), .B(b[8]), .SI(z[7]), .SC(sc2), .Z(z[8]));
    generate
        for (k = 1; k <= 7; k = k + 1) begin : out
            sg13g2_buf_1 bz (.A(z[k]), .X(Z[k]));
        end
    endgenerate
    sg13g2_buf_2 bso (.A(z[8]), .X(SO));

    // --- the Muller ring ----------------------------------------------------------------
    wire r0, r1, r2, n0, i0, i1, i2;
    sg13g2_nand2_1 rclose (.A(r2), .B(RUN), .Y(n0));
    sg13g2_inv_1 rinv0 (.A(r0), .Y(i0));
    sg13g2_inv_1 rinv1 (.A(r1), .Y(i1));
    sg13g2_inv_1 rinv2 (.A(r2), .Y(i2));
    apscan_celem_1 ring0 (.A(n0), .B(i1), .Z(r0));
    apscan_celem_1 ring1 (.A(r0), .B(i2), .Z(r1));
    apscan_celem_1 ring2 (.A(r1), .B(i0), .Z(r2));
    sg13g2_buf_1 bring (.A(r2), .X(RING));

    // --- clocks, latches, LSSD pair -----------------------------------------------------
    wire tm, en, rn, mclk1, mclk2, gclk2;
    wire [3:0] d;
    wire q0, q1, x, l1a, l2a, l1b, l2b;
    sg13g2_buf_1 btm (.A(TM), .X(tm));
    sg13g2_buf_1 ben (.A(EN), .X(en));
    sg13g2_buf_1 brn (.A(RN), .X(rn));
    sg13g2_buf_1 bd0 (.A(D[0]), .X(d[0]));
    sg13g2_buf_1 bd1 (.A(D[1]), .X(d[1]));
    sg13g2_buf_1 bd2 (.A(D[2]), .X(d[2]));
    sg13g2_buf_1 bd3 (.A(D[3]), .X(d[3]));
    apscan_clkmux2_1 cmux1 (.CLK0(CLK), .CLK1(TCLK), .S(tm), .CLKO(mclk1));
    apscan_clkmux2_2 cmux2 (.CLK0(CLK), .CLK1(TCLK), .S(tm), .CLKO(mclk2));
    apscan_icgte_1 icg1 (.CLK(mclk1), .E(en), .TE(tm), .GCLK(GCLK));
    apscan_icgte_2 icg2 (.CLK(mclk2), .E(en), .TE(tm), .GCLK(gclk2));
    apscan_dlatrn_1 lat0 (.D(d[0]), .G(GCLK), .RN(rn), .Q(q0));
    apscan_dlatrn_2 lat1 (.D(d[1]), .G(GCLK), .RN(rn), .Q(q1));
    sg13g2_xor2_1 lx (.A(q0), .B(q1), .X(x));
    sg13g2_dfrbpq_1 ff0 (.D(x), .CLK(GCLK), .RESET_B(rn), .Q(Q[2]));
    sg13g2_buf_1 bq0 (.A(q0), .X(Q[0]));
    sg13g2_buf_1 bq1 (.A(q1), .X(Q[1]));
    apscan_lssd_1 lssd0 (.D(d[2]), .C(gclk2), .I(LSI), .A(SA), .B(SB), .L1(l1a), .L2(l2a));
    apscan_lssd_2 lssd1 (.D(d[3]), .C(gclk2), .I(l2a), .A(SA), .B(SB), .L1(l1b), .L2(l2b));
    sg13g2_and2_1 land (.A(l1a), .B(l1b), .X(LQ));
    sg13g2_buf_1 blso (.A(l2b), .X(LSO));

    // The tap and fill slices (no signal pins) are added by block/physical.tcl after the
    // floorplan: the flow drops instances without connections from a netlist.
endmodule
