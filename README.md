# Apscan

Scan C-elements and latch/clock cells for the IHP SG13G2 130 nm open PDK, drawn
as pitch-matched *slices* (7.56 um high, a multiple of 0.48 um wide) that abut
into a scan path. Every cell is generated from source, checked with the kit's
own KLayout DRC and LVS, extracted with klayout-pex and simulated with ngspice
and the kit's models, and reported beside the nearest sg13g2_stdcell cell.

The design follows Iwata, Yamasaki and Yamaguchi, *Verification and Validation
with Prototype Chip Implemented with Layout Level Scan C-Elements* (the source paper's
0.18 um prototype); its numbers are context only. The next release adds the scan MUTEX
(SN/SL control, the zero-hold problem) and the test-mode C-element (a C-element that is an
AND or an OR gate in test): see what is not met yet below.

## Set up, build, test

```
make          # creates .venv (uv, Python 3.12), builds every cell and reports/
make test     # the test suite (what CI runs: .ci/run)
make unmet    # what the specification asks that this build does not meet yet
```

Needs on the machine: klayout, ngspice, xschem, magic, netgen, openroad, sta, yosys,
iverilog on PATH, the kit at `$PDK_ROOT/ihp-sg13g2`, and a Python for the kit's
scripts (`$PYTHON_EXE`, default /opt/eda/bin/python). `make` names whatever is
missing in one line. Recipes set `PDK=ihp-sg13g2` whatever your shell exports (a
different kit on make's command line, `make PDK=nokit`, is refused).

Python 3.12 is found by `scripts/python312`: `$PY312` if set, else pyenv's versions under
`$PYENV_ROOT` (or `pyenv root`), else `python3.12` on PATH; never by looking in your HOME.
`make` creates `.venv` with uv (bootstrapped into `build/tools/uv` when not on PATH) and
installs gdsfactory 9.51, klayout-pex, matplotlib, PyYAML and pytest, then ihp-gdsfactory
2.0.1 with `--no-deps`, exactly as the brief names it, no substitute (tests/test_template.py
checks our kit layer map against its LayerMapIHP; the slices are drawn with klayout.db). Every cache
(uv, pip, matplotlib, fontconfig, KLayout, xschem's `~/.xschem`) lives in `build/cache/`:
nothing is read from or written to HOME, and CI passes with an empty one
(`HOME=$(mktemp -d) bash .ci/run`). `.ci/run` installs what it uses (Debian packages only if
missing, after `apt-get update`), runs `make test`, prints its verdict with pytest's closing line
and ends with the unmet list (`make unmet`) as its last block.

## What is not met yet

`spec/targets.yaml` lists every row of the brief (cells and drives, views, checks, planted
faults) and our own targets (area no larger than the nearest kit cell's; latch and clock
cells' clock-to-output within 1.1x their kit neighbour's; scan C-element tda_r, tdb_r at most
250 ps at tt27), each with the tests that decide it. `make unmet` prints the rows this build
does not meet, computed from the results of this build's test runs (docs/spec.md); CI prints
it at the end of every run. `make release` refuses while it holds a row.

`make` runs the cells' steps `JOBS` at a time (default: every core) and prints each
step's cell and verdict as it ends; from a clean clone it took 38 min on 6 cores (most
of it the setup/hold bisections of reports/latch_clock.md; measured in stop 7). `.ci/run`
from a clean clone with an empty HOME on 2 cores (`taskset -c 2,3 bash .ci/run` on f36870e,
another CI run on two other cores for its first 20 minutes) took 2854 s in all (2833 s in
`make test`): 1532 tests, among them the demonstrator block's whole ORFS run, sign-off, STA
and both simulations after layout, the abutment CI subset, the via-stack sheet,
38 planted faults on copies of the sources (two of them search a scan C-element's placement
again, about 3-4 min each), the setup/hold and pulse-width checks and the entry check on benches of their
own and the pin capacitances made again. The same on 07ef7cf, before f36870e trimmed those
checks (every setup/hold point at tt27, the entry check's two points at both corners, the
capacitances over seven slews), took 3485 s, too close to the hour. Not measured on 8 cores
for this commit. `.ci/run` records its own time (`apscan.spec ci-time`):
row check.ci_budget is met by a 2-core run within 3600 s, and not measured on more cores.
make's workers are `scripts/cores` (nproc, capped by a cgroup CPU quota).

More targets: `make cell CELL=apscan_celem_1` (one cell through every step),
`make corners` (function tests at all five corners: tt27, ss125, ss150, ffm40,
ssm40; CI runs tt27 and ss125), `make scanpath` (four scan slices abutted, all
corners), `make hold` (1 ms hot hold at ss125/ss150 and 100-sample Monte Carlo),
`make views` (views/cdl, views/lef, views/verilog with its Icarus testbench; the Verilog's
specify numbers come from views/lib, so after `make lib`), `make lib` (Liberty at the five
corners from ngspice on the extracted netlists, views/lib; 2932 s with `make lib JOBS=8` on
the sources of the commit that wrote views/lib (`git log -1 views/lib`), `JOBS=` sets
the workers), `make check-views` (the committed CDL, LEF and Verilog against the ones this
build makes), `make check-lib` (the Liberty made again into build/check-lib and compared
with views/lib line by line: as long as `make lib`), `make datasheets` (docs/datasheets),
`make reports`, `make glitch` (the clock mux's S sweep over every phase of two unrelated clocks,
both cells at tt27 and ss125, reports/clkmux_glitch.md; long), `make block` (the demonstrator: every cell among kit
cells through ORFS, signed off, timed at tt27 and ss125, simulated; build/block, reports/block.md),
`make slow` (the long tests CI leaves out: far corners, 1 ms retention at ss150, the clock
mux glitch sweep, the whole abutment matrix), `make abut-all` (every slice between
two-row stacks of every kit cell and beside every slice, the kit's DRC, reports/abutment.md;
about 13 min on 2 cores), `make viastack` (the platform's power-grid via stack at every
place a stripe can cross every slice: one kit DRC run over every slice's harness, the kit's
LVS per slice), `make gds` (build/gds/apscan.gds, every signed-off cell in one GDS for a
user's flow), `make orfs` (the mixed example block through OpenROAD-flow-scripts with the
library's include, build/orfs), `make clean`. The placements of the scan, latch and clock
slices come from a search of a few minutes, kept in `apscan/cells/placements/`
(committed, keyed by the devices and the layout code): a clean build reuses them, and a
change to either searches again and replaces the file.

## Cells

| cell | function | size |
|---|---|---|
| apscan_celem_1 | Martin C-element: Z goes to 1 when A = B = 1, to 0 when A = B = 0, holds otherwise | 7 sites |
| apscan_scelem_after_1 | scan C-element, inverter after (paper Fig. 6a): SC[2:0] selects functional (A,B), hold, load SI, set 0/1 (Table 2); SI/SO abut into a scan path; 40 devices | 36 sites |
| apscan_scelem_before_1 | scan C-element, inverters before (Fig. 6b); same function and pins; 42 devices | 36 sites |
| apscan_lssd_1, _2 | LSSD scan latch pair: L1 (D/C system, I/A scan) feeding L2 (B), outputs L1 and L2 | 22 sites |
| apscan_dlatrn_1, _2 | D latch, transparent while G = 1, active-low reset RN clears Q | 14 sites |
| apscan_icgte_1, _2 | latch-based clock gate: GCLK = CLK & (E \| TE latched while CLK = 0) | 17 sites |
| apscan_clkmux2_1, _2 | glitch-free 2:1 clock mux: S picks CLK0 / CLK1, switching on the clocks' falling edges | 49, 43 sites |
| apscan_tap | well and substrate tie slice (strapped ntap/ptap islands) | 2 sites |
| apscan_fill_1, _2, _4 | filler: rails, NWell, taps | 1, 2, 4 sites |

A site is 0.48 um; every slice is 7.56 um high. Device counts, delays and leakage beside the
kit's cells: [reports/cells.md](reports/cells.md), [reports/latch_clock.md](reports/latch_clock.md);
datasheets in [docs/datasheets/](docs/datasheets/). The demonstrator block (every cell and
drive among kit cells: the eight-stage scan path, a Muller ring, clock muxes, gates, latches and
an LSSD pair, placed and routed by OpenROAD through the platform's ORFS flow, with its timing
specification) is described in [docs/block.md](docs/block.md).

## Using the library

The slices are row cells (LEF CLASS CORE on their own site, `ApscanSite`, 0.48 x 7.56 um)
that OpenROAD places beside the kit's cells. In an OpenROAD-flow-scripts design on the
ihp-sg13g2 platform one include does it:

    export APSCAN_HOME = /path/to/apscan
    include $(APSCAN_HOME)/views/orfs/apscan.mk

Step by step, and for plain OpenROAD: [docs/using.md](docs/using.md).

## Where things are

| path | what |
|---|---|
| `apscan/kit.py` | kit facts: paths, layer map, design rules by DRM name, corners |
| `apscan/template.py` | the slice template, every number (explained in [docs/template.md](docs/template.md)) |
| `apscan/layout/` | slice drawing (`slice.py`), the in-slice router (`route.py`), GDS writer (`build.py`) |
| `apscan/cells/` | one module per cell family: columns, sizes (argued), function vectors |
| `apscan/flow/` | the flow steps: `cdl` (xschem), `drc`, `lvs`, `pex`, `function`, `abut`, `report`, `kitref`; `char`, `libwrite` (the Liberty), `arcs` (arcs derived from a cell's function), `concheck` (setup/hold and pulse widths on a bench of its own), `stamp` and `regen` (what a committed Liberty was made from; making it again), `verilog`, `views`, `datasheet`; `rows` (slices placed and powered among kit cells in plain OpenROAD), `orfs` (a design through ORFS), `block` (the demonstrator through ORFS, sign-off, simulation), `blockspec` (its SDC and STA from block/spec.yaml) |
| `xschem/` | the hand-drawn schematics and symbols; CDL is netlisted from them |
| `reports/` | `cells.md` (numbers beside the kit's), `scan_celement.md`, `hold.md`, `bench_proof.md` (bench vs kit Liberty), `clkmux_glitch.md` (the S sweep), `latch_clock.md` (latch and clock cells beside the kit's), `block.md` |
| `views/` | `cdl/apscan.cdl`, `lef/apscan.lef`, `verilog/apscan.v` (+ `tb_apscan.v`), `lib/apscan_<corner>.lib`: how they are made in [docs/views.md](docs/views.md); `orfs/` the ORFS include and its Tcl hooks ([docs/using.md](docs/using.md)) |
| `docs/datasheets/` | one page and one picture per cell |
| `docs/` | `template.md` (the slice template), `scan_logic.md` (the scan control logic) |
| `block/` | the demonstrator block: Verilog netlist, ORFS config, timing specification (`spec.yaml`) |
| `spec/targets.yaml` | the specification: every row of the brief and our targets, with the tests that decide them ([docs/spec.md](docs/spec.md)) |
| `apscan/spec.py` | `make unmet` and `make release`: the rows this build does not meet |
| `apscan/tools.py`, `apscan/cli.py` | every external tool run (environment, missing tool, the one hung guard); one-line errors |
| `scripts/python312`, `scripts/cores` | find Python 3.12 for the venv; the cores make may use (nproc capped by a cgroup CPU quota) |
| `tests/` | pytest: template, every cell through DRC/LVS/abutment/extracted function, mutations, planted faults (`test_planted.py`, patches on a copy), every gate just past its limit (`test_gates*.py`), views, Liberty, block, row cells in OpenROAD and ORFS (`test_orfs.py`), goals, spec, set-up; inputs we write in `tests/cases/`, files from elsewhere in `tests/fixtures/` |

Outputs of a cell go to `build/cells/<cell>/` (`<cell>.gds`, `.cdl`, `.pex.spice`,
`drc/`, `lvs/`, `pex/`, `sim/`, `abut/`); `build/` is never committed.

## Verification of a cell
- **DRC**: the kit's `run_drc.py`, main and extra decks, `--no_density` (density is a
  chip-level fill rule) and nothing else switched off; violations counted from the `.lyrdb`.
- **LVS**: the kit's `run_lvs.py --run_mode=deep` against the CDL from xschem; the verdict
  is read from the `.lvsdb` cross-reference (the script exits 0 on a mismatch). The kit's compare pairs pins
  by name, so our LVS step also requires the schematic's `.SUBCKT` line to list the cell's
  declared ports in order (its `SliceSpec.pins`, then VDD VSS): a netlist that places the
  cell by position would otherwise wire two swapped ports crossed. The kit's deck sets no
  tolerance on MOS W and L, but its compare still takes values about one part in a million
  apart as equal. Run on copies by `tests/test_planted.py` (schematic changed, the cell's
  gds, cdl and lvs steps): apscan_celem_1 MP1, drawn W 1.24 um, schematic 1.240001u: match;
  apscan_celem_1 MP1, drawn W 1.24 um, schematic 1.240002u: mismatch;
  apscan_icgte_1 MNCKN, drawn W 0.52 um, schematic 0.520001u: mismatch. Measured once more
  on the cells built from aad4fad, the CDL edited (`apscan.flow.lvs.run`, deep; not in CI):
  MNCKN at 0.5200005u and 0.5199995u match, MP1 at 1.239999u matches and 1.239998u does not,
  MP1's L 0.13 um at 0.1300001u matches and 0.1300002u does not. The planted copies move one
  W or L by 1 nm, the layout's grid, about a thousand times that. Tap and fill have no
  devices, which the kit's LVS drops; they are compared in the abutment harness.
- **Abutment**: the cell beside itself, the tap and the fills, mirrored in X and Y, two
  rows, through the same DRC and LVS.
- **One DRC run for many layouts**: a run of the kit's decks costs about half a minute
  however small the layout, so the tests put every cell alone and every abutment harness
  on one sheet (`drc.sheet`, parts 25 um apart, farther than any rule reaches between two
  slices), and every via-stack harness on another; each marker is taken into the sheet's
  top through its cell's references and handed to the part it lies in (a planted fault
  lands on its own part: `tests/test_mutations.py`). `make cell` still runs each step on
  its own.
- **Committed views are this build's**: CI makes the CDL, LEF and Verilog again from its own
  build and compares them line by line with views/ (and every datasheet page with the one
  the committed Liberty makes). It does **not** make the Liberty again: the five corners take
  about an hour on eight cores, more than CI's hour on two. Instead every Liberty file
  carries stamps written by `make lib` (docs/views.md): a digest of its text, which a number
  edited after `make lib` wrote it breaks, and per cell the hashes of the layout and schematic
  netlist, the spec and function, the characterizer's and extraction's code, klayout-pex's
  version, the kit's models and ngspice's version it was made from, which CI recomputes from
  its own build. klayout-pex's extraction can differ from run to run (net order, some
  capacitances in the fifth digit). The pin capacitances moved with it by up to 4.7 % until
  ngspice's charge tolerance (chgtol, 10 fC by default, more than the 1.6 to 10 fC an input edge
  moves) was set to 0.1 fC in the characterizer's arc runs and the reports' charge benches
  (`char.CHARGE_OPTIONS`); the Liberty was made again with it (`make lib JOBS=6`, 5109 s).
  CI makes every pin capacitance figure again on its own extraction with the characterizer's
  own runs and holds each committed one to 1 % of it at tt27 and ss125 (docs/views.md);
  `make check-lib` (and `make slow`) makes all five files again and compares every number,
  not CI.
