# Views: CDL, LEF, Verilog, Liberty, datasheets

Every view is written from the same build as the GDS (build/cells), so it cannot
describe another cell. The small text views are committed under `views/`, and CI checks
that they are the ones this build makes:

- CDL, LEF and Verilog: CI makes them again from its own build and compares every line
  (tests/test_views.py::test_views_regenerate_equal_*, tests/test_models.py::
  test_verilog_views_are_current; `make check-views` does the same on the main build).
- Liberty: re-making it (five corners) takes about an hour on eight cores, more than CI has,
  so CI does not. Each file carries stamps (apscan/flow/stamp.py): a digest line on top, the
  hash of the rest of the file, and per cell a `made from` line, the hashes of the cell's
  drawn layout and schematic netlist (what its extracted netlist is made from), of its spec
  and function as the characterizer read them, and of the characterizer itself (its code and
  the extraction step's, klayout-pex's version, the kit's .spiceinit and MOS models, ngspice's
  version). CI checks the digest (a number edited after `make lib` wrote it fails), each cell's
  `made from` against its own build and sources (a layout, schematic, spec or characterizer
  change without `make lib` fails), and each cell's area against its GDS.
- The extracted netlist is not hashed: klayout-pex numbers nets in another order from run to
  run, even on one GDS, and sums some capacitances in another order (seen with four extractions
  of apscan_icgte_1 at once: three different netlists). Until ngspice's charge tolerance was set
  in the characterizer's arc runs (`char.CHARGE_OPTIONS`, chgtol 0.1 fC; the default 10 fC is
  more than the 1.6 to 10 fC an input edge moves), the time step did not follow the input
  charge, and a pin capacitance measured on two extractions of one layout could differ by 4.7 %
  (apscan_lssd_2's pin C: 5.07 and 5.31 fF at the fastest slew, 5.51-5.58 at the others; 5.55
  at every slew and on both extractions with the tolerance set). The files were made again with
  it (`make lib JOBS=6`, 5109 s wall with other work on the machine). A second characterization
  of tt27 and ss125 from a second extraction of every cell (1221 lines of apscan_lssd_2's
  netlist differ) came within 0.36 % of the committed files (a capacitance range's end),
  energies within 0.28 %, delays and transitions within 0.001 %, leakage within 1e-5 %, the
  constraints and pulse widths equal.
- CI makes every pin capacitance figure again on its own extraction with the characterizer's
  own arc runs (`regen.pin_caps`: every arc's measured edges at 0.001 pF at the fastest, the
  bench and the slowest slew; over the slews between, a capacitance moves less than 0.5 %)
  and holds each committed one (capacitance, rise_ and fall_capacitance, both ends of each
  range) to 1 % of the larger of the two, at tt27 and ss125 (tests/test_liberty.py). `make
  check-lib` (and the slow test test_liberty_regenerates_equal) makes all five files again and
  compares them word for word and number by number (apscan/flow/regen.py); CI does not. A number
  made again may differ from the committed one by 1 % of the larger of the two plus a fixed
  amount in the file's units: delays and transitions 0.5 ps (5e-4); internal energies 1e-6 pJ;
  pin capacitances and their ranges 1e-6 pF; leakage (cell_leakage_power and each state's
  value) 1e-3 pW; a setup, hold, recovery, removal or pulse width twice the search's stop at
  its table point (two searches may stop either side of the boundary); every other number must
  be equal.

| view | made by | from |
|---|---|---|
| `views/cdl/apscan.cdl` | `make views` (apscan/flow/views.py) | the xschem netlists (lvs mode) of every cell |
| `views/lef/apscan.lef` | `make views` (apscan/flow/lef.py) | the GDS: SITE ApscanSite, CLASS CORE, SIZE, pin shapes, OBS, antenna areas from the drawn diffusion and gates |
| `views/orfs/` | by hand | apscan.mk (the fragment a user's ORFS design includes) and its pdngen hooks: docs/using.md |
| `build/gds/apscan.gds` (not committed) | `make gds` (apscan/flow/views.py) | every signed-off cell's GDS in one file |
| `views/verilog/apscan.v`, `tb_apscan.v` | `make views` (apscan/flow/verilog.py) | the cells' LibSpec: UDPs, specify paths = Liberty arcs |
| `views/lib/apscan_<corner>.lib` | `make lib` (apscan/flow/char.py, libwrite.py) | ngspice on the klayout-pex netlists, five corners |
| `docs/datasheets/<cell>.md`, `.png`, `_sym.svg` | `make datasheets` (apscan/flow/datasheet.py; a picture over 100 000 bytes stops it) | views/lib, the GDS, the CDL, the xschem symbol |

Symbols for designers' schematics: `xschem/<cell>.sym`.

## Verilog

One module per cell in the kit's style (no power ports, gate primitives and
UDPs, `notifier`). The C-element holds state in a UDP; each scan C-element is one
UDP made from the same Table 2 rows as its Liberty statetable (gates in front of
a C-element UDP would pass through 00 or 11 for a delta cycle when one SC bit
moves both a and b). The specify paths are the Liberty timing arcs (same
related pin, the Liberty `when` as `if`); `$width`, `$setuphold` and `$recrem`
stand for the min_pulse_width, setup/hold and recovery/removal groups. Every number in
them is read from the committed tt27 Liberty (the file's header says which): a path's
(rise, fall) are its cell_rise and cell_fall at 0.0966 ns input transition and 0.0234 pF
load (an arc with one table gives that value to both), a check's limits the constraint or
pulse-width table at its first point (0.0186 ns on both pins); so `make views` must follow
`make lib`, and tests/test_models.py compares every specify number with the Liberty's and
runs one path's delay in Icarus (`-gspecify`; Icarus skips the timing checks and says so).
The testbench drives every model through its
cell's vectors (`Function.steps` and the named checks: the scan C-elements through
the paper's Table 2 and Algorithm 1) and compares every output the cell's expect
function knows; `make views` runs it in Icarus and stops if it fails.

## Liberty

Our own characterizer (apscan/flow/char.py; why not CharLib or lctime is in its
docstring): each cell's `LibSpec` (apscan/cells/*.py) lists its timing arcs,
constraints, pulses and leakage states as vector sequences; every step's output
level is checked in every run (it must end within 2 % of VDD of its rail, and so must a
leakage DC point's), so a deck that does not do what the spec says fails instead of giving
a number.

- Conventions of the kit's sg13g2_stdcell Liberty: ns, pF, pW; 7x7 NLDM on the
  kit's slew (0.0186 ... 2.5074 ns) and load (0.001 ... 0.3 pF) indices; delay
  50 %-50 %, slew 20-80 % with a linear input ramp whose 20-80 % time is the index;
  CONSTRAINT_4x4 and mpw_CONSTRAINT_4x4 on the kit's four slews.
- Pin capacitance from the charge the input source delivers over an edge (no AC
  sweep); internal energy per output edge from both rails' charge with the static
  current and the load's C V^2 / 2 taken out; input-pin energy from edges that leave
  the output still; leakage from a DC point per state (pg_pin VDD), nodeset to the
  state a transient left.
- Setup and hold (recovery and removal for RN): two bisections on the offset of the data
  and the closing clock edge per table point. The setup is the smallest lead of the data
  edge for which the run follows the data-first trajectory the cell's function gives
  (the new value taken), the hold the smallest lag for which it follows the clock-first
  one (the old value kept). A run follows a trajectory when every output transition in it
  is at most 10 % later than in a reference run with the edges far apart (at its 50 % and
  at its 90 % point), and the output never strays more than 10 % of VDD from a level it
  should hold: no GCLK pulse or runt from a clock gate whose enable fell, no droop of a
  latch output. Only the final level was judged before, which let a clock gate pass a whole
  GCLK pulse 10 ps past its falling-enable setup (the run that captured the new value ended
  low after the pulse). The search stops at 2 ps + 0.25 % of the ramps on the passing side.
  `apscan.flow.concheck` checks the values with a bench of its own: 10 ps past the
  Liberty's setup or hold beyond the search's stop at that point (so 12 ps plus 0.25 % of the
  two ramps in all: 12.2 ps at the fastest slews, 32.9 ps at the slowest) the cell does what
  its function says for that order (no pulse where the output holds, a full pulse where it
  changes). The stop is as closely as a value is known; with 10 ps alone, one point of 832 at
  tt27 failed on the committed files (apscan_clkmux2_1's S setup to CLK0 at slews 2.5074 /
  0.51636 ns: 0.3438 ns, where this bench put the boundary between 0.354 and 0.364 ns, inside
  the search's 14.6 ps stop there). It shows that the cell works past a value, so a value too
  large (pessimistic, a doubled setup) passes it; no check here catches that yet (spec row
  check.constraint_value_too_large). There a level the output
  holds stays within 10 % of VDD of its rail; a level it enters is reached within 10 % of
  VDD of the new rail and the stretch ends there; the output's start level (before the
  edges) sits within 10 % of VDD of its rail. CI (tests/test_liberty.py) runs it for every
  constraint of every cell, setup and hold side, at the diagonal of the 4 x 4 tables ((0,0),
  (1,1), (2,2), (3,3): both pins at the same slew) and at (1,2), (2,1) at tt27 (312 points: the
  four inner points among them), and at the diagonal at ss125 (208 points). Not simulated: the
  other eight points of each tt27 table, the twelve off-diagonal points of each ss125 table, and
  ss150, ffm40 and ssm40 altogether (their values are only as good as the characterizer and
  the digest). Every point at tt27 (832) was run once on the files of aad4fad (one failed, above)
  and cost 616 CPU s, too much beside the rest of a 2-core CI's hour. Cost, measured one ngspice
  at a time: 0.31-0.34 CPU s a point for the D latch and the clock gate, 0.5-0.65 for the LSSD
  pair, 2.4-2.6 for the clock mux; 150 for the 208 at ss125.
- Minimum pulse width by bisection: the narrowest pulse that leaves the output
  switched (latches, C-elements) or passes through to it past 80 % / 20 % (clock
  gate, clock mux).
  `apscan.flow.concheck` checks every min_pulse_width entry (rise_constraint: a high pulse;
  fall_constraint: a low one) at the four slews of its table, at tt27 and ss125 (336
  entries), on a bench of its own: the spec's state-setting steps as a transient (2 ns
  each), then the pulse, its edges ramping at the slew's rate (0-100 % in slew / 0.6) with
  their 50 % points the pulse's width apart (a triangle when narrower than a ramp), the
  output at 1 fF (the Liberty's min_capacitance, the load the characterizer uses). Two
  pulses per entry: one 10 ps wider than the value beyond the search's stop at that slew (2 ps
  + 0.25 % of the ramp) must do what the function says (the output ends within 10 % of VDD of
  the level a long pulse leaves; through a clock gate or mux, the output gets past 80 % of
  VDD, a low pulse below 20 %, as the width is defined above, and ends back within 10 % of its
  start), and one 0.7 x the value must not (the output ends within 10 % of VDD of where it
  was; through the cell it never gets past 80 % / 20 %). Run first with 10 ps alone and a
  through pulse judged within 10 % of the far rail, 32 of the 336 entries failed on the
  committed files: 28 pulses through the clock gate and mux reached 78-89 % of VDD (the
  definition asks 80 %), and four of the LSSD pair's A pulses at the two slowest slews
  switched L1 only 14-20 ps further out (within the 12.4 ps stop plus 10 ps); with the stop and
  the definition's 80 % all 336 pass on the files of aad4fad. The
  narrow pulse is what fails a value too large. Measured on the committed files before 0.7
  was chosen: every entry at tt27 and ss125 left the output as it was at 0.5 x and at 0.85 x
  the value and did what the function says at 1.2 x and 1.4 x; the narrowest pulse that
  works, bisected for 115 of the 336 entries (some of the C-elements' and scan C-elements',
  and the 32 whose pulse 10 ps wider than the value failed), is 0.95-1.07 x the value. So
  0.7 x a value twice too large (1.4 x the one that works) fails, and 0.7 x a right one
  passes with room (0.5 would sit on the edge: 0.5 x twice the value is the value itself).
  Cost: two runs an entry, 580 CPU s for the 336 (0.3-0.8 s an entry for the C-element, D
  latch and clock gate, 1-2 s for the LSSD pair, 1.2-2.9 s for a scan C-element, 3.2-5.1 s for
  the clock mux). Not simulated: the other three corners, other loads.
- Arcs: for every change of one input that moves an output, from every state the cell's
  function can reach, the Liberty has an arc from that pin whose `when` holds for the other
  inputs, with the table of that output edge; and every arc's every table is the answer to
  some such change (apscan/flow/arcs.py derives the changes from the function alone;
  tests/test_liberty.py checks every LibSpec and every corner's file both ways). A scan
  C-element has 88 such changes and 16 arcs: besides functional mode (A, B), load (SI) and
  the set/reset codes, the load entered from a hold code (SC[1] 001 -> 011, SC[0] 010 ->
  011: Z takes SI), functional mode entered from a hold code with A = B, and the set-0
  code entered from and left to functional mode (SC[2] 000 <-> 100). The D latch has an
  arc for its reset released while it is open on D = 1. The LSSD pair's function refuses
  B with C or A (docs/lssd.md, rule 2), so no arc describes that flow-through.
- Cell models: the C-elements as statetables (the scan C-element's from the paper's
  Table 2), the D latch as a `latch` group with clear, the LSSD pair as a statetable
  with two internal nodes, the clock gate as `clock_gating_integrated_cell :
  latch_posedge_precontrol` (the kit's slgcp form), the clock mux as a statetable
  with falling-edge inputs and its CLK0 / CLK1 arcs. Tap and fill are physical only.
- Speed: the decks start from a DC point held (.ic) at the state a once-run prelude left
  (no prelude per bisection step), bisections change the sources with
  `alter @v[pwl]` (no re-parse of the circuit per step), the larger loads run the
  arc's vectors without the there-and-back input-pin toggles, and every (cell,
  corner, arc, slew) is one job in a process pool with a progress line.

Checks (tests/test_liberty.py): every corner's file has every cell with every pin,
arc, constraint and pulse of its spec; OpenSTA reads all five files without a
warning; OpenROAD reads them with the kit's tech LEF and views/lef without one and
every LEF macro's pins are its Liberty pins; OpenSTA times a small netlist of our
cells and the A -> Z arrival is the table's value; a spot check re-simulates three
table points per cell on the function bench (its own deck) and agrees within 5 %.
Each check also runs on a corrupted copy and must fail there.

The other entry types against the cell (`apscan.flow.entrycheck`, tests/test_entrycheck.py,
at tt27 and ss125 on CI's own extraction): every arc of every cell's LibSpec, `when` and bus
pins included, runs as one transient of its own vectors on a deck of that module's (edges at
the table's slew, the state set by the vectors themselves, every step's output level checked)
at two table points at tt27, (slew 0.0966 ns, load 0.001 pF) and (0.6408 ns, 0.18 pF), and at the
first at ss125. At each output
edge it compares the delay (cell_rise / cell_fall) and the 20-80 % transition within 10 % + 2
ps, the internal energy (internal_power rise_power / fall_power) within 25 % + 0.2 fJ, and the
pair of edges with timing_sense; at the edges the Liberty's capacitances are defined on, the pin
capacitance (capacitance, rise_ and fall_capacitance at 0.0966 ns, the least and the greatest
of the edges against each range's ends) within 5 % + 0.01 fF and the input-pin energy within
25 % + 0.2 fJ; leakage: the spec's leakage vectors with each state held 5 us, the last 0.5 us's
mean supply power against each state's leakage_power and their mean against
cell_leakage_power within 20 % + 1 pW. The tolerances sit above what this bench and the
characterizer's differ by on the files of this commit (the largest at tt27 and ss125: delays 7.3
%, the scan C-elements' arcs measured in sequence rather than each from its settled state;
transitions 3.5 %; capacitances 2.8 %; leakage 11.1 %; energies up to 60 % of input-pin
figures below 0.04 fJ; measured at (0.0966 ns, 0.001 pF), (0.0186 ns, 0.0648 pF) and (2.5074
ns, 0.18 pF), the second point then)
and below a factor of 2 of each. The issue tracker's damaged copies (case c-lib-entries,
tests/fixtures/lib_entry_damages.yaml, made by tests/libdamage.py with the digest made again)
each fail this comparison, the clock gate's two in apscan.flow.concheck. What it does not
catch: a damage at table points other than those simulated; the other three corners.

The committed pin capacitances made again (`apscan.flow.regen.pin_caps`, tests/test_liberty.py):
on CI's own extraction the characterizer's own arc runs (every arc's measured edges at 0.001 pF
over all seven slews) give each pin's capacitance figures again, and every committed one
(capacitance, rise_ and fall_capacitance, both ends of each range) must lie within 1 % of the
larger of the two, at tt27 and ss125.
