# apscan_scelem_after_1

Scan C-element, control logic after the C-element (paper Fig. 6): Table 2, Z = C(a, b).

![apscan_scelem_after_1](apscan_scelem_after_1.png)

<img src="apscan_scelem_after_1_sym.svg" width="240" alt="apscan_scelem_after_1 symbol">

Schematic and symbol: [xschem/apscan_scelem_after_1.sch](../../xschem/apscan_scelem_after_1.sch), [xschem/apscan_scelem_after_1.sym](../../xschem/apscan_scelem_after_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

17.28 x 7.56 um (36 sites), area 130.6368 um2, 40 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| Z | output |  | state_function IQ, also scan out (SO), right edge |
| A | input | 4.44 |  |
| B | input | 5.04 |  |
| SI | input | 5.37 | scan in, left edge |
| SC[2] | input | 9.38 |  |
| SC[1] | input | 9.62 |  |
| SC[0] | input | 9.11 |  |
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
| A->Z when !SC[2] & !SC[1] & !SC[0] delay rise (ps) | 536.2 | 834.1 | 819.3 | 344 | 914.1 |
| A->Z when !SC[2] & !SC[1] & !SC[0] delay fall (ps) | 410.4 | 641.1 | 638.4 | 276.8 | 657.6 |
| A->Z when !SC[2] & !SC[1] & !SC[0] slew rise (ps) | 178.5 | 274.7 | 274 | 114.4 | 259 |
| A->Z when !SC[2] & !SC[1] & !SC[0] slew fall (ps) | 134.9 | 221.9 | 226.5 | 92.4 | 206.6 |
| A->Z when !SC[2] & !SC[1] & !SC[0] energy rise (fJ) | 47.18 | 37.02 | 36.56 | 55.81 | 41.25 |
| A->Z when !SC[2] & !SC[1] & !SC[0] energy fall (fJ) | 32.35 | 25.83 | 25.87 | 39.48 | 26.5 |
| B->Z when !SC[2] & !SC[1] & !SC[0] delay rise (ps) | 555.2 | 863.9 | 851.6 | 358.5 | 934.3 |
| B->Z when !SC[2] & !SC[1] & !SC[0] delay fall (ps) | 427.7 | 665.8 | 664 | 289.2 | 675.3 |
| B->Z when !SC[2] & !SC[1] & !SC[0] slew rise (ps) | 178.3 | 275 | 274 | 114.8 | 258.8 |
| B->Z when !SC[2] & !SC[1] & !SC[0] slew fall (ps) | 134.9 | 222.1 | 226.5 | 92.42 | 206.4 |
| B->Z when !SC[2] & !SC[1] & !SC[0] energy rise (fJ) | 47.78 | 37.57 | 37.21 | 56.63 | 41.45 |
| B->Z when !SC[2] & !SC[1] & !SC[0] energy fall (fJ) | 33.19 | 26.52 | 26.63 | 40.49 | 26.73 |
| SI->Z when !SC[2] & SC[1] & SC[0] delay rise (ps) | 688.9 | 1072 | 1067 | 457.6 | 1104 |
| SI->Z when !SC[2] & SC[1] & SC[0] delay fall (ps) | 922.1 | 1448 | 1428 | 589.9 | 1495 |
| SI->Z when !SC[2] & SC[1] & SC[0] slew rise (ps) | 178.1 | 275.1 | 274.4 | 114.7 | 258.8 |
| SI->Z when !SC[2] & SC[1] & SC[0] slew fall (ps) | 134.9 | 222.3 | 226.6 | 92.57 | 206.6 |
| SI->Z when !SC[2] & SC[1] & SC[0] energy rise (fJ) | 71.16 | 56.76 | 56.93 | 85.2 | 57.95 |
| SI->Z when !SC[2] & SC[1] & SC[0] energy fall (fJ) | 63.12 | 49.47 | 49.69 | 77.74 | 49.22 |
| SC[1]->Z when SC[2] delay rise (ps) | 535.4 | 818.5 | 807.2 | 352.8 | 876.4 |
| SC[1]->Z when SC[2] delay fall (ps) | 394.8 | 616 | 612.7 | 265.7 | 632 |
| SC[1]->Z when SC[2] slew rise (ps) | 177.8 | 275.1 | 274.2 | 114.4 | 258.9 |
| SC[1]->Z when SC[2] slew fall (ps) | 134.9 | 222 | 226.6 | 92.34 | 206.5 |
| SC[1]->Z when SC[2] energy rise (fJ) | 53.08 | 42.27 | 42.06 | 62.8 | 45.34 |
| SC[1]->Z when SC[2] energy fall (fJ) | 43.74 | 34.81 | 34.79 | 53.63 | 35.57 |
| SC[0]->Z when SC[2] delay rise (ps) | 532.4 | 814.8 | 804.8 | 351.2 | 870.3 |
| SC[0]->Z when SC[2] delay fall (ps) | 410.3 | 638.2 | 635.8 | 277 | 648 |
| SC[0]->Z when SC[2] slew rise (ps) | 178.4 | 275.4 | 274 | 114.5 | 258.7 |
| SC[0]->Z when SC[2] slew fall (ps) | 134.8 | 222 | 226.4 | 92.43 | 206.5 |
| SC[0]->Z when SC[2] energy rise (fJ) | 51.26 | 40.97 | 40.82 | 60.55 | 43.91 |
| SC[0]->Z when SC[2] energy fall (fJ) | 43.4 | 34.49 | 34.53 | 53.29 | 34.88 |
| SC[2]->Z when SC[1] & SC[0] & !SI delay rise (ps) | 630.5 | 978.1 | 972.6 | 418 | 1012 |
| SC[2]->Z when SC[1] & SC[0] & !SI delay fall (ps) | 824.6 | 1298 | 1282 | 529.7 | 1340 |
| SC[2]->Z when SC[1] & SC[0] & !SI slew rise (ps) | 178 | 275.1 | 274.1 | 114.7 | 258.4 |
| SC[2]->Z when SC[1] & SC[0] & !SI slew fall (ps) | 134.9 | 222.1 | 226.6 | 92.44 | 206.6 |
| SC[2]->Z when SC[1] & SC[0] & !SI energy rise (fJ) | 64.09 | 51.58 | 51.7 | 76.14 | 53.07 |
| SC[2]->Z when SC[1] & SC[0] & !SI energy fall (fJ) | 66.7 | 52.61 | 52.86 | 82.07 | 52.36 |
| SC[1]->Z when !SC[2] & SC[0] & SI delay rise (ps) | 542.9 | 831.4 | 819.5 | 356.8 | 890.1 |
| SC[1]->Z when !SC[2] & SC[0] & SI slew rise (ps) | 178.5 | 274.8 | 274 | 114.4 | 258.7 |
| SC[1]->Z when !SC[2] & SC[0] & SI energy rise (fJ) | 58.16 | 46.21 | 46.05 | 69.13 | 49.18 |
| SC[1]->Z when !SC[2] & SC[0] & !SI delay fall (ps) | 691.3 | 1081 | 1068 | 456.3 | 1119 |
| SC[1]->Z when !SC[2] & SC[0] & !SI slew fall (ps) | 134.9 | 222.2 | 226.7 | 92.58 | 206.6 |
| SC[1]->Z when !SC[2] & SC[0] & !SI energy fall (fJ) | 57.89 | 45.57 | 45.85 | 71.34 | 44.76 |
| SC[0]->Z when !SC[2] & SC[1] & SI delay rise (ps) | 544.7 | 835.7 | 825 | 358.3 | 890.7 |
| SC[0]->Z when !SC[2] & SC[1] & SI slew rise (ps) | 178 | 275.2 | 274.1 | 114.3 | 258.9 |
| SC[0]->Z when !SC[2] & SC[1] & SI energy rise (fJ) | 58.41 | 46.58 | 46.43 | 69.3 | 49.36 |
| SC[0]->Z when !SC[2] & SC[1] & !SI delay fall (ps) | 673.2 | 1051 | 1043 | 445.8 | 1095 |
| SC[0]->Z when !SC[2] & SC[1] & !SI slew fall (ps) | 134.9 | 222.1 | 226.6 | 92.47 | 206.6 |
| SC[0]->Z when !SC[2] & SC[1] & !SI energy fall (fJ) | 58.64 | 45.99 | 46.32 | 72.54 | 45.56 |
| SC[1]->Z when !SC[2] & !SC[0] & !A & !B delay fall (ps) | 434.7 | 679 | 674.8 | 289.7 | 694.1 |
| SC[1]->Z when !SC[2] & !SC[0] & !A & !B slew fall (ps) | 134.9 | 222 | 226.5 | 92.38 | 206.4 |
| SC[1]->Z when !SC[2] & !SC[0] & !A & !B energy fall (fJ) | 41.08 | 32.83 | 32.85 | 50.18 | 33.5 |
| SC[1]->Z when !SC[2] & !SC[0] & A & B delay rise (ps) | 658.4 | 1015 | 1000 | 431.1 | 1088 |
| SC[1]->Z when !SC[2] & !SC[0] & A & B slew rise (ps) | 177.9 | 275.1 | 274 | 114.7 | 258.6 |
| SC[1]->Z when !SC[2] & !SC[0] & A & B energy rise (fJ) | 57.25 | 45.13 | 44.78 | 68.46 | 48.98 |
| SC[0]->Z when !SC[2] & !SC[1] & !A & !B delay fall (ps) | 455.7 | 709.7 | 706.8 | 304.5 | 717.6 |
| SC[0]->Z when !SC[2] & !SC[1] & !A & !B slew fall (ps) | 134.7 | 222.1 | 226.5 | 92.42 | 206.6 |
| SC[0]->Z when !SC[2] & !SC[1] & !A & !B energy fall (fJ) | 39.32 | 31.4 | 31.52 | 48.13 | 31.56 |
| SC[0]->Z when !SC[2] & !SC[1] & A & B delay rise (ps) | 628.2 | 967.8 | 950.8 | 409.2 | 1050 |
| SC[0]->Z when !SC[2] & !SC[1] & A & B slew rise (ps) | 178.4 | 274.7 | 274 | 114.4 | 259.2 |
| SC[0]->Z when !SC[2] & !SC[1] & A & B energy rise (fJ) | 53.89 | 42.35 | 41.92 | 64.26 | 46.57 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B delay rise (ps) | 657.2 | 1011 | 997.5 | 431.1 | 1080 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B delay fall (ps) | 509.2 | 795.5 | 794.9 | 346.9 | 805.9 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B slew rise (ps) | 178.3 | 275.2 | 274.2 | 114.5 | 258.9 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B slew fall (ps) | 134.8 | 222.1 | 226.5 | 92.44 | 206.4 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B energy rise (fJ) | 65.16 | 51.78 | 51.47 | 77.72 | 55.59 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B energy fall (fJ) | 52.74 | 42.26 | 42.32 | 64.34 | 42.83 |
| SC[2]->Z when !SC[1] & !SC[0] & (A & !B | !A & B) delay fall (ps) | 473.5 | 742 | 740.5 | 322.2 | 758.9 |
| SC[2]->Z when !SC[1] & !SC[0] & (A & !B | !A & B) slew fall (ps) | 134.8 | 222.1 | 226.6 | 92.39 | 206.5 |
| SC[2]->Z when !SC[1] & !SC[0] & (A & !B | !A & B) energy fall (fJ) | 45.26 | 36.09 | 36.12 | 55.42 | 36.87 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse A high (ps) | 265.8 | 422.5 | 410.6 | 166.6 | 505.8 |
| min pulse A low (ps) | 160.7 | 253.9 | 247.9 | 101.2 | 275.7 |
| min pulse B high (ps) | 293.5 | 464.1 | 454.2 | 186.4 | 535.5 |
| min pulse B low (ps) | 182.5 | 285.6 | 279.7 | 117 | 301.5 |
| min pulse SC[1] high (ps) | 265.8 | 412.5 | 404.6 | 166.6 | 478 |
| min pulse SC[1] low (ps) | 162.6 | 257.8 | 251.9 | 103.1 | 281.6 |
| min pulse SC[0] high (ps) | 257.8 | 400.6 | 396.7 | 162.6 | 454.2 |
| min pulse SC[0] low (ps) | 178.5 | 277.7 | 273.7 | 115 | 293.5 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.6128 | 3.246 | 11.13 | 1.205 | 0.03014 |
