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
| A | input | 4.92 |  |
| B | input | 4.33 |  |
| SI | input | 5.16 | scan in, left edge |
| SC[2] | input | 9.69 |  |
| SC[1] | input | 11.65 |  |
| SC[0] | input | 10.20 |  |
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
| A->Z when !SC[2] & !SC[1] & !SC[0] delay rise (ps) | 452 | 710 | 708.3 | 303.1 | 721.8 |
| A->Z when !SC[2] & !SC[1] & !SC[0] delay fall (ps) | 537.2 | 816.6 | 800.9 | 343.3 | 884.8 |
| A->Z when !SC[2] & !SC[1] & !SC[0] slew rise (ps) | 191.6 | 293.5 | 293.3 | 125.1 | 274 |
| A->Z when !SC[2] & !SC[1] & !SC[0] slew fall (ps) | 173.3 | 272.1 | 277.5 | 118.4 | 247.6 |
| A->Z when !SC[2] & !SC[1] & !SC[0] energy rise (fJ) | 37.82 | 29.44 | 29.53 | 46.6 | 29.7 |
| A->Z when !SC[2] & !SC[1] & !SC[0] energy fall (fJ) | 47.43 | 36.49 | 36.06 | 55.88 | 39.67 |
| B->Z when !SC[2] & !SC[1] & !SC[0] delay rise (ps) | 463 | 727.9 | 727.4 | 311.3 | 735 |
| B->Z when !SC[2] & !SC[1] & !SC[0] delay fall (ps) | 539.4 | 820.6 | 805.7 | 344.8 | 886 |
| B->Z when !SC[2] & !SC[1] & !SC[0] slew rise (ps) | 191.5 | 293.6 | 293.4 | 125.1 | 274.4 |
| B->Z when !SC[2] & !SC[1] & !SC[0] slew fall (ps) | 173.3 | 271.8 | 277.4 | 118.3 | 247.7 |
| B->Z when !SC[2] & !SC[1] & !SC[0] energy rise (fJ) | 38.97 | 30.46 | 30.62 | 47.93 | 30.33 |
| B->Z when !SC[2] & !SC[1] & !SC[0] energy fall (fJ) | 46.05 | 35.5 | 35.14 | 54.18 | 38.43 |
| SI->Z when !SC[2] & SC[1] & SC[0] delay rise (ps) | 561.9 | 883.2 | 887.9 | 385.3 | 864.9 |
| SI->Z when !SC[2] & SC[1] & SC[0] delay fall (ps) | 933.6 | 1452 | 1420 | 582.6 | 1551 |
| SI->Z when !SC[2] & SC[1] & SC[0] slew rise (ps) | 191.7 | 293.9 | 293.4 | 125.2 | 274.4 |
| SI->Z when !SC[2] & SC[1] & SC[0] slew fall (ps) | 173.7 | 272.1 | 277.7 | 118.6 | 248.5 |
| SI->Z when !SC[2] & SC[1] & SC[0] energy rise (fJ) | 64.72 | 51.7 | 52.35 | 79.52 | 49.27 |
| SI->Z when !SC[2] & SC[1] & SC[0] energy fall (fJ) | 77.84 | 60.22 | 60.23 | 94.5 | 61.38 |
| SC[1]->Z when SC[2] delay rise (ps) | 439.3 | 678.4 | 678.6 | 302.3 | 677.8 |
| SC[1]->Z when SC[2] delay fall (ps) | 534.3 | 811.4 | 795.1 | 340.2 | 879.3 |
| SC[1]->Z when SC[2] slew rise (ps) | 191.3 | 293.5 | 293.4 | 125.1 | 274 |
| SC[1]->Z when SC[2] slew fall (ps) | 173.4 | 271.7 | 277.4 | 118.4 | 248.4 |
| SC[1]->Z when SC[2] energy rise (fJ) | 42.57 | 33.97 | 34.27 | 51.82 | 33.38 |
| SC[1]->Z when SC[2] energy fall (fJ) | 56.6 | 43.7 | 43.21 | 67.26 | 47.03 |
| SC[0]->Z when SC[2] delay rise (ps) | 436.4 | 674.2 | 675.5 | 300.9 | 667.5 |
| SC[0]->Z when SC[2] delay fall (ps) | 528.7 | 802.5 | 787 | 336.5 | 868.9 |
| SC[0]->Z when SC[2] slew rise (ps) | 191.5 | 293.6 | 293.4 | 125.1 | 274.6 |
| SC[0]->Z when SC[2] slew fall (ps) | 173.5 | 272.3 | 277.5 | 118.5 | 248.5 |
| SC[0]->Z when SC[2] energy rise (fJ) | 43.04 | 34.41 | 34.75 | 52.44 | 33.39 |
| SC[0]->Z when SC[2] energy fall (fJ) | 56.06 | 43.28 | 42.85 | 66.66 | 46.44 |
| SC[2]->Z when SC[1] & SC[0] & !SI delay rise (ps) | 530.1 | 831.9 | 835.9 | 362.6 | 814.3 |
| SC[2]->Z when SC[1] & SC[0] & !SI delay fall (ps) | 860.1 | 1341 | 1312 | 537.3 | 1436 |
| SC[2]->Z when SC[1] & SC[0] & !SI slew rise (ps) | 191.3 | 293.9 | 293.5 | 125.2 | 274.4 |
| SC[2]->Z when SC[1] & SC[0] & !SI slew fall (ps) | 173.6 | 272.6 | 277.8 | 118.7 | 248.3 |
| SC[2]->Z when SC[1] & SC[0] & !SI energy rise (fJ) | 60.79 | 49.11 | 49.72 | 73.93 | 46.94 |
| SC[2]->Z when SC[1] & SC[0] & !SI energy fall (fJ) | 82.29 | 64.15 | 64.2 | 99.75 | 65.3 |
| SC[1]->Z when !SC[2] & SC[0] & SI delay rise (ps) | 440.7 | 681.7 | 681.7 | 303.3 | 681.7 |
| SC[1]->Z when !SC[2] & SC[0] & SI slew rise (ps) | 191.2 | 293.6 | 293.1 | 125.1 | 274.1 |
| SC[1]->Z when !SC[2] & SC[0] & SI energy rise (fJ) | 46.23 | 36.85 | 37.33 | 56.66 | 36.01 |
| SC[1]->Z when !SC[2] & SC[0] & !SI delay fall (ps) | 699.9 | 1081 | 1061 | 447.5 | 1178 |
| SC[1]->Z when !SC[2] & SC[0] & !SI slew fall (ps) | 173.5 | 272 | 277.5 | 118.3 | 248.1 |
| SC[1]->Z when !SC[2] & SC[0] & !SI energy fall (fJ) | 64.16 | 49.6 | 49.63 | 77.44 | 50.89 |
| SC[0]->Z when !SC[2] & SC[1] & SI delay rise (ps) | 440 | 679.8 | 681 | 303.9 | 674.4 |
| SC[0]->Z when !SC[2] & SC[1] & SI slew rise (ps) | 191.1 | 293.6 | 293.3 | 125.1 | 274.3 |
| SC[0]->Z when !SC[2] & SC[1] & SI energy rise (fJ) | 47.43 | 37.84 | 38.3 | 58.05 | 36.69 |
| SC[0]->Z when !SC[2] & SC[1] & !SI delay fall (ps) | 709.9 | 1097 | 1075 | 454.1 | 1196 |
| SC[0]->Z when !SC[2] & SC[1] & !SI slew fall (ps) | 173.5 | 271.8 | 277.6 | 118.5 | 248.1 |
| SC[0]->Z when !SC[2] & SC[1] & !SI energy fall (fJ) | 69.3 | 53.6 | 53.6 | 83.77 | 55.04 |
| SC[1]->Z when !SC[2] & !SC[0] & !A & !B delay fall (ps) | 573.1 | 873 | 856 | 363.7 | 939.4 |
| SC[1]->Z when !SC[2] & !SC[0] & !A & !B slew fall (ps) | 173.3 | 271.7 | 277.4 | 118.5 | 248 |
| SC[1]->Z when !SC[2] & !SC[0] & !A & !B energy fall (fJ) | 54.52 | 42.23 | 41.81 | 64.57 | 45.32 |
| SC[1]->Z when !SC[2] & !SC[0] & A & B delay rise (ps) | 536.2 | 831.9 | 829.8 | 364.4 | 840.1 |
| SC[1]->Z when !SC[2] & !SC[0] & A & B slew rise (ps) | 191.5 | 293.5 | 293.4 | 125 | 274.5 |
| SC[1]->Z when !SC[2] & !SC[0] & A & B energy rise (fJ) | 44.62 | 34.93 | 35.11 | 55.12 | 34.79 |
| SC[0]->Z when !SC[2] & !SC[1] & !A & !B delay fall (ps) | 568.1 | 865.4 | 849.5 | 360.4 | 929.2 |
| SC[0]->Z when !SC[2] & !SC[1] & !A & !B slew fall (ps) | 173.4 | 271.9 | 277.3 | 118.3 | 248.2 |
| SC[0]->Z when !SC[2] & !SC[1] & !A & !B energy fall (fJ) | 53.22 | 41.2 | 40.85 | 63.03 | 44.07 |
| SC[0]->Z when !SC[2] & !SC[1] & A & B delay rise (ps) | 538.2 | 834.9 | 831.3 | 364.6 | 848.1 |
| SC[0]->Z when !SC[2] & !SC[1] & A & B slew rise (ps) | 191.3 | 293.5 | 292.9 | 125.1 | 274 |
| SC[0]->Z when !SC[2] & !SC[1] & A & B energy rise (fJ) | 45.85 | 35.87 | 35.96 | 56.58 | 36.14 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B delay rise (ps) | 552.8 | 856.8 | 854.1 | 375.1 | 865 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B delay fall (ps) | 611.7 | 935.6 | 921.9 | 396.6 | 1002 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B slew rise (ps) | 191.5 | 293.8 | 293.5 | 125.3 | 274.3 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B slew fall (ps) | 173.5 | 271.9 | 277.6 | 118.4 | 248.2 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B energy rise (fJ) | 61.33 | 48.75 | 48.96 | 75.06 | 48.69 |
| SC[2]->Z when !SC[1] & !SC[0] & A & B energy fall (fJ) | 69.55 | 54.36 | 53.99 | 82.93 | 57.5 |
| SC[2]->Z when !SC[1] & !SC[0] & (A & !B | !A & B) delay fall (ps) | 598.5 | 915.3 | 900.8 | 387 | 984.5 |
| SC[2]->Z when !SC[1] & !SC[0] & (A & !B | !A & B) slew fall (ps) | 173.4 | 271.9 | 277.4 | 118.2 | 247.9 |
| SC[2]->Z when !SC[1] & !SC[0] & (A & !B | !A & B) energy fall (fJ) | 58.24 | 45.07 | 44.62 | 69.22 | 48.39 |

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
