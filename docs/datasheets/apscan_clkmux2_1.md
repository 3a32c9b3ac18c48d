# apscan_clkmux2_1

Glitch-free 2:1 clock mux, drive 1: CLKO = CLK0 (S = 0) or CLK1 (S = 1), each enable taken on its clock's falling edge.

![apscan_clkmux2_1](apscan_clkmux2_1.png)

<img src="apscan_clkmux2_1_sym.svg" width="240" alt="apscan_clkmux2_1 symbol">

Schematic and symbol: [xschem/apscan_clkmux2_1.sch](../../xschem/apscan_clkmux2_1.sch), [xschem/apscan_clkmux2_1.sym](../../xschem/apscan_clkmux2_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

23.52 x 7.56 um (49 sites), area 177.8112 um2, 64 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| CLKO | output |  | state_function CLK0 * EN0 + CLK1 * EN1 |
| CLK0 | input | 8.50 | clock |
| CLK1 | input | 10.89 | clock |
| S | input | 7.61 |  |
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
| CLK0->CLKO delay rise (ps) | 281.3 | 432 | 432.6 | 196.6 | 423.5 |
| CLK0->CLKO delay fall (ps) | 268.4 | 413.4 | 411.6 | 182.1 | 414.8 |
| CLK0->CLKO slew rise (ps) | 188.8 | 293.7 | 293.4 | 121.7 | 273.7 |
| CLK0->CLKO slew fall (ps) | 148.8 | 244.2 | 248.9 | 101.5 | 226.2 |
| CLK0->CLKO energy rise (fJ) | 32.65 | 26.66 | 26.87 | 39.84 | 25.63 |
| CLK0->CLKO energy fall (fJ) | 39.32 | 32.37 | 32.5 | 47.33 | 31.64 |
| CLK1->CLKO delay rise (ps) | 257.9 | 393.7 | 392.4 | 179.5 | 393.3 |
| CLK1->CLKO delay fall (ps) | 239.6 | 366.3 | 366 | 166.5 | 365.5 |
| CLK1->CLKO slew rise (ps) | 187.6 | 291.5 | 291 | 120.8 | 272.7 |
| CLK1->CLKO slew fall (ps) | 146.8 | 241.2 | 245.8 | 99.92 | 224.6 |
| CLK1->CLKO energy rise (fJ) | 33.74 | 27.47 | 27.56 | 41.11 | 27.08 |
| CLK1->CLKO energy fall (fJ) | 30.21 | 24.94 | 25.05 | 36.51 | 24.55 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse CLK0 high (ps) | 125 | 206.3 | 208.3 | 87.27 | 200.3 |
| min pulse CLK0 low (ps) | 126.9 | 202.3 | 198.3 | 81.32 | 208.3 |
| min pulse CLK1 high (ps) | 105.1 | 172.6 | 174.5 | 71.4 | 174.5 |
| min pulse CLK1 low (ps) | 103.1 | 162.6 | 160.7 | 65.45 | 164.6 |
| setup_falling S rise / CLK0 (ps) | 10.07 | 24.16 | 28.19 | 12.08 | 16.11 |
| hold_falling S rise / CLK0 (ps) | -8.055 | -22.15 | -26.18 | -10.07 | -14.1 |
| setup_falling S fall / CLK1 (ps) | 76.52 | 128.9 | 130.9 | 50.34 | 120.8 |
| hold_falling S fall / CLK1 (ps) | -74.51 | -126.9 | -128.9 | -48.33 | -118.8 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.8551 | 4.179 | 13.94 | 1.685 | 0.03942 |
