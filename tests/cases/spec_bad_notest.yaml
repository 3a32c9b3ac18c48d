rows:
  - {id: x, kind: goal, what: a row that no test decides}
