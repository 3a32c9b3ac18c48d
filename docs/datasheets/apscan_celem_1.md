# apscan_celem_1

Martin C-element: Z = 1 when A = B = 1, 0 when A = B = 0, holds otherwise.

![apscan_celem_1](apscan_celem_1.png)

<img src="apscan_celem_1_sym.svg" width="240" alt="apscan_celem_1 symbol">

Schematic and symbol: [xschem/apscan_celem_1.sch](../../xschem/apscan_celem_1.sch), [xschem/apscan_celem_1.sym](../../xschem/apscan_celem_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

3.36 x 7.56 um (7 sites), area 25.4016 um2, 8 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| Z | output |  | state_function IQ |
| A | input | 3.51 |  |
| B | input | 3.66 |  |
| VDD | power | | rail at y = 3.78 um |
| VSS | ground | | rails at y = 0 and 7.56 um |

## Function

```
statetable ("A B", "IQ") {
  table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
}
Z: state_function "IQ"
```

## Timing, energy and leakage at the five corners

Arcs at input slew 0.0966 ns (20-80 %) and load 0.039 pF; delay 50 %-50 %, slew 20-80 %, internal energy per output edge (the load's C V^2 / 2 not included).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| A->Z delay rise (ps) | 256.1 | 380.8 | 379.6 | 179.1 | 383.7 |
| A->Z delay fall (ps) | 366.5 | 535.5 | 522.6 | 238.1 | 598.4 |
| A->Z slew rise (ps) | 182.9 | 279.9 | 279.7 | 119.8 | 261.3 |
| A->Z slew fall (ps) | 167.2 | 260.8 | 265.9 | 114.9 | 237.8 |
| A->Z energy rise (fJ) | 17.26 | 12.82 | 12.86 | 21.88 | 13.18 |
| A->Z energy fall (fJ) | 30.84 | 22.65 | 22.16 | 36.82 | 26.01 |
| B->Z delay rise (ps) | 260.4 | 383.9 | 383.4 | 186 | 382.5 |
| B->Z delay fall (ps) | 368.9 | 532.6 | 520.7 | 244.4 | 592.7 |
| B->Z slew rise (ps) | 182.9 | 280 | 279 | 119.8 | 262.2 |
| B->Z slew fall (ps) | 167 | 260.6 | 265.8 | 115 | 237.4 |
| B->Z energy rise (fJ) | 17.78 | 13.23 | 13.32 | 22.73 | 13.25 |
| B->Z energy fall (fJ) | 30.7 | 22.34 | 21.91 | 37.11 | 25.55 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse A high (ps) | 69.42 | 101.2 | 101.2 | 49.59 | 113.1 |
| min pulse A low (ps) | 134.9 | 194.4 | 184.5 | 83.3 | 259.8 |
| min pulse B high (ps) | 75.37 | 111.1 | 111.1 | 55.54 | 121 |
| min pulse B low (ps) | 136.9 | 200.3 | 190.4 | 85.29 | 261.8 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.119 | 0.6291 | 2.041 | 0.1971 | 0.005131 |
