# apscan_icgte_1

Clock gate with test enable, drive 1: GCLK = CLK and (E or TE) latched while CLK = 0.

![apscan_icgte_1](apscan_icgte_1.png)

<img src="apscan_icgte_1_sym.svg" width="240" alt="apscan_icgte_1 symbol">

Schematic and symbol: [xschem/apscan_icgte_1.sch](../../xschem/apscan_icgte_1.sch), [xschem/apscan_icgte_1.sym](../../xschem/apscan_icgte_1.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

8.16 x 7.56 um (17 sites), area 61.6896 um2, 22 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| GCLK | output |  | clock_gate_out_pin, state_function CLK * IQ |
| CLK | input | 7.06 | clock, clock_gate_clock_pin |
| E | input | 3.97 | clock_gate_enable_pin |
| TE | input | 3.97 | clock_gate_test_pin |
| VDD | power | | rail at y = 3.78 um |
| VSS | ground | | rails at y = 0 and 7.56 um |

## Function

```
statetable ("CLK E TE", "IQ") {
  table : "L L L : - : L, \
    L H - : - : H, \
    L - H : - : H, \
    H - - : - : N";
}
pin (IQ) {
  direction : internal;
  internal_node : "IQ";
}
GCLK: state_function "CLK * IQ"
```

## Timing, energy and leakage at the five corners

Arcs at input slew 0.0966 ns (20-80 %) and load 0.039 pF; delay 50 %-50 %, slew 20-80 %, internal energy per output edge (the load's C V^2 / 2 not included).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| CLK->GCLK delay rise (ps) | 220.1 | 330.1 | 328.6 | 153.2 | 327.9 |
| CLK->GCLK delay fall (ps) | 201.1 | 303.3 | 303.8 | 142.1 | 300.4 |
| CLK->GCLK slew rise (ps) | 174.2 | 269.2 | 268.4 | 112.8 | 254.5 |
| CLK->GCLK slew fall (ps) | 131.9 | 217.2 | 221.5 | 90.37 | 202.6 |
| CLK->GCLK energy rise (fJ) | 20.46 | 16.76 | 16.82 | 25.05 | 16.61 |
| CLK->GCLK energy fall (fJ) | 20.36 | 16.74 | 16.89 | 23.6 | 15 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse CLK high (ps) | 69.42 | 111.1 | 111.1 | 49.59 | 111.1 |
| min pulse CLK low (ps) | 69.42 | 105.1 | 103.1 | 47.6 | 105.1 |
| setup_rising E rise / CLK (ps) | 102.7 | 169.1 | 173.2 | 70.48 | 161.1 |
| setup_rising E fall / CLK (ps) | 56.38 | 80.55 | 76.52 | 34.23 | 84.57 |
| hold_rising E rise / CLK (ps) | -100.7 | -167.1 | -171.2 | -68.46 | -159.1 |
| hold_rising E fall / CLK (ps) | -54.37 | -78.53 | -74.51 | -32.22 | -82.56 |
| setup_rising TE rise / CLK (ps) | 86.59 | 143 | 145 | 60.41 | 136.9 |
| setup_rising TE fall / CLK (ps) | 48.33 | 70.48 | 66.45 | 28.19 | 74.51 |
| hold_rising TE rise / CLK (ps) | -84.57 | -141 | -143 | -58.4 | -134.9 |
| hold_rising TE fall / CLK (ps) | -46.31 | -68.46 | -64.44 | -26.18 | -72.49 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.3477 | 1.767 | 5.73 | 0.6109 | 0.01365 |
