# apscan_celem_1

Martin C-element: Z = 1 when A = B = 1, 0 when A = B = 0, holds otherwise.

![apscan_celem_1](apscan_celem_1.png)

<img src="apscan_celem_1_sym.svg" width="240" alt="apscan_celem_1 symbol">

Schematic and symbol: [xschem/apscan_celem_1.sch](../../xschem/apscan_celem_1.sch), [xschem/apscan_celem_1.sym](../../xschem/apscan_celem_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

2.88 x 7.56 um (6 sites), area 21.7728 um2, 8 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| Z | output |  | state_function IQ |
| A | input | 3.64 |  |
| B | input | 3.75 |  |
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
| A->Z delay rise (ps) | 254.7 | 379.7 | 378.6 | 177.7 | 382.3 |
| A->Z delay fall (ps) | 339.8 | 501.6 | 491.5 | 221.8 | 547 |
| A->Z slew rise (ps) | 183.3 | 280.5 | 281 | 120.1 | 263.7 |
| A->Z slew fall (ps) | 162.9 | 256.5 | 261.8 | 111.7 | 234.8 |
| A->Z energy rise (fJ) | 17.04 | 12.65 | 12.71 | 21.62 | 13 |
| A->Z energy fall (fJ) | 29.64 | 21.97 | 21.62 | 35.74 | 24.41 |
| B->Z delay rise (ps) | 259.1 | 383.2 | 383 | 184.5 | 381.2 |
| B->Z delay fall (ps) | 341.8 | 498.2 | 489.2 | 227.7 | 540.3 |
| B->Z slew rise (ps) | 183.3 | 281.2 | 281.2 | 119.4 | 263.6 |
| B->Z slew fall (ps) | 163.7 | 258.1 | 262.5 | 111.6 | 234.7 |
| B->Z energy rise (fJ) | 17.61 | 13.09 | 13.18 | 22.55 | 13.12 |
| B->Z energy fall (fJ) | 29.62 | 21.74 | 21.42 | 36.19 | 24.03 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse A high (ps) | 69.42 | 101.2 | 101.2 | 49.59 | 113.1 |
| min pulse A low (ps) | 123 | 176.5 | 168.6 | 75.37 | 230.1 |
| min pulse B high (ps) | 75.37 | 111.1 | 113.1 | 55.54 | 121 |
| min pulse B low (ps) | 125 | 182.5 | 174.5 | 77.35 | 232.1 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.1212 | 0.643 | 2.091 | 0.2013 | 0.00529 |
