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
| CLK | input | 6.69 | clock, clock_gate_clock_pin |
| E | input | 4.40 | clock_gate_enable_pin |
| TE | input | 3.80 | clock_gate_test_pin |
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
| CLK->GCLK delay rise (ps) | 213.7 | 320 | 318.5 | 148.9 | 317.4 |
| CLK->GCLK delay fall (ps) | 195.4 | 293.6 | 294.3 | 138.4 | 291.3 |
| CLK->GCLK slew rise (ps) | 171.5 | 265.7 | 264.8 | 110.9 | 250.7 |
| CLK->GCLK slew fall (ps) | 129.4 | 213.3 | 217.5 | 88.62 | 198.7 |
| CLK->GCLK energy rise (fJ) | 19.22 | 15.73 | 15.8 | 23.66 | 15.56 |
| CLK->GCLK energy fall (fJ) | 19.13 | 15.63 | 15.74 | 22.49 | 14.33 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse CLK high (ps) | 63.47 | 101.2 | 103.1 | 45.62 | 101.2 |
| min pulse CLK low (ps) | 63.47 | 95.2 | 95.2 | 43.63 | 97.19 |
| setup_rising E rise / CLK (ps) | 108.7 | 179.2 | 183.2 | 76.52 | 173.2 |
| setup_rising E fall / CLK (ps) | 76.52 | 114.8 | 108.7 | 46.31 | 120.8 |
| hold_rising E rise / CLK (ps) | -106.7 | -177.2 | -181.2 | -74.51 | -171.2 |
| hold_rising E fall / CLK (ps) | -74.51 | -112.8 | -106.7 | -44.3 | -118.8 |
| setup_rising TE rise / CLK (ps) | 94.64 | 157.1 | 159.1 | 64.44 | 153 |
| setup_rising TE fall / CLK (ps) | 70.48 | 104.7 | 98.67 | 42.29 | 110.8 |
| hold_rising TE rise / CLK (ps) | -92.63 | -155.1 | -157.1 | -62.42 | -151 |
| hold_rising TE fall / CLK (ps) | -68.46 | -102.7 | -96.66 | -40.27 | -108.7 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.3455 | 1.751 | 5.668 | 0.6065 | 0.01348 |
