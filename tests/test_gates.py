"""Every numeric gate has a case just inside its limit that passes and one just past it that
fails, on each side; every worst value it judges is given unequal inputs in both orders, so
that min for max fails; a removed or garbled input fails. The gates here are those of the
function bench (logic levels) and of the hot-hold check; tests/test_gates_*.py hold the
others. No simulator runs: each gate is fed made-up numbers where the simulator's would be
(ngspice and its raw file replaced in the module under test, never in the product).
"""
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import pytest

from apscan.flow import bench, function, hold
from apscan.flow.bench import BenchError, Result

EPS = 1e-6  # V: just inside / just past a level
VDDS = (1.2, 1.08)  # tt and ss supplies


def result(values: dict[str, float], vdd: float) -> Result:
    return Result(SimpleNamespace(cell="apscan_test"), "tt27", vdd, {k.lower(): v for k, v in values.items()},
                  Path("bench.log"))


# --- logic levels: 1 at or above 80 % VDD, 0 at or below 20 %, anything between a failure ----
@pytest.mark.parametrize("vdd", VDDS)
def test_logic_levels_just_inside_and_past(vdd):
    cases = {0.8 * vdd: 1, 0.8 * vdd + EPS: 1, 0.8 * vdd - EPS: None, vdd: 1,
             0.2 * vdd: 0, 0.2 * vdd - EPS: 0, 0.2 * vdd + EPS: None, 0.0: 0,
             0.5 * vdd: None, 0.5 * vdd + EPS: None, 0.5 * vdd - EPS: None}
    r = result({f"v_Z_{k}": v for k, v in enumerate(cases)}, vdd)
    got = [r.logic("Z", k) for k in range(len(cases))]
    assert got == list(cases.values()), dict(zip(cases, got))


def test_logic_level_missing_is_an_error():
    with pytest.raises(BenchError, match="no level for Z at step 3"):
        result({"v_Z_0": 0.0}, 1.2).logic("Z", 3)


@pytest.mark.parametrize("level,fails", [(0.8 - 1e-4, True), (0.8, False), (0.2 + 1e-4, True), (0.2, False)])
def test_function_test_fails_a_level_just_past(monkeypatch, tmp_path, level, fails):
    """The function test (function.measure) on made-up levels: every step of apscan_celem_1
    at its expected rail except step 2's Z (want 1, or step 4's Z, want 0, for the low level)
    at `level` x VDD: just past the level is a failure, at it is none."""
    f = function.vectors("apscan_celem_1")
    want = f.expect(f.steps)
    vdd = 1.2
    step = 2 if level > 0.5 else 4
    assert want[step]["Z"] == (1 if level > 0.5 else 0)
    values = {f"v_Z_{k}": w["Z"] * vdd for k, w in enumerate(want)} | {f"v_Z_{step}": level * vdd}

    def fake_run(self, corner, workdir):
        return result(values, vdd)
    monkeypatch.setattr(bench.Bench, "run", fake_run)
    _, failures, _ = function.measure("apscan_celem_1", tmp_path / "none.spice", f, "tt27", tmp_path, leak=False)
    assert bool(failures) == fails, failures
    if fails:
        assert failures[0].startswith(f"step {step} ")


# --- hot hold: a node passes within 10 % VDD of its rail at the end, the worst node decides ----
# README ("Every gate just inside and just past": hold's 10 % VDD) and apscan.flow.hold's docstring
# ("a node further than 10 % of VDD fails"); written here, never read from the module
HOLD_LIMIT = 0.10
def fake_hold(monkeypatch, tmp_path, end_mV: dict[str, float], during_mV: dict[str, float] | None = None,
              vdd: float = 1.08, value: int = 0) -> dict:
    """hold.hold_run on a made-up raw file: each node (x, xb, Z) sits `during_mV` from the
    rail it should hold over the hold interval and `end_mV` from it at the end."""
    during_mV = during_mV or {k: 0.0 for k in end_mV}
    lp = hold.Loop(x="x", xb="xb", z_is_xb=False, keeper={}, stack={}, inverter=[])
    want = hold.expected(lp, value)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".SUBCKT apscan_scelem_after_1 A B SI SC[2] SC[1] SC[0] Z VDD VSS\n.ENDS\n")
    t0 = len(hold.steps("001", value)) * hold.PERIOD
    times = [0.0, t0 + 20e-9, t0 + 0.5e-3, t0 + 1e-3]

    def level(node, mv):
        v = mv / 1e3
        return v if want[node] == 0 else vdd - v
    raw = {"time": times}
    for node, name in (("x", "v(xdut.x)"), ("xb", "v(xdut.xb)"), ("Z", "v(z)")):
        raw[name] = [level(node, 0.0), level(node, during_mV[node]), level(node, during_mV[node]),
                     level(node, end_mV[node])]
    monkeypatch.setattr(hold, "ngspice", lambda *a, **k: "")
    monkeypatch.setattr(hold, "read_raw", lambda path: raw)
    monkeypatch.setattr(hold.kit, "corner", lambda c: ("mos_ss", vdd, 125.0))
    return hold.hold_run("apscan_scelem_after_1", netlist, "ss125", "001", value, tmp_path, lp=lp)


