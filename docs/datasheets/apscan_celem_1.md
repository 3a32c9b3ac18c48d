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
| A | input | 3.53 |  |
| B | input | 3.65 |  |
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
| A->Z delay rise (ps) | 256.1 | 380.9 | 379.8 | 179.1 | 383.7 |
| A->Z delay fall (ps) | 366 | 533.9 | 521.8 | 237.9 | 595.4 |
| A->Z slew rise (ps) | 183.8 | 280.7 | 280.4 | 120.6 | 261.9 |
| A->Z slew fall (ps) | 168.9 | 262.8 | 267.7 | 115.3 | 240.7 |
| A->Z energy rise (fJ) | 17.3 | 12.84 | 12.88 | 21.94 | 13.2 |
| A->Z energy fall (fJ) | 30.77 | 22.56 | 22.09 | 36.77 | 25.8 |
| B->Z delay rise (ps) | 260.5 | 384.1 | 383.6 | 185.8 | 382.5 |
| B->Z delay fall (ps) | 367.9 | 531.1 | 519.4 | 243.9 | 589.2 |
| B->Z slew rise (ps) | 183.2 | 280.8 | 280.8 | 120.5 | 262.8 |
| B->Z slew fall (ps) | 168.9 | 261.6 | 267.6 | 115.4 | 240 |
| B->Z energy rise (fJ) | 17.86 | 13.28 | 13.37 | 22.93 | 13.33 |
| B->Z energy fall (fJ) | 30.67 | 22.29 | 21.87 | 37.14 | 25.41 |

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
