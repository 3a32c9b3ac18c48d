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
| D | input | 4.43 |  |
| C | input | 6.31 | clock |
| I | input | 3.62 |  |
| A | input | 6.37 | clock |
| B | input | 6.09 | clock |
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
| C->L1 delay rise (ps) | 226.7 | 345.4 | 345.7 | 162 | 344.9 |
| C->L1 delay fall (ps) | 312.9 | 477.8 | 473.3 | 209.9 | 490.3 |
| C->L1 slew rise (ps) | 113.7 | 176.1 | 177.2 | 76.24 | 162.2 |
| C->L1 slew fall (ps) | 109.1 | 174 | 176.5 | 73.51 | 161.9 |
| C->L1 energy rise (fJ) | 27.13 | 21.87 | 22.07 | 33.78 | 21.73 |
| C->L1 energy fall (fJ) | 30.08 | 23.95 | 24.02 | 37.41 | 23.81 |
| D->L1 delay rise (ps) | 246.6 | 379.6 | 380.2 | 173.5 | 378.8 |
| D->L1 delay fall (ps) | 292.2 | 448.1 | 443 | 194.6 | 460.5 |
| D->L1 slew rise (ps) | 113.9 | 176.2 | 177.1 | 76.23 | 162.4 |
| D->L1 slew fall (ps) | 109.2 | 174.1 | 176.6 | 73.62 | 161.9 |
| D->L1 energy rise (fJ) | 24.55 | 19.59 | 19.75 | 30.98 | 19.98 |
| D->L1 energy fall (fJ) | 27.82 | 22.17 | 22.28 | 34.9 | 22.46 |
| A->L1 delay rise (ps) | 242.4 | 370.6 | 371.6 | 172.8 | 368.4 |
| A->L1 delay fall (ps) | 330.1 | 504.2 | 499.8 | 221.5 | 516.2 |
| A->L1 slew rise (ps) | 116.3 | 180.1 | 181.6 | 77.91 | 166.1 |
| A->L1 slew fall (ps) | 113.3 | 180.3 | 182.8 | 76.18 | 167.1 |
| A->L1 energy rise (fJ) | 29.13 | 23.52 | 23.68 | 36.04 | 23.1 |
| A->L1 energy fall (fJ) | 29.99 | 23.99 | 24.13 | 37.35 | 23.66 |
| I->L1 delay rise (ps) | 260.7 | 403.3 | 404.7 | 183.3 | 399.2 |
| I->L1 delay fall (ps) | 311.9 | 478.1 | 472.4 | 207.1 | 489.5 |
| I->L1 slew rise (ps) | 116.2 | 181 | 182.3 | 78.58 | 166.2 |
| I->L1 slew fall (ps) | 114.1 | 182.4 | 184.7 | 76.48 | 169.1 |
| I->L1 energy rise (fJ) | 27.31 | 21.99 | 22.13 | 33.8 | 21.57 |
| I->L1 energy fall (fJ) | 27.74 | 22.14 | 22.27 | 34.52 | 21.7 |
| B->L2 delay rise (ps) | 199.7 | 299.6 | 299.6 | 144.1 | 299.7 |
| B->L2 delay fall (ps) | 285 | 430.7 | 427.1 | 193.5 | 441.3 |
| B->L2 slew rise (ps) | 103.8 | 161.5 | 161.7 | 69.29 | 150.9 |
| B->L2 slew fall (ps) | 99.2 | 158.3 | 160.4 | 66.67 | 148.8 |
| B->L2 energy rise (fJ) | 22.48 | 18.24 | 18.34 | 27.82 | 18.06 |
| B->L2 energy fall (fJ) | 25.46 | 20.38 | 20.49 | 31.59 | 20.22 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| setup_falling D rise / C (ps) | 138.9 | 215.5 | 217.5 | 100.7 | 219.5 |
| setup_falling D fall / C (ps) | 145 | 223.5 | 219.5 | 96.66 | 247.7 |
| hold_falling D rise / C (ps) | -136.9 | -213.4 | -215.5 | -98.67 | -217.5 |
| hold_falling D fall / C (ps) | -143 | -221.5 | -217.5 | -94.64 | -245.7 |
| min pulse C high (ps) | 121 | 190.4 | 192.4 | 85.29 | 188.4 |
| setup_falling I rise / A (ps) | 143 | 227.5 | 229.6 | 102.7 | 223.5 |
| setup_falling I fall / A (ps) | 161.1 | 251.7 | 247.7 | 102.7 | 255.7 |
| hold_falling I rise / A (ps) | -141 | -225.5 | -227.5 | -100.7 | -221.5 |
| hold_falling I fall / A (ps) | -159.1 | -249.7 | -245.7 | -100.7 | -253.7 |
| min pulse A high (ps) | 125 | 198.3 | 200.3 | 89.25 | 196.4 |
| min pulse B high (ps) | 101.2 | 158.7 | 160.7 | 73.39 | 158.7 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.6386 | 3.016 | 9.623 | 1.165 | 0.02871 |
