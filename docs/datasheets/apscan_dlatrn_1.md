# apscan_dlatrn_1

D latch, transparent while G = 1, active-low clear RN, drive 1.

![apscan_dlatrn_1](apscan_dlatrn_1.png)

<img src="apscan_dlatrn_1_sym.svg" width="240" alt="apscan_dlatrn_1 symbol">

Schematic and symbol: [xschem/apscan_dlatrn_1.sch](../../xschem/apscan_dlatrn_1.sch), [xschem/apscan_dlatrn_1.sym](../../xschem/apscan_dlatrn_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

5.28 x 7.56 um (11 sites), area 39.9168 um2, 18 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| Q | output |  | function IQ |
| D | input | 3.07 |  |
| G | input | 5.93 | clock |
| RN | input | 3.31 |  |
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
| D->Q delay rise (ps) | 367 | 560.5 | 557.3 | 248.3 | 559.5 |
| D->Q delay fall (ps) | 328.5 | 506.8 | 507.6 | 225.8 | 503.8 |
| D->Q slew rise (ps) | 172.2 | 264.4 | 264.9 | 111.3 | 250.6 |
| D->Q slew fall (ps) | 130.3 | 214.1 | 218.3 | 89.25 | 198.9 |
| D->Q energy rise (fJ) | 24.06 | 19.22 | 19.28 | 29.84 | 18.94 |
| D->Q energy fall (fJ) | 20.75 | 16.7 | 16.79 | 25.72 | 16.5 |
| G->Q delay rise (ps) | 351.3 | 538 | 535 | 237.6 | 539 |
| G->Q delay fall (ps) | 260 | 400.9 | 402 | 180.4 | 397.9 |
| G->Q slew rise (ps) | 171.9 | 266.4 | 264.5 | 111.2 | 249.6 |
| G->Q slew fall (ps) | 130.1 | 213.8 | 218.4 | 89.28 | 199.1 |
| G->Q energy rise (fJ) | 22.37 | 18.03 | 18.11 | 27.68 | 17.87 |
| G->Q energy fall (fJ) | 18.18 | 14.87 | 14.96 | 22.41 | 14.62 |
| RN->Q delay fall (ps) | 223.2 | 334.5 | 334.3 | 157.9 | 332 |
| RN->Q slew fall (ps) | 135.3 | 222 | 225.8 | 92.12 | 208.6 |
| RN->Q energy fall (fJ) | 18.92 | 15.33 | 15.39 | 23.21 | 15.1 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| setup_falling D rise / G (ps) | 112.8 | 175.2 | 175.2 | 74.51 | 177.2 |
| setup_falling D fall / G (ps) | 132.9 | 205.4 | 207.4 | 92.63 | 201.4 |
| hold_falling D rise / G (ps) | -110.8 | -173.2 | -173.2 | -72.49 | -175.2 |
| hold_falling D fall / G (ps) | -130.9 | -203.4 | -205.4 | -90.62 | -199.4 |
| min pulse G high (ps) | 103.1 | 162.6 | 162.6 | 67.44 | 164.6 |
| recovery_falling RN rise / G (ps) | -38.26 | -68.46 | -66.45 | -22.15 | -68.46 |
| removal_falling RN rise / G (ps) | 40.27 | 70.48 | 68.46 | 24.16 | 70.48 |
| min pulse RN low (ps) | 113.1 | 176.5 | 174.5 | 75.37 | 176.5 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.298 | 1.522 | 4.899 | 0.5192 | 0.01135 |
