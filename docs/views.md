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
- The extracted netlist is not hashed, and a Liberty made again is not equal to the digit:
  klayout-pex numbers nets in another order from run to run, even on one GDS, and sums some
  capacitances in another order (seen with four extractions of apscan_icgte_1 at once: three
  different netlists). Two `make lib` runs of the same layout (4122 s on 7 cores and 2932 s
  on 8) gave delays within 1.1e-4 of each other, transitions within 1.9 % (0.8 ps of a 42 ps
  one), internal energies within 4 % (the smallest), leakage within 3e-5, pin capacitances
  within 1.3 % and their ranges within 10.6 %; the constraints and pulse widths came out
  equal. `make check-lib` (and the slow test test_liberty_regenerates_equal) makes all five
  files again and compares them word for word and number by number within tolerances above
  that spread (apscan/flow/regen.py); CI does not.

| view | made by | from |
|---|---|---|
| `views/cdl/apscan.cdl` | `make views` (apscan/flow/views.py) | the xschem netlists (lvs mode) of every cell |
| `views/lef/apscan.lef` | `make views` (apscan/flow/lef.py) | the GDS: SITE ApscanSite, CLASS CORE, SIZE, pin shapes, OBS, antenna areas from the drawn diffusion and gates |
| `views/orfs/` | by hand | apscan.mk (the fragment a user's ORFS design includes) and its pdngen hooks: docs/using.md |
| `build/gds/apscan.gds` (not committed) | `make gds` (apscan/flow/views.py) | every signed-off cell's GDS in one file |
| `views/verilog/apscan.v`, `tb_apscan.v` | `make views` (apscan/flow/verilog.py) | the cells' LibSpec: UDPs, specify paths = Liberty arcs |
| `views/lib/apscan_<corner>.lib` | `make lib` (apscan/flow/char.py, libwrite.py) | ngspice on the klayout-pex netlists, five corners |
| `docs/datasheets/<cell>.md`, `.png`, `_sym.svg` | `make datasheets` (apscan/flow/datasheet.py) | views/lib, the GDS, the CDL, the xschem symbol |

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
level is checked in every run, so a deck that does not do what the spec says
fails instead of giving a number.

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
  Liberty's setup or hold the cell does what its function says for that order (no pulse
  where the output holds, a full pulse where it changes), at tt27 and ss125 for every
  constraint at the tables' fastest and slowest slews, in CI.
- Minimum pulse width by bisection: the narrowest pulse that leaves the output
  switched (latches, C-elements) or passes through to it past 80 % / 20 % (clock
  gate, clock mux).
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
