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
| D | input | 4.35 |  |
| C | input | 6.67 | clock |
| I | input | 3.60 |  |
| A | input | 6.34 | clock |
| B | input | 6.08 | clock |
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
| C->L1 delay rise (ps) | 276 | 421.8 | 421.7 | 193.5 | 414.9 |
| C->L1 delay fall (ps) | 350.2 | 540.3 | 538.3 | 235.5 | 543.9 |
| C->L1 slew rise (ps) | 190 | 292.3 | 292.1 | 124.9 | 274.2 |
| C->L1 slew fall (ps) | 158.4 | 256 | 260.7 | 108.2 | 236.6 |
| C->L1 energy rise (fJ) | 24.18 | 19.34 | 19.71 | 29.35 | 19.44 |
| C->L1 energy fall (fJ) | 25.8 | 20.99 | 20.78 | 32.47 | 20.58 |
| D->L1 delay rise (ps) | 296.2 | 456.4 | 456.9 | 205.1 | 449.9 |
| D->L1 delay fall (ps) | 328.9 | 510.4 | 507.2 | 219.5 | 514.1 |
| D->L1 slew rise (ps) | 190.6 | 292.6 | 294.5 | 124.5 | 274.3 |
| D->L1 slew fall (ps) | 158.4 | 256 | 260.5 | 108 | 236.5 |
| D->L1 energy rise (fJ) | 21.28 | 16.77 | 17.15 | 26.15 | 17.43 |
| D->L1 energy fall (fJ) | 23.22 | 18.86 | 18.66 | 29.57 | 18.88 |
| A->L1 delay rise (ps) | 292.4 | 447.9 | 448.7 | 204.8 | 439.1 |
| A->L1 delay fall (ps) | 367.2 | 566.5 | 564.3 | 246.9 | 569.4 |
| A->L1 slew rise (ps) | 192.6 | 297 | 297.1 | 125.6 | 275.8 |
| A->L1 slew fall (ps) | 162 | 261.8 | 266.6 | 110.6 | 241.2 |
| A->L1 energy rise (fJ) | 25.68 | 20.86 | 21.01 | 31.61 | 20.47 |
| A->L1 energy fall (fJ) | 25.6 | 20.56 | 20.64 | 31.65 | 20.22 |
| I->L1 delay rise (ps) | 309.8 | 479.2 | 480.3 | 214.8 | 468.6 |
| I->L1 delay fall (ps) | 349.2 | 540.8 | 537.2 | 232.4 | 543.1 |
| I->L1 slew rise (ps) | 192.8 | 295.3 | 295.8 | 126.4 | 275.7 |
| I->L1 slew fall (ps) | 162.4 | 262.2 | 267 | 110.6 | 241.8 |
| I->L1 energy rise (fJ) | 23.77 | 19.23 | 19.37 | 29.2 | 18.77 |
| I->L1 energy fall (fJ) | 23.28 | 18.63 | 18.72 | 28.8 | 18.23 |
| B->L2 delay rise (ps) | 244.4 | 370 | 369.9 | 171.5 | 364.6 |
| B->L2 delay fall (ps) | 303.9 | 465.1 | 463.8 | 206.3 | 469 |
| B->L2 slew rise (ps) | 174.6 | 269.2 | 270.2 | 113 | 253.3 |
| B->L2 slew fall (ps) | 141.7 | 230.5 | 234.7 | 96.41 | 213.6 |
| B->L2 energy rise (fJ) | 18.05 | 14.8 | 14.9 | 22.11 | 14.46 |
| B->L2 energy fall (fJ) | 20.32 | 16.28 | 16.35 | 25.16 | 16.22 |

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
