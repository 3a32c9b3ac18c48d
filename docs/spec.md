# The specification and the unmet list

`spec/targets.yaml` holds every row of the brief (each cell and drive, each view, each check,
each planted fault) and every target we hold ourselves to, each with the tests that decide it.
`make unmet` prints the rows this build does not meet; CI (`.ci/run`) prints that list at the
end of every run, pass or fail. `make release` refuses while the list holds a row.

The list is never typed by hand. It is computed (`apscan/spec.py`) from this build's results:
every pytest session writes `build/results/<session>.json` (`make test`: `test.json`,
`make slow`: `slow.json`) with the outcome of every test and the figures the tests recorded,
and `.ci/run` writes `ci.json`, its own `make test` verdict and wall time (`python -m apscan.spec
ci-time`; the figure is recorded only on 2 cores, the brief's CI machine, for the row
check.ci_budget), all stamped with a fingerprint of the sources (every file git tracks or would track). Results of
other sources are ignored, so a row met last week on other code is not met today until the
tests run again.

## A row

```yaml
- id: goal.area.apscan_celem_1          # unique
  kind: goal                            # cell | view | check | fault | goal
  issue: 17                             # optional: the issue that plans the work
  what: apscan_celem_1 no larger than sg13g2_mux2_1
  cell: apscan_celem_1                  # optional: adds the flow's tests of that cell
  tests: ["tests/test_goals.py::test_area[apscan_celem_1]"]
  limits:                               # optional
    - {figure: area_um2/apscan_celem_1, max: {figure: area_um2/sg13g2_mux2_1}}
  status: met                           # optional, a claim only: never trusted
```

A row is **met** when

- every test pattern matches at least one test that ran in this build, and every test it
  matches passed (a failed or skipped test, or a pattern no test matches, keeps the row);
  `*` is the only wildcard, `[` and `]` are literal, so a pattern may name one parameter set;
- `cell: NAME` adds the exact tests every cell walks through (`apscan.spec.CELL_TESTS`: DRC,
  schematic devices, abutment, LEF against the GDS, datasheet; for a cell with transistors LVS,
  the function after extraction at tt27 and ss125 and the Liberty spot check; for the scan
  C-elements Table 2 and Algorithm 1 at both corners);
- every limit's figure was recorded in this build by a test that passed, and keeps its bound:
  `max: 250` means value <= 250, `min: 0.5` value >= 0.5, and
  `max: {figure: KEY, times: 1.1}` value <= 1.1 x that other figure of this build. Values at the
  bound are met; anything past it, however little, is not.

`status: met` is only a claim: a row so marked whose results miss is listed with a STALE line.

## Figures

Tests record figures with the `figure` fixture (`tests/conftest.py`):
`figure("area_um2/apscan_celem_1", 21.77, "um2")`. Today's keys:

| key | recorded by | what |
|---|---|---|
| `area_um2/<cell>` | tests/test_goals.py::test_area | our slice's prBoundary in the built GDS, the kit cell's LEF outline |
| `clk_out_ps/<cell>/<corner>/<rise\|fall>` | tests/test_goals.py::test_clock_to_output | clock to output, 50-50 %, on latchrep's benches (96.6 ps slew, 5 fF, kpex RC netlists), ours and the kit neighbour |
| `ps/<cell>/<corner>/<column>` | tests/test_cells.py::test_function_after_extraction | the function bench's delays and transitions (tda_r, tdb_r, t_r, ...) |

`test_goals.py` measures what the spec names: a new area goal needs only its row.

## Adding and removing rows

- Something of the brief found missing, a figure found short, a fault that no test plants:
  add a row, naming the tests that will decide it (they need not exist yet) and the issue
  that plans it. `tests/test_spec.py` checks that every pattern of a row not planned in an
  issue (and not a cell still to build) matches a collected test, so a typo cannot keep a met
  row listed forever.
- A row leaves the list by itself when its tests pass and its figures keep their limits. Remove
  a row from the file only when the brief no longer asks for it; never loosen a limit to pass.

## Commands

```
make unmet                               # the list (exit 0: an unmet row does not fail CI)
make release                             # refused with the list while a row is unmet;
                                         # else tags v<version> and writes build/release/
python -m apscan.spec unmet --spec F --results DIR   # another spec or results folder
```
