# apscan_lssd_1

LSSD scan latch pair, drive 1: L1 = D (C) or I (A), L2 = L1 (B).

![apscan_lssd_1](apscan_lssd_1.png)

<img src="apscan_lssd_1_sym.svg" width="240" alt="apscan_lssd_1 symbol">

Schematic and symbol: [xschem/apscan_lssd_1.sch](../../xschem/apscan_lssd_1.sch), [xschem/apscan_lssd_1.sym](../../xschem/apscan_lssd_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

10.56 x 7.56 um (22 sites), area 79.8336 um2, 36 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| L1 | output |  | state_function IQ1 |
| L2 | output |  | state_function IQ2 |
| D | input | 4.34 |  |
| C | input | 6.73 | clock |
| I | input | 3.61 |  |
| A | input | 6.73 | clock |
| B | input | 6.32 | clock |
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
| C->L1 delay rise (ps) | 264.5 | 403.3 | 403.3 | 185 | 396.4 |
| C->L1 delay fall (ps) | 334.9 | 516.7 | 515.3 | 225.6 | 519 |
| C->L1 slew rise (ps) | 189.3 | 291.2 | 289.8 | 123.1 | 271.6 |
| C->L1 slew fall (ps) | 155.3 | 251.6 | 256.2 | 106 | 232.7 |
| C->L1 energy rise (fJ) | 22.78 | 18.49 | 18.56 | 28.04 | 18.29 |
| C->L1 energy fall (fJ) | 25.24 | 20.2 | 20.21 | 31.24 | 20.07 |
| D->L1 delay rise (ps) | 284.6 | 438.1 | 438.1 | 196.6 | 431.2 |
| D->L1 delay fall (ps) | 313.5 | 486.5 | 483.7 | 209.4 | 488.9 |
| D->L1 slew rise (ps) | 189.1 | 289.9 | 290.6 | 122.8 | 271.5 |
| D->L1 slew fall (ps) | 155.3 | 251.5 | 256.1 | 105.9 | 232.7 |
| D->L1 energy rise (fJ) | 19.82 | 15.89 | 15.97 | 24.82 | 16.26 |
| D->L1 energy fall (fJ) | 22.55 | 18.02 | 18.09 | 28.3 | 18.32 |
| A->L1 delay rise (ps) | 280.3 | 428.5 | 429.4 | 196.1 | 419.3 |
| A->L1 delay fall (ps) | 353.8 | 546.1 | 544.1 | 238.1 | 547.2 |
| A->L1 slew rise (ps) | 190.6 | 292.7 | 292.9 | 124 | 273.1 |
| A->L1 slew fall (ps) | 158.7 | 257 | 261.9 | 108.3 | 236.9 |
| A->L1 energy rise (fJ) | 24.38 | 19.8 | 19.94 | 29.97 | 19.42 |
| A->L1 energy fall (fJ) | 25.21 | 20.24 | 20.32 | 31.13 | 19.94 |
| I->L1 delay rise (ps) | 298 | 460.6 | 461.5 | 206.2 | 449.9 |
| I->L1 delay fall (ps) | 333.3 | 516.5 | 513.2 | 221.9 | 517.5 |
| I->L1 slew rise (ps) | 190.3 | 294.5 | 293.4 | 124.5 | 273.3 |
| I->L1 slew fall (ps) | 159 | 257.4 | 262.1 | 108.4 | 237.5 |
| I->L1 energy rise (fJ) | 22.24 | 17.99 | 18.13 | 27.31 | 17.53 |
| I->L1 energy fall (fJ) | 22.63 | 18.1 | 18.2 | 27.99 | 17.71 |
| B->L2 delay rise (ps) | 235 | 354.2 | 353.7 | 164.8 | 348.4 |
| B->L2 delay fall (ps) | 294.8 | 450.9 | 449.9 | 200.8 | 453.6 |
| B->L2 slew rise (ps) | 174.4 | 269.7 | 268.5 | 113 | 252.6 |
| B->L2 slew fall (ps) | 139.8 | 227.9 | 232.1 | 95.34 | 211.5 |
| B->L2 energy rise (fJ) | 17.52 | 14.4 | 14.49 | 21.51 | 14.07 |
| B->L2 energy fall (fJ) | 19.69 | 15.82 | 15.86 | 24.35 | 15.75 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| setup_falling D rise / C (ps) | 114.8 | 179.2 | 181.2 | 82.56 | 181.2 |
| setup_falling D fall / C (ps) | 110.8 | 173.2 | 171.2 | 74.51 | 197.3 |
| hold_falling D rise / C (ps) | -112.8 | -177.2 | -179.2 | -80.55 | -179.2 |
| hold_falling D fall / C (ps) | -108.7 | -171.2 | -169.1 | -72.49 | -195.3 |
| min pulse C high (ps) | 95.2 | 150.7 | 152.7 | 67.44 | 146.8 |
| setup_falling I rise / A (ps) | 118.8 | 189.3 | 191.3 | 84.57 | 185.3 |
| setup_falling I fall / A (ps) | 124.8 | 197.3 | 193.3 | 80.55 | 199.4 |
| hold_falling I rise / A (ps) | -116.8 | -187.3 | -189.3 | -82.56 | -183.2 |
| hold_falling I fall / A (ps) | -122.8 | -195.3 | -191.3 | -78.53 | -197.3 |
| min pulse A high (ps) | 101.2 | 160.7 | 162.6 | 71.4 | 160.7 |
| min pulse B high (ps) | 77.35 | 121 | 123 | 57.52 | 119 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.5137 | 2.435 | 7.85 | 0.9414 | 0.02386 |
