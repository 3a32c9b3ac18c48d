# apscan_clkmux2_2

Glitch-free 2:1 clock mux, drive 2: CLKO = CLK0 (S = 0) or CLK1 (S = 1), each enable taken on its clock's falling edge.

![apscan_clkmux2_2](apscan_clkmux2_2.png)

<img src="apscan_clkmux2_2_sym.svg" width="240" alt="apscan_clkmux2_2 symbol">

Schematic and symbol: [xschem/apscan_clkmux2_2.sch](../../xschem/apscan_clkmux2_2.sch), [xschem/apscan_clkmux2_2.sym](../../xschem/apscan_clkmux2_2.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

20.64 x 7.56 um (43 sites), area 156.0384 um2, 66 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| CLKO | output |  | state_function CLK0 * EN0 + CLK1 * EN1 |
| CLK0 | input | 7.60 | clock |
| CLK1 | input | 8.48 | clock |
| S | input | 10.46 |  |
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
| CLK0->CLKO delay rise (ps) | 229.1 | 348.2 | 349.3 | 165.1 | 345.5 |
| CLK0->CLKO delay fall (ps) | 226.9 | 340.4 | 336.6 | 155.6 | 349.4 |
| CLK0->CLKO slew rise (ps) | 102.2 | 157.5 | 158.2 | 68.37 | 145.4 |
| CLK0->CLKO slew fall (ps) | 86.66 | 138.6 | 140.7 | 58.97 | 128.9 |
| CLK0->CLKO energy rise (fJ) | 37.26 | 30.17 | 30.42 | 45.8 | 29.02 |
| CLK0->CLKO energy fall (fJ) | 31.33 | 25.13 | 25.2 | 38.7 | 24.89 |
| CLK1->CLKO delay rise (ps) | 204.3 | 308.3 | 307.7 | 147.3 | 312 |
| CLK1->CLKO delay fall (ps) | 199.8 | 296.2 | 294 | 140.8 | 302.2 |
| CLK1->CLKO slew rise (ps) | 100.5 | 154.5 | 155.4 | 66.64 | 144.2 |
| CLK1->CLKO slew fall (ps) | 83.85 | 134.5 | 136.5 | 57.36 | 125.7 |
| CLK1->CLKO energy rise (fJ) | 32.91 | 26.63 | 26.74 | 40.62 | 26.22 |
| CLK1->CLKO energy fall (fJ) | 31.38 | 25.41 | 25.49 | 38.79 | 25.2 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse CLK0 high (ps) | 119 | 190.4 | 192.4 | 85.29 | 190.4 |
| min pulse CLK0 low (ps) | 119 | 182.5 | 180.5 | 79.34 | 192.4 |
| min pulse CLK1 high (ps) | 97.19 | 156.7 | 156.7 | 69.42 | 160.7 |
| min pulse CLK1 low (ps) | 99.17 | 152.7 | 148.8 | 67.44 | 156.7 |
| setup_falling S rise / CLK0 (ps) | 24.16 | 48.33 | 52.36 | 20.14 | 38.26 |
| hold_falling S rise / CLK0 (ps) | -22.15 | -46.31 | -50.34 | -18.12 | -36.25 |
| setup_falling S fall / CLK1 (ps) | 72.49 | 122.8 | 126.9 | 50.34 | 116.8 |
| hold_falling S fall / CLK1 (ps) | -70.48 | -120.8 | -124.8 | -48.33 | -114.8 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.9193 | 4.437 | 14.87 | 1.8 | 0.04201 |
