# apscan_dlatrn_2

D latch, transparent while G = 1, active-low clear RN, drive 2.

![apscan_dlatrn_2](apscan_dlatrn_2.png)

<img src="apscan_dlatrn_2_sym.svg" width="240" alt="apscan_dlatrn_2 symbol">

Schematic and symbol: [xschem/apscan_dlatrn_2.sch](../../xschem/apscan_dlatrn_2.sch), [xschem/apscan_dlatrn_2.sym](../../xschem/apscan_dlatrn_2.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

5.76 x 7.56 um (12 sites), area 43.5456 um2, 20 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| Q | output |  | function IQ |
| D | input | 3.07 |  |
| G | input | 6.25 | clock |
| RN | input | 2.95 |  |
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
| D->Q delay rise (ps) | 343.8 | 525.3 | 522.7 | 235.2 | 529.3 |
| D->Q delay fall (ps) | 316.7 | 483.3 | 482.2 | 217.5 | 485.8 |
| D->Q slew rise (ps) | 99.79 | 154.9 | 155.5 | 66.35 | 144.3 |
| D->Q slew fall (ps) | 81.12 | 130.9 | 132.8 | 55.24 | 122 |
| D->Q energy rise (fJ) | 29.46 | 23.47 | 23.53 | 36.67 | 23.3 |
| D->Q energy fall (fJ) | 26.8 | 21.56 | 21.66 | 33.17 | 21.29 |
| G->Q delay rise (ps) | 322.7 | 494.3 | 491.7 | 220.5 | 500.2 |
| G->Q delay fall (ps) | 248.9 | 378.9 | 378.5 | 172.8 | 381.2 |
| G->Q slew rise (ps) | 100.3 | 155.1 | 155.6 | 66.44 | 144.4 |
| G->Q slew fall (ps) | 81.46 | 131.1 | 133.3 | 55.38 | 122.1 |
| G->Q energy rise (fJ) | 27.71 | 22.18 | 22.23 | 34.37 | 22.18 |
| G->Q energy fall (fJ) | 24.37 | 19.87 | 19.98 | 29.96 | 19.56 |
| RN->Q delay fall (ps) | 203.7 | 299.2 | 297.3 | 144.8 | 302 |
| RN->Q slew fall (ps) | 86.87 | 139.6 | 141.5 | 58.74 | 132.2 |
| RN->Q energy fall (fJ) | 24.15 | 19.51 | 19.57 | 29.68 | 19.37 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| setup_falling D rise / G (ps) | 126.9 | 197.3 | 197.3 | 84.57 | 197.3 |
| setup_falling D fall / G (ps) | 141 | 219.5 | 221.5 | 98.67 | 213.4 |
| hold_falling D rise / G (ps) | -124.8 | -195.3 | -195.3 | -82.56 | -195.3 |
| hold_falling D fall / G (ps) | -138.9 | -217.5 | -219.5 | -96.66 | -211.4 |
| min pulse G high (ps) | 111.1 | 172.6 | 172.6 | 73.39 | 172.6 |
| recovery_falling RN rise / G (ps) | -22.15 | -40.27 | -38.26 | -10.07 | -44.3 |
| removal_falling RN rise / G (ps) | 24.16 | 42.29 | 40.27 | 12.08 | 46.31 |
| min pulse RN low (ps) | 142.8 | 222.1 | 218.2 | 93.22 | 226.1 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.3707 | 1.894 | 6.064 | 0.6499 | 0.01355 |
