# apscan_clkmux2_2

Glitch-free 2:1 clock mux, drive 2: CLKO = CLK0 (S = 0) or CLK1 (S = 1), each enable taken on its clock's falling edge.

![apscan_clkmux2_2](apscan_clkmux2_2.png)

<img src="apscan_clkmux2_2_sym.svg" width="240" alt="apscan_clkmux2_2 symbol">

Schematic and symbol: [xschem/apscan_clkmux2_2.sch](../../xschem/apscan_clkmux2_2.sch), [xschem/apscan_clkmux2_2.sym](../../xschem/apscan_clkmux2_2.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

19.20 x 7.56 um (40 sites), area 145.1520 um2, 66 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| CLKO | output |  | state_function CLK0 * EN0 + CLK1 * EN1 |
| CLK0 | input | 6.49 | clock |
| CLK1 | input | 8.26 | clock |
| S | input | 8.69 |  |
| VDD | power | | rail at y = 3.78 um |
| VSS | ground | | rails at y = 0 and 7.56 um |

## Function

```
statetable ("CLK0 CLK1 S", "EN0 EN1") {
  table : "~F ~F - : - - : N N, \
    F ~F L : - L : H N, \
    F ~F L : - H : L N, \
    F ~F H : - - : L N, \
    ~F F H : L - : N H, \
    ~F F H : H - : N L, \
    ~F F L : - - : N L, \
    F F - : - - : X X";
}
pin (EN0) {
  direction : internal;
  internal_node : "EN0";
}
pin (EN1) {
  direction : internal;
  internal_node : "EN1";
}
CLKO: state_function "CLK0 * EN0 + CLK1 * EN1"
```

## Timing, energy and leakage at the five corners

Arcs at input slew 0.0966 ns (20-80 %) and load 0.039 pF; delay 50 %-50 %, slew 20-80 %, internal energy per output edge (the load's C V^2 / 2 not included).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| CLK0->CLKO delay rise (ps) | 225 | 343.2 | 344.5 | 162 | 338.7 |
| CLK0->CLKO delay fall (ps) | 224.4 | 338.5 | 334.8 | 153.1 | 346.5 |
| CLK0->CLKO slew rise (ps) | 101.4 | 157.7 | 158.6 | 67.79 | 144.9 |
| CLK0->CLKO slew fall (ps) | 86.29 | 138.8 | 140.9 | 58.39 | 129 |
| CLK0->CLKO energy rise (fJ) | 35.91 | 29.05 | 29.28 | 44.17 | 28.04 |
| CLK0->CLKO energy fall (fJ) | 36.07 | 29.1 | 29.18 | 44.23 | 28.77 |
| CLK1->CLKO delay rise (ps) | 201.6 | 304.1 | 303.5 | 144.6 | 307.2 |
| CLK1->CLKO delay fall (ps) | 196.8 | 294 | 291.7 | 138 | 298.6 |
| CLK1->CLKO slew rise (ps) | 99.4 | 154.6 | 154.8 | 66.26 | 143.9 |
| CLK1->CLKO slew fall (ps) | 83.43 | 134.2 | 136.6 | 56.5 | 125.5 |
| CLK1->CLKO energy rise (fJ) | 34.46 | 27.86 | 27.97 | 42.31 | 27.37 |
| CLK1->CLKO energy fall (fJ) | 32.34 | 26.31 | 26.38 | 39.74 | 26.06 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse CLK0 high (ps) | 119 | 190.4 | 192.4 | 85.29 | 188.4 |
| min pulse CLK0 low (ps) | 121 | 186.4 | 182.5 | 79.34 | 192.4 |
| min pulse CLK1 high (ps) | 97.19 | 156.7 | 156.7 | 69.42 | 158.7 |
| min pulse CLK1 low (ps) | 99.17 | 152.7 | 150.7 | 67.44 | 156.7 |
| setup_falling S rise / CLK0 (ps) | 10.07 | 22.15 | 28.19 | 12.08 | 10.07 |
| hold_falling S rise / CLK0 (ps) | -8.055 | -20.14 | -26.18 | -10.07 | -8.055 |
| setup_falling S fall / CLK1 (ps) | 58.4 | 96.66 | 100.7 | 42.29 | 86.59 |
| hold_falling S fall / CLK1 (ps) | -56.38 | -94.64 | -98.67 | -40.27 | -84.57 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.9235 | 4.509 | 14.77 | 1.811 | 0.04226 |
