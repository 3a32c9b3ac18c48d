# apscan_scelem_after_1

Scan C-element, control logic after the C-element (paper Fig. 6): Table 2, Z = C(a, b).

![apscan_scelem_after_1](apscan_scelem_after_1.png)

<img src="apscan_scelem_after_1_sym.svg" width="240" alt="apscan_scelem_after_1 symbol">

Schematic and symbol: [xschem/apscan_scelem_after_1.sch](../../xschem/apscan_scelem_after_1.sch), [xschem/apscan_scelem_after_1.sym](../../xschem/apscan_scelem_after_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

14.40 x 7.56 um (30 sites), area 108.8640 um2, 40 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| Z | output |  | state_function IQ, also scan out (SO), right edge |
| A | input | 4.37 |  |
| B | input | 5.32 |  |
| SI | input | 5.25 | scan in, left edge |
| SC[2] | input | 9.29 |  |
| SC[1] | input | 9.85 |  |
| SC[0] | input | 10.22 |  |
| VDD | power | | rail at y = 3.78 um |
| VSS | ground | | rails at y = 0 and 7.56 um |

## Function

```
statetable ("A B SI SC[2] SC[1] SC[0]", "IQ") {
  table : "L L - L L L : - : L, \
    H H - L L L : - : H, \
    L H - L L L : - : N, \
    H L - L L L : - : N, \
    - - - L L H : - : N, \
    - - - L H L : - : N, \
    - - - H L H : - : N, \
    - - - H H L : - : N, \
    - - L L H H : - : L, \
    - - H L H H : - : H, \
    - - - H L L : - : L, \
    - - - H H H : - : H";
}
Z: state_function "IQ"
```

## Timing, energy and leakage at the five corners

Arcs at input slew 0.0966 ns (20-80 %) and load 0.039 pF; delay 50 %-50 %, slew 20-80 %, internal energy per output edge (the load's C V^2 / 2 not included).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| A->Z delay rise (ps) | 515.4 | 804.8 | 792.1 | 331.7 | 870 |
| A->Z delay fall (ps) | 400.2 | 626.3 | 624 | 270.1 | 640.9 |
| A->Z slew rise (ps) | 181.3 | 278.8 | 278.5 | 116.8 | 261.7 |
| A->Z slew fall (ps) | 136.5 | 224.4 | 228.9 | 93.82 | 208.5 |
| A->Z energy rise (fJ) | 46.2 | 36.4 | 36.07 | 54.92 | 39.94 |
| A->Z energy fall (fJ) | 33.07 | 26.42 | 26.46 | 40.4 | 27.03 |
| B->Z delay rise (ps) | 515.8 | 804.8 | 794.1 | 333.8 | 861.8 |
| B->Z delay fall (ps) | 406.1 | 632.7 | 631.6 | 275.5 | 638.9 |
| B->Z slew rise (ps) | 181.2 | 278.3 | 277.7 | 116.5 | 262.6 |
| B->Z slew fall (ps) | 136.4 | 224.4 | 229 | 93.82 | 208.3 |
| B->Z energy rise (fJ) | 44.43 | 35.1 | 34.8 | 52.91 | 38.45 |
| B->Z energy fall (fJ) | 32.91 | 26.32 | 26.45 | 40.25 | 26.47 |
| SI->Z delay rise (ps) | 660.1 | 1028 | 1025 | 440.5 | 1047 |
| SI->Z delay fall (ps) | 874 | 1372 | 1353 | 559.8 | 1418 |
| SI->Z slew rise (ps) | 181.4 | 278.7 | 278.2 | 116.1 | 263.6 |
| SI->Z slew fall (ps) | 136.5 | 224.5 | 229.2 | 93.98 | 208.6 |
| SI->Z energy rise (fJ) | 68.84 | 55.08 | 55.32 | 82.69 | 55.61 |
| SI->Z energy fall (fJ) | 63.67 | 49.78 | 49.89 | 78.51 | 49.71 |
| SC[1]->Z delay rise (ps) | 524.5 | 806.1 | 796.8 | 346.8 | 848.2 |
| SC[1]->Z delay fall (ps) | 398.5 | 622.6 | 619.4 | 267.5 | 636.1 |
| SC[1]->Z slew rise (ps) | 180 | 278 | 277 | 116.5 | 263.2 |
| SC[1]->Z slew fall (ps) | 136.4 | 224.4 | 228.8 | 93.79 | 208.5 |
| SC[1]->Z energy rise (fJ) | 51.87 | 41.49 | 41.34 | 61.68 | 43.87 |
| SC[1]->Z energy fall (fJ) | 45.11 | 35.83 | 35.78 | 55.31 | 36.5 |
| SC[0]->Z delay rise (ps) | 505.3 | 775.4 | 766 | 334.8 | 813.3 |
| SC[0]->Z delay fall (ps) | 393.6 | 613 | 611.4 | 265.8 | 618.6 |
| SC[0]->Z slew rise (ps) | 181.2 | 278.1 | 278.6 | 116.8 | 263.6 |
| SC[0]->Z slew fall (ps) | 136.4 | 224.2 | 228.8 | 93.82 | 208.3 |
| SC[0]->Z energy rise (fJ) | 49.13 | 39.42 | 39.28 | 58.41 | 41.41 |
| SC[0]->Z energy fall (fJ) | 42.96 | 34.12 | 34.18 | 52.75 | 34.33 |
| SC[2]->Z delay rise (ps) | 607.8 | 945.2 | 943.5 | 404.7 | 966.8 |
| SC[2]->Z delay fall (ps) | 795.5 | 1253 | 1236 | 510.9 | 1289 |
| SC[2]->Z slew rise (ps) | 180.9 | 277.9 | 277.8 | 116 | 262.7 |
| SC[2]->Z slew fall (ps) | 136.6 | 224.3 | 229.3 | 93.98 | 208.7 |
| SC[2]->Z energy rise (fJ) | 62.94 | 50.79 | 51.12 | 75.19 | 51.66 |
| SC[2]->Z energy fall (fJ) | 66.8 | 52.57 | 52.71 | 82.29 | 52.22 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse A high (ps) | 253.9 | 402.6 | 394.7 | 158.7 | 476 |
| min pulse A low (ps) | 150.7 | 238 | 232.1 | 95.2 | 259.8 |
| min pulse B high (ps) | 257.8 | 410.6 | 404.6 | 164.6 | 470.1 |
| min pulse B low (ps) | 158.7 | 247.9 | 245.9 | 101.2 | 261.8 |
| min pulse SC[1] high (ps) | 242 | 380.8 | 374.9 | 154.7 | 426.4 |
| min pulse SC[1] low (ps) | 158.7 | 249.9 | 244 | 99.17 | 271.7 |
| min pulse SC[0] high (ps) | 232.1 | 364.9 | 361 | 148.8 | 398.7 |
| min pulse SC[0] low (ps) | 158.7 | 249.9 | 245.9 | 103.1 | 261.8 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.6263 | 3.344 | 11.51 | 1.231 | 0.03117 |
