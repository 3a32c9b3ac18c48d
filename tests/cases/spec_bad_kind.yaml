rows:
  - {id: x, kind: wish, what: a kind the format does not have, tests: ["t.py::test_a"]}
