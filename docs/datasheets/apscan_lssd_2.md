# apscan_lssd_2

LSSD scan latch pair, drive 2: L1 = D (C) or I (A), L2 = L1 (B).

![apscan_lssd_2](apscan_lssd_2.png)

<img src="apscan_lssd_2_sym.svg" width="240" alt="apscan_lssd_2 symbol">

Schematic and symbol: [xschem/apscan_lssd_2.sch](../../xschem/apscan_lssd_2.sch), [xschem/apscan_lssd_2.sym](../../xschem/apscan_lssd_2.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

10.56 x 7.56 um (22 sites), area 79.8336 um2, 40 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| L1 | output |  | state_function IQ1 |
| L2 | output |  | state_function IQ2 |
| D | input | 4.34 |  |
| C | input | 6.69 | clock |
| I | input | 3.63 |  |
| A | input | 6.34 | clock |
| B | input | 6.02 | clock |
| VDD | power | | rail at y = 3.78 um |
| VSS | ground | | rails at y = 0 and 7.56 um |

## Function

```
statetable ("D C I A B", "IQ1 IQ2") {
  table : "- L - L L : - - : N N, \
    L H - L L : - - : L N, \
    H H - L L : - - : H N, \
    - L L H L : - - : L N, \
    - L H H L : - - : H N, \
    - L - L H : L - : N L, \
    - L - L H : H - : N H, \
    - H - H - : - - : X X, \
    L H - L H : - - : L L, \
    H H - L H : - - : H H, \
    - L L H H : - - : L L, \
    - L H H H : - - : H H";
}
L1: state_function "IQ1"
L2: state_function "IQ2"
```

## Timing, energy and leakage at the five corners

Arcs at input slew 0.0966 ns (20-80 %) and load 0.039 pF; delay 50 %-50 %, slew 20-80 %, internal energy per output edge (the load's C V^2 / 2 not included).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| C->L1 delay rise (ps) | 225.8 | 343.2 | 343.5 | 161.8 | 342.7 |
| C->L1 delay fall (ps) | 312 | 475.1 | 471.3 | 210.3 | 487 |
| C->L1 slew rise (ps) | 112.5 | 173.8 | 174.8 | 75.6 | 161.1 |
| C->L1 slew fall (ps) | 107.9 | 171.7 | 174.3 | 72.89 | 160 |
| C->L1 energy rise (fJ) | 26.99 | 21.78 | 21.98 | 33.55 | 21.66 |
| C->L1 energy fall (fJ) | 29.83 | 23.81 | 23.9 | 37.13 | 23.72 |
| D->L1 delay rise (ps) | 245.7 | 377.7 | 378.3 | 173.2 | 377 |
| D->L1 delay fall (ps) | 291 | 445.4 | 440.3 | 194.1 | 457.5 |
| D->L1 slew rise (ps) | 112.7 | 174.2 | 175.2 | 75.69 | 161.2 |
| D->L1 slew fall (ps) | 108 | 171.8 | 174.3 | 72.91 | 159.9 |
| D->L1 energy rise (fJ) | 24.1 | 19.24 | 19.37 | 30.35 | 19.6 |
| D->L1 energy fall (fJ) | 27.25 | 21.72 | 21.82 | 34.24 | 22.05 |
| A->L1 delay rise (ps) | 241.1 | 367.5 | 368.4 | 172.4 | 365.9 |
| A->L1 delay fall (ps) | 327.8 | 499.3 | 495.2 | 220.7 | 510.6 |
| A->L1 slew rise (ps) | 115 | 177.8 | 179.1 | 77.49 | 164.3 |
| A->L1 slew fall (ps) | 111.9 | 178.1 | 180.7 | 75.38 | 165.3 |
| A->L1 energy rise (fJ) | 28.36 | 22.91 | 23.07 | 35.1 | 22.57 |
| A->L1 energy fall (fJ) | 29.61 | 23.69 | 23.85 | 36.86 | 23.39 |
| I->L1 delay rise (ps) | 258.6 | 399.2 | 400.5 | 182.3 | 395.1 |
| I->L1 delay fall (ps) | 309.1 | 472.8 | 467.2 | 205.9 | 483.8 |
| I->L1 slew rise (ps) | 115.4 | 178.6 | 180.1 | 77.69 | 164.6 |
| I->L1 slew fall (ps) | 112.8 | 179.4 | 181.8 | 75.84 | 166.6 |
| I->L1 energy rise (fJ) | 26.5 | 21.32 | 21.47 | 32.81 | 20.87 |
| I->L1 energy fall (fJ) | 27.4 | 21.84 | 21.99 | 34.12 | 21.43 |
| B->L2 delay rise (ps) | 198.3 | 297.3 | 297.2 | 143.1 | 297.9 |
| B->L2 delay fall (ps) | 285.1 | 430.9 | 427.7 | 193.6 | 441.3 |
| B->L2 slew rise (ps) | 103.4 | 160.5 | 161.4 | 69.05 | 149.7 |
| B->L2 slew fall (ps) | 98.62 | 157.4 | 159.5 | 66.3 | 148.3 |
| B->L2 energy rise (fJ) | 22.36 | 18.16 | 18.25 | 27.62 | 18.02 |
| B->L2 energy fall (fJ) | 25.23 | 20.23 | 20.33 | 31.31 | 20.11 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| setup_falling D rise / C (ps) | 138.9 | 219.5 | 221.5 | 100.7 | 221.5 |
| setup_falling D fall / C (ps) | 155.1 | 245.7 | 239.6 | 102.7 | 273.9 |
| hold_falling D rise / C (ps) | -92.63 | -147 | -147 | -66.45 | -155.1 |
| hold_falling D fall / C (ps) | -96.66 | -151 | -147 | -64.44 | -175.2 |
| min pulse C high (ps) | 117 | 186.4 | 188.4 | 83.3 | 184.5 |
| setup_falling I rise / A (ps) | 147 | 235.6 | 237.6 | 104.7 | 235.6 |
| setup_falling I fall / A (ps) | 167.1 | 263.8 | 257.8 | 108.7 | 275.9 |
| hold_falling I rise / A (ps) | -100.7 | -159.1 | -159.1 | -72.49 | -165.1 |
| hold_falling I fall / A (ps) | -104.7 | -165.1 | -161.1 | -66.45 | -175.2 |
| min pulse A high (ps) | 123 | 194.4 | 196.4 | 87.27 | 192.4 |
| min pulse B high (ps) | 101.2 | 156.7 | 158.7 | 73.39 | 156.7 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.6386 | 3.016 | 9.623 | 1.165 | 0.02871 |
