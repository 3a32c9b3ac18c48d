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
| D | input | 3.22 |  |
| G | input | 6.06 | clock |
| RN | input | 3.45 |  |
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
| D->Q delay rise (ps) | 387 | 591.9 | 588.3 | 261.8 | 592.6 |
| D->Q delay fall (ps) | 346.8 | 535.6 | 536 | 238.6 | 533.5 |
| D->Q slew rise (ps) | 171.9 | 264.9 | 264.9 | 111 | 249.4 |
| D->Q slew fall (ps) | 130.9 | 214.9 | 219.1 | 89.59 | 200 |
| D->Q energy rise (fJ) | 25.71 | 20.6 | 20.67 | 31.83 | 20.34 |
| D->Q energy fall (fJ) | 22.6 | 18.23 | 18.3 | 27.91 | 18.07 |
| G->Q delay rise (ps) | 368.2 | 564.2 | 560.8 | 248.8 | 566.1 |
| G->Q delay fall (ps) | 272.3 | 420.3 | 421.3 | 189.3 | 418.5 |
| G->Q slew rise (ps) | 171.5 | 265.7 | 265.1 | 111.2 | 249.7 |
| G->Q slew fall (ps) | 131 | 215.1 | 219.2 | 89.52 | 200.1 |
| G->Q energy rise (fJ) | 24.07 | 19.39 | 19.45 | 29.65 | 19.27 |
| G->Q energy fall (fJ) | 19.98 | 16.36 | 16.44 | 24.5 | 16.17 |
| RN->Q delay fall (ps) | 227.5 | 341.4 | 341 | 160.6 | 339.8 |
| RN->Q slew fall (ps) | 135.3 | 221.9 | 225.9 | 92.19 | 208.6 |
| RN->Q energy fall (fJ) | 19.83 | 16.08 | 16.14 | 24.27 | 15.84 |
| RN->Q when D & G delay rise (ps) | 239.6 | 364.1 | 362.4 | 165 | 364.4 |
| RN->Q when D & G slew rise (ps) | 171.6 | 265 | 264.4 | 111 | 249.1 |
| RN->Q when D & G energy rise (fJ) | 12.21 | 9.779 | 9.801 | 15.06 | 9.734 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| setup_falling D rise / G (ps) | 138.9 | 221.5 | 217.5 | 90.62 | 227.5 |
| setup_falling D fall / G (ps) | 153 | 243.7 | 243.7 | 106.7 | 243.7 |
| hold_falling D rise / G (ps) | -122.8 | -191.3 | -191.3 | -80.55 | -195.3 |
| hold_falling D fall / G (ps) | -143 | -223.5 | -225.5 | -98.67 | -221.5 |
| min pulse G high (ps) | 113.1 | 178.5 | 176.5 | 73.39 | 180.5 |
| recovery_falling RN rise / G (ps) | -14.1 | -24.16 | -24.16 | -8.055 | -22.15 |
| removal_falling RN rise / G (ps) | 46.31 | 76.52 | 76.52 | 28.19 | 76.52 |
| min pulse RN low (ps) | 119 | 186.4 | 184.5 | 79.34 | 186.4 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.298 | 1.522 | 4.899 | 0.5192 | 0.01135 |
