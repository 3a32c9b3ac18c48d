# apscan_clkmux2_1

Glitch-free 2:1 clock mux, drive 1: CLKO = CLK0 (S = 0) or CLK1 (S = 1), each enable taken on its clock's falling edge.

![apscan_clkmux2_1](apscan_clkmux2_1.png)

<img src="apscan_clkmux2_1_sym.svg" width="240" alt="apscan_clkmux2_1 symbol">

Schematic and symbol: [xschem/apscan_clkmux2_1.sch](../../xschem/apscan_clkmux2_1.sch), [xschem/apscan_clkmux2_1.sym](../../xschem/apscan_clkmux2_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

24.00 x 7.56 um (50 sites), area 181.4400 um2, 64 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| CLKO | output |  | state_function CLK0 * EN0 + CLK1 * EN1 |
| CLK0 | input | 10.57 | clock |
| CLK1 | input | 8.40 | clock |
| S | input | 13.32 |  |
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
| CLK0->CLKO delay rise (ps) | 271.1 | 414.2 | 415 | 190.8 | 404.2 |
| CLK0->CLKO delay fall (ps) | 259 | 397.1 | 395.2 | 176.4 | 397.5 |
| CLK0->CLKO slew rise (ps) | 175.1 | 271.9 | 270.5 | 114 | 253.4 |
| CLK0->CLKO slew fall (ps) | 136.4 | 222.8 | 227.2 | 93.33 | 206.4 |
| CLK0->CLKO energy rise (fJ) | 33.07 | 27.09 | 27.34 | 40.26 | 25.79 |
| CLK0->CLKO energy fall (fJ) | 31.88 | 25.79 | 25.83 | 39.01 | 25.52 |
| CLK1->CLKO delay rise (ps) | 245.4 | 371.6 | 370.4 | 172.2 | 370.3 |
| CLK1->CLKO delay fall (ps) | 228.6 | 346.6 | 346.2 | 159.7 | 346.7 |
| CLK1->CLKO slew rise (ps) | 174.2 | 268.7 | 269.3 | 113.1 | 252.2 |
| CLK1->CLKO slew fall (ps) | 134.5 | 219.9 | 223.9 | 92.24 | 204.7 |
| CLK1->CLKO energy rise (fJ) | 33.35 | 27.11 | 27.24 | 40.66 | 26.45 |
| CLK1->CLKO energy fall (fJ) | 28.39 | 23.21 | 23.31 | 34.74 | 22.73 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse CLK0 high (ps) | 111.1 | 178.5 | 180.5 | 77.35 | 174.5 |
| min pulse CLK0 low (ps) | 111.1 | 172.6 | 168.6 | 71.4 | 178.5 |
| min pulse CLK1 high (ps) | 87.27 | 140.8 | 140.8 | 61.49 | 142.8 |
| min pulse CLK1 low (ps) | 87.27 | 134.9 | 132.9 | 57.52 | 138.8 |
| setup_falling S rise / CLK0 (ps) | 18.12 | 40.27 | 46.31 | 18.12 | 30.2 |
| hold_falling S rise / CLK0 (ps) | -16.11 | -38.26 | -44.3 | -16.11 | -28.19 |
| setup_falling S fall / CLK1 (ps) | 62.42 | 108.7 | 112.8 | 44.3 | 98.67 |
| hold_falling S fall / CLK1 (ps) | -60.41 | -106.7 | -110.8 | -42.29 | -96.66 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.8572 | 4.171 | 13.94 | 1.685 | 0.03942 |
