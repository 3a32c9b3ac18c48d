v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {apscan_scelem_after_1 (paper Fig. 6a): Z = not C(an, bn) = C(a, b).
SCL (an, bn) drive the C-element directly; its output zc (= C(an,bn)) is inverted to Z
by MNO/MPO = kit inv_1 sizes (N 0.74u / P 1.12u). 30 + 8 + 2 = 40 devices (paper 42).
Scan control logic (paper Table 2), SC[2:0] -> (a, b):
  000 (A,B) function | 001,101 (0,1) hold | 010,110 (1,0) hold | 011 (SI,SI) load | 100 (0,0), 111 (1,1) set
Minimised (7 literals each):
  a = SC1.(SC0' + SC2 + SI) + SC2'.SC0'.A      b = SC0.(SC1' + SC2 + SI) + SC2'.SC1'.B
CTRL builds an = not a, bn = not b as static CMOS with shared devices (30 = SC_INV 6 + CTRL 24; paper 32):
  pull-down: an-SC1-m, bn-SC0-m; m-(sc0_n | sc1_n | SC2 | SI)-VSS shared. The sc0_n leg only matters
  to an (bn's SC0 device is then off), sc1_n only to bn. The sneak path an-SC1-m-SC0-bn conducts only at
  SC1=SC0=1 (codes 011, 111) where a = b.  Series legs an-sc2_n-sc0_n-A and bn-sc2_n-sc1_n-B.
  pull-up: VDD-SI-q1-SC2-q shared by both sides; ma = (q via sc0_n) | (VDD via SC1), mb = (q via sc1_n) | (VDD via SC0);
  an from ma via sc2_n | sc0_n | A, bn from mb via sc2_n | sc1_n | B.
Sizes (L = 0.13u everywhere):
  SC_INV N 0.52u / P 0.78u: moderate; each drives 4-6 gates and SC is quasi-static.
  CTRL NMOS 0.74u = kit inv_1 NMOS, for up to 3 in series.
  CTRL PMOS 1.24u = the row's maximum, the pull-up has up to 4 in series.
  C-element as apscan_celem_1: stacks N 0.74u / P 1.24u, output inverter N 0.74u / P 1.12u, keeper 0.15u.} -200 -1400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=SI}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=SC[2]}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=SC[1]}
