v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {apscan_clkmux2_1: glitch-free 2:1 clock mux. CLKO = CLK0 en0 + CLK1 en1.
en0 = not (S | en1) taken on CLK0's falling edge; en1 = not (sn | en0) = S and not en0 taken on CLK1's falling edge (sn = not S).
Path k (k = 0, 1): ckn = not CLKk, ckd = not ckn. Master: clocked NOR mk (MNMk*, MPMk*), open while CLKk = 1 (N on ckd, P on ckn),
loop inverter mk -> mbk, feedback mbk -> mk (MNFMk*, MPFMk*) on while CLKk = 0. Slave: clocked inverter mbk -> enk (MNSk*, MPSk*)
open while CLKk = 0 (N on ckn, P on ckd), loop inverter enk -> ebk, feedback ebk -> enk (MNFSk*, MPFSk*) on while CLKk = 1.
An enable changes only after its clock has fallen, so the AOI22 y = not (CLK0 en0 + CLK1 en1) (MNA*, MPA*) never cuts a pulse; CLKO = not y.
Sizes (L = 0.13u): clock inverters and slave write N 0.52u / P 0.78u; clocked NOR N 0.52u / P 1.24u (three in series);
loop and feedback N 0.42u / P 0.64u; AOI22 N 0.74u / P 1.12u (two in series); output N 0.74u / P 1.12u (kit inv_1) x 1.} -400 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=CLK0}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=CLK1}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=S}
C {opin.sym} -600 -280 0 0 {name=p4 lab=CLKO}
C {iopin.sym} -600 -240 0 1 {name=p5 lab=VDD}
C {iopin.sym} -600 -200 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MNCKN0 l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=ckn0}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=CLK0}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -600 0 0 {name=MPCKN0 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -630 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 -600 0 0 {name=l6 sig_type=std_logic lab=CLK0}
C {lab_pin.sym} 270 -570 0 1 {name=l7 sig_type=std_logic lab=ckn0}
C {lab_pin.sym} 270 -600 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -600 0 0 {name=MNCKD0 l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l9 sig_type=std_logic lab=ckd0}
C {lab_pin.sym} 480 -600 0 0 {name=l10 sig_type=std_logic lab=ckn0}
C {lab_pin.sym} 520 -570 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -600 0 0 {name=MPCKD0 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -630 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 -600 0 0 {name=l14 sig_type=std_logic lab=ckn0}
C {lab_pin.sym} 770 -570 0 1 {name=l15 sig_type=std_logic lab=ckd0}
C {lab_pin.sym} 770 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=MNM0C l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l17 sig_type=std_logic lab=m0}
C {lab_pin.sym} 980 -600 0 0 {name=l18 sig_type=std_logic lab=ckd0}
C {lab_pin.sym} 1020 -570 0 1 {name=l19 sig_type=std_logic lab=m0_n}
C {lab_pin.sym} 1020 -600 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -600 0 0 {name=MNM0A l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -630 0 1 {name=l21 sig_type=std_logic lab=m0_n}
C {lab_pin.sym} 1230 -600 0 0 {name=l22 sig_type=std_logic lab=S}
C {lab_pin.sym} 1270 -570 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=MNM0B l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l25 sig_type=std_logic lab=m0_n}
C {lab_pin.sym} 1480 -600 0 0 {name=l26 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1520 -570 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -600 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -600 0 0 {name=MPM0C l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -630 0 1 {name=l29 sig_type=std_logic lab=m0_p1}
C {lab_pin.sym} 1730 -600 0 0 {name=l30 sig_type=std_logic lab=ckn0}
C {lab_pin.sym} 1770 -570 0 1 {name=l31 sig_type=std_logic lab=m0}
C {lab_pin.sym} 1770 -600 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPM0B l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l33 sig_type=std_logic lab=m0_p2}
C {lab_pin.sym} -20 -300 0 0 {name=l34 sig_type=std_logic lab=en1}
C {lab_pin.sym} 20 -270 0 1 {name=l35 sig_type=std_logic lab=m0_p1}
C {lab_pin.sym} 20 -300 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=MPM0A l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -330 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 -300 0 0 {name=l38 sig_type=std_logic lab=S}
C {lab_pin.sym} 270 -270 0 1 {name=l39 sig_type=std_logic lab=m0_p2}
C {lab_pin.sym} 270 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MNMB0 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l41 sig_type=std_logic lab=mb0}
C {lab_pin.sym} 480 -300 0 0 {name=l42 sig_type=std_logic lab=m0}
C {lab_pin.sym} 520 -270 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=MPMB0 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 -300 0 0 {name=l46 sig_type=std_logic lab=m0}
C {lab_pin.sym} 770 -270 0 1 {name=l47 sig_type=std_logic lab=mb0}
C {lab_pin.sym} 770 -300 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MNFM0C l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l49 sig_type=std_logic lab=m0}
C {lab_pin.sym} 980 -300 0 0 {name=l50 sig_type=std_logic lab=ckn0}
C {lab_pin.sym} 1020 -270 0 1 {name=l51 sig_type=std_logic lab=fm0_n}
C {lab_pin.sym} 1020 -300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -300 0 0 {name=MNFM0D l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -330 0 1 {name=l53 sig_type=std_logic lab=fm0_n}
C {lab_pin.sym} 1230 -300 0 0 {name=l54 sig_type=std_logic lab=mb0}
C {lab_pin.sym} 1270 -270 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 -300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MPFM0C l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l57 sig_type=std_logic lab=fm0_p}
C {lab_pin.sym} 1480 -300 0 0 {name=l58 sig_type=std_logic lab=ckd0}
C {lab_pin.sym} 1520 -270 0 1 {name=l59 sig_type=std_logic lab=m0}
C {lab_pin.sym} 1520 -300 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -300 0 0 {name=MPFM0D l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -330 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1730 -300 0 0 {name=l62 sig_type=std_logic lab=mb0}
C {lab_pin.sym} 1770 -270 0 1 {name=l63 sig_type=std_logic lab=fm0_p}
C {lab_pin.sym} 1770 -300 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS0C l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l65 sig_type=std_logic lab=en0}
C {lab_pin.sym} -20 0 0 0 {name=l66 sig_type=std_logic lab=ckn0}
C {lab_pin.sym} 20 30 0 1 {name=l67 sig_type=std_logic lab=s0_n}
C {lab_pin.sym} 20 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MNS0D l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l69 sig_type=std_logic lab=s0_n}
C {lab_pin.sym} 230 0 0 0 {name=l70 sig_type=std_logic lab=mb0}
C {lab_pin.sym} 270 30 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPS0C l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l73 sig_type=std_logic lab=s0_p}
C {lab_pin.sym} 480 0 0 0 {name=l74 sig_type=std_logic lab=ckd0}
C {lab_pin.sym} 520 30 0 1 {name=l75 sig_type=std_logic lab=en0}
C {lab_pin.sym} 520 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MPS0D l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 0 0 0 {name=l78 sig_type=std_logic lab=mb0}
C {lab_pin.sym} 770 30 0 1 {name=l79 sig_type=std_logic lab=s0_p}
C {lab_pin.sym} 770 0 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNEB0 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l81 sig_type=std_logic lab=eb0}
C {lab_pin.sym} 980 0 0 0 {name=l82 sig_type=std_logic lab=en0}
C {lab_pin.sym} 1020 30 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MPEB0 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 0 0 0 {name=l86 sig_type=std_logic lab=en0}
C {lab_pin.sym} 1270 30 0 1 {name=l87 sig_type=std_logic lab=eb0}
C {lab_pin.sym} 1270 0 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNFS0C l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l89 sig_type=std_logic lab=en0}
C {lab_pin.sym} 1480 0 0 0 {name=l90 sig_type=std_logic lab=ckd0}
C {lab_pin.sym} 1520 30 0 1 {name=l91 sig_type=std_logic lab=fs0_n}
C {lab_pin.sym} 1520 0 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=MNFS0D l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 1 {name=l93 sig_type=std_logic lab=fs0_n}
C {lab_pin.sym} 1730 0 0 0 {name=l94 sig_type=std_logic lab=eb0}
C {lab_pin.sym} 1770 30 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPFS0C l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l97 sig_type=std_logic lab=fs0_p}
C {lab_pin.sym} -20 300 0 0 {name=l98 sig_type=std_logic lab=ckn0}
C {lab_pin.sym} 20 330 0 1 {name=l99 sig_type=std_logic lab=en0}
C {lab_pin.sym} 20 300 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 300 0 0 {name=MPFS0D l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 270 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 300 0 0 {name=l102 sig_type=std_logic lab=eb0}
C {lab_pin.sym} 270 330 0 1 {name=l103 sig_type=std_logic lab=fs0_p}
C {lab_pin.sym} 270 300 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNCKN1 l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l105 sig_type=std_logic lab=ckn1}
C {lab_pin.sym} 480 300 0 0 {name=l106 sig_type=std_logic lab=CLK1}
C {lab_pin.sym} 520 330 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=MPCKN1 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 270 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 300 0 0 {name=l110 sig_type=std_logic lab=CLK1}
C {lab_pin.sym} 770 330 0 1 {name=l111 sig_type=std_logic lab=ckn1}
C {lab_pin.sym} 770 300 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNCKD1 l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l113 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 980 300 0 0 {name=l114 sig_type=std_logic lab=ckn1}
C {lab_pin.sym} 1020 330 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 300 0 0 {name=MPCKD1 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 270 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 300 0 0 {name=l118 sig_type=std_logic lab=ckn1}
C {lab_pin.sym} 1270 330 0 1 {name=l119 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 1270 300 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNM1C l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l121 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1480 300 0 0 {name=l122 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 1520 330 0 1 {name=l123 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 1520 300 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 300 0 0 {name=MNM1A l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 270 0 1 {name=l125 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} 1730 300 0 0 {name=l126 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1770 330 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 300 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNM1B l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l129 sig_type=std_logic lab=m1_n}
C {lab_pin.sym} -20 600 0 0 {name=l130 sig_type=std_logic lab=en0}
C {lab_pin.sym} 20 630 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=MPM1C l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l133 sig_type=std_logic lab=m1_p1}
C {lab_pin.sym} 230 600 0 0 {name=l134 sig_type=std_logic lab=ckn1}
C {lab_pin.sym} 270 630 0 1 {name=l135 sig_type=std_logic lab=m1}
C {lab_pin.sym} 270 600 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MPM1B l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l137 sig_type=std_logic lab=m1_p2}
C {lab_pin.sym} 480 600 0 0 {name=l138 sig_type=std_logic lab=en0}
C {lab_pin.sym} 520 630 0 1 {name=l139 sig_type=std_logic lab=m1_p1}
C {lab_pin.sym} 520 600 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=MPM1A l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 570 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 600 0 0 {name=l142 sig_type=std_logic lab=sn}
C {lab_pin.sym} 770 630 0 1 {name=l143 sig_type=std_logic lab=m1_p2}
C {lab_pin.sym} 770 600 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MNMB1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l145 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 980 600 0 0 {name=l146 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1020 630 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 600 0 0 {name=MPMB1 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 570 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 600 0 0 {name=l150 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1270 630 0 1 {name=l151 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 1270 600 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNFM1C l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l153 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1480 600 0 0 {name=l154 sig_type=std_logic lab=ckn1}
C {lab_pin.sym} 1520 630 0 1 {name=l155 sig_type=std_logic lab=fm1_n}
C {lab_pin.sym} 1520 600 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 600 0 0 {name=MNFM1D l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 570 0 1 {name=l157 sig_type=std_logic lab=fm1_n}
C {lab_pin.sym} 1730 600 0 0 {name=l158 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 1770 630 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 600 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPFM1C l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l161 sig_type=std_logic lab=fm1_p}
C {lab_pin.sym} -20 900 0 0 {name=l162 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 20 930 0 1 {name=l163 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 900 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 900 0 0 {name=MPFM1D l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 870 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 230 900 0 0 {name=l166 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 270 930 0 1 {name=l167 sig_type=std_logic lab=fm1_p}
C {lab_pin.sym} 270 900 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MNS1C l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l169 sig_type=std_logic lab=en1}
C {lab_pin.sym} 480 900 0 0 {name=l170 sig_type=std_logic lab=ckn1}
C {lab_pin.sym} 520 930 0 1 {name=l171 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 520 900 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 900 0 0 {name=MNS1D l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 870 0 1 {name=l173 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 730 900 0 0 {name=l174 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 770 930 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 900 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MPS1C l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l177 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 980 900 0 0 {name=l178 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 1020 930 0 1 {name=l179 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1020 900 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 900 0 0 {name=MPS1D l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 870 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 900 0 0 {name=l182 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 1270 930 0 1 {name=l183 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 1270 900 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MNEB1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l185 sig_type=std_logic lab=eb1}
C {lab_pin.sym} 1480 900 0 0 {name=l186 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1520 930 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 900 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 900 0 0 {name=MPEB1 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 870 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1730 900 0 0 {name=l190 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1770 930 0 1 {name=l191 sig_type=std_logic lab=eb1}
C {lab_pin.sym} 1770 900 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNFS1C l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l193 sig_type=std_logic lab=en1}
C {lab_pin.sym} -20 1200 0 0 {name=l194 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 20 1230 0 1 {name=l195 sig_type=std_logic lab=fs1_n}
C {lab_pin.sym} 20 1200 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1200 0 0 {name=MNFS1D l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1170 0 1 {name=l197 sig_type=std_logic lab=fs1_n}
C {lab_pin.sym} 230 1200 0 0 {name=l198 sig_type=std_logic lab=eb1}
C {lab_pin.sym} 270 1230 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 1200 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MPFS1C l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l201 sig_type=std_logic lab=fs1_p}
C {lab_pin.sym} 480 1200 0 0 {name=l202 sig_type=std_logic lab=ckn1}
C {lab_pin.sym} 520 1230 0 1 {name=l203 sig_type=std_logic lab=en1}
C {lab_pin.sym} 520 1200 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1200 0 0 {name=MPFS1D l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1170 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 1200 0 0 {name=l206 sig_type=std_logic lab=eb1}
C {lab_pin.sym} 770 1230 0 1 {name=l207 sig_type=std_logic lab=fs1_p}
C {lab_pin.sym} 770 1200 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MNSN l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l209 sig_type=std_logic lab=sn}
C {lab_pin.sym} 980 1200 0 0 {name=l210 sig_type=std_logic lab=S}
C {lab_pin.sym} 1020 1230 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1200 0 0 {name=MPSN l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1170 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 1200 0 0 {name=l214 sig_type=std_logic lab=S}
C {lab_pin.sym} 1270 1230 0 1 {name=l215 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1270 1200 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNA1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l217 sig_type=std_logic lab=y}
C {lab_pin.sym} 1480 1200 0 0 {name=l218 sig_type=std_logic lab=CLK0}
C {lab_pin.sym} 1520 1230 0 1 {name=l219 sig_type=std_logic lab=na0}
C {lab_pin.sym} 1520 1200 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1200 0 0 {name=MNA2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1170 0 1 {name=l221 sig_type=std_logic lab=na0}
C {lab_pin.sym} 1730 1200 0 0 {name=l222 sig_type=std_logic lab=en0}
C {lab_pin.sym} 1770 1230 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 1200 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNA3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l225 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 1500 0 0 {name=l226 sig_type=std_logic lab=CLK1}
C {lab_pin.sym} 20 1530 0 1 {name=l227 sig_type=std_logic lab=na1}
C {lab_pin.sym} 20 1500 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1500 0 0 {name=MNA4 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1470 0 1 {name=l229 sig_type=std_logic lab=na1}
C {lab_pin.sym} 230 1500 0 0 {name=l230 sig_type=std_logic lab=en1}
C {lab_pin.sym} 270 1530 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 1500 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=MPA1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1500 0 0 {name=l234 sig_type=std_logic lab=CLK0}
C {lab_pin.sym} 520 1530 0 1 {name=l235 sig_type=std_logic lab=pa}
C {lab_pin.sym} 520 1500 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1500 0 0 {name=MPA2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1470 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 1500 0 0 {name=l238 sig_type=std_logic lab=en0}
C {lab_pin.sym} 770 1530 0 1 {name=l239 sig_type=std_logic lab=pa}
C {lab_pin.sym} 770 1500 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MPA3 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l241 sig_type=std_logic lab=pa}
C {lab_pin.sym} 980 1500 0 0 {name=l242 sig_type=std_logic lab=CLK1}
C {lab_pin.sym} 1020 1530 0 1 {name=l243 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 1500 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1500 0 0 {name=MPA4 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1470 0 1 {name=l245 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1230 1500 0 0 {name=l246 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1270 1530 0 1 {name=l247 sig_type=std_logic lab=y}
C {lab_pin.sym} 1270 1500 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MNO l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l249 sig_type=std_logic lab=CLKO}
C {lab_pin.sym} 1480 1500 0 0 {name=l250 sig_type=std_logic lab=y}
C {lab_pin.sym} 1520 1530 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1500 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1500 0 0 {name=MPO l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1470 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1730 1500 0 0 {name=l254 sig_type=std_logic lab=y}
C {lab_pin.sym} 1770 1530 0 1 {name=l255 sig_type=std_logic lab=CLKO}
C {lab_pin.sym} 1770 1500 0 1 {name=l256 sig_type=std_logic lab=VDD}
