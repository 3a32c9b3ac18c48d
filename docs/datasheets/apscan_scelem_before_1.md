# apscan_scelem_before_1

Scan C-element, control logic before the C-element (paper Fig. 6): Table 2, Z = C(a, b).

![apscan_scelem_before_1](apscan_scelem_before_1.png)

<img src="apscan_scelem_before_1_sym.svg" width="240" alt="apscan_scelem_before_1 symbol">

Schematic and symbol: [xschem/apscan_scelem_before_1.sch](../../xschem/apscan_scelem_before_1.sch), [xschem/apscan_scelem_before_1.sym](../../xschem/apscan_scelem_before_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

17.28 x 7.56 um (36 sites), area 130.6368 um2, 42 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| Z | output |  | state_function IQ, also scan out (SO), right edge |
| A | input | 4.89 |  |
| B | input | 4.32 |  |
| SI | input | 5.15 | scan in, left edge |
| SC[2] | input | 9.71 |  |
| SC[1] | input | 11.63 |  |
| SC[0] | input | 10.21 |  |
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
| A->Z when !SC[2] & !SC[1] & !SC[0] delay rise (ps) | 452.2 | 710.5 | 708.7 | 303.4 | 722.3 |
| A->Z when !SC[2] & !SC[1] & !SC[0] delay fall (ps) | 535.6 | 814.9 | 799.3 | 342.8 | 880.7 |
| A->Z when !SC[2] & !SC[1] & !SC[0] slew rise (ps) | 192.2 | 295 | 294.6 | 125.8 | 275.7 |
| A->Z when !SC[2] & !SC[1] & !SC[0] slew fall (ps) | 173.6 | 273.2 | 278.5 | 119.1 | 251.5 |
| A->Z when !SC[2] & !SC[1] & !SC[0] energy rise (fJ) | 37.85 | 29.47 | 29.56 | 46.66 | 29.7 |
| A->Z when !SC[2] & !SC[1] & !SC[0] energy fall (fJ) | 47.31 | 36.43 | 36.02 | 55.89 | 39.46 |
| B->Z when !SC[2] & !SC[1] & !SC[0] delay rise (ps) | 463.4 | 728.4 | 728.1 | 311.6 | 736 |
| B->Z when !SC[2] & !SC[1] & !SC[0] delay fall (ps) | 537.8 | 818.9 | 804 | 344.3 | 882.8 |
| B->Z when !SC[2] & !SC[1] & !SC[0] slew rise (ps) | 192.1 | 294 | 294.7 | 125.5 | 276.3 |
| B->Z when !SC[2] & !SC[1] & !SC[0] slew fall (ps) | 174.6 | 273 | 278.6 | 118.6 | 251.5 |
| B->Z when !SC[2] & !SC[1] & !SC[0] energy rise (fJ) | 39.01 | 30.5 | 30.66 | 48.01 | 30.35 |
| B->Z when !SC[2] & !SC[1] & !SC[0] energy fall (fJ) | 46 | 35.44 | 35.09 | 54.18 | 38.29 |
| SI->Z when !SC[2] & SC[1] & SC[0] delay rise (ps) | 562 | 883.2 | 887.6 | 385.5 | 864.6 |
| SI->Z when !SC[2] & SC[1] & SC[0] delay fall (ps) | 932.7 | 1452 | 1420 | 582.4 | 1548 |
| SI->Z when !SC[2] & SC[1] & SC[0] slew rise (ps) | 191.8 | 295 | 294.9 | 125.9 | 275.2 |
| SI->Z when !SC[2] & SC[1] & SC[0] slew fall (ps) | 173.8 | 273.1 | 279.7 | 119.4 | 249.7 |
| SI->Z when !SC[2] & SC[1] & SC[0] energy rise (fJ) | 64.81 | 51.8 | 52.42 | 79.65 | 49.28 |
| SI->Z when !SC[2] & SC[1] & SC[0] energy fall (fJ) | 77.81 | 60.34 | 60.27 | 94.54 | 61.21 |
| SC[1]->Z when SC[2] delay rise (ps) | 439.6 | 679 | 678.8 | 302.5 | 677.6 |
| SC[1]->Z when SC[2] delay fall (ps) | 532.9 | 809.6 | 794.1 | 339.7 | 876.4 |
| SC[1]->Z when SC[2] slew rise (ps) | 191.7 | 294.6 | 294.7 | 125.5 | 275.5 |
| SC[1]->Z when SC[2] slew fall (ps) | 174.1 | 273.7 | 279.1 | 119.1 | 251.5 |
| SC[1]->Z when SC[2] energy rise (fJ) | 42.63 | 34 | 34.31 | 51.96 | 33.37 |
| SC[1]->Z when SC[2] energy fall (fJ) | 56.47 | 43.6 | 43.16 | 67.2 | 46.84 |
| SC[0]->Z when SC[2] delay rise (ps) | 436.8 | 674.8 | 676.2 | 301.2 | 667.7 |
| SC[0]->Z when SC[2] delay fall (ps) | 527.8 | 801 | 786.2 | 336.1 | 866.2 |
| SC[0]->Z when SC[2] slew rise (ps) | 191.8 | 294.8 | 294.7 | 126 | 275.1 |
| SC[0]->Z when SC[2] slew fall (ps) | 175.3 | 274.5 | 277.8 | 119.2 | 250.2 |
| SC[0]->Z when SC[2] energy rise (fJ) | 43.1 | 34.44 | 34.81 | 52.62 | 33.41 |
| SC[0]->Z when SC[2] energy fall (fJ) | 55.96 | 43.19 | 42.81 | 66.63 | 46.26 |
| SC[2]->Z when SC[1] & SC[0] & !SI delay rise (ps) | 530.2 | 832 | 835.8 | 362.7 | 814.2 |
| SC[2]->Z when SC[1] & SC[0] & !SI delay fall (ps) | 859.1 | 1340 | 1312 | 536.7 | 1433 |
| SC[2]->Z when SC[1] & SC[0] & !SI slew rise (ps) | 192.1 | 295 | 294.4 | 126 | 276.4 |
| SC[2]->Z when SC[1] & SC[0] & !SI slew fall (ps) | 174.6 | 272.9 | 280.5 | 118.8 | 250.7 |
| SC[2]->Z when SC[1] & SC[0] & !SI energy rise (fJ) | 60.84 | 49.13 | 49.76 | 74.02 | 46.94 |
| SC[2]->Z when SC[1] & SC[0] & !SI energy fall (fJ) | 82.24 | 64.12 | 64.27 | 99.74 | 65.16 |
| SC[1]->Z when !SC[2] & SC[0] & SI delay rise (ps) | 440.9 | 682.1 | 681.9 | 303.4 | 681.6 |
| SC[1]->Z when !SC[2] & SC[0] & SI slew rise (ps) | 191.4 | 294.6 | 294.6 | 125.5 | 276.3 |
| SC[1]->Z when !SC[2] & SC[0] & SI energy rise (fJ) | 46.29 | 36.88 | 37.36 | 56.8 | 35.98 |
| SC[1]->Z when !SC[2] & SC[0] & !SI delay fall (ps) | 698.4 | 1080 | 1060 | 447 | 1175 |
| SC[1]->Z when !SC[2] & SC[0] & !SI slew fall (ps) | 174.8 | 273.7 | 278.1 | 119.2 | 252.7 |
| SC[1]->Z when !SC[2] & SC[0] & !SI energy fall (fJ) | 64.06 | 49.58 | 49.64 | 77.56 | 50.73 |
| SC[0]->Z when !SC[2] & SC[1] & SI delay rise (ps) | 440.5 | 680.5 | 681.6 | 304.1 | 674.5 |
| SC[0]->Z when !SC[2] & SC[1] & SI slew rise (ps) | 191.4 | 294.8 | 294.5 | 125.9 | 276 |
| SC[0]->Z when !SC[2] & SC[1] & SI energy rise (fJ) | 47.5 | 37.87 | 38.34 | 58.23 | 36.7 |
| SC[0]->Z when !SC[2] & SC[1] & !SI delay fall (ps) | 707.7 | 1094 | 1074 | 453.1 | 1192 |
| SC[0]->Z when !SC[2] & SC[1] & !SI slew fall (ps) | 174.4 | 273.8 | 279.6 | 119.1 | 251.6 |
| SC[0]->Z when !SC[2] & SC[1] & !SI energy fall (fJ) | 69.07 | 53.53 | 53.56 | 83.66 | 54.83 |
| SC[1]->Z when !SC[2] & !SC[0] & !A & !B delay fall (ps) | 571.8 | 871.5 | 855 | 363.2 | 936.7 |
| SC[1]->Z when !SC[2] & !SC[0] & !A & !B slew fall (ps) | 174.2 | 273.2 | 278.5 | 119.1 | 249.2 |
| SC[1]->Z when !SC[2] & !SC[0] & !A & !B energy fall (fJ) | 54.42 | 42.15 | 41.78 | 64.54 | 45.13 |
| SC[1]->Z when !SC[2] & !SC[0] & A & B delay rise (ps) | 536.1 | 832.1 | 830 | 364.4 | 840.4 |
| SC[1]->Z when !SC[2] & !SC[0] & A & B slew rise (ps) | 191.7 | 294.2 | 294.6 | 125.8 | 276.3 |
| SC[1]->Z when !SC[2] & !SC[0] & A & B energy rise (fJ) | 44.67 | 34.96 | 35.16 | 55.27 | 34.8 |
| SC[0]->Z when !SC[2] & !SC[1] & !A & !B delay fall (ps) | 567.1 | 863.8 | 848.8 | 360.3 | 926.2 |
| SC[0]->Z when !SC[2] & !SC[1] & !A & !B slew fall (ps) | 174.9 | 274.2 | 278.2 | 118.7 | 249.4 |
| SC[0]->Z when !SC[2] & !SC[1] & !A & !B energy fall (fJ) | 53.13 | 41.12 | 40.82 | 63.05 | 43.87 |
| SC[0]->Z when !SC[2] & !SC[1] & A & B delay rise (ps) | 537.9 | 834.5 | 831 | 364.5 | 846.9 |
| SC[0]->Z when !SC[2] & !SC[1] & A & B slew rise (ps) | 192.6 | 294.5 | 294.6 | 125.9 | 276 |
| SC[0]->Z when !SC[2] & !SC[1] & A & B energy rise (fJ) | 45.89 | 35.88 | 35.99 | 56.69 | 36.11 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B delay rise (ps) | 553 | 856.6 | 853.7 | 375.1 | 864.7 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B delay fall (ps) | 610.4 | 933.5 | 920.3 | 395.8 | 995.9 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B slew rise (ps) | 192.4 | 294.7 | 293.5 | 125.9 | 276.3 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B slew fall (ps) | 175.1 | 273.9 | 278.3 | 119 | 250.2 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B energy rise (fJ) | 61.38 | 48.77 | 48.97 | 75.29 | 48.66 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B energy fall (fJ) | 69.48 | 54.24 | 53.87 | 83 | 57.23 |
| SC[2]->Z when !SC[1] & !SC[0] & (A & !B | !A & B) delay fall (ps) | 597.4 | 913.4 | 899.4 | 386.4 | 980.8 |
| SC[2]->Z when !SC[1] & !SC[0] & (A & !B | !A & B) slew fall (ps) | 175 | 273.5 | 278.3 | 119.1 | 250.6 |
| SC[2]->Z when !SC[1] & !SC[0] & (A & !B | !A & B) energy fall (fJ) | 58.18 | 44.97 | 44.55 | 69.23 | 48.18 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse A high (ps) | 172.6 | 281.6 | 283.6 | 117 | 289.6 |
| min pulse A low (ps) | 180.5 | 271.7 | 261.8 | 107.1 | 323.3 |
| min pulse B high (ps) | 186.4 | 303.5 | 307.4 | 126.9 | 311.4 |
| min pulse B low (ps) | 190.4 | 287.6 | 277.7 | 115 | 327.3 |
| min pulse SC[1] high (ps) | 146.8 | 238 | 242 | 101.2 | 236 |
| min pulse SC[1] low (ps) | 202.3 | 305.4 | 291.6 | 119 | 388.7 |
| min pulse SC[0] high (ps) | 154.7 | 249.9 | 253.9 | 107.1 | 244 |
| min pulse SC[0] low (ps) | 192.4 | 291.6 | 283.6 | 117 | 321.3 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.6375 | 3.355 | 11.47 | 1.241 | 0.03087 |
