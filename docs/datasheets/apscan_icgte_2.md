# apscan_icgte_2

Clock gate with test enable, drive 2: GCLK = CLK and (E or TE) latched while CLK = 0.

![apscan_icgte_2](apscan_icgte_2.png)

<img src="apscan_icgte_2_sym.svg" width="240" alt="apscan_icgte_2 symbol">

Schematic and symbol: [xschem/apscan_icgte_2.sch](../../xschem/apscan_icgte_2.sch), [xschem/apscan_icgte_2.sym](../../xschem/apscan_icgte_2.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, views/verilog/apscan.v, views/lib/apscan_<corner>.lib.

## Size

8.16 x 7.56 um (17 sites), area 61.6896 um2, 24 transistors.

## Pins

| pin | direction | capacitance at tt (fF) | notes |
|---|---|---|---|
| GCLK | output |  | clock_gate_out_pin, state_function CLK * IQ |
| CLK | input | 6.80 | clock, clock_gate_clock_pin |
| E | input | 4.50 | clock_gate_enable_pin |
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
| CLK->GCLK delay rise (ps) | 181.5 | 269 | 268.2 | 131.6 | 271.8 |
| CLK->GCLK delay fall (ps) | 175.3 | 255.6 | 254.1 | 126.2 | 259.5 |
| CLK->GCLK slew rise (ps) | 96.49 | 149.4 | 149.5 | 63.72 | 139.8 |
| CLK->GCLK slew fall (ps) | 77.52 | 125.4 | 127.6 | 52.9 | 117.8 |
| CLK->GCLK energy rise (fJ) | 23.68 | 19.23 | 19.29 | 29.17 | 19.16 |
| CLK->GCLK energy fall (fJ) | 23.76 | 19.43 | 19.54 | 28.13 | 18.22 |

Constraints and minimum pulse widths at 0.0186 ns on both pins (a negative hold: the data may change before the clock edge).

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| min pulse CLK high (ps) | 81.32 | 128.9 | 128.9 | 59.5 | 130.9 |
| min pulse CLK low (ps) | 83.3 | 123 | 121 | 57.52 | 126.9 |
| setup_rising E rise / CLK (ps) | 209.4 | 338.3 | 340.3 | 141 | 332.3 |
| setup_rising E fall / CLK (ps) | 141 | 217.5 | 213.4 | 88.6 | 221.5 |
| hold_rising E rise / CLK (ps) | -110.8 | -183.2 | -185.3 | -76.52 | -177.2 |
| hold_rising E fall / CLK (ps) | -84.57 | -126.9 | -120.8 | -50.34 | -134.9 |
| setup_rising TE rise / CLK (ps) | 195.3 | 316.1 | 316.1 | 130.9 | 312.1 |
| setup_rising TE fall / CLK (ps) | 134.9 | 209.4 | 205.4 | 84.57 | 211.4 |
| hold_rising TE rise / CLK (ps) | -96.66 | -161.1 | -163.1 | -66.45 | -157.1 |
| hold_rising TE fall / CLK (ps) | -76.52 | -116.8 | -112.8 | -46.31 | -124.8 |

| | tt_1p20V_27C | ss_1p08V_125C | ss_1p08V_150C | ff_1p32V_m40C | ss_1p08V_m40C |
|---|---|---|---|---|---|
| leakage, mean over states (nW) | 0.4168 | 2.112 | 6.795 | 0.7346 | 0.01572 |
