# apscan_scelem_before_1

Scan C-element, control logic before the C-element (paper Fig. 6): Table 2, Z = C(a, b).

![apscan_scelem_before_1](apscan_scelem_before_1.png)

<img src="apscan_scelem_before_1_sym.svg" width="240" alt="apscan_scelem_before_1 symbol">

Schematic and symbol: [xschem/apscan_scelem_before_1.sch](../../xschem/apscan_scelem_before_1.sch), [xschem/apscan_scelem_before_1.sym](../../xschem/apscan_scelem_before_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

15.36 x 7.56 um (32 sites), area 116.1216 um2, 42 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| Z | output |  | state_function IQ, also scan out (SO), right edge |
| A | input | 5.10 |  |
| B | input | 4.62 |  |
| SI | input | 6.00 | scan in, left edge |
| SC[2] | input | 11.26 |  |
| SC[1] | input | 11.76 |  |
| SC[0] | input | 9.77 |  |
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
| A->Z delay rise (ps) | 433.9 | 681.4 | 679.9 | 290.6 | 691.3 |
| A->Z delay fall (ps) | 488.7 | 744.9 | 733.1 | 316 | 790.6 |
| A->Z slew rise (ps) | 188.3 | 287.6 | 288.1 | 122.2 | 269.9 |
| A->Z slew fall (ps) | 166.1 | 262.2 | 267.8 | 113.2 | 241.4 |
| A->Z energy rise (fJ) | 36.14 | 28.17 | 28.26 | 44.54 | 28.41 |
| A->Z energy fall (fJ) | 42.45 | 32.7 | 32.43 | 50.6 | 34.75 |
| B->Z delay rise (ps) | 451.7 | 710.1 | 709.4 | 303.1 | 714.3 |
| B->Z delay fall (ps) | 497.5 | 760.5 | 749.4 | 321.9 | 806 |
| B->Z slew rise (ps) | 187.2 | 288.3 | 287.7 | 122.9 | 269.7 |
| B->Z slew fall (ps) | 166.1 | 263.1 | 267.3 | 113.5 | 241.4 |
| B->Z energy rise (fJ) | 36.82 | 28.78 | 28.95 | 45.28 | 28.57 |
| B->Z energy fall (fJ) | 43.17 | 33.48 | 33.27 | 51.4 | 35.42 |
| SI->Z delay rise (ps) | 557.9 | 876.3 | 882.4 | 383 | 852.4 |
| SI->Z delay fall (ps) | 878.8 | 1371 | 1341 | 550.7 | 1449 |
| SI->Z slew rise (ps) | 187.4 | 288.4 | 288.5 | 122.8 | 270.2 |
| SI->Z slew fall (ps) | 166.8 | 262.5 | 268 | 113.3 | 241.4 |
| SI->Z energy rise (fJ) | 63.69 | 51.06 | 51.79 | 78.12 | 48.02 |
| SI->Z energy fall (fJ) | 75.58 | 58.55 | 58.59 | 92.39 | 58.92 |
| SC[1]->Z delay rise (ps) | 431.7 | 667.2 | 668.1 | 297 | 661.6 |
| SC[1]->Z delay fall (ps) | 492.5 | 750.4 | 737.9 | 316.6 | 796.8 |
| SC[1]->Z slew rise (ps) | 188.3 | 288.6 | 287.6 | 123 | 270 |
| SC[1]->Z slew fall (ps) | 166.3 | 262.5 | 267.3 | 113.2 | 240.9 |
| SC[1]->Z energy rise (fJ) | 40.78 | 32.62 | 32.93 | 49.64 | 31.87 |
| SC[1]->Z energy fall (fJ) | 54.08 | 41.81 | 41.45 | 64.92 | 44.06 |
| SC[0]->Z delay rise (ps) | 437.8 | 678.1 | 679.6 | 301.3 | 667.2 |
| SC[0]->Z delay fall (ps) | 493.6 | 753.6 | 741.7 | 317.3 | 799.4 |
| SC[0]->Z slew rise (ps) | 187.2 | 288 | 287.6 | 122.8 | 270.4 |
| SC[0]->Z slew fall (ps) | 166 | 263.1 | 267.8 | 113.3 | 240.3 |
| SC[0]->Z energy rise (fJ) | 43.81 | 35.2 | 35.58 | 53.28 | 33.9 |
| SC[0]->Z energy fall (fJ) | 53.23 | 41.27 | 40.99 | 63.86 | 43.44 |
| SC[2]->Z delay rise (ps) | 516.9 | 811.8 | 816.8 | 353.5 | 787.1 |
| SC[2]->Z delay fall (ps) | 798.6 | 1249 | 1223 | 501 | 1323 |
| SC[2]->Z slew rise (ps) | 187.4 | 288.1 | 288.5 | 122.4 | 269.5 |
| SC[2]->Z slew fall (ps) | 165.6 | 262.3 | 267.5 | 113.4 | 241.7 |
| SC[2]->Z energy rise (fJ) | 60.78 | 49.2 | 49.88 | 73.92 | 46.56 |
| SC[2]->Z energy fall (fJ) | 77.26 | 60.04 | 60.17 | 94.42 | 60.42 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse A high (ps) | 164.6 | 269.7 | 271.7 | 111.1 | 275.7 |
| min pulse A low (ps) | 156.7 | 236 | 228.1 | 95.2 | 271.7 |
| min pulse B high (ps) | 182.5 | 299.5 | 301.5 | 125 | 305.4 |
| min pulse B low (ps) | 168.6 | 259.8 | 251.9 | 103.1 | 289.6 |
| min pulse SC[1] high (ps) | 150.7 | 245.9 | 249.9 | 105.1 | 242 |
| min pulse SC[1] low (ps) | 174.5 | 267.8 | 255.9 | 105.1 | 315.4 |
| min pulse SC[0] high (ps) | 160.7 | 263.8 | 267.8 | 111.1 | 253.9 |
| min pulse SC[0] low (ps) | 180.5 | 279.7 | 269.7 | 109.1 | 315.4 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.6509 | 3.454 | 11.84 | 1.268 | 0.03189 |
