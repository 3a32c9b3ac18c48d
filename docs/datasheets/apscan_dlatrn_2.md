# apscan_dlatrn_2

D latch, transparent while G = 1, active-low clear RN, drive 2.

![apscan_dlatrn_2](apscan_dlatrn_2.png)

<img src="apscan_dlatrn_2_sym.svg" width="240" alt="apscan_dlatrn_2 symbol">

Schematic and symbol: [xschem/apscan_dlatrn_2.sch](../../xschem/apscan_dlatrn_2.sch), [xschem/apscan_dlatrn_2.sym](../../xschem/apscan_dlatrn_2.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

6.72 x 7.56 um (14 sites), area 50.8032 um2, 20 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| Q | output |  | function IQ |
| D | input | 3.14 |  |
| G | input | 5.89 | clock |
| RN | input | 3.09 |  |
| VDD | power | | rail at y = 3.78 um |
| VSS | ground | | rails at y = 0 and 7.56 um |

## Function

```
latch (IQ, IQN) {
  enable : "G";
  data_in : "D";
  clear : "!RN";
}
Q: function "IQ"
```

## Timing, energy and leakage at the five corners

Arcs at input slew 0.0966 ns (20-80 %) and load 0.039 pF; delay 50 %-50 %, slew 20-80 %, internal energy per output edge (the load's C V^2 / 2 not included).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| D->Q delay rise (ps) | 341.5 | 520.3 | 517.7 | 234.1 | 524.6 |
| D->Q delay fall (ps) | 313.1 | 476.8 | 475.6 | 215.9 | 479.7 |
| D->Q slew rise (ps) | 99.1 | 153 | 153.4 | 65.68 | 142.8 |
| D->Q slew fall (ps) | 80.06 | 128.7 | 131.2 | 54.51 | 120.5 |
| D->Q energy rise (fJ) | 29.46 | 23.51 | 23.58 | 36.64 | 23.24 |
| D->Q energy fall (fJ) | 25.29 | 20.28 | 20.36 | 31.41 | 20.12 |
| G->Q delay rise (ps) | 329 | 503.7 | 501.4 | 225.1 | 508.9 |
| G->Q delay fall (ps) | 238.2 | 361 | 360.5 | 165.8 | 363.9 |
| G->Q slew rise (ps) | 99.29 | 153 | 153.5 | 65.43 | 142.7 |
| G->Q slew fall (ps) | 80.26 | 129 | 131.3 | 54.63 | 120.6 |
| G->Q energy rise (fJ) | 28.1 | 22.57 | 22.65 | 34.77 | 22.47 |
| G->Q energy fall (fJ) | 22.6 | 18.34 | 18.45 | 27.88 | 18.13 |
| RN->Q delay fall (ps) | 198.6 | 291.2 | 289.4 | 141.6 | 293.8 |
| RN->Q slew fall (ps) | 83.88 | 135 | 136.7 | 56.86 | 127.3 |
| RN->Q energy fall (fJ) | 23.97 | 19.37 | 19.46 | 29.49 | 19.12 |
| RN->Q when D & G delay rise (ps) | 202.4 | 306 | 305.2 | 142.6 | 309.6 |
| RN->Q when D & G slew rise (ps) | 98.26 | 152 | 152.8 | 65.13 | 142.5 |
| RN->Q when D & G energy rise (fJ) | 16.29 | 12.98 | 13.01 | 20.23 | 12.97 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| setup_falling D rise / G (ps) | 134.9 | 211.4 | 209.4 | 88.6 | 213.4 |
| setup_falling D fall / G (ps) | 157.1 | 245.7 | 245.7 | 108.7 | 245.7 |
| hold_falling D rise / G (ps) | -118.8 | -185.3 | -183.2 | -78.53 | -185.3 |
| hold_falling D fall / G (ps) | -143 | -223.5 | -223.5 | -98.67 | -217.5 |
| min pulse G high (ps) | 115 | 182.5 | 180.5 | 77.35 | 182.5 |
| recovery_falling RN rise / G (ps) | -14.1 | -24.16 | -22.15 | -6.041 | -24.16 |
| removal_falling RN rise / G (ps) | 40.27 | 70.48 | 68.46 | 24.16 | 72.49 |
| min pulse RN low (ps) | 138.8 | 214.2 | 212.2 | 91.24 | 218.2 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.3707 | 1.894 | 6.064 | 0.6499 | 0.01355 |
