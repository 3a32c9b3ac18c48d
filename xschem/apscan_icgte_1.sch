v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {apscan_icgte_1: latch-based clock gate with test enable. GCLK = CLK & en, en = (E | TE) latched while CLK = 0.
ckn = not CLK, ckd = not ckn. Enable latch: clocked NOR enb = not (E | TE) (MNL*, MPL*), open while CLK = 0
(NMOS clock device on ckn, PMOS on ckd: opens after CLK has fallen, closes as CLK rises);
loop inverter enb -> en (MNEN/MPEN), feedback en -> enb (MNF*, MPF*) on while CLK = 1.
Gate: gb = NAND(CLK, en) (MNG*, MPG*), GCLK = not gb.
Sizes (L = 0.13u): clock inverters, loop inverter N 0.52u / P 0.78u; clocked NOR N 0.52u / P 1.24u (three in series);
feedback N 0.42u / P 0.64u; NAND N 0.74u series / P 0.78u parallel; output N 0.74u / P 1.12u (kit inv_1) x 1.} -400 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=E}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=TE}
C {opin.sym} -600 -280 0 0 {name=p4 lab=GCLK}
C {iopin.sym} -600 -240 0 1 {name=p5 lab=VDD}
C {iopin.sym} -600 -200 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MNCKN l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -600 0 0 {name=MPCKN l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -630 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 -600 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 270 -570 0 1 {name=l7 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 270 -600 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -600 0 0 {name=MNCKD l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l9 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 480 -600 0 0 {name=l10 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 520 -570 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -600 0 0 {name=MPCKD l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -630 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 -600 0 0 {name=l14 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 770 -570 0 1 {name=l15 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 770 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=MNLC l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 980 -600 0 0 {name=l18 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1020 -570 0 1 {name=l19 sig_type=std_logic lab=l_n}
C {lab_pin.sym} 1020 -600 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -600 0 0 {name=MNLA l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -630 0 1 {name=l21 sig_type=std_logic lab=l_n}
C {lab_pin.sym} 1230 -600 0 0 {name=l22 sig_type=std_logic lab=E}
C {lab_pin.sym} 1270 -570 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=MNLB l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l25 sig_type=std_logic lab=l_n}
C {lab_pin.sym} 1480 -600 0 0 {name=l26 sig_type=std_logic lab=TE}
C {lab_pin.sym} 1520 -570 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -600 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -600 0 0 {name=MPLC l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -630 0 1 {name=l29 sig_type=std_logic lab=l_p1}
C {lab_pin.sym} 1730 -600 0 0 {name=l30 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1770 -570 0 1 {name=l31 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1770 -600 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPLB l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l33 sig_type=std_logic lab=l_p2}
C {lab_pin.sym} -20 -300 0 0 {name=l34 sig_type=std_logic lab=TE}
C {lab_pin.sym} 20 -270 0 1 {name=l35 sig_type=std_logic lab=l_p1}
C {lab_pin.sym} 20 -300 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=MPLA l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -330 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 -300 0 0 {name=l38 sig_type=std_logic lab=E}
C {lab_pin.sym} 270 -270 0 1 {name=l39 sig_type=std_logic lab=l_p2}
C {lab_pin.sym} 270 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MNFC l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l41 sig_type=std_logic lab=enb}
C {lab_pin.sym} 480 -300 0 0 {name=l42 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 520 -270 0 1 {name=l43 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 520 -300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -300 0 0 {name=MNFD l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=l45 sig_type=std_logic lab=f_n}
C {lab_pin.sym} 730 -300 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 770 -270 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MPFC l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l49 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 980 -300 0 0 {name=l50 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1020 -270 0 1 {name=l51 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 -300 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -300 0 0 {name=MPFD l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -330 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 -300 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 1270 -270 0 1 {name=l55 sig_type=std_logic lab=f_p}
C {lab_pin.sym} 1270 -300 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MNEN l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l57 sig_type=std_logic lab=en}
C {lab_pin.sym} 1480 -300 0 0 {name=l58 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 -270 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -300 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -300 0 0 {name=MPEN l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -330 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1730 -300 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1770 -270 0 1 {name=l63 sig_type=std_logic lab=en}
C {lab_pin.sym} 1770 -300 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNG1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l65 sig_type=std_logic lab=gb}
C {lab_pin.sym} -20 0 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l67 sig_type=std_logic lab=ng1}
C {lab_pin.sym} 20 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MNG2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l69 sig_type=std_logic lab=ng1}
C {lab_pin.sym} 230 0 0 0 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} 270 30 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPG1 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l74 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 520 30 0 1 {name=l75 sig_type=std_logic lab=gb}
C {lab_pin.sym} 520 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MPG2 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 0 0 0 {name=l78 sig_type=std_logic lab=en}
C {lab_pin.sym} 770 30 0 1 {name=l79 sig_type=std_logic lab=gb}
C {lab_pin.sym} 770 0 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNO l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l81 sig_type=std_logic lab=GCLK}
C {lab_pin.sym} 980 0 0 0 {name=l82 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1020 30 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MPO l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 0 0 0 {name=l86 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1270 30 0 1 {name=l87 sig_type=std_logic lab=GCLK}
C {lab_pin.sym} 1270 0 0 1 {name=l88 sig_type=std_logic lab=VDD}
