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
| D | input | 3.13 |  |
| G | input | 5.89 | clock |
| RN | input | 3.11 |  |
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
| D->Q delay rise (ps) | 341.3 | 520.1 | 517.5 | 234.1 | 524.2 |
| D->Q delay fall (ps) | 312.9 | 476.7 | 475.6 | 215.8 | 479.7 |
| D->Q slew rise (ps) | 98.61 | 152.3 | 152.6 | 65.25 | 142.1 |
| D->Q slew fall (ps) | 79.86 | 128.7 | 130.9 | 54.44 | 120.3 |
| D->Q energy rise (fJ) | 29.41 | 23.46 | 23.54 | 36.59 | 23.22 |
| D->Q energy fall (fJ) | 25.24 | 20.25 | 20.33 | 31.32 | 20.11 |
| G->Q delay rise (ps) | 329.3 | 503.6 | 501.2 | 225.1 | 509.3 |
| G->Q delay fall (ps) | 238.3 | 361.2 | 360.6 | 165.8 | 364.4 |
| G->Q slew rise (ps) | 98.65 | 152.9 | 153.3 | 65.53 | 142.2 |
| G->Q slew fall (ps) | 80.06 | 128.9 | 131.1 | 54.52 | 120.5 |
| G->Q energy rise (fJ) | 28.07 | 22.55 | 22.62 | 34.68 | 22.49 |
| G->Q energy fall (fJ) | 22.51 | 18.29 | 18.38 | 27.78 | 18.12 |
| RN->Q delay fall (ps) | 199.2 | 291.9 | 290 | 141.9 | 295.1 |
| RN->Q slew fall (ps) | 83.86 | 134.7 | 136.5 | 56.75 | 127 |
| RN->Q energy fall (fJ) | 23.94 | 19.36 | 19.44 | 29.33 | 19.14 |
| RN->Q when D & G delay rise (ps) | 202.4 | 306 | 305.3 | 142.7 | 310.1 |
| RN->Q when D & G slew rise (ps) | 98.38 | 152.2 | 152.5 | 65.06 | 141.9 |
| RN->Q when D & G energy rise (fJ) | 16.29 | 12.98 | 13.01 | 20.2 | 12.96 |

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