C {ipin.sym} -400 0 0 0 {name=p6 lab=SC[0]}
C {opin.sym} 1000 40 0 0 {name=p7 lab=Z}
C {iopin.sym} -400 80 0 1 {name=p8 lab=VDD}
C {iopin.sym} -400 120 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNI2 l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=sc2_n}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=SC[2]}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 200 0 0 {name=MPI2 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 230 0 1 {name=l5 sig_type=std_logic lab=sc2_n}
C {lab_pin.sym} 230 200 0 0 {name=l6 sig_type=std_logic lab=SC[2]}
C {lab_pin.sym} 270 170 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNI1 l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l9 sig_type=std_logic lab=sc1_n}
C {lab_pin.sym} 480 200 0 0 {name=l10 sig_type=std_logic lab=SC[1]}
C {lab_pin.sym} 520 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 200 0 0 {name=MPI1 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 230 0 1 {name=l13 sig_type=std_logic lab=sc1_n}
C {lab_pin.sym} 730 200 0 0 {name=l14 sig_type=std_logic lab=SC[1]}
C {lab_pin.sym} 770 170 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNI0 l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l17 sig_type=std_logic lab=sc0_n}
C {lab_pin.sym} 980 200 0 0 {name=l18 sig_type=std_logic lab=SC[0]}
C {lab_pin.sym} 1020 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=MPI0 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 230 0 1 {name=l21 sig_type=std_logic lab=sc0_n}
C {lab_pin.sym} 1230 200 0 0 {name=l22 sig_type=std_logic lab=SC[0]}
C {lab_pin.sym} 1270 170 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNA1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=SC[1]}
C {lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=MNB1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=l29 sig_type=std_logic lab=bn}
C {lab_pin.sym} 230 400 0 0 {name=l30 sig_type=std_logic lab=SC[0]}
C {lab_pin.sym} 270 430 0 1 {name=l31 sig_type=std_logic lab=m}
C {lab_pin.sym} 270 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MNM0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l33 sig_type=std_logic lab=m}
C {lab_pin.sym} 480 400 0 0 {name=l34 sig_type=std_logic lab=sc0_n}
C {lab_pin.sym} 520 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=MNM1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=l37 sig_type=std_logic lab=m}
C {lab_pin.sym} 730 400 0 0 {name=l38 sig_type=std_logic lab=sc1_n}
C {lab_pin.sym} 770 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNM2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l41 sig_type=std_logic lab=m}
C {lab_pin.sym} 980 400 0 0 {name=l42 sig_type=std_logic lab=SC[2]}
C {lab_pin.sym} 1020 430 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 400 0 0 {name=MNMI l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 1 {name=l45 sig_type=std_logic lab=m}
C {lab_pin.sym} 1230 400 0 0 {name=l46 sig_type=std_logic lab=SI}
C {lab_pin.sym} 1270 430 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNA2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l49 sig_type=std_logic lab=an}
C {lab_pin.sym} 1480 400 0 0 {name=l50 sig_type=std_logic lab=sc2_n}
C {lab_pin.sym} 1520 430 0 1 {name=l51 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1520 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 400 0 0 {name=MNA3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 370 0 1 {name=l53 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1730 400 0 0 {name=l54 sig_type=std_logic lab=sc0_n}
C {lab_pin.sym} 1770 430 0 1 {name=l55 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1770 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNA4 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l57 sig_type=std_logic lab=k2}
C {lab_pin.sym} 1980 400 0 0 {name=l58 sig_type=std_logic lab=A}
C {lab_pin.sym} 2020 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 400 0 0 {name=MNB2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 370 0 1 {name=l61 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2230 400 0 0 {name=l62 sig_type=std_logic lab=sc2_n}
C {lab_pin.sym} 2270 430 0 1 {name=l63 sig_type=std_logic lab=k3}
C {lab_pin.sym} 2270 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MNB3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l65 sig_type=std_logic lab=k3}
C {lab_pin.sym} 2480 400 0 0 {name=l66 sig_type=std_logic lab=sc1_n}
C {lab_pin.sym} 2520 430 0 1 {name=l67 sig_type=std_logic lab=k4}
C {lab_pin.sym} 2520 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 400 0 0 {name=MNB4 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 370 0 1 {name=l69 sig_type=std_logic lab=k4}
C {lab_pin.sym} 2730 400 0 0 {name=l70 sig_type=std_logic lab=B}
C {lab_pin.sym} 2770 430 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2770 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPQ1 l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 sig_type=std_logic lab=q1}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=SI}
C {lab_pin.sym} 20 570 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=MPQ l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 630 0 1 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 230 600 0 0 {name=l78 sig_type=std_logic lab=SC[2]}
C {lab_pin.sym} 270 570 0 1 {name=l79 sig_type=std_logic lab=q1}
C {lab_pin.sym} 270 600 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MPQA l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l81 sig_type=std_logic lab=ma}
C {lab_pin.sym} 480 600 0 0 {name=l82 sig_type=std_logic lab=sc0_n}
C {lab_pin.sym} 520 570 0 1 {name=l83 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 600 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=MPQB l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 630 0 1 {name=l85 sig_type=std_logic lab=mb}
C {lab_pin.sym} 730 600 0 0 {name=l86 sig_type=std_logic lab=sc1_n}
C {lab_pin.sym} 770 570 0 1 {name=l87 sig_type=std_logic lab=q}
C {lab_pin.sym} 770 600 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPSA l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l89 sig_type=std_logic lab=ma}
C {lab_pin.sym} 980 600 0 0 {name=l90 sig_type=std_logic lab=SC[1]}
C {lab_pin.sym} 1020 570 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 600 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 600 0 0 {name=MPSB l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 630 0 1 {name=l93 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1230 600 0 0 {name=l94 sig_type=std_logic lab=SC[0]}
C {lab_pin.sym} 1270 570 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 600 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPA2 l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l97 sig_type=std_logic lab=an}
C {lab_pin.sym} 1480 600 0 0 {name=l98 sig_type=std_logic lab=sc2_n}
C {lab_pin.sym} 1520 570 0 1 {name=l99 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1520 600 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 600 0 0 {name=MPA3 l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 630 0 1 {name=l101 sig_type=std_logic lab=an}
C {lab_pin.sym} 1730 600 0 0 {name=l102 sig_type=std_logic lab=sc0_n}
C {lab_pin.sym} 1770 570 0 1 {name=l103 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1770 600 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPA4 l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l105 sig_type=std_logic lab=an}
C {lab_pin.sym} 1980 600 0 0 {name=l106 sig_type=std_logic lab=A}
C {lab_pin.sym} 2020 570 0 1 {name=l107 sig_type=std_logic lab=ma}
C {lab_pin.sym} 2020 600 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 600 0 0 {name=MPB2 l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 630 0 1 {name=l109 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2230 600 0 0 {name=l110 sig_type=std_logic lab=sc2_n}
C {lab_pin.sym} 2270 570 0 1 {name=l111 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2270 600 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 600 0 0 {name=MPB3 l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 630 0 1 {name=l113 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2480 600 0 0 {name=l114 sig_type=std_logic lab=sc1_n}
C {lab_pin.sym} 2520 570 0 1 {name=l115 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2520 600 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 600 0 0 {name=MPB4 l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 630 0 1 {name=l117 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2730 600 0 0 {name=l118 sig_type=std_logic lab=B}
C {lab_pin.sym} 2770 570 0 1 {name=l119 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2770 600 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPC1 l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l121 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 800 0 0 {name=l122 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 770 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 800 0 0 {name=MPC2 l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 830 0 1 {name=l125 sig_type=std_logic lab=x}
C {lab_pin.sym} 230 800 0 0 {name=l126 sig_type=std_logic lab=bn}
C {lab_pin.sym} 270 770 0 1 {name=l127 sig_type=std_logic lab=p1}
C {lab_pin.sym} 270 800 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MNC2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l129 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 800 0 0 {name=l130 sig_type=std_logic lab=bn}
C {lab_pin.sym} 520 830 0 1 {name=l131 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 800 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 800 0 0 {name=MNC1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 770 0 1 {name=l133 sig_type=std_logic lab=n1}
C {lab_pin.sym} 730 800 0 0 {name=l134 sig_type=std_logic lab=an}
C {lab_pin.sym} 770 830 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 800 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MPC3 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 1 {name=l137 sig_type=std_logic lab=zc}
C {lab_pin.sym} 980 800 0 0 {name=l138 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 770 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 800 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 800 0 0 {name=MNC3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 770 0 1 {name=l141 sig_type=std_logic lab=zc}
C {lab_pin.sym} 1230 800 0 0 {name=l142 sig_type=std_logic lab=x}
C {lab_pin.sym} 1270 830 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 800 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPC4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l145 sig_type=std_logic lab=x}
C {lab_pin.sym} 1480 800 0 0 {name=l146 sig_type=std_logic lab=zc}
C {lab_pin.sym} 1520 770 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 800 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 800 0 0 {name=MNC4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 770 0 1 {name=l149 sig_type=std_logic lab=x}
C {lab_pin.sym} 1730 800 0 0 {name=l150 sig_type=std_logic lab=zc}
C {lab_pin.sym} 1770 830 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 800 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MPO l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 1 {name=l153 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1980 800 0 0 {name=l154 sig_type=std_logic lab=zc}
C {lab_pin.sym} 2020 770 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 800 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 800 0 0 {name=MNO l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 770 0 1 {name=l157 sig_type=std_logic lab=Z}
C {lab_pin.sym} 2230 800 0 0 {name=l158 sig_type=std_logic lab=zc}
C {lab_pin.sym} 2270 830 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2270 800 0 1 {name=l160 sig_type=std_logic lab=VSS}
