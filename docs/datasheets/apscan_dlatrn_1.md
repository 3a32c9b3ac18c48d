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
| D | input | 3.23 |  |
| G | input | 6.08 | clock |
| RN | input | 3.47 |  |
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
| D->Q delay rise (ps) | 387.1 | 592.2 | 588.4 | 262 | 592.8 |
| D->Q delay fall (ps) | 347 | 535.7 | 536.2 | 238.8 | 533.6 |
| D->Q slew rise (ps) | 172 | 265.6 | 264.5 | 111.8 | 251.1 |
| D->Q slew fall (ps) | 130.9 | 215.3 | 219.5 | 89.73 | 200 |
| D->Q energy rise (fJ) | 25.74 | 20.63 | 20.73 | 31.87 | 20.33 |
| D->Q energy fall (fJ) | 22.66 | 18.24 | 18.32 | 27.97 | 18.07 |
| G->Q delay rise (ps) | 368.1 | 564.2 | 560.9 | 248.7 | 565.8 |
| G->Q delay fall (ps) | 272.3 | 420 | 421 | 189.4 | 417.6 |
| G->Q slew rise (ps) | 172.5 | 266.3 | 265.9 | 111 | 251.1 |
| G->Q slew fall (ps) | 131.2 | 215.3 | 219.5 | 89.64 | 200.2 |
| G->Q energy rise (fJ) | 24.1 | 19.42 | 19.48 | 29.71 | 19.25 |
| G->Q energy fall (fJ) | 20.05 | 16.39 | 16.48 | 24.66 | 16.15 |
| RN->Q delay fall (ps) | 227.1 | 340.9 | 340.8 | 160.4 | 338.5 |
| RN->Q slew fall (ps) | 135.6 | 222.3 | 226.2 | 92.45 | 209 |
| RN->Q energy fall (fJ) | 19.86 | 16.08 | 16.15 | 24.38 | 15.81 |
| RN->Q when D & G delay rise (ps) | 239.7 | 364.3 | 362.6 | 164.9 | 364.6 |
| RN->Q when D & G slew rise (ps) | 171.6 | 266.4 | 265.5 | 111 | 250.3 |
| RN->Q when D & G energy rise (fJ) | 12.21 | 9.778 | 9.798 | 15.07 | 9.739 |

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
