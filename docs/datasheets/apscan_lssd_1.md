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
| C | input | 6.69 | clock |
| I | input | 3.63 |  |
| A | input | 6.34 | clock |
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
| C->L1 delay rise (ps) | 276.1 | 422 | 421.9 | 193.5 | 415.4 |
| C->L1 delay fall (ps) | 350.6 | 540.8 | 538.9 | 235.8 | 544.5 |
| C->L1 slew rise (ps) | 189.9 | 291.9 | 291.8 | 124.2 | 273.4 |
| C->L1 slew fall (ps) | 158 | 255.4 | 260.1 | 107.9 | 236 |
| C->L1 energy rise (fJ) | 24.15 | 19.31 | 19.68 | 29.27 | 19.45 |
| C->L1 energy fall (fJ) | 25.83 | 20.97 | 20.74 | 32.43 | 20.6 |
| D->L1 delay rise (ps) | 296 | 456.4 | 456.7 | 204.9 | 449.8 |
| D->L1 delay fall (ps) | 329 | 510.4 | 507.2 | 219.3 | 514.2 |
| D->L1 slew rise (ps) | 189.9 | 291.8 | 292.1 | 124.3 | 273.3 |
| D->L1 slew fall (ps) | 158 | 255.3 | 260.1 | 107.9 | 235.9 |
| D->L1 energy rise (fJ) | 21.29 | 16.77 | 17.15 | 26.12 | 17.43 |
| D->L1 energy fall (fJ) | 23.19 | 18.85 | 18.63 | 29.53 | 18.89 |
| A->L1 delay rise (ps) | 292.4 | 448 | 448.8 | 204.9 | 439.9 |
| A->L1 delay fall (ps) | 367.9 | 567.4 | 565.2 | 247.2 | 569.9 |
| A->L1 slew rise (ps) | 191.5 | 294.8 | 294.6 | 125.5 | 275.2 |
| A->L1 slew fall (ps) | 161.8 | 261.1 | 266 | 110.2 | 240.6 |
| A->L1 energy rise (fJ) | 25.66 | 20.84 | 20.98 | 31.51 | 20.49 |
| A->L1 energy fall (fJ) | 25.53 | 20.51 | 20.61 | 31.6 | 20.23 |
| I->L1 delay rise (ps) | 309.7 | 479.2 | 480.3 | 214.6 | 468.7 |
| I->L1 delay fall (ps) | 349.2 | 540.9 | 537.3 | 232.3 | 543.1 |
| I->L1 slew rise (ps) | 191.6 | 295.2 | 295.4 | 125.5 | 275 |
| I->L1 slew fall (ps) | 162.1 | 261.6 | 266.4 | 110.4 | 241 |
| I->L1 energy rise (fJ) | 23.77 | 19.23 | 19.36 | 29.17 | 18.77 |
| I->L1 energy fall (fJ) | 23.28 | 18.62 | 18.72 | 28.8 | 18.23 |
| B->L2 delay rise (ps) | 244.4 | 370.4 | 370 | 171.5 | 365.4 |
| B->L2 delay fall (ps) | 304.2 | 465.7 | 464.3 | 206.4 | 469.6 |
| B->L2 slew rise (ps) | 174.3 | 269.2 | 269 | 113.1 | 251.8 |
| B->L2 slew fall (ps) | 141.5 | 230 | 234.4 | 96.3 | 213.5 |
| B->L2 energy rise (fJ) | 17.98 | 14.76 | 14.86 | 22.02 | 14.48 |
| B->L2 energy fall (fJ) | 20.3 | 16.29 | 16.34 | 25.12 | 16.24 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| setup_falling D rise / C (ps) | 134.9 | 215.5 | 219.5 | 94.64 | 215.5 |
| setup_falling D fall / C (ps) | 149 | 231.6 | 229.6 | 94.64 | 269.8 |
| hold_falling D rise / C (ps) | -90.62 | -143 | -143 | -62.42 | -149 |
| hold_falling D fall / C (ps) | -90.62 | -143 | -136.9 | -58.4 | -167.1 |
| min pulse C high (ps) | 101.2 | 162.6 | 164.6 | 73.39 | 158.7 |
| setup_falling I rise / A (ps) | 145 | 229.6 | 231.6 | 102.7 | 229.6 |
| setup_falling I fall / A (ps) | 159.1 | 255.7 | 249.7 | 100.7 | 265.8 |
| hold_falling I rise / A (ps) | -96.66 | -155.1 | -155.1 | -68.46 | -159.1 |
| hold_falling I fall / A (ps) | -98.67 | -155.1 | -153 | -62.42 | -169.1 |
| min pulse A high (ps) | 107.1 | 172.6 | 174.5 | 77.35 | 170.6 |
| min pulse B high (ps) | 85.29 | 132.9 | 132.9 | 61.49 | 130.9 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.5137 | 2.435 | 7.85 | 0.9414 | 0.02386 |
