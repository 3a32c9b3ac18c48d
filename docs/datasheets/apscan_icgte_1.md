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
| CLK | input | 6.70 | clock, clock_gate_clock_pin |
| E | input | 4.41 | clock_gate_enable_pin |
| TE | input | 3.78 | clock_gate_test_pin |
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
| CLK->GCLK delay rise (ps) | 213.9 | 319.9 | 318.5 | 148.9 | 318.1 |
| CLK->GCLK delay fall (ps) | 195.7 | 294.2 | 294.7 | 138.4 | 291.9 |
| CLK->GCLK slew rise (ps) | 170.8 | 263.5 | 262.9 | 110 | 248.8 |
| CLK->GCLK slew fall (ps) | 129.5 | 213.2 | 217.5 | 88.71 | 198.7 |
| CLK->GCLK energy rise (fJ) | 19.17 | 15.7 | 15.76 | 23.52 | 15.56 |
| CLK->GCLK energy fall (fJ) | 19 | 15.61 | 15.72 | 22.34 | 14.36 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse CLK high (ps) | 63.47 | 101.2 | 101.2 | 45.62 | 101.2 |
| min pulse CLK low (ps) | 63.47 | 95.2 | 95.2 | 43.63 | 97.19 |
| setup_rising E rise / CLK (ps) | 199.4 | 322.2 | 324.2 | 134.9 | 318.2 |
| setup_rising E fall / CLK (ps) | 143 | 221.5 | 217.5 | 92.63 | 223.5 |
| hold_rising E rise / CLK (ps) | -106.7 | -177.2 | -181.2 | -72.49 | -171.2 |
| hold_rising E fall / CLK (ps) | -74.51 | -112.8 | -106.7 | -44.3 | -120.8 |
| setup_rising TE rise / CLK (ps) | 185.3 | 300 | 302.1 | 124.8 | 298 |
| setup_rising TE fall / CLK (ps) | 136.9 | 211.4 | 207.4 | 86.59 | 213.4 |
| hold_rising TE rise / CLK (ps) | -92.63 | -155.1 | -157.1 | -62.42 | -151 |
| hold_rising TE fall / CLK (ps) | -68.46 | -102.7 | -98.67 | -40.27 | -108.7 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.3455 | 1.751 | 5.668 | 0.6065 | 0.01348 |
