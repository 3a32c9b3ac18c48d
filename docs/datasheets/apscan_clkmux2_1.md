# apscan_clkmux2_1

Glitch-free 2:1 clock mux, drive 1: CLKO = CLK0 (S = 0) or CLK1 (S = 1), each enable taken on its clock's falling edge.

![apscan_clkmux2_1](apscan_clkmux2_1.png)

<img src="apscan_clkmux2_1_sym.svg" width="240" alt="apscan_clkmux2_1 symbol">

Schematic and symbol: [xschem/apscan_clkmux2_1.sch](../../xschem/apscan_clkmux2_1.sch), [xschem/apscan_clkmux2_1.sym](../../xschem/apscan_clkmux2_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

20.64 x 7.56 um (43 sites), area 156.0384 um2, 64 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| CLKO | output |  | state_function CLK0 * EN0 + CLK1 * EN1 |
| CLK0 | input | 9.20 | clock |
| CLK1 | input | 8.34 | clock |
| S | input | 8.82 |  |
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
| CLK0->CLKO delay rise (ps) | 273.6 | 422.2 | 423.4 | 190.6 | 412.8 |
| CLK0->CLKO delay fall (ps) | 260.2 | 402 | 400.2 | 176.2 | 401.6 |
| CLK0->CLKO slew rise (ps) | 175.2 | 271.3 | 271.2 | 113.5 | 252.7 |
| CLK0->CLKO slew fall (ps) | 137 | 224.3 | 228.5 | 93.37 | 207.4 |
| CLK0->CLKO energy rise (fJ) | 35.47 | 29.23 | 29.55 | 42.99 | 27.53 |
| CLK0->CLKO energy fall (fJ) | 31.29 | 25.27 | 25.33 | 38.35 | 24.91 |
| CLK1->CLKO delay rise (ps) | 245.3 | 375.6 | 375.2 | 170.5 | 373.6 |
| CLK1->CLKO delay fall (ps) | 228.4 | 350.4 | 350.1 | 158 | 348 |
| CLK1->CLKO slew rise (ps) | 173.6 | 268.3 | 267.8 | 112.2 | 251.8 |
| CLK1->CLKO slew fall (ps) | 134.2 | 220.1 | 224.4 | 91.73 | 204.5 |
| CLK1->CLKO energy rise (fJ) | 32.52 | 26.62 | 26.76 | 39.49 | 26 |
| CLK1->CLKO energy fall (fJ) | 28.13 | 22.92 | 23 | 34.51 | 22.6 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse CLK0 high (ps) | 113.1 | 184.5 | 186.4 | 79.34 | 180.5 |
| min pulse CLK0 low (ps) | 111.1 | 174.5 | 172.6 | 71.4 | 180.5 |
| min pulse CLK1 high (ps) | 89.25 | 146.8 | 146.8 | 61.49 | 148.8 |
| min pulse CLK1 low (ps) | 89.25 | 138.8 | 136.9 | 57.52 | 142.8 |
| setup_falling S rise / CLK0 (ps) | 6.041 | 16.11 | 22.15 | 8.055 | 6.041 |
| hold_falling S rise / CLK0 (ps) | -4.027 | -14.1 | -20.14 | -6.041 | -4.027 |
| setup_falling S fall / CLK1 (ps) | 44.3 | 74.51 | 76.52 | 34.23 | 62.42 |
| hold_falling S fall / CLK1 (ps) | -42.29 | -72.49 | -74.51 | -32.22 | -60.41 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.859 | 4.157 | 14.04 | 1.696 | 0.03987 |
