# The demonstrator block `apscan_block`

A corner of the sensor interface's self-timed handshake controller with its full scan path:
every Apscan cell and drive among the kit's cells, placed, powered, routed and filled by
OpenROAD through the platform's own ORFS flow, with nothing but the one include a user's
design takes (`views/orfs/apscan.mk`, [docs/using.md](using.md)). Measured numbers:
[reports/block.md](../reports/block.md).

    make block                               # ORFS, sign-off, STA, simulation at tt27 and ss125, report
    make block BLOCK_CORNERS=tt27            # the simulation at tt27 only
    pytest tests/test_block.py               # what CI runs (the shift at tt27; -m slow: the clock test)

Sources: `block/apscan_block.v` (the netlist), `block/config.mk` (the ORFS design),
`block/physical.tcl` (our tap and fill slices), `block/spec.yaml` (the timing specification),
`apscan/flow/block.py` (the run, sign-off, simulation, report), `apscan/flow/blockspec.py`
(SDC and STA from the specification). Outputs in `build/block/`: `orfs/` (ORFS's WORK_HOME:
results, logs, reports), `apscan_block.gds` (the merged GDS), `apscan_block.cdl` (the routed
netlist for LVS), `lvs/`, `density/`, `sta/`, `sim/`, `block.json` (every number of the report).

## What is in it

