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
| D | input | 4.35 |  |
| C | input | 6.69 | clock |
| I | input | 3.62 |  |
| A | input | 6.34 | clock |
| B | input | 6.03 | clock |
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
| C->L1 delay rise (ps) | 225.6 | 342.7 | 343 | 161.7 | 341.8 |
| C->L1 delay fall (ps) | 311.5 | 474.4 | 470.7 | 209.9 | 486.3 |
| C->L1 slew rise (ps) | 113.2 | 174.9 | 176.1 | 75.98 | 161.7 |
| C->L1 slew fall (ps) | 108.1 | 172.3 | 174.7 | 73.06 | 160.5 |
| C->L1 energy rise (fJ) | 27.04 | 21.81 | 22.01 | 33.66 | 21.69 |
| C->L1 energy fall (fJ) | 29.88 | 23.85 | 23.93 | 37.19 | 23.73 |
| D->L1 delay rise (ps) | 245.7 | 377.6 | 378.2 | 173.3 | 376.6 |
| D->L1 delay fall (ps) | 290.8 | 445.3 | 440.2 | 194.3 | 457.3 |
| D->L1 slew rise (ps) | 113.5 | 175.1 | 176.1 | 75.97 | 162 |
| D->L1 slew fall (ps) | 108.3 | 172.5 | 174.6 | 73.22 | 160.3 |
| D->L1 energy rise (fJ) | 24.11 | 19.24 | 19.39 | 30.39 | 19.63 |
| D->L1 energy fall (fJ) | 27.29 | 21.74 | 21.83 | 34.28 | 22 |
| A->L1 delay rise (ps) | 240.8 | 367.1 | 368.1 | 172.2 | 364.9 |
| A->L1 delay fall (ps) | 327 | 498.4 | 494.5 | 220.3 | 510.1 |
| A->L1 slew rise (ps) | 115.9 | 178.9 | 180.4 | 77.65 | 165 |
| A->L1 slew fall (ps) | 112.1 | 178.7 | 181.4 | 75.81 | 166 |
| A->L1 energy rise (fJ) | 28.41 | 22.93 | 23.09 | 35.17 | 22.56 |
| A->L1 energy fall (fJ) | 29.67 | 23.71 | 23.88 | 37.01 | 23.4 |
| I->L1 delay rise (ps) | 258.6 | 399.1 | 400.4 | 182.4 | 395 |
| I->L1 delay fall (ps) | 309 | 472.6 | 467 | 205.9 | 483.6 |
| I->L1 slew rise (ps) | 115.6 | 179.7 | 181.2 | 78.3 | 165.1 |
| I->L1 slew fall (ps) | 113.2 | 180.5 | 183 | 76.12 | 167.3 |
| I->L1 energy rise (fJ) | 26.51 | 21.34 | 21.48 | 32.89 | 20.9 |
| I->L1 energy fall (fJ) | 27.41 | 21.87 | 22.01 | 34.14 | 21.44 |
| B->L2 delay rise (ps) | 198 | 296.7 | 296.6 | 143 | 296.8 |
| B->L2 delay fall (ps) | 284.5 | 430.1 | 426.5 | 193.3 | 440.6 |
| B->L2 slew rise (ps) | 103.7 | 160.9 | 161.9 | 69.35 | 150.7 |
| B->L2 slew fall (ps) | 98.77 | 157.8 | 159.7 | 66.39 | 148.2 |
| B->L2 energy rise (fJ) | 22.44 | 18.2 | 18.29 | 27.76 | 18.01 |
| B->L2 energy fall (fJ) | 25.29 | 20.26 | 20.37 | 31.37 | 20.08 |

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
