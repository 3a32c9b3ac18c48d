rows:
  - {id: bad.row, kind: goal, what: a row with a misspelt key, tests: ["t.py::test_a"], limts: []}
