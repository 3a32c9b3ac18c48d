rows:
  - {id: x, kind: goal, what: a limit with neither max nor min, tests: ["t.py::test_a"], limits: [{figure: f}]}