| part | cells | drives / comes from |
|---|---|---|
| scan C-element path | `stage1..8`: apscan_scelem_after_1 (odd) and apscan_scelem_before_1 (even) | SI -> stage1 -> ... -> stage8 -> SO; each stage's SI is the previous stage's Z |
| its SC groups | six sg13g2_buf_2 (the flow may resize them) | L1SC[2:0] to the odd stages, L2SC[2:0] to the even ones (the paper's B-scan path) |
| its functional inputs and outputs | sg13g2_buf_1 | A[k], B[k] in; Z[7:1], SO out |
| Muller ring | `ring0..2`: apscan_celem_1; sg13g2_inv_1, sg13g2_nand2_1 `rclose` | ring k = C(ring k-1, not ring k+1); closes through `rclose` with RUN (RUN = 0 stops it); RING out |
| clocks | `cmux1` apscan_clkmux2_1, `cmux2` apscan_clkmux2_2 | CLK (TM = 0) or TCLK (TM = 1), switched without a runt |
| clock gates | `icg1` apscan_icgte_1, `icg2` apscan_icgte_2 | E = EN, TE = TM; icg1 drives GCLK, icg2 the LSSD pair's C |
| latches | `lat0` apscan_dlatrn_1, `lat1` apscan_dlatrn_2, with sg13g2_xor2_1 and sg13g2_dfrbpq_1 | D[1:0] through GCLK-clocked latches (reset RN) to Q[1:0]; their XOR, flopped on GCLK, to Q[2] |
| LSSD pair | `lssd0` apscan_lssd_1, `lssd1` apscan_lssd_2, sg13g2_and2_1 | D[3:2] on C = icg2's clock; scan LSI -> L1/L2 -> L1/L2 -> LSO on SA, SB; LQ = L1 and L1 |
| physical | apscan_tap, apscan_fill_1/2/4 (block/physical.tcl); the platform's fill and decap cells | placed by the placer and the platform's filler |

A shift of the scan C-element path is L1 load, hold, L2 load, hold: one SC bit changes at a
time (Algorithm 1), a bit moves two stages per cycle. The C-elements have no clock.
`tests/test_block.py::test_block_uses_every_cell` checks that the routed netlist holds every
cell of the library.

## The flow (block/config.mk)

The platform's whole ORFS flow, stage by stage (`apscan.flow.orfs.run`): Yosys, floorplan on
the kit's CoreSite rows plus our ApscanSite rows (the fragment's ADDITIONAL_SITES), the
platform's `pdn.tcl` unchanged (our rows set aside around it by the fragment's hooks), global
and detailed placement (no coordinates anywhere: only the core utilisation, 45 %, and the
placement density, 0.60), CTS, repair, global and detailed routing, the platform's filler
and decap cells, the platform's metal fill (`USE_FILL = 1`, its `fill.json`), the final
report (OpenRCX with the platform's `rcx_patterns.rules` into `6_final.spef`) and the GDS merge.
The detailed router takes the pin access the global-route stage computed and stored
(`-no_pin_access`: the same access points, not computed twice; pin access on our slices was
half the flow's time, about 5 min of a single-threaded run) and stops after 16 iterations (the
block's routes converge in four), so a run that cannot converge fails in minutes, not hours
(block/config.mk, DETAILED_ROUTE_ARGS).

**Why 45 %.** At 40 % core utilisation the router was left with one Metal2 spacing violation
it could not clear (0.175 um where 0.21 is the rule): a TopMetal1 stripe of the platform's
grid crossed the VSS rail right over stage3's SI pin, and the router's Via2 landing beside the
pin came too near the stripe's via stack. The same netlist at 35 % and 45 %, and at 40 % with
placement density 0.55, routes clean and passes the kit's DRC; 45 % is the densest of them.
Which placements meet this is the router's business, not the slices' (their metal keeps
clear of the via stack at every position, tests/test_via_stack.py); the flow's verdict and
the kit's DRC catch it wherever it happens.

Two things the block needs beyond a plain design, both in the library's views:

- **Scan slices keep apart.** A scan slice's SI and SO are Metal2 stubs on its left and right
  edges on one track, so two scan slices side by side join the left one's Z to the right
  one's SI: right for a scan path's own neighbours, a short for any other pair. The fragment
  sources `views/orfs/apscan_pad.tcl` before every detailed placement of the flow, which keeps
  one free site beside each scan slice (`set_placement_padding -masters`); the router joins
  the scan path. `apscan_check_scan_abutment` checks the final database all the same.
- **Our physical slices.** ORFS's floorplan drops instances without connections and the
  platform's filler places single-row cells only, so `block/physical.tcl` (POST_FLOORPLAN_TCL)
  adds one apscan_tap and one of each fill slice, unplaced, for the placer to put down.

## Sign-off on the merged GDS

- **DRC**: the kit's `run_drc.py --no_density` (nothing else switched off) on ORFS's
  `6_final.gds`: zero markers, counted from the `.lyrdb` files, none classified away.
- **Density**: the kit's density deck alone (`--density_only`) on the same GDS, reported per
  layer as it measures it (reports/block.md), never counted as passed or excused. A block is
  not a chip: the global density rules hold for the chip the block sits in.
- **LVS**: the kit's `run_lvs.py --run_mode=deep` against `build/block/apscan_block.cdl`,
  written from the routed database (OpenROAD's own netlist: every instance, the flow's
  buffers, decaps and fill included; cells without devices are left out, as the kit's LVS
  drops them from the layout) with our cells' CDL (xschem) and the kit's CDL. The verdict is
  read from the `.lvsdb`; a CDL with stage 3 on the wrong SC group must not match.

## Timing specification (block/spec.yaml)

`block/spec.yaml` is the block's written timing specification, the one source of its
constraints: `apscan/flow/blockspec.py` writes the flow's SDC and the sign-off OpenSTA scripts
from it and compares, value by value, what the tools were given (the SDC as OpenROAD writes it
back, the scripts); `tests/test_blockspec.py` catches a value 0.01 off.

| mode | set_case_analysis | clocks: period, waveform (ns) | reference |
|---|---|---|---|
| functional | TM = 0, SA = 0 | CLK 20 {0 10}; SB_F on SB 20 {12 17} (B after C falls) | CLK |
| test | TM = 1 | TCLK 40 {0 20}; SA 40 {22 27}; SB_T on SB 40 {28 31} | TCLK |

Every data input (no clock port, no pin the mode holds) and every output is delayed by 20 % of
the mode's reference period (4 ns against CLK, 8 ns against TCLK); inputs are driven by
`sg13g2_buf_2`/X, outputs load 10 fF; clock uncertainty 0.25 ns setup, 0.10 ns hold; limits
1.0 ns transition, 0.15 pF, fanout 8. The flow sees both modes in one SDC: the modes' clocks
logically exclusive, every data port delayed against both reference clocks, one clock per
port (SB carries SB_F: `flow_shared_port_mode`), tt27 Liberty (`flow_corner`). Sign-off times
each mode alone at each corner, clocks propagated:

| corner | Liberty: ours, the kit's | RC corner | derate early / late |
|---|---|---|---|
| tt27 | apscan_tt_1p20V_27C, sg13g2_stdcell_typ_1p20V_25C | rcx_patterns.rules, model 0 | 0.95 / 1.05 |
| ss125 | apscan_ss_1p08V_125C, sg13g2_stdcell_slow_1p08V_125C | rcx_patterns.rules, model 0 | 0.93 / 1.07 |

The platform has one RC corner (its `rcx_patterns.rules` holds one model, 0, which the flow's
final report extracts into `6_final.spef`): both corners read that SPEF and differ in their
cells, not their wires. The derates scale cell and net delays: early for hold, late for setup.

**The Muller ring.** Each C-element `ring0..2` takes its predecessor on A and the inverse of
its successor on B; the ring closes through the kit NAND2 `rclose` (A = r2, B = RUN). STA
cannot time a loop, so the spec breaks them (`set_disable_timing`): `rclose` A -> Y, where the
ring closes, and each stage's B -> Z, fed back from its successor through an inverter. STA
then times the one open path RUN -> rclose -> ring0 -> ring1 -> ring2 -> RING, an input to an
output against the mode's reference clock. The ring's cycle is self-timed, not a clocked
path: its period is a simulation's result, not a check. OpenSTA still lists the structural
loops (`check_setup -loops`: three); sign-off requires every arc it cuts to levelize the graph
to be one of the spec's breaks, so no loop is left.

**Sign-off STA** (`blockspec.sta`): OpenSTA on the flow's `6_final.v` with its `6_final.spef`,
each corner with its own Liberty pair, each mode alone: setup and hold met, no transition,
capacitance or fanout violation, every net annotated, no loop left but the spec's breaks. The
test compares the flow's final SDC (OpenROAD's write_sdc of `6_final`) and the scripts it ran
with the spec, value by value, and a spec one period, one derate or one corner pair off fails.

## After layout

The kit LVS's extracted netlist of the merged GDS (the layout's own devices as drawn and
their connectivity; no wire parasitics), in ngspice; the expected levels come from the routed
netlist traced through the flow's buffers and Table 2. The benches hold VDD and VSS at ideal
sources, so the platform's decap cells (every terminal on a rail: a third of the devices)
change no node and are left out of the simulated netlist; the shift caps ngspice's step at
30 ps (period / 100; ngspice refines it at every edge). Measured once on the same extracted
block at tt27, both ways: with the decaps and the function benches' 7.5 ps cap the shift took
743 s and gave flush delays of 3154.4 / 4766.8 ps; as run, 154 s and 3172.2 / 4784.1 ps (0.6 %
and 0.4 % longer), every level the same; the clock test 300 s against 229 s, its shortest
pulses (1.935 ns high, 2.034 ns low) the same.

- **Scan shift** (Fig. 14 on eight stages): SC = 000 with A = B = 0 clears every stage, then
  per SI bit L1 load, hold, L2 load, hold with SI = 0, 1, 0, 0, 0, 0: every stage loads 0,
  then a single 1 walks through all eight and leaves at SO, then 0 again. Every stage's output
  (Z[7:1], SO) is checked at the end of every step (below 20 % / above 80 % of VDD). Then
  both groups load at once (the path is transparent) and SI rises and falls: the SI -> SO
  delay through eight stages.
- **Clock**: CLK (4 ns) and TCLK (5.48 ns) free running and unrelated; EN rises, TM rises in a
  CLK high phase (the worst case for a plain mux), EN falls while TM holds the gate open, TM
  falls, EN rises. GCLK must follow the right clock (or stay low) in every window and every
  pulse must last at least the shorter half period minus 0.25 ns, with no runt.

The shift and the clock test at tt27 run in CI (`test_block_after_layout_tt27`,
`test_block_clock_muxes_tt27`); `make block` runs both at tt27 and ss125.
