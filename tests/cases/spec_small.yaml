# A small specification for tests/test_spec.py; judged by results_small/session.json.
rows:
  - {id: met.tests, kind: check, what: two tests that passed, tests: ["t.py::test_a", "t.py::test_b[*]"]}
  - {id: unmet.failed, kind: check, what: one of its tests failed, tests: ["t.py::test_b[*]", "t.py::test_c"]}
  - {id: unmet.skipped, kind: check, what: its test was skipped, tests: ["t.py::test_skipped"]}
  - {id: unmet.not_run, kind: cell, what: a cell not built yet, tests: ["t_new.py::*"]}
  - id: met.max_at_limit
    kind: goal
    what: a figure exactly at its maximum
    tests: ["t.py::test_a"]
    limits: [{figure: delay/at, max: 250}]
  - id: unmet.max_just_past
    kind: goal
    what: a figure just past its maximum
    tests: ["t.py::test_a"]
    limits: [{figure: delay/past, max: 250}]
  - id: met.min_at_limit
    kind: goal
    what: a figure exactly at its minimum
    tests: ["t.py::test_a"]
    limits: [{figure: margin/at, min: 0.5}]
  - id: unmet.min_just_past
    kind: goal
    what: a figure just below its minimum
    tests: ["t.py::test_a"]
    limits: [{figure: margin/past, min: 0.5}]
  - id: met.ratio
    kind: goal
    what: ours at 1.1 times the kit's
    tests: ["t.py::test_a"]
    limits: [{figure: ps/ours_at, max: {figure: ps/kit, times: 1.1}}]
  - id: unmet.ratio_just_past
    kind: goal
    what: ours just past 1.1 times the kit's
    tests: ["t.py::test_a"]
    limits: [{figure: ps/ours_past, max: {figure: ps/kit, times: 1.1}}]
  - id: unmet.not_measured
    kind: goal
    what: a figure no test recorded
    tests: ["t.py::test_a"]
    limits: [{figure: area/none, max: 1}]
  - id: unmet.from_failed_test
    kind: goal
    what: a figure recorded by a test that failed does not count
    tests: ["t.py::test_a"]
    limits: [{figure: delay/from_failed, max: 250}]
  - id: unmet.stale
    kind: goal
    status: met
    what: marked met in the spec, but the measurement misses the target
    tests: ["t.py::test_a"]
    limits: [{figure: area/stale, max: {figure: area/kit}}]
