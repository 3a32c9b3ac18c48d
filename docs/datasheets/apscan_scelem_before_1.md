# apscan_scelem_before_1

Scan C-element, control logic before the C-element (paper Fig. 6): Table 2, Z = C(a, b).

![apscan_scelem_before_1](apscan_scelem_before_1.png)

<img src="apscan_scelem_before_1_sym.svg" width="240" alt="apscan_scelem_before_1 symbol">

Schematic and symbol: [xschem/apscan_scelem_before_1.sch](../../xschem/apscan_scelem_before_1.sch), [xschem/apscan_scelem_before_1.sym](../../xschem/apscan_scelem_before_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

17.76 x 7.56 um (37 sites), area 134.2656 um2, 42 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| Z | output |  | state_function IQ, also scan out (SO), right edge |
| A | input | 4.94 |  |
| B | input | 4.40 |  |
| SI | input | 5.11 | scan in, left edge |
| SC[2] | input | 10.28 |  |
| SC[1] | input | 11.72 |  |
| SC[0] | input | 11.40 |  |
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
| A->Z delay rise (ps) | 463.4 | 732.1 | 730.7 | 309.8 | 743.3 |
| A->Z delay fall (ps) | 540.5 | 826.5 | 811.4 | 345.5 | 886.8 |
| A->Z slew rise (ps) | 193.7 | 297.5 | 296.8 | 126.5 | 278 |
| A->Z slew fall (ps) | 173.4 | 272.7 | 278.9 | 119 | 252.3 |
| A->Z energy rise (fJ) | 38.6 | 30.09 | 30.23 | 47.58 | 30.22 |
| A->Z energy fall (fJ) | 47.99 | 37.23 | 36.87 | 56.51 | 39.79 |
| B->Z delay rise (ps) | 476 | 748.8 | 748.3 | 319.6 | 754.2 |
| B->Z delay fall (ps) | 543.7 | 830.8 | 817.2 | 349.2 | 885.6 |
| B->Z slew rise (ps) | 194.2 | 297.4 | 297.1 | 127.1 | 277.5 |
| B->Z slew fall (ps) | 173.4 | 273.2 | 279.8 | 118.7 | 250.7 |
| B->Z energy rise (fJ) | 40.04 | 31.35 | 31.5 | 49.17 | 31.15 |
| B->Z energy fall (fJ) | 47.39 | 36.7 | 36.42 | 55.99 | 39.03 |
| SI->Z delay rise (ps) | 575.6 | 905.9 | 910.3 | 394.2 | 886.2 |
| SI->Z delay fall (ps) | 950 | 1483 | 1451 | 593.6 | 1575 |
| SI->Z slew rise (ps) | 194.3 | 297.4 | 297.3 | 126.7 | 278.4 |
| SI->Z slew fall (ps) | 174.1 | 274.9 | 280.6 | 119 | 249 |
| SI->Z energy rise (fJ) | 64.8 | 51.73 | 52.44 | 79.59 | 49.18 |
| SI->Z energy fall (fJ) | 81.31 | 63.34 | 63.33 | 98.78 | 63.77 |
| SC[1]->Z delay rise (ps) | 442.1 | 683.4 | 684.2 | 304.2 | 680.9 |
| SC[1]->Z delay fall (ps) | 531 | 808.8 | 793.6 | 338.7 | 869.5 |
| SC[1]->Z slew rise (ps) | 194.3 | 297 | 297 | 126.5 | 278.5 |
| SC[1]->Z slew fall (ps) | 174.2 | 273.6 | 278.8 | 119 | 249.7 |
| SC[1]->Z energy rise (fJ) | 42.46 | 33.85 | 34.15 | 51.85 | 33.08 |
| SC[1]->Z energy fall (fJ) | 57.88 | 44.97 | 44.59 | 68.84 | 47.66 |
| SC[0]->Z delay rise (ps) | 454 | 702.8 | 704.1 | 312.2 | 694.5 |
| SC[0]->Z delay fall (ps) | 535.6 | 817.1 | 803.4 | 342.7 | 873.2 |
| SC[0]->Z slew rise (ps) | 194.2 | 297.1 | 297 | 126.4 | 278.4 |
| SC[0]->Z slew fall (ps) | 173.1 | 273.9 | 279.6 | 118.8 | 249.8 |
| SC[0]->Z energy rise (fJ) | 44.96 | 36.01 | 36.36 | 54.73 | 34.95 |
| SC[0]->Z energy fall (fJ) | 57.29 | 44.52 | 44.19 | 68.34 | 47.08 |
| SC[2]->Z delay rise (ps) | 542.8 | 853.1 | 857.3 | 370.8 | 833.4 |
| SC[2]->Z delay fall (ps) | 879.9 | 1376 | 1347 | 549.9 | 1464 |
| SC[2]->Z slew rise (ps) | 194.3 | 297.5 | 297.3 | 126.4 | 278.3 |
| SC[2]->Z slew fall (ps) | 174.9 | 273.2 | 280.7 | 118.9 | 251.1 |
| SC[2]->Z energy rise (fJ) | 61.48 | 49.56 | 50.19 | 74.98 | 47.32 |
| SC[2]->Z energy fall (fJ) | 84.41 | 66 | 66.13 | 102.4 | 66.55 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse A high (ps) | 182.5 | 303.5 | 303.5 | 125 | 311.4 |
| min pulse A low (ps) | 180.5 | 275.7 | 267.8 | 109.1 | 303.5 |
| min pulse B high (ps) | 196.4 | 323.3 | 325.3 | 134.9 | 329.2 |
| min pulse B low (ps) | 194.4 | 299.5 | 291.6 | 117 | 337.2 |
| min pulse SC[1] high (ps) | 152.7 | 247.9 | 251.9 | 105.1 | 244 |
| min pulse SC[1] low (ps) | 188.4 | 285.6 | 275.7 | 113.1 | 321.3 |
| min pulse SC[0] high (ps) | 158.7 | 259.8 | 263.8 | 109.1 | 253.9 |
| min pulse SC[0] low (ps) | 206.3 | 317.3 | 305.4 | 123 | 366.9 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.6375 | 3.356 | 11.47 | 1.241 | 0.03087 |
