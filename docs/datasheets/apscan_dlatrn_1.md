# apscan_dlatrn_1

D latch, transparent while G = 1, active-low clear RN, drive 1.

![apscan_dlatrn_1](apscan_dlatrn_1.png)

<img src="apscan_dlatrn_1_sym.svg" width="240" alt="apscan_dlatrn_1 symbol">

Schematic and symbol: [xschem/apscan_dlatrn_1.sch](../../xschem/apscan_dlatrn_1.sch), [xschem/apscan_dlatrn_1.sym](../../xschem/apscan_dlatrn_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

6.72 x 7.56 um (14 sites), area 50.8032 um2, 18 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| Q | output |  | function IQ |
| D | input | 3.25 |  |
| G | input | 5.60 | clock |
| RN | input | 3.36 |  |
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
| D->Q delay rise (ps) | 410.2 | 629.6 | 626 | 276.9 | 631.2 |
| D->Q delay fall (ps) | 367.4 | 568.6 | 568.7 | 251.9 | 567 |
| D->Q slew rise (ps) | 173.1 | 267.4 | 267.4 | 112.1 | 251.5 |
| D->Q slew fall (ps) | 131.8 | 215.9 | 220.5 | 90.38 | 200.5 |
| D->Q energy rise (fJ) | 28.17 | 22.6 | 22.69 | 34.8 | 22.36 |
| D->Q energy fall (fJ) | 24.3 | 19.58 | 19.64 | 29.92 | 19.44 |
| G->Q delay rise (ps) | 389.6 | 599.5 | 596 | 262.4 | 602.1 |
| G->Q delay fall (ps) | 293.5 | 454.6 | 455.3 | 203.3 | 452.9 |
| G->Q slew rise (ps) | 173.4 | 268.1 | 267.6 | 112.3 | 250.4 |
| G->Q slew fall (ps) | 132.2 | 216.4 | 220.7 | 90.41 | 200.8 |
| G->Q energy rise (fJ) | 25.97 | 20.91 | 20.95 | 31.98 | 20.74 |
| G->Q energy fall (fJ) | 21.69 | 17.75 | 17.83 | 26.55 | 17.55 |
| RN->Q delay fall (ps) | 238.6 | 358.7 | 358.3 | 167.7 | 357 |
| RN->Q slew fall (ps) | 141.3 | 231 | 234.7 | 95.75 | 218.9 |
| RN->Q energy fall (fJ) | 22.45 | 18.23 | 18.29 | 27.42 | 18.04 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| setup_falling D rise / G (ps) | 136.9 | 215.5 | 213.4 | 90.62 | 217.5 |
| setup_falling D fall / G (ps) | 155.1 | 243.7 | 243.7 | 106.7 | 237.6 |
| hold_falling D rise / G (ps) | -134.9 | -213.4 | -211.4 | -88.6 | -215.5 |
| hold_falling D fall / G (ps) | -153 | -241.6 | -241.6 | -104.7 | -235.6 |
| min pulse G high (ps) | 125 | 196.4 | 194.4 | 81.32 | 196.4 |
| recovery_falling RN rise / G (ps) | -36.25 | -62.42 | -62.42 | -20.14 | -62.42 |
| removal_falling RN rise / G (ps) | 38.26 | 64.44 | 64.44 | 22.15 | 64.44 |
| min pulse RN low (ps) | 134.9 | 212.2 | 210.2 | 87.27 | 214.2 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.298 | 1.522 | 4.899 | 0.5192 | 0.01135 |
