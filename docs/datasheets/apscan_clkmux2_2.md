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
| CLK0 | input | 6.85 | clock |
| CLK1 | input | 8.44 | clock |
| S | input | 11.08 |  |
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
| CLK0->CLKO delay rise (ps) | 231.8 | 352.6 | 353.7 | 166.5 | 350 |
| CLK0->CLKO delay fall (ps) | 229.2 | 344.1 | 340.2 | 157 | 353 |
| CLK0->CLKO slew rise (ps) | 101.6 | 157.1 | 157.8 | 68.05 | 145 |
| CLK0->CLKO slew fall (ps) | 86.85 | 139 | 141.3 | 59.04 | 129.4 |
| CLK0->CLKO energy rise (fJ) | 37.2 | 30.22 | 30.48 | 45.62 | 29.07 |
| CLK0->CLKO energy fall (fJ) | 34.07 | 27.35 | 27.41 | 41.91 | 27.12 |
| CLK1->CLKO delay rise (ps) | 204.2 | 307.2 | 306.6 | 147.1 | 311.7 |
| CLK1->CLKO delay fall (ps) | 199.5 | 296 | 293.6 | 140.6 | 302.7 |
| CLK1->CLKO slew rise (ps) | 99.44 | 153.4 | 153.9 | 66.19 | 143 |
| CLK1->CLKO slew fall (ps) | 83.62 | 134.1 | 136.2 | 57.07 | 125.6 |
| CLK1->CLKO energy rise (fJ) | 33.18 | 26.85 | 26.96 | 40.76 | 26.45 |
| CLK1->CLKO energy fall (fJ) | 30.59 | 24.79 | 24.86 | 37.58 | 24.61 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse CLK0 high (ps) | 121 | 194.4 | 196.4 | 87.27 | 192.4 |
| min pulse CLK0 low (ps) | 121 | 186.4 | 182.5 | 79.34 | 194.4 |
| min pulse CLK1 high (ps) | 97.19 | 154.7 | 154.7 | 69.42 | 158.7 |
| min pulse CLK1 low (ps) | 99.17 | 150.7 | 148.8 | 65.45 | 154.7 |
| setup_falling S rise / CLK0 (ps) | 4.027 | 14.1 | 18.12 | 8.055 | 6.041 |
| hold_falling S rise / CLK0 (ps) | -2.014 | -12.08 | -16.11 | -6.041 | -4.027 |
| setup_falling S fall / CLK1 (ps) | 92.63 | 159.1 | 165.1 | 64.44 | 149 |
| hold_falling S fall / CLK1 (ps) | -90.62 | -157.1 | -163.1 | -62.42 | -147 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.9193 | 4.483 | 14.87 | 1.8 | 0.04181 |
