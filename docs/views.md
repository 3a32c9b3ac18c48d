# Views: CDL, LEF, Verilog, Liberty, datasheets

Every view is written from the same build as the GDS (build/cells), so it cannot
describe another cell. The small text views are committed under `views/`.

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
stand for the min_pulse_width, setup/hold and recovery/removal groups (all zero:
the numbers are in the Liberty). The testbench drives every model through its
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
- Setup and hold (recovery and removal for RN) from one bisection on the offset of
  the data and the closing clock edge: setup is the smallest offset that captures
  the new value, hold the negative of the largest one that does not, and that run
  must end cleanly at the old value (so the pair brackets the boundary to the
  bisection's 2 ps + 0.25 % of the ramps; setup + hold is about zero: a pass/fail
  criterion, not a push-out one).
- Minimum pulse width by bisection: the narrowest pulse that leaves the output
  switched (latches, C-elements) or passes through to it past 80 % / 20 % (clock
  gate, clock mux).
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
