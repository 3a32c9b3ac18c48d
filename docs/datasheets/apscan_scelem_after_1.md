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
| A | input | 4.42 |  |
| B | input | 5.01 |  |
| SI | input | 5.37 | scan in, left edge |
| SC[2] | input | 9.37 |  |
| SC[1] | input | 9.62 |  |
| SC[0] | input | 9.10 |  |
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
| A->Z when !SC[2] & !SC[1] & !SC[0] delay rise (ps) | 533.4 | 830.9 | 815.7 | 342.8 | 905.3 |
| A->Z when !SC[2] & !SC[1] & !SC[0] delay fall (ps) | 409.8 | 640.9 | 638 | 276.5 | 656.1 |
| A->Z when !SC[2] & !SC[1] & !SC[0] slew rise (ps) | 178 | 276.2 | 275.3 | 114.8 | 260.6 |
| A->Z when !SC[2] & !SC[1] & !SC[0] slew fall (ps) | 134.8 | 222.1 | 226.5 | 92.57 | 206.6 |
| A->Z when !SC[2] & !SC[1] & !SC[0] energy rise (fJ) | 46.77 | 36.79 | 36.28 | 55.53 | 40.62 |
| A->Z when !SC[2] & !SC[1] & !SC[0] energy fall (fJ) | 32.33 | 25.82 | 25.86 | 39.55 | 26.43 |
| B->Z when !SC[2] & !SC[1] & !SC[0] delay rise (ps) | 554 | 860.7 | 849.7 | 357.9 | 927.1 |
| B->Z when !SC[2] & !SC[1] & !SC[0] delay fall (ps) | 426.9 | 665.1 | 663.7 | 289.2 | 673.8 |
| B->Z when !SC[2] & !SC[1] & !SC[0] slew rise (ps) | 179.3 | 276.3 | 274.6 | 115.1 | 260.1 |
| B->Z when !SC[2] & !SC[1] & !SC[0] slew fall (ps) | 134.8 | 222.3 | 226.5 | 92.32 | 206.4 |
| B->Z when !SC[2] & !SC[1] & !SC[0] energy rise (fJ) | 47.56 | 37.32 | 37.03 | 56.41 | 40.92 |
| B->Z when !SC[2] & !SC[1] & !SC[0] energy fall (fJ) | 33.15 | 26.55 | 26.65 | 40.57 | 26.65 |
| SI->Z when !SC[2] & SC[1] & SC[0] delay rise (ps) | 684.9 | 1065 | 1063 | 456.7 | 1096 |
| SI->Z when !SC[2] & SC[1] & SC[0] delay fall (ps) | 922 | 1448 | 1427 | 589.5 | 1495 |
| SI->Z when !SC[2] & SC[1] & SC[0] slew rise (ps) | 179.2 | 276.6 | 275.8 | 115 | 261 |
| SI->Z when !SC[2] & SC[1] & SC[0] slew fall (ps) | 135.1 | 222.4 | 226.9 | 92.71 | 206.6 |
| SI->Z when !SC[2] & SC[1] & SC[0] energy rise (fJ) | 70.71 | 56.33 | 56.75 | 85.02 | 57.39 |
| SI->Z when !SC[2] & SC[1] & SC[0] energy fall (fJ) | 63.18 | 49.53 | 49.73 | 77.82 | 49.21 |
| SC[1]->Z when SC[2] delay rise (ps) | 533 | 813.3 | 803.8 | 351.8 | 869.3 |
| SC[1]->Z when SC[2] delay fall (ps) | 394.4 | 615.3 | 612.4 | 265.4 | 630.6 |
| SC[1]->Z when SC[2] slew rise (ps) | 178.1 | 275.1 | 274.2 | 115.4 | 260.6 |
| SC[1]->Z when SC[2] slew fall (ps) | 134.8 | 222.3 | 226.5 | 92.58 | 206.6 |
| SC[1]->Z when SC[2] energy rise (fJ) | 52.79 | 41.92 | 41.86 | 62.7 | 44.87 |
| SC[1]->Z when SC[2] energy fall (fJ) | 43.71 | 34.77 | 34.75 | 53.67 | 35.47 |
| SC[0]->Z when SC[2] delay rise (ps) | 530 | 810.3 | 802 | 350.4 | 861.8 |
| SC[0]->Z when SC[2] delay fall (ps) | 410.4 | 638 | 636.2 | 276.8 | 647 |
| SC[0]->Z when SC[2] slew rise (ps) | 179.4 | 275.9 | 275.9 | 115.4 | 260.5 |
| SC[0]->Z when SC[2] slew fall (ps) | 134.9 | 222.3 | 226.4 | 92.57 | 206.5 |
| SC[0]->Z when SC[2] energy rise (fJ) | 50.97 | 40.65 | 40.62 | 60.48 | 43.31 |
| SC[0]->Z when SC[2] energy fall (fJ) | 43.42 | 34.47 | 34.51 | 53.36 | 34.73 |
| SC[2]->Z when SC[1] & SC[0] & !SI delay rise (ps) | 627.6 | 973 | 968.6 | 417.1 | 1002 |
| SC[2]->Z when SC[1] & SC[0] & !SI delay fall (ps) | 823.8 | 1297 | 1280 | 529.4 | 1340 |
| SC[2]->Z when SC[1] & SC[0] & !SI slew rise (ps) | 179.2 | 276.1 | 275.6 | 115 | 260.4 |
| SC[2]->Z when SC[1] & SC[0] & !SI slew fall (ps) | 135.1 | 222.3 | 226.9 | 92.62 | 206.6 |
| SC[2]->Z when SC[1] & SC[0] & !SI energy rise (fJ) | 63.73 | 51.24 | 51.44 | 75.92 | 52.38 |
| SC[2]->Z when SC[1] & SC[0] & !SI energy fall (fJ) | 66.71 | 52.65 | 52.89 | 82.17 | 52.37 |
| SC[1]->Z when !SC[2] & SC[0] & SI delay rise (ps) | 540.4 | 827.6 | 815.1 | 355.9 | 883.6 |
| SC[1]->Z when !SC[2] & SC[0] & SI slew rise (ps) | 179.5 | 276.3 | 275.9 | 115.4 | 260.9 |
| SC[1]->Z when !SC[2] & SC[0] & SI energy rise (fJ) | 57.93 | 45.98 | 45.82 | 69.05 | 48.75 |
| SC[1]->Z when !SC[2] & SC[0] & !SI delay fall (ps) | 689.8 | 1081 | 1068 | 455.1 | 1119 |
| SC[1]->Z when !SC[2] & SC[0] & !SI slew fall (ps) | 135 | 222.3 | 226.9 | 92.66 | 206.6 |
| SC[1]->Z when !SC[2] & SC[0] & !SI energy fall (fJ) | 57.89 | 45.63 | 45.9 | 71.31 | 44.79 |
| SC[0]->Z when !SC[2] & SC[1] & SI delay rise (ps) | 542.9 | 832.8 | 821.9 | 357.4 | 880.1 |
| SC[0]->Z when !SC[2] & SC[1] & SI slew rise (ps) | 179.4 | 276.5 | 274.9 | 114.9 | 260.6 |
| SC[0]->Z when !SC[2] & SC[1] & SI energy rise (fJ) | 58.22 | 46.41 | 46.25 | 69.22 | 48.68 |
| SC[0]->Z when !SC[2] & SC[1] & !SI delay fall (ps) | 671 | 1049 | 1042 | 444.5 | 1095 |
| SC[0]->Z when !SC[2] & SC[1] & !SI slew fall (ps) | 134.9 | 222.4 | 226.9 | 92.7 | 206.6 |
| SC[0]->Z when !SC[2] & SC[1] & !SI energy fall (fJ) | 58.56 | 46.01 | 46.32 | 72.56 | 45.53 |
| SC[1]->Z when !SC[2] & !SC[0] & !A & !B delay fall (ps) | 434.4 | 678.6 | 674.9 | 289.5 | 693.5 |
| SC[1]->Z when !SC[2] & !SC[0] & !A & !B slew fall (ps) | 135 | 222.3 | 226.6 | 92.58 | 206.4 |
| SC[1]->Z when !SC[2] & !SC[0] & !A & !B energy fall (fJ) | 41.09 | 32.82 | 32.86 | 50.24 | 33.4 |
| SC[1]->Z when !SC[2] & !SC[0] & A & B delay rise (ps) | 656.7 | 1009 | 995 | 430.1 | 1079 |
| SC[1]->Z when !SC[2] & !SC[0] & A & B slew rise (ps) | 178.6 | 276.6 | 275.5 | 114.6 | 260.4 |
| SC[1]->Z when !SC[2] & !SC[0] & A & B energy rise (fJ) | 57.07 | 44.72 | 44.44 | 68.33 | 48.37 |
| SC[0]->Z when !SC[2] & !SC[1] & !A & !B delay fall (ps) | 455.7 | 709.7 | 706.8 | 304.4 | 717.9 |
| SC[0]->Z when !SC[2] & !SC[1] & !A & !B slew fall (ps) | 134.9 | 222.1 | 226.8 | 92.55 | 206.4 |
| SC[0]->Z when !SC[2] & !SC[1] & !A & !B energy fall (fJ) | 39.39 | 31.39 | 31.52 | 48.19 | 31.52 |
| SC[0]->Z when !SC[2] & !SC[1] & A & B delay rise (ps) | 625.6 | 963.5 | 947 | 407.7 | 1040 |
| SC[0]->Z when !SC[2] & !SC[1] & A & B slew rise (ps) | 179.1 | 275.6 | 274.8 | 114.6 | 260.8 |
| SC[0]->Z when !SC[2] & !SC[1] & A & B energy rise (fJ) | 53.58 | 42.08 | 41.68 | 63.98 | 45.89 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B delay rise (ps) | 654.9 | 1006 | 993.6 | 429.9 | 1074 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B delay fall (ps) | 508.2 | 794.4 | 794.1 | 346.5 | 804.1 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B slew rise (ps) | 179.5 | 277 | 274.6 | 114.5 | 260.5 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B slew fall (ps) | 135 | 222.2 | 226.8 | 92.57 | 206.5 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B energy rise (fJ) | 64.86 | 51.45 | 51.2 | 77.55 | 55.12 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B energy fall (fJ) | 52.71 | 42.23 | 42.29 | 64.54 | 42.72 |
| SC[2]->Z when !SC[1] & !SC[0] & (A & !B | !A & B) delay fall (ps) | 473.3 | 741.1 | 740.1 | 322 | 757.4 |
| SC[2]->Z when !SC[1] & !SC[0] & (A & !B | !A & B) slew fall (ps) | 134.8 | 222.3 | 226.7 | 92.52 | 206.6 |
| SC[2]->Z when !SC[1] & !SC[0] & (A & !B | !A & B) energy fall (fJ) | 45.29 | 36.06 | 36.1 | 55.54 | 36.83 |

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
