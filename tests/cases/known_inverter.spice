* A circuit with a known answer for the timing helpers (tests/test_latch_clock.py):
* a 20 fF input capacitor and a kit-model inverter driving 200 fF.
.subckt known A Y VDD VSS
C1 A VSS 20f
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
C2 Y VSS 200f
.ends