@pytest.mark.parametrize("value", (0, 1))
def test_hold_verdict_just_inside_and_past(monkeypatch, tmp_path, value):
    limit = HOLD_LIMIT * 1.08 * 1e3  # mV
    inside = fake_hold(monkeypatch, tmp_path, {"x": limit - 0.01, "xb": limit - 0.01, "Z": limit - 0.01}, value=value)
    assert inside["ok"], inside["end_mV"]
    at = fake_hold(monkeypatch, tmp_path, {"x": limit, "xb": 0.0, "Z": 0.0}, value=value)
    assert at["ok"], at["end_mV"]
    past = fake_hold(monkeypatch, tmp_path, {"x": limit + 0.01, "xb": 0.0, "Z": 0.0}, value=value)
    assert not past["ok"], past["end_mV"]


@pytest.mark.parametrize("order", ("x,xb,Z", "Z,xb,x", "xb,x,Z"))
def test_hold_verdict_takes_the_worst_node(monkeypatch, tmp_path, order):
    """One node past the limit and the others well inside, in each order: the verdict fails
    and the worst end and the worst during the hold are the largest distances (a min would
    pass the cell and report the best node)."""
    limit = HOLD_LIMIT * 1.08 * 1e3
    first, *rest = order.split(",")
    end = {first: limit + 30.0, rest[0]: 1.0, rest[1]: 5.0}
    during = {first: 2.0, rest[0]: limit + 40.0, rest[1]: 0.5}
    r = fake_hold(monkeypatch, tmp_path, end, during)
    assert not r["ok"], r["end_mV"]
    assert r["worst_end_mV"] == pytest.approx(limit + 30.0)
    assert r["worst_during_mV"] == pytest.approx(limit + 40.0)


def test_hold_verdict_without_the_raw_file_fails(monkeypatch, tmp_path):
    """A run that left no raw file (ngspice died) is an error, never a pass."""
    monkeypatch.setattr(hold, "ngspice", lambda *a, **k: "")
    lp = hold.Loop(x="x", xb="xb", z_is_xb=False, keeper={}, stack={}, inverter=[])
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".SUBCKT apscan_scelem_after_1 A B SI SC[2] SC[1] SC[0] Z VDD VSS\n.ENDS\n")
    with pytest.raises(OSError):
        hold.hold_run("apscan_scelem_after_1", netlist, "ss125", "001", 0, tmp_path, lp=lp)


# --- a limit is stated in the test, never read from the module it tests -----------------------
LIMIT_WORDS = ("LIMIT", "LEVEL", "MARGIN", "GLITCH", "PUSH_OUT", "SETTLED", "TOL", "PASS_HI", "PASS_LO", "BAND",
               "NARROW")


def limit_reads(source: str) -> list[str]:
    """Where a test module reads an upper-case name holding one of LIMIT_WORDS from a module of
    apscan (`mod.NAME` on a module imported from apscan, or `from apscan... import NAME`):
    line and name."""
    import ast
    tree = ast.parse(source)
    mods, found = set(), []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and (node.module or "").startswith("apscan"):
            for a in node.names:
                if a.name.isupper() and any(w in a.name for w in LIMIT_WORDS):
                    found.append(f"{node.lineno}: from {node.module} import {a.name}")
                mods.add(a.asname or a.name)
        elif isinstance(node, ast.Import):
            mods.update(a.asname or a.name.split(".")[0] for a in node.names if a.name.startswith("apscan"))
    for node in ast.walk(tree):
        if (isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id in mods
                and node.attr.isupper() and any(w in node.attr for w in LIMIT_WORDS)):
            found.append(f"{node.lineno}: {node.value.id}.{node.attr}")
    return sorted(set(found))


def test_no_test_reads_its_limit_from_the_module_it_tests():
    """Every test places its cases against the number the docs give, written in the test: a
    limit read from the module under test moves with it, and a loosened constant stays green
    (issue 52). Every tests/*.py is searched; the search itself finds a planted read."""
    here = Path(__file__).parent
    reads = {p.name: r for p in sorted(here.glob("*.py")) for r in [limit_reads(p.read_text())] if r}
    assert reads == {}, reads
    planted = ("from apscan.flow import concheck\nfrom apscan.flow.char import GLITCH\n"
               "band = concheck.LEVEL * 1.2\nx = concheck.STEP\n")
    assert limit_reads(planted) == ["2: from apscan.flow.char import GLITCH", "3: concheck.LEVEL"]