- **Liberty against the cell**: every delay, transition, internal energy, pin capacitance
  and leakage entry type of every cell is compared at tt27 and ss125 with a simulation of
  its own (`apscan.flow.entrycheck`: every arc at two table points at tt27 and one at ss125, within 10 % for times,
  25 % for energies, 5 % for capacitances, 20 % for leakage; docs/views.md), and the issue
  tracker's damaged copies (energy and leakage doubled, a pin's capacitances halved, an arc's
  delay halved, an arc's rise and fall exchanged, a pulse width and inner setups halved, each
  with its digest made again) fail it; the arcs of every cell follow from its function alone (every
  one-input change that moves an output has an arc whose `when` holds, and every arc table
  answers such a change: 88 changes and 16 arcs per scan C-element), on the LibSpec and on
  every corner's file; every setup and hold (recovery and removal) is simulated again on a
  bench of its own 10 ps past its Liberty value beyond the characterizer's search stop there
  (2 ps + 0.25 % of the ramps; no pulse where the output holds, a full pulse where it changes)
  at the diagonal and the four inner points of its 4 x 4 tables at tt27 and at their diagonal
  at ss125 (the other eight points are not simulated: CI's hour on two cores), and every minimum
  pulse width at the four slews of its table at tt27 and ss125, as much wider (the output
  switched, or the pulse through it past 80 % / 20 %) and 0.7 x as wide (the output left as it
  was); the other three corners are not simulated again (docs/views.md). A setup or hold
  value too large (a doubled one) is **not** caught: the check shows only that the cell works
  past the value (spec row check.constraint_value_too_large, listed by `make unmet`). The
  Verilog's specify numbers are compared with the Liberty's.
- **Extraction and simulation**: klayout-pex 2.5D RC, then ngspice with the kit's
  `.spiceinit` and `cornerMOSlv.lib` (plus one thread per run and the KLU solver, which
  the kit's `.spiceinit` offers commented out: an extracted slice couples most of its nets,
  where the default solver spends two thirds of a run factoring; KLU halves it and gives
  the same measures, `test_klu_is_the_sparse_solver`): the full truth table at logic
  levels (below 20 % / above 80 % of VDD), delays at 5 fF, leakage from a DC operating
  point per state.
- **The checks can fail**: `tests/test_mutations.py` breaks the generator on purpose (a
  rule value, a wire, a pSD band, a keeper size) and each check must catch it.
  `tests/test_planted.py` applies each patch of a fixed list (`tests/cases/faults/`, and the
  issues' own in `tests/fixtures/faults/`; each patch's first line says it is a deliberate test
  bug) to a copy of the sources (`tests/planted.py`: the tracked files, `git apply`) and runs
  the check that owns the fault there, which must fail for that fault's reason: LVS on two
  ports swapped in six cells' `.SUBCKT` lines, on one device's W or L 1 nm off in six and on
  the only contact of a node removed; the kit's DRC on a spacing 5 nm below its rule (Cnt.b,
  Gat.d); the function test on the extracted netlist on a latch's D and G swapped, on the scan
  C-element's SC[0] and SC[2] swapped and on its A and SI exchanged (layout and schematic
  damaged alike, so LVS matches). A patch that no longer applies fails the test.
- **Every gate just inside and just past**: `tests/test_gates*.py` feed each numeric gate of
  the flow (logic levels, hold's 10 % VDD, the glitch sweep's limits, DRC marker counts, LVS
  verdicts, abutment and via-stack verdicts, the block's STA slack, density and clock checks,
  the spot check's 5 %, the bench proof's 15 %, the spec's limits, the characterizer's settled
  levels and setup/hold criteria) made-up numbers just inside and just past its limit on each
  side, give every judged or reported worst value unequal inputs in both orders (so a min for
  a max fails), and remove or garble its input (which must fail, never count as zero). No tool
  runs there except ngspice on made-up waveforms for the setup/hold criteria. Each limit is
  the number the docs give, written in the test (the characterizer's 10 % push-out, 10 % VDD
  band and 2 % VDD settled level, its search's 2 ps + 0.25 % stop, the setup/hold checker's
  10 ps and 10 % VDD in tests/test_liberty.py, `make check-lib`'s tolerances, docs/views.md),
  never read from the module under test, where a loosened constant would move the test's cases
  with it; `test_no_test_reads_its_limit_from_the_module_it_tests` (tests/test_gates.py) looks
  for such a read in every test file. Sixteen weakened copies of such gates are among the
  planted faults.
