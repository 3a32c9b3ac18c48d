# apscan_scelem_after_1

Scan C-element, control logic after the C-element (paper Fig. 6): Table 2, Z = C(a, b).

![apscan_scelem_after_1](apscan_scelem_after_1.png)

<img src="apscan_scelem_after_1_sym.svg" width="240" alt="apscan_scelem_after_1 symbol">

Schematic and symbol: [xschem/apscan_scelem_after_1.sch](../../xschem/apscan_scelem_after_1.sch), [xschem/apscan_scelem_after_1.sym](../../xschem/apscan_scelem_after_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

16.32 x 7.56 um (34 sites), area 123.3792 um2, 40 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| Z | output |  | state_function IQ, also scan out (SO), right edge |
| A | input | 4.44 |  |
| B | input | 5.18 |  |
| SI | input | 5.04 | scan in, left edge |
| SC[2] | input | 8.71 |  |
| SC[1] | input | 10.07 |  |
| SC[0] | input | 9.05 |  |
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
| A->Z delay rise (ps) | 531.3 | 826.7 | 813 | 341.6 | 900 |
| A->Z delay fall (ps) | 408.5 | 639 | 636 | 275.7 | 653.9 |
| A->Z slew rise (ps) | 179 | 276.8 | 276.4 | 115 | 261.6 |
| A->Z slew fall (ps) | 135 | 222.3 | 227 | 92.47 | 207 |
| A->Z energy rise (fJ) | 46.52 | 36.52 | 36.13 | 55.28 | 40.31 |
| A->Z energy fall (fJ) | 31.83 | 25.42 | 25.47 | 38.95 | 25.99 |
| B->Z delay rise (ps) | 546.8 | 849.2 | 838.5 | 353.4 | 911.6 |
| B->Z delay fall (ps) | 423.1 | 658.8 | 657.7 | 286.5 | 666.7 |
| B->Z slew rise (ps) | 179.7 | 276.1 | 275.7 | 115.5 | 260.6 |
| B->Z slew fall (ps) | 135.1 | 222.7 | 227.1 | 92.62 | 206.8 |
| B->Z energy rise (fJ) | 46.73 | 36.64 | 36.39 | 55.45 | 40.06 |
| B->Z energy fall (fJ) | 32.83 | 26.27 | 26.41 | 40.17 | 26.34 |
| SI->Z delay rise (ps) | 676.3 | 1052 | 1048 | 450.3 | 1075 |
| SI->Z delay fall (ps) | 907.3 | 1424 | 1404 | 581 | 1472 |
| SI->Z slew rise (ps) | 179.3 | 276.1 | 275.7 | 115 | 261.4 |
| SI->Z slew fall (ps) | 135.2 | 222.7 | 227 | 92.62 | 206.9 |
| SI->Z energy rise (fJ) | 69.53 | 55.47 | 55.7 | 83.43 | 56.05 |
| SI->Z energy fall (fJ) | 62.28 | 48.73 | 48.91 | 76.76 | 48.5 |
| SC[1]->Z delay rise (ps) | 529.9 | 810.2 | 800.2 | 350 | 859.6 |
| SC[1]->Z delay fall (ps) | 392.4 | 612.3 | 609.7 | 264 | 628.3 |
| SC[1]->Z slew rise (ps) | 179.1 | 275.8 | 275 | 114.9 | 261 |
| SC[1]->Z slew fall (ps) | 135 | 222.6 | 226.8 | 92.71 | 206.9 |
| SC[1]->Z energy rise (fJ) | 51.74 | 41.19 | 41.07 | 61.51 | 43.67 |
| SC[1]->Z energy fall (fJ) | 42.84 | 34.04 | 34.02 | 52.61 | 34.67 |
| SC[0]->Z delay rise (ps) | 520.7 | 796 | 787.4 | 344.4 | 845 |
| SC[0]->Z delay fall (ps) | 404.9 | 629 | 627.3 | 273.5 | 637.3 |
| SC[0]->Z slew rise (ps) | 179.7 | 276 | 276.2 | 114.7 | 260.8 |
| SC[0]->Z slew fall (ps) | 135 | 222.6 | 226.8 | 92.66 | 206.9 |
| SC[0]->Z energy rise (fJ) | 50.88 | 40.63 | 40.58 | 60.41 | 43.14 |
| SC[0]->Z energy fall (fJ) | 42.37 | 33.61 | 33.67 | 52.13 | 33.82 |
| SC[2]->Z delay rise (ps) | 622.5 | 965.8 | 960.2 | 414 | 993 |
| SC[2]->Z delay fall (ps) | 818.8 | 1289 | 1273 | 526.5 | 1334 |
| SC[2]->Z slew rise (ps) | 179.7 | 277 | 275.2 | 115.1 | 261.3 |
| SC[2]->Z slew fall (ps) | 135.2 | 222.7 | 227.1 | 92.6 | 207 |
| SC[2]->Z energy rise (fJ) | 63.35 | 51 | 51.1 | 75.56 | 51.94 |
| SC[2]->Z energy fall (fJ) | 65.94 | 51.9 | 52.12 | 81.25 | 51.75 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse A high (ps) | 263.8 | 418.5 | 408.6 | 166.6 | 497.8 |
| min pulse A low (ps) | 162.6 | 253.9 | 247.9 | 103.1 | 275.7 |
| min pulse B high (ps) | 287.6 | 454.2 | 446.3 | 182.5 | 521.6 |
| min pulse B low (ps) | 180.5 | 281.6 | 275.7 | 115 | 297.5 |
| min pulse SC[1] high (ps) | 251.9 | 392.7 | 384.8 | 158.7 | 444.3 |
| min pulse SC[1] low (ps) | 158.7 | 249.9 | 244 | 99.17 | 269.7 |
| min pulse SC[0] high (ps) | 251.9 | 392.7 | 386.8 | 160.7 | 442.3 |
| min pulse SC[0] low (ps) | 174.5 | 273.7 | 267.8 | 113.1 | 289.6 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.6128 | 3.246 | 11.13 | 1.205 | 0.03014 |
