v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {apscan_celem_1: Martin C-element, Z+ = AB + Z(A+B)
x is the inverted state; Z = not x.
Output inverter MN3/MP3 = kit inv_1 sizes (N 0.74u / P 1.12u).
Keeper MN4/MP4 (Z -> x) at the Act.a minimum W = 0.15u: it only has to beat leakage.
Set/reset stacks N 0.74u / P 1.24u: a series pair acts as half width,
about twice the keeper's strength (the paper's doubled SET_RESET module against the LOOP).
All devices L = 0.13u.} -120 -520 0 0 0.3 0.3 {}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -20 0 0 {name=p2 lab=B}
C {opin.sym} 1000 0 0 0 {name=p3 lab=Z}
C {iopin.sym} -200 20 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 60 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP2 l=0.13u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 -150 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -180 0 1 {name=l7 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 150 0 0 {name=l10 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 180 0 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 150 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP3 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -120 0 1 {name=l17 sig_type=std_logic lab=Z}
C {lab_pin.sym} 380 -150 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 -180 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -150 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l21 sig_type=std_logic lab=Z}
C {lab_pin.sym} 380 150 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 180 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 150 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -120 0 1 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 -150 0 0 {name=l26 sig_type=std_logic lab=Z}
C {lab_pin.sym} 820 -180 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -150 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 150 0 0 {name=l30 sig_type=std_logic lab=Z}
C {lab_pin.sym} 820 180 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=l32 sig_type=std_logic lab=VSS}
