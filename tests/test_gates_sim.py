"""The numeric gates and the judged or reported worst values of the simulation flows, each fed
made-up numbers where ngspice's would be (ngspice, its raw file and its printed values replaced
in the module under test with pytest's monkeypatch; no simulator or other tool runs here):

- apscan.flow.bench (Result.logic is in tests/test_gates.py): the 1e-5 V / 1e-5 relative
  agreement of two runs (relative to the larger value), a failing or fatal ngspice run, a
  missing .SUBCKT, a garbled raw file, the nearest sample of node_state, the measure levels of
  the function bench (50 %, 20-80 %, 10-90 % VDD, the level at 98 % of a step), rail_nodes'
  10 % VDD guess, and the DC check of a leakage point (each output within 20 % VDD of its rail,
  the supply current present, its sign);
- apscan.flow.function: the first initialised step (after the last step with an unknown
  output), a leakage point that does not hold its state as a failure, a delay or transition
  that is missing, zero or negative as a failure (one column among the others), the leakage
  report (mean and max), main's verdict;
- apscan.flow.scanpath: the shift judged per stage and step (one stage at one step just past
  80 % / 20 % VDD fails alone), a missing level, main's verdict;
- apscan.flow.glitch: runts (a pulse that leaves the 20 % / 80 % band and returns), the
  shortest high and low pulse against half the shorter period minus MARGIN (the shortest
  pulse decides, per run and over the sweep), CLKO following the old and the new clock within
  5 % of its period, the check starting at CHECK0, no crossing or no samples as a failure,
  the S direction's old and new clocks, a missing raw file, main's verdict;
- apscan.flow.timing: bisection (the smallest passing offset, within its tolerance, both ends
  checked), a missing probe, the cycle-energy check (the least cycle against -ENERGY_NOISE),
  retention (every storage node within 10 % VDD of its rail at the start and at the end of the
  hold, the worst end the largest, the start the sample nearest the hold's start);
- apscan.flow.latchrep: setup / hold by bisection against a made-up cell (the output level
  80 % / 20 % VDD, the min or max of the gated clock's and the clock mux's window, the worst of
  capturing 0 and 1 the larger), the bench's leakage and columns, a failed function flagged in
  the report, main's verdict;
- apscan.flow.hold (hold_run's verdict is in tests/test_gates.py): the keeper width
  (w < 0.2 um), the 10 ns settling before the worst during the hold, ratio_bench's worse stack
  order (the larger off current), snm_bench's flip at VDD/2 from the held rail (both stored
  values), Monte Carlo's worst sample (largest end distance and its seed, largest during, least
  keeper/leak ratio and least SNM), main's choice of the worst nominal condition for Monte
  Carlo and its verdict, report()'s limit (10 % VDD per corner) and pass column.

glitch.analyse reports 0 as the shortest pulse of a run that has none (it gave nan, and the
sweep's least over the runs then depended on their order).
"""
from __future__ import annotations

import json
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from apscan import kit
from apscan.flow import bench, function, glitch, hold, latchrep, scanpath, timing
from apscan.flow.bench import Arc, BenchError, Result

EPS = 1e-6  # V: just inside / just past a level
CORNERS = ("tt27", "ss125")  # 1.2 V and 1.08 V


def vdd_of(corner: str) -> float:
    return kit.corner(corner)[1]


def result(values: dict[str, float], vdd: float, corner: str = "tt27") -> Result:
    return Result(SimpleNamespace(cell="apscan_test"), corner, vdd, {k.lower(): v for k, v in values.items()},
                  Path("bench.log"))


def netlist(tmp_path: Path, cell: str, ports: str) -> Path:
    p = tmp_path / f"{cell}.spice"
    p.write_text(f".SUBCKT {cell} {ports} VDD VSS\n.ENDS\n")
    return p


# =================================================================================================
# apscan.flow.bench
# =================================================================================================
@pytest.mark.parametrize("swap", (False, True))
def test_agree_levels_within_volts(swap):
    """One level of several off by just under / just over 1e-5 V, up or down."""
    base = {"v_z_0": 0.5, "v_z_1": 1.2, "d_x": 1e-10}
    for delta, listed in ((1e-5 - 1e-9, False), (1e-5 + 1e-9, True), (-(1e-5 - 1e-9), False), (-(1e-5 + 1e-9), True)):
        a, b = base, base | {"v_z_0": 0.5 + delta}
        got = bench.agree(b, a) if swap else bench.agree(a, b)
        assert got == (["v_z_0"] if listed else []), delta


@pytest.mark.parametrize("swap", (False, True))
def test_agree_times_relative_to_the_larger(swap):
    """A time differing by more than 1e-5 of the smaller value but not of the larger one
    agrees (the tolerance is relative to the larger); past 1e-5 of the larger it does not."""
    a = {"d_x": 1e-10}
    inside = {"d_x": 1e-10 * (1 + 1.000005e-5)}  # above rel x smaller, below rel x larger
    past = {"d_x": 1e-10 * (1 + 1.00002e-5)}
    for other, listed in ((inside, False), (past, True)):
        got = bench.agree(other, a) if swap else bench.agree(a, other)
        assert got == (["d_x"] if listed else []), other


@pytest.mark.parametrize("swap", (False, True))
def test_agree_a_measure_missing_in_one_run(swap):
    a, b = {"d_x": 1e-10, "v_z_0": 1.2}, {"d_x": 1e-10}
    assert (bench.agree(b, a) if swap else bench.agree(a, b)) == ["v_z_0"]


@pytest.mark.parametrize("rc,stderr,raises", [(0, "", False), (1, "", True), (0, "Error: fatal: no model", True),
                                              (0, "Error: something", False)])
def test_ngspice_failing_run_raises(monkeypatch, tmp_path, rc, stderr, raises):
    monkeypatch.setattr(bench.kit, "spiceinit_beside", lambda wd: None)
    proc = SimpleNamespace(returncode=rc, stdout="x = 1", stderr=stderr)
    monkeypatch.setattr(bench.tools, "run", lambda *a, **k: proc)
    if raises:
        with pytest.raises(BenchError, match="ngspice failed"):
            bench.ngspice("* deck\n", tmp_path, "d")
        assert bench.ngspice("* deck\n", tmp_path, "d", check=False) == "x = 1"
    else:
        assert bench.ngspice("* deck\n", tmp_path, "d") == "x = 1"


def test_subckt_ports_missing_raises(tmp_path):
    p = netlist(tmp_path, "other", "A Z")
    with pytest.raises(BenchError, match="no .SUBCKT"):
        bench.subckt_ports(p, "apscan_celem_1")
    assert bench.subckt_ports(p, "other") == ["A", "Z", "VDD", "VSS"]


def binary_raw(names: list[str], table: np.ndarray) -> bytes:
    head = ["Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {table.shape[0]}", "Variables:"]
    head += [f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}" for k, n in enumerate(names)]
    return ("\n".join(head) + "\nBinary:\n").encode() + table.astype("<f8").tobytes()


def test_read_raw_reads_and_refuses_a_garbled_file(tmp_path):
    table = np.array([[0.0, 1.2], [1e-9, 0.6], [2e-9, 0.0]])
    good = tmp_path / "good.raw"
    good.write_bytes(binary_raw(["time", "v(z)"], table))
    assert bench.read_raw(good) == {"time": [0.0, 1e-9, 2e-9], "v(z)": [1.2, 0.6, 0.0]}
    cut = tmp_path / "cut.raw"
    cut.write_bytes(good.read_bytes()[:-8])  # the last value missing
    with pytest.raises(ValueError):
        bench.read_raw(cut)
    ascii_ = tmp_path / "ascii.raw"
    text = binary_raw(["time", "v(z)"], table).split(b"Binary:")[0].decode() + "Values:\n"
    text += "".join(f" {k}\t{t:.6e}\n\t{v:.6e}\n" for k, (t, v) in enumerate(table))
    ascii_.write_text(text)
    assert bench.read_raw(ascii_) == {"time": [0.0, 1e-9, 2e-9], "v(z)": [1.2, 0.6, 0.0]}
    ascii_.write_text(text.rsplit("\t", 1)[0] + "\n")  # the last value missing
    with pytest.raises(ValueError):
        bench.read_raw(ascii_)
    headless = tmp_path / "headless.raw"
    headless.write_bytes(good.read_bytes().replace(b"No. Points", b"No Points"))
    with pytest.raises(StopIteration):
        bench.read_raw(headless)


@pytest.mark.parametrize("t,want", [(0.2e-9, 10.0), (1.1e-9, 11.0), (1.9e-9, 12.0), (2.9e-9, 13.0)])
def test_node_state_takes_the_nearest_sample(t, want):
    raw = {"time": [0.0, 1e-9, 2e-9, 3e-9], "v(xdut.a)": [10.0, 11.0, 12.0, 13.0],
           "v(xdut.b)": [20.0, 21.0, 22.0, 23.0], "v(z)": [0.0, 0.0, 0.0, 0.0]}
    assert bench.node_state(raw, t) == {"a": want, "b": want + 10}


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_measure_levels(tmp_path, corner):
    """The function bench's settled level at 98 % of each step, delays 50-50 %, slews 20-80 %
    and transitions 10-90 % of VDD, trigger and target in the edge's order."""
    vdd = vdd_of(corner)
    b = bench.Bench("c", tmp_path / "n.spice", ["A"], ["Z"], [{"A": 0}, {"A": 1}, {"A": 0}],
                    [Arc("r", 1, "A", "Z", "rise", "rise"), Arc("f", 2, "A", "Z", "fall", "fall")])
    m = b.measures(vdd)
    assert m[0] == f"meas tran v_Z_0 find v(Z) at={0.98 * b.period:.4e}"
    assert m[2] == f"meas tran v_Z_2 find v(Z) at={2.98 * b.period:.4e}"
    vals = lambda line: [float(x) for x in re.findall(r"val=([-+0-9.eE]+)", line)]  # noqa: E731
    d_r, s_r, t_r, d_f, s_f, t_f = m[3:]
    assert vals(d_r) == pytest.approx([vdd / 2, vdd / 2]) and vals(d_f) == pytest.approx([vdd / 2, vdd / 2])
    assert vals(s_r) == pytest.approx([0.2 * vdd, 0.8 * vdd]) and vals(s_f) == pytest.approx([0.8 * vdd, 0.2 * vdd])
    assert vals(t_r) == pytest.approx([0.1 * vdd, 0.9 * vdd]) and vals(t_f) == pytest.approx([0.9 * vdd, 0.1 * vdd])


@pytest.mark.parametrize("corner", CORNERS)
def test_rail_nodes_within_10_percent_of_a_rail(corner):
    vdd = vdd_of(corner)
    cases = {"lo_in": (0.1 * vdd - EPS, True), "lo_past": (0.1 * vdd + EPS, False),
             "hi_in": (0.9 * vdd + EPS, True), "hi_past": (0.9 * vdd - EPS, False),
             "vss": (0.0, True), "vdd": (vdd, True), "mid": (0.5 * vdd, False)}
    got = bench.rail_nodes({n: v for n, (v, _) in cases.items()}, vdd)
    assert set(got) == {n for n, (_, kept) in cases.items() if kept}
    assert bench.rail_nodes(None, vdd) == {}


def leak_op(monkeypatch, tmp_path, corner, out: dict[str, int], printed: dict[str, float]) -> float:
    text = "\n".join(f"{k} = {v:.9e}" for k, v in printed.items()) + "\n"
    monkeypatch.setattr(bench, "ngspice", lambda *a, **k: text)
    net = netlist(tmp_path, "apscan_test", "A Q QN")
    return bench._leak_op(net, "apscan_test", {"A": 1}, out, corner, tmp_path, "0", None)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pin,bit,offset,holds", [
    ("Q", 1, +EPS, True), ("Q", 1, -EPS, False), ("QN", 0, -EPS, True), ("QN", 0, +EPS, False)])
def test_leak_op_dc_state_within_20_percent(monkeypatch, tmp_path, corner, pin, bit, offset, holds):
    """One output just inside / just past 20 % VDD from its rail (0.8 VDD for a 1, 0.2 VDD for
    a 0), the other output on its rail: past it, the DC point did not hold the state."""
    vdd = vdd_of(corner)
    level = {1: 0.8 * vdd, 0: 0.2 * vdd}[bit] + offset
    other = {"Q": "QN", "QN": "Q"}[pin]
    out = {"Q": 1, "QN": 0}
    printed = {"i(vvdd)": -2.5e-12, f"v({pin.lower()})": level, f"v({other.lower()})": out[other] * vdd}
    if holds:
        assert leak_op(monkeypatch, tmp_path, corner, out, printed) == pytest.approx(2.5e-12)
    else:
        with pytest.raises(BenchError, match=f"did not hold {pin}={bit}"):
            leak_op(monkeypatch, tmp_path, corner, out, printed)


def test_leak_op_missing_values_raise(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="did not hold Q=1"):
        leak_op(monkeypatch, tmp_path, "tt27", {"Q": 1}, {"i(vvdd)": -1e-12})
    with pytest.raises(BenchError, match="no supply current"):
        leak_op(monkeypatch, tmp_path, "tt27", {"Q": 1}, {"v(q)": 1.2})


# =================================================================================================
# apscan.flow.function
# =================================================================================================
@pytest.mark.parametrize("outputs,expected,k0", [
    (["Z"], [{}, {"Z": 0}, {}, {"Z": 1}, {"Z": 1}], 3),
    (["Z"], [{"Z": 1}, {}, {"Z": 0}, {}, {"Z": 0}], 4),
    (["Z"], [{"Z": 0}, {"Z": 1}], 0),
    (["Z"], [{}, {}], 2),
    (["L1", "L2"], [{"L1": 0}, {"L1": 0, "L2": 0}, {"L1": 1}, {"L1": 1, "L2": 1}], 3)])
def test_initialised_after_the_last_unknown_step(outputs, expected, k0):
    assert function.initialised(outputs, expected) == k0


def fake_measure_run(monkeypatch, values: dict[str, float], vdd: float = 1.2):
    monkeypatch.setattr(bench.Bench, "run", lambda self, corner, workdir: result(values, vdd))


def celem_levels(vdd: float = 1.2) -> dict[str, float]:
    f = function.vectors("apscan_celem_1")
    return {f"v_Z_{k}": w["Z"] * vdd for k, w in enumerate(f.expect(f.steps))}


def test_measure_a_leakage_point_that_fails_is_a_failure(monkeypatch, tmp_path):
    """The DC point of a state the cell does not hold (BenchError) is a failure of the
    function test, never a skipped leakage value."""
    f = function.vectors("apscan_celem_1")
    fake_measure_run(monkeypatch, celem_levels())
    monkeypatch.setattr(function, "read_raw", lambda p: {"time": [0.0, 1e-6], "v(xdut.x)": [0.0, 0.0]})

    def broken(*a, **k):
        raise BenchError("apscan_celem_1 tt27: DC state 3 did not hold Z=1")
    monkeypatch.setattr(function, "leakage", broken)
    (tmp_path / "apscan_celem_1_tt27.raw").write_bytes(b"")
    _, failures, currents = function.measure("apscan_celem_1", tmp_path / "n.spice", f, "tt27", tmp_path)
    assert failures == ["apscan_celem_1 tt27: DC state 3 did not hold Z=1"] and currents == []
    monkeypatch.setattr(function, "leakage", lambda net, cell, states, *a, **k: [1e-12] * len(states))
    (tmp_path / "apscan_celem_1_tt27.raw").write_bytes(b"")
    _, failures, currents = function.measure("apscan_celem_1", tmp_path / "n.spice", f, "tt27", tmp_path)
    k0 = function.initialised(f.outputs, f.expect(f.steps))
    assert failures == [] and currents == [1e-12] * (len(f.steps) - k0)


def fake_function_run(monkeypatch, tmp_path, arcs: dict[str, float | None], currents: list[float]) -> dict:
    """function.run on apscan_celem_1 with its bench replaced: every level right, the arcs'
    measures and the leakage per state as given."""
    f = function.vectors("apscan_celem_1")
    values = celem_levels()
    for col, (arc, what) in f.report.items():
        v = arcs.get(col, 50e-12)
        if v is not None:
            values[{"delay": "d", "slew": "s", "transition": "t"}[what] + f"_{arc}"] = v
    monkeypatch.setattr(function, "measure", lambda *a, **k: (result(values, 1.2), [], list(currents)))
    return function.run("apscan_celem_1", tmp_path / "n.spice", "tt27", tmp_path)


@pytest.mark.parametrize("col", ("t_r", "tda_f", "tdb_r"))
@pytest.mark.parametrize("value,fails", [(1e-15, False), (0.0, True), (-1e-15, True), (None, True)])
def test_function_report_column_missing_or_not_positive_fails(monkeypatch, tmp_path, col, value, fails):
    out = fake_function_run(monkeypatch, tmp_path, {col: value}, [1e-12])
    assert out["failures"] == ([f"{col}: no {function.vectors('apscan_celem_1').report[col][1]} measured for arc "
                                f"{function.vectors('apscan_celem_1').report[col][0]}"] if fails else [])
    assert json.loads((tmp_path / "tt27.json").read_text())["failures"] == out["failures"]


@pytest.mark.parametrize("currents", ([1e-9, 3e-9, 2e-9], [2e-9, 3e-9, 1e-9], [3e-9, 1e-9, 2e-9]))
def test_function_leakage_mean_and_max(monkeypatch, tmp_path, currents):
    out = fake_function_run(monkeypatch, tmp_path, {}, currents)
    assert out["leakage_nA"]["max"] == pytest.approx(3.0)
    assert out["leakage_nA"]["mean"] == pytest.approx(2.0)


@pytest.mark.parametrize("failing", ((), ("ss125",), ("tt27",)))
def test_function_main_fails_on_one_failing_corner(monkeypatch, tmp_path, failing):
    def run(name, net, corner, workdir):
        return {"failures": ["step 2: Z"] if corner in failing else [], "ps": {"t_r": 50.0},
                "leakage_nA": {"mean": 1.0}}
    monkeypatch.setattr(function, "run", run)
    assert function.main(["apscan_celem_1", "n.spice", str(tmp_path), "tt27", "ss125"]) == (1 if failing else 0)


# =================================================================================================
# apscan.flow.scanpath
# =================================================================================================
def scan_levels(vdd: float) -> tuple[dict[str, float], list[dict[str, int]]]:
    f = scanpath.function()
    want = f.expect(f.steps)
    return {f"v_{pin}_{k}": bit * vdd for k, w in enumerate(want) for pin, bit in w.items()}, want


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("stage", range(scanpath.N))
@pytest.mark.parametrize("bit", (0, 1))
def test_scanpath_one_stage_one_step_just_past(monkeypatch, tmp_path, corner, stage, bit):
    """Every stage at its expected rail at every step but one stage at one step (the first
    where it holds `bit`) at 80 % / 20 % VDD (no failure) and just past it (that one failure)."""
    vdd = vdd_of(corner)
    values, want = scan_levels(vdd)
    pin = f"Z_{stage}"
    k = next(k for k, w in enumerate(want) if w[pin] == bit)
    edge = 0.8 * vdd if bit else 0.2 * vdd
    past = edge - EPS if bit else edge + EPS

    def run_with(level):
        vals = values | {f"v_{pin}_{k}": level}
        monkeypatch.setattr(bench.Bench, "run", lambda self, c, wd: result(vals, vdd, corner))
        return scanpath.run("apscan_scelem_after_1", corner, tmp_path, netlist=tmp_path / "n.spice")
    assert run_with(edge) == []
    bad = run_with(past)
    assert len(bad) == 1 and bad[0].startswith(f"step {k} (") and f"{pin}=" in bad[0], bad


def test_scanpath_missing_level_raises(monkeypatch, tmp_path):
    values, _ = scan_levels(1.2)
    del values["v_Z_3_7"]
    monkeypatch.setattr(bench.Bench, "run", lambda self, c, wd: result(values, 1.2))
    with pytest.raises(BenchError, match="no level for Z_3 at step 7"):
        scanpath.run("apscan_scelem_after_1", "tt27", tmp_path, netlist=tmp_path / "n.spice")


@pytest.mark.parametrize("failing", ((), ("tt27",), ("ss125",)))
def test_scanpath_main_fails_on_one_failing_corner(monkeypatch, tmp_path, failing):
    monkeypatch.setattr(scanpath, "build", lambda cell, b: tmp_path / "n.spice")
    monkeypatch.setattr(scanpath, "run", lambda cell, corner, b, net: ["step 3: Z_1"] if corner in failing else [])
    assert scanpath.main(["apscan_scelem_after_1", "tt27", "ss125"]) == (1 if failing else 0)


# =================================================================================================
# apscan.flow.glitch
# =================================================================================================
G_RAMP = 50e-12  # s, the made-up CLKO's edges (linear, 50 % point at the edge's time)
T_S = 70e-9  # the S edge of the made-up runs
TSTOP = glitch.SETTLE + max(glitch.PERIODS) + glitch.AFTER
LIMIT_S = 4.75e-9  # half the shorter period (10 ns) less the 0.25 ns margin


def old_pulses() -> list[list[float]]:
    """CLK0 (10 ns, first rise at 2.5 ns) up to the S edge."""
    p = glitch.PERIODS[0]
    return [[p / 4 + k * p, p / 4 + k * p + p / 2] for k in range(7)]


def new_pulses() -> list[list[float]]:
    """CLK1 (13.7 ns) from its seventh period on, well after the S edge."""
    p = glitch.PERIODS[1]
    return [[p / 4 + k * p, p / 4 + k * p + p / 2] for k in range(6, 12)]


def clko(pulses, vdd: float, bumps: tuple[tuple[float, float], ...] = ()) -> tuple[list[float], list[float]]:
    """Samples of a CLKO high over each (rise, fall) with 50 ps linear edges, and a bump of
    0.2 ns to a level at each (time, level) of `bumps` (on a flat part)."""
    pts = [(0.0, 0.0), (TSTOP, 0.0)]
    for r, f in pulses:
        pts += [(r - G_RAMP / 2, 0.0), (r + G_RAMP / 2, vdd), (f - G_RAMP / 2, vdd), (f + G_RAMP / 2, 0.0)]
    for t, level in bumps:
        base = vdd if any(r < t < f for r, f in pulses) else 0.0
        pts += [(t - 0.1e-9, base), (t, level), (t + 0.1e-9, base)]
    pts.sort()
    return [t for t, _ in pts], [v for _, v in pts]


def analyse(pulses, vdd=1.2, bumps=(), old=glitch.PERIODS[0], new=glitch.PERIODS[1]) -> dict:
    t, v = clko(pulses, vdd, bumps)
    return glitch.analyse(t, v, vdd, T_S, old, new)


@pytest.mark.parametrize("corner", CORNERS)
def test_runts_band_edges(corner):
    """A pulse from 0 that peaks just above 80 % VDD reaches the other band (no runt), just
    below it it is a runt; a dip from VDD to just below 20 % VDD is none, just above is one."""
    vdd = vdd_of(corner)
    t = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    for peak, runt in ((0.8 * vdd + EPS, False), (0.8 * vdd - EPS, True)):
        assert glitch.runts(t, [0.0, 0.5 * vdd, peak, 0.5 * vdd, 0.0], vdd) == ([1e-9] if runt else [])
    for dip, runt in ((0.2 * vdd - EPS, False), (0.2 * vdd + EPS, True)):
        assert glitch.runts(t, [vdd, 0.5 * vdd, dip, 0.5 * vdd, vdd], vdd) == ([1e-9] if runt else [])


def test_glitch_clean_switch_passes():
    r = analyse(old_pulses() + new_pulses())
    assert r["ok"] and r["old_clock"] and r["new_clock"] and r["runts"] == []
    assert r["min_high_ns"] == pytest.approx(5.0) and r["min_low_ns"] == pytest.approx(5.0)


@pytest.mark.parametrize("where", ("old", "new"))
@pytest.mark.parametrize("kind", ("high", "low"))
@pytest.mark.parametrize("delta,ok", [(+1e-13, True), (-1e-13, False)])
def test_glitch_shortest_pulse_against_the_limit(where, kind, delta, ok):
    """One pulse (high or low, before or after the switch) of half the shorter period minus
    MARGIN, plus or minus 0.1 ps; every other pulse at least 5 ns: the shortest decides."""
    old, new = old_pulses(), new_pulses()
    w = LIMIT_S + delta
    pulses, k = (old, 4) if where == "old" else (new, 2)
    if kind == "high":
        pulses[k][1] = pulses[k][0] + w
    else:
        pulses[k][1] = pulses[k + 1][0] - w
    r = analyse(old + new)
    assert r["ok"] is ok, r
    assert r[f"min_{kind}_ns"] == pytest.approx(w * 1e9, abs=1e-6)
    assert r[f"min_{'low' if kind == 'high' else 'high'}_ns"] >= 5.0 - 1e-6


@pytest.mark.parametrize("which", ("old", "new"))
@pytest.mark.parametrize("sign", (+1, -1))
@pytest.mark.parametrize("frac,follows", [(0.0499, True), (0.0501, False)])
def test_glitch_follows_within_5_percent(which, sign, frac, follows):
    """One of the last three periods before the S edge (old clock) or at the end (new clock)
    longer or shorter than the clock's by just under / just over 5 %."""
    old, new = old_pulses(), new_pulses()
    p = glitch.PERIODS[0 if which == "old" else 1] * (1 + sign * frac)
    pulses = old if which == "old" else new
    pulses[-1][0] = pulses[-2][0] + p
    pulses[-1][1] = pulses[-1][0] + (glitch.PERIODS[0] / 2 if which == "old" else glitch.PERIODS[1] / 2)
    pulses[-2][1] = pulses[-2][0] + p / 2  # the low before the changed rise no shorter than its high
    r = analyse(old + new)
    assert r[f"{which}_clock"] is follows, r
    assert r["{}_clock".format("new" if which == "old" else "old")]
    assert r["ok"] is follows


def test_glitch_runt_in_the_checked_window_fails():
    r = analyse(old_pulses() + new_pulses(), bumps=((75e-9, 0.4 * 1.2),))
    assert not r["ok"] and r["runts"] == [75e-9]
    assert r["min_low_ns"] == pytest.approx(5.0) and r["old_clock"] and r["new_clock"]  # the runt alone fails it


def test_glitch_check_starts_at_check0():
    """A dip to 60 % VDD in a high phase before CHECK0 (27.4 ns) is the enables settling and
    not judged; the same dip after it is a runt."""
    assert glitch.CHECK0 == pytest.approx(27.4e-9)
    early = analyse(old_pulses() + new_pulses(), bumps=((25e-9, 0.6 * 1.2),))
    assert early["ok"] and early["runts"] == []
    late = analyse(old_pulses() + new_pulses(), bumps=((45e-9, 0.6 * 1.2),))
    assert not late["ok"] and len(late["runts"]) == 1


def test_glitch_nothing_to_judge_fails():
    t = [0.0, glitch.CHECK0, TSTOP]
    assert not glitch.analyse(t, [0.0, 0.0, 0.0], 1.2, T_S, 10e-9, 13.7e-9)["ok"]  # CLKO stuck at 0
    assert not glitch.analyse(t, [1.2, 1.2, 1.2], 1.2, T_S, 10e-9, 13.7e-9)["ok"]  # stuck at 1
    with pytest.raises(IndexError):  # no sample after CHECK0: nothing to judge is an error
        glitch.analyse([0.0, 1e-9], [0.0, 1.2], 1.2, T_S, 10e-9, 13.7e-9)


def fake_glitch_one(monkeypatch, tmp_path, waves: dict | None):
    """glitch.one with ngspice replaced: it writes the raw file (unless waves is None) that
    read_raw, replaced too, returns as `waves`."""
    def ngspice(text, workdir, name):
        if waves is not None:
            (workdir / f"{name}.raw").write_bytes(b"")
        return {}
    monkeypatch.setattr(glitch, "ngspice", ngspice)
    if waves is not None:
        monkeypatch.setattr(glitch, "read_raw", lambda p: waves)
    return netlist(tmp_path, "apscan_clkmux2_1", "CLK0 CLK1 S CLKO")


def test_glitch_one_old_and_new_clock_by_direction(monkeypatch, tmp_path):
    """A CLKO that follows CLK0, then CLK1, passes for S 0->1 and fails for 1->0."""
    t, v = clko(old_pulses() + new_pulses(), 1.2)
    net = fake_glitch_one(monkeypatch, tmp_path, {"time": t, "v(clko)": v})
    up = glitch.one("apscan_clkmux2_1", net, "tt27", 0, T_S, tmp_path)
    assert up["ok"] and up["s_edge"] == "0->1"
    down = glitch.one("apscan_clkmux2_1", net, "tt27", 1, T_S, tmp_path)
    assert not down["ok"] and not down["old_clock"] and not down["new_clock"]


def test_glitch_one_without_its_raw_file_fails(monkeypatch, tmp_path):
    net = fake_glitch_one(monkeypatch, tmp_path, None)
    with pytest.raises(OSError):
        glitch.one("apscan_clkmux2_1", net, "tt27", 0, T_S, tmp_path)


@pytest.mark.parametrize("order", (0, 1))
def test_glitch_sweep_takes_the_shortest_pulse_of_every_run(monkeypatch, tmp_path, order):
    high = [5.0, 4.8, 6.0, 5.5]
    low = [6.1, 5.2, 4.9, 7.0]
    oks = [True, True, False, True]
    if order:
        high, low, oks = high[::-1], low[::-1], oks[::-1]
    runs = iter(range(4))

    def one(cell, net, corner, s0, t_s, workdir):
        k = next(runs)
        return {"min_high_ns": high[k], "min_low_ns": low[k], "ok": oks[k], "runts": [1e-9] if not oks[k] else []}
    monkeypatch.setattr(glitch, "one", one)
    s = glitch.sweep("apscan_clkmux2_1", tmp_path / "n.spice", "tt27", n=2, jobs=1)
    assert s["min_high_ns"] == 4.8 and s["min_low_ns"] == 4.9
    assert s["fails"] == 1 and s["runt_count"] == 1
    assert s["limit_ns"] == pytest.approx(4.75)


def test_glitch_sweep_shortest_pulse_with_a_run_without_high_pulse(monkeypatch, tmp_path):
    """A run without a high pulse reports 0 (glitch.analyse), so the sweep's shortest high pulse
    is 0 whichever order the runs come in."""
    t = [glitch.CHECK0 + k * 1e-9 for k in range(4)]
    assert glitch.analyse(t, [0.0] * 4, 1.2, t[1], 10e-9, 10e-9)["min_high_ns"] == 0.0
    got = []
    for high in ([0.0, 5.0], [5.0, 0.0]):
        it = iter(high)
        monkeypatch.setattr(glitch, "one", lambda *a, it=it: {"min_high_ns": next(it), "min_low_ns": 5.0,
                                                              "ok": False, "runts": []})
        got.append(glitch.sweep("apscan_clkmux2_1", tmp_path / "n.spice", "tt27", n=1, jobs=1)["min_high_ns"])
    assert got == [0.0, 0.0], got


class _Stop(Exception):
    pass


@pytest.mark.parametrize("periods", [(10e-9, 13.7e-9), (13.7e-9, 10e-9)], ids=["CLK1-slower", "CLK0-slower"])
def test_glitch_runs_over_the_slower_clocks_period(monkeypatch, tmp_path, periods):
    """Whichever clock is the slower (13.7 ns against 10 ns): glitch.sweep spreads the S positions
    over one period of it, glitch.one runs one of its periods past the settling time and on
    (68.5 + 13.7 + 82.2 ns), and the report's text names its period."""
    monkeypatch.setattr(glitch, "PERIODS", periods)
    at = []
    monkeypatch.setattr(glitch, "one", lambda cell, net, corner, s0, t_s, wd: at.append(t_s) or
                        {"min_high_ns": 5.0, "min_low_ns": 5.0, "ok": True, "runts": []})
    glitch.sweep("apscan_clkmux2_1", tmp_path / "n.spice", "tt27", n=4, jobs=1)
    assert max(at) - min(at) == pytest.approx(3 / 4 * 13.7e-9, rel=1e-9)
    monkeypatch.undo()
    monkeypatch.setattr(glitch, "PERIODS", periods)

    def ngspice(text, workdir, name):
        at.append(float(re.search(r"^\.tran \S+ (\S+) ", text, re.M).group(1)))
        raise _Stop
    monkeypatch.setattr(glitch, "ngspice", ngspice)
    with pytest.raises(_Stop):
        glitch.one("apscan_clkmux2_1", netlist(tmp_path, "apscan_clkmux2_1", "CLK0 CLK1 S CLKO"), "tt27", 0,
                   T_S, tmp_path)
    assert at[-1] == pytest.approx(164.4e-9, rel=1e-6)
    monkeypatch.setattr(glitch, "OUT", tmp_path / "none")
    assert "spread over one 13.7 ns period" in glitch.section()[0]


@pytest.mark.parametrize("fails,want", [(0, 0), (1, 1)])
def test_glitch_main_verdict(monkeypatch, tmp_path, fails, want):
    cell = "apscan_clkmux2_1"
    monkeypatch.setattr(glitch, "REPO", tmp_path)
    monkeypatch.setattr(glitch, "OUT", tmp_path / "glitch")
    monkeypatch.setattr(glitch, "REPORT", tmp_path / "clkmux_glitch.md")
    monkeypatch.setattr(glitch, "sweep", lambda c, net, corner, n, jobs: {
        "cell": c, "corner": corner, "positions": n, "fails": fails, "runt_count": 0, "runs": [{}] * 2 * n,
        "min_high_ns": 5.0, "min_low_ns": 5.0, "limit_ns": 4.75, "seconds": 0.0})
    assert glitch.main([cell, "--corners", "tt27", "--n", "2", "--jobs", "1"]) == 2  # no extracted netlist
    net = tmp_path / "build" / "cells" / cell / f"{cell}.pex.spice"
    net.parent.mkdir(parents=True)
    net.write_text("")
    assert glitch.main([cell, "--corners", "tt27", "--n", "2", "--jobs", "1"]) == want


# =================================================================================================
# apscan.flow.timing
# =================================================================================================
@pytest.mark.parametrize("thr", (-1.234567e-9, 0.0, 0.3e-9, 1.4999e-9))
def test_bisect_smallest_passing_offset(thr):
    seen = []

    def passes(x):
        seen.append(x)
        return x >= thr
    got = timing.bisect(passes, -1.5e-9, 1.5e-9, 1e-12)
    assert passes(got) and thr <= got <= thr + 1e-12
    assert seen[:2] == [1.5e-9, -1.5e-9]


def test_bisect_checks_both_ends():
    with pytest.raises(BenchError, match="fails even at the loosest"):
        timing.bisect(lambda x: False, -1.5e-9, 1.5e-9)
    with pytest.raises(BenchError, match="passes even at the tightest"):
        timing.bisect(lambda x: True, -1.5e-9, 1.5e-9)


def test_levels_missing_probe_raises(monkeypatch, tmp_path):
    net = netlist(tmp_path, "c", "D Q")
    monkeypatch.setattr(timing, "ngspice", lambda text, wd, name: {"a": 1.0})
    with pytest.raises(BenchError, match=r"no value for \['b'\]"):
        timing.levels("c", net, "tt27", {"D": (0, [])}, {"a": ("Q", 1e-9), "b": ("Q", 2e-9)}, ["Q"], tmp_path, "l")
    monkeypatch.setattr(timing, "ngspice", lambda text, wd, name: {"a": 1.0, "b": 0.5})
    assert timing.levels("c", net, "tt27", {"D": (0, [])}, {"a": ("Q", 1e-9), "b": ("Q", 2e-9)}, ["Q"],
                         tmp_path, "l") == {"a": 1.0, "b": 0.5}


def run_energy(monkeypatch, tmp_path, energies: list[float], leak: float = 0.0) -> list[float]:
    """timing.energy on cycles of 4 ns whose made-up supply charge gives `energies` (J) after
    the leakage (A) over the cycle is taken off."""
    vdd = 1.2
    cycles = [(k * 4e-9 + 8e-9, k * 4e-9 + 12e-9) for k in range(len(energies))]
    got = {}
    for k, ((t0, t1), e) in enumerate(zip(cycles, energies)):
        got[f"q{k}"] = -e / vdd + leak * (t1 - t0)
        got[f"l{k}"] = leak
    monkeypatch.setattr(timing, "ngspice", lambda text, wd, name: dict(got))
    net = netlist(tmp_path, "c", "CLK Q")
    return timing.energy("c", net, "tt27", {"CLK": (0, [])}, cycles, ["Q"], tmp_path, "e")


@pytest.mark.parametrize("pos", (0, 2))
@pytest.mark.parametrize("delta,raises", [(+1e-19, False), (-1e-19, True)])
def test_energy_least_cycle_against_the_noise(monkeypatch, tmp_path, pos, delta, raises):
    """One cycle at -ENERGY_NOISE plus or minus 1e-19 J, the others positive, first or last."""
    es = [2e-15, 3e-15, 2.5e-15]
    es[pos] = -0.1e-15 + delta  # ENERGY_NOISE
    if raises:
        with pytest.raises(BenchError, match="negative cycle energy"):
            run_energy(monkeypatch, tmp_path, es)
    else:
        assert run_energy(monkeypatch, tmp_path, es) == pytest.approx(es, abs=1e-22)


def test_energy_takes_off_the_leakage_and_needs_every_value(monkeypatch, tmp_path):
    assert run_energy(monkeypatch, tmp_path, [2e-15, 1e-15], leak=-3e-9) == pytest.approx([2e-15, 1e-15], abs=1e-22)
    monkeypatch.setattr(timing, "ngspice", lambda text, wd, name: {"q0": -1e-15})
    with pytest.raises(KeyError):
        timing.energy("c", netlist(tmp_path, "c", "CLK Q"), "tt27", {"CLK": (0, [])}, [(8e-9, 12e-9)], ["Q"],
                      tmp_path, "e")


def _tran_stop(text: str) -> float:
    """The stop time (s) of a timing deck's .tran line."""
    return float(re.search(r"^\.tran \S+ (\S+)$", text, re.M).group(1))


@pytest.mark.parametrize("late_first", (True, False))
def test_levels_and_energy_run_past_the_latest_probe_and_cycle(monkeypatch, tmp_path, late_first):
    """timing.levels and timing.energy run the transient 0.1 ns past the latest probe time and
    the latest cycle end, listed first or last (3 ns and 7 ns; cycles ending 12 and 20 ns)."""
    stops = []

    def sim(text, wd, name):
        stops.append(_tran_stop(text))
        return {"a": 1.0, "b": 0.5, "q0": -2e-15 / 1.2, "l0": 0.0, "q1": -2e-15 / 1.2, "l1": 0.0}
    monkeypatch.setattr(timing, "ngspice", sim)
    net = netlist(tmp_path, "c", "CLK Q")
    probes = [("a", ("Q", 7e-9)), ("b", ("Q", 3e-9))]
    cycles = [(16e-9, 20e-9), (8e-9, 12e-9)]
    if not late_first:
        probes, cycles = probes[::-1], cycles[::-1]
    timing.levels("c", net, "tt27", {"CLK": (0, [])}, dict(probes), ["Q"], tmp_path, "l")
    timing.energy("c", net, "tt27", {"CLK": (0, [])}, cycles, ["Q"], tmp_path, "e")
    assert stops == pytest.approx([7.1e-9, 20.1e-9], rel=1e-4)


@pytest.mark.parametrize("least", (0, 1))
def test_energy_error_names_the_least_cycle_energy(monkeypatch, tmp_path, least):
    """Two cycles below -ENERGY_NOISE (-0.3 and -0.7 fJ), the lesser first or last: the error
    gives the lesser."""
    es = [-0.3e-15, -0.3e-15]
    es[least] = -0.7e-15
    with pytest.raises(BenchError, match=r"negative cycle energy -7e-16 J"):
        run_energy(monkeypatch, tmp_path, es)


RET_STEPS = [{"D": 1, "G": 1}, {"D": 1, "G": 0}]
RET_NETS = {"x": "$2", "xb": "n_xb"}


def run_retention(monkeypatch, tmp_path, corner, want, start_mV, end_mV, raw_file=True):
    """timing.retention on a made-up raw file: each storage node sits start_mV from its rail
    at the hold's start, end_mV at the end, on its rail everywhere else."""
    vdd = vdd_of(corner)
    period, hold_s = 2e-9, 1e-3
    t0 = len(RET_STEPS) * period
    times = [0.0, t0 - 0.3e-9, t0 + 0.05e-9, t0 + 0.6e-9, t0 + hold_s / 2, t0 + hold_s]
    raw = {"time": times}
    for n, lvl in want.items():
        d = [0.0, 0.0, start_mV[n], 0.0, 0.0, end_mV[n]]
        raw[f"v(xdut.{RET_NETS[n]})".replace("$", "\\$").lower()] = [x / 1e3 if lvl == 0 else vdd - x / 1e3 for x in d]

    def ngspice(text, workdir, name):
        if raw_file:
            (workdir / f"{name}.raw").write_bytes(b"")
        return {}
    monkeypatch.setattr(timing, "ngspice", ngspice)
    if raw_file:
        monkeypatch.setattr(timing, "read_raw", lambda p: raw)
    net = netlist(tmp_path, "apscan_dlatrn_1", "D G Q")
    return timing.retention("apscan_dlatrn_1", net, corner, RET_STEPS, want, RET_NETS, ["Q"], tmp_path, "r",
                            hold=hold_s, period=period)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("node", ("x", "xb"))
@pytest.mark.parametrize("levels", ({"x": 1, "xb": 0}, {"x": 0, "xb": 1}))
@pytest.mark.parametrize("when", ("start", "end"))
@pytest.mark.parametrize("delta,ok", [(-0.01, True), (+0.01, False)])
def test_retention_every_node_within_10_percent(monkeypatch, tmp_path, corner, node, levels, when, delta, ok):
    lim = 0.10 * vdd_of(corner) * 1e3  # docs/latch_clock.md: within 10 % of VDD of its rail, start and end
    other = {"x": "xb", "xb": "x"}[node]
    start = {node: lim + delta if when == "start" else 1.0, other: 2.0}
    end = {node: lim + delta if when == "end" else 3.0, other: 4.0}
    r = run_retention(monkeypatch, tmp_path, corner, levels, start, end)
    assert r["ok"] is ok, r
    assert r["worst_end_mV"] == pytest.approx(max(end.values()))
    assert r["nodes"][node]["start_mV"] == pytest.approx(start[node])


@pytest.mark.parametrize("worst", ("x", "xb"))
def test_retention_worst_end_is_the_largest(monkeypatch, tmp_path, worst):
    end = {worst: 30.0, {"x": "xb", "xb": "x"}[worst]: 5.0}
    r = run_retention(monkeypatch, tmp_path, "ss125", {"x": 1, "xb": 0}, {"x": 0.0, "xb": 0.0}, end)
    assert r["worst_end_mV"] == pytest.approx(30.0) and r["ok"]
    end[worst] = 108.5
    assert not run_retention(monkeypatch, tmp_path, "ss125", {"x": 1, "xb": 0}, {"x": 0.0, "xb": 0.0}, end)["ok"]


def test_retention_without_its_raw_file_or_a_node_fails(monkeypatch, tmp_path):
    with pytest.raises(OSError):
        run_retention(monkeypatch, tmp_path, "tt27", {"x": 1}, {"x": 0.0}, {"x": 0.0}, raw_file=False)
    monkeypatch.setattr(timing, "read_raw", lambda p: {"time": [0.0, 1e-3], "v(xdut.\\$2)": [1.2, 1.2]})
    monkeypatch.setattr(timing, "ngspice", lambda text, wd, name: (wd / f"{name}.raw").write_bytes(b"") and {})
    with pytest.raises(KeyError):  # xb's net is not in the raw file
        timing.retention("apscan_dlatrn_1", netlist(tmp_path, "apscan_dlatrn_1", "D G Q"), "tt27", RET_STEPS,
                         {"x": 1, "xb": 0}, RET_NETS, ["Q"], tmp_path, "r")


# =================================================================================================
# apscan.flow.latchrep
# =================================================================================================
# A made-up cell for the setup / hold benches: it takes (captures, or keeps) the value v when
# the data edge's offset from the closing clock edge TC is at least THR[(kind, v)]; then the
# output sits at `good` (V) for that value over the whole window; otherwise it sits at the
# other rail at the probe time of a latch, and a gated clock's or a mux's CLKO moves from the
# good level to the other rail halfway through its window (a pulse cut short, or a runt).
def case(family: str):
    return {"dlat": lambda: latchrep.dlat_case("apscan_dlatrn_1", True),
            "flop": lambda: latchrep.flop_case("sg13g2_sdfrbpq_1"),
            "lssd": lambda: latchrep.lssd_case(1),
            "icg": lambda: latchrep.icg_case("apscan_icgte_1", True),
            "mux": lambda: latchrep.mux_case("apscan_clkmux2_1", True)}[family]()


GOOD_LEVEL = {"dlat": lambda v: v, "flop": lambda v: v, "lssd": lambda v: v, "icg": lambda v: v,
              "mux": lambda v: 1 - v}  # a mux's S = 1 blocks CLK0's next pulse
CUT = {"icg": latchrep.TC + 1.2e-9, "mux": 9.2e-9}  # a cut pulse changes level here


def fake_cell(monkeypatch, c, corner, thr: dict, good: dict | None = None):
    vdd = vdd_of(corner)
    fam = c.family
    data = c.pin["data"]
    monkeypatch.setattr(latchrep, "netlist", lambda c: Path("cell.spice"))
    monkeypatch.setattr(latchrep.timing, "deck", lambda cell, net, corner, waves, tstop, meas, outputs: (waves, meas))

    def ngspice(text, workdir, name):
        waves, (meas,) = text
        kind = "setup" if name.startswith("setup") else "hold"
        v = int(name[len(kind)])
        t_data = waves[data][1][-1][0]
        off = latchrep.TC - t_data if kind == "setup" else t_data - latchrep.TC
        lvl = GOOD_LEVEL[fam](v)
        g = (good or {}).get(lvl, lvl * vdd)
        b = (1 - lvl) * vdd
        ok = off >= thr[(kind, v)]

        def wave(t):
            if ok:
                return g
            return b if fam not in CUT or t >= CUT[fam] else g
        m = re.fullmatch(r"meas tran x (find|min|max) v\(\S+\) (?:at=(\S+)|from=(\S+) to=(\S+))", meas)
        assert m, meas
        if m.group(1) == "find":
            return {"x": wave(float(m.group(2)))}
        t0, t1 = float(m.group(3)), float(m.group(4))
        assert t0 < CUT.get(fam, t0) < t1
        samples = [wave(t0 + (t1 - t0) * k / 100) for k in range(101)]
        return {"x": min(samples) if m.group(1) == "min" else max(samples)}
    monkeypatch.setattr(latchrep.timing, "ngspice", ngspice)


FAMILIES = ("dlat", "flop", "lssd", "icg", "mux")


@pytest.mark.parametrize("family", FAMILIES)
@pytest.mark.parametrize("order", (0, 1))
def test_setup_hold_worst_of_capturing_0_and_1(monkeypatch, family, order):
    """Setup and hold are the larger of the offsets capturing 0 and capturing 1 need (given
    in both orders); each is found within the bisection's tolerance."""
    setup, hold_ = (120e-12, -40e-12), (-200e-12, 75e-12)
    if order:
        setup, hold_ = setup[::-1], hold_[::-1]
    thr = {("setup", 0): setup[0], ("setup", 1): setup[1], ("hold", 0): hold_[0], ("hold", 1): hold_[1]}
    c = case(family)
    fake_cell(monkeypatch, c, "tt27", thr)
    got = latchrep.setup_hold(c, "tt27")
    assert got["setup"] == pytest.approx(max(setup), abs=1.01e-12)
    assert got["hold"] == pytest.approx(max(hold_), abs=1.01e-12)


@pytest.mark.parametrize("family", FAMILIES)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("lvl,delta,ok", [(1, +EPS, True), (1, -EPS, False), (0, -EPS, True), (0, +EPS, False)])
def test_setup_hold_output_level(monkeypatch, family, corner, lvl, delta, ok):
    """The captured output (or the gated clock over its window) at 80 % VDD (a 1) or 20 % VDD
    (a 0) plus or minus 1 uV: just past, the cell never passes and the bisection says so."""
    vdd = vdd_of(corner)
    c = case(family)
    thr = {(k, v): 10e-12 for k in ("setup", "hold") for v in (0, 1)}
    fake_cell(monkeypatch, c, corner, thr, good={lvl: (0.8 if lvl else 0.2) * vdd + delta})
    if ok:
        got = latchrep.setup_hold(c, corner)
        assert got == pytest.approx({"setup": 10e-12, "hold": 10e-12}, abs=1.01e-12)
    else:
        with pytest.raises(BenchError, match="fails even at the loosest"):
            latchrep.setup_hold(c, corner)


def test_setup_hold_without_its_measure_fails(monkeypatch):
    c = case("dlat")
    monkeypatch.setattr(latchrep, "netlist", lambda c: Path("cell.spice"))
    monkeypatch.setattr(latchrep.timing, "deck", lambda *a: "deck")
    monkeypatch.setattr(latchrep.timing, "ngspice", lambda text, wd, name: {})
    with pytest.raises(KeyError):
        latchrep.setup_hold(c, "tt27")


def test_latchrep_bench_columns_leakage_and_failures(monkeypatch, tmp_path):
    c = case("dlat")
    vals = {"d_ck_r": 30e-12, "s_ck_r": 1e-12, "d_ck_f": 40e-12, "s_ck_f": 2e-12, "d_d_r": 50e-12, "s_d_r": 60e-12,
            "d_d_f": 70e-12, "s_d_f": 80e-12, "d_rn_f": 90e-12}
    monkeypatch.setattr(latchrep, "OUT", tmp_path)
    monkeypatch.setattr(latchrep.function, "measure",
                        lambda *a, **k: (result(vals, 1.2), ["step 3 Q"], [1e-9, 4e-9, 1e-9]))
    out = latchrep.bench(c, "tt27", tmp_path / "n.spice")
    assert out["failures"] == ["step 3 Q"]
    assert out["leak_nA"] == pytest.approx(2.0)
    assert out["ps"] == pytest.approx({"clk->out rise": 30.0, "clk->out fall": 40.0, "data->out rise": 50.0,
                                       "data->out fall": 70.0, "slew rise": 60.0, "slew fall": 80.0,
                                       "reset->out": 90.0})


def latch_row(failures):
    r = {"corner": "tt27", "devices": 20, "area": 30.0, "ps": {}, "setup_hold_ps": {"setup": 10.0, "hold": 5.0},
         "cin_fF": {"D": 1.0}, "leak_nA": 0.1, "energy_fJ": {"toggle": 1.0, "idle": 0.5}, "failures": failures}
    return latchrep.row(case("dlat"), r)


def test_latchrep_row_flags_a_failed_function():
    assert "FUNCTION FAILED" in latch_row(["step 3 Q"])
    assert "FUNCTION FAILED" not in latch_row([])


@pytest.mark.parametrize("failing", ((), ("ours",), ("kit",)))
def test_latchrep_main_fails_on_one_failing_cell(monkeypatch, tmp_path, failing):
    ours, kit_ = SimpleNamespace(cell="ours"), SimpleNamespace(cell="kit")
    monkeypatch.setattr(latchrep, "cases", lambda: [(ours, kit_)])
    monkeypatch.setattr(latchrep, "netlist", lambda c: Path("n.spice"))
    monkeypatch.setattr(latchrep, "measure", lambda c, k: {"failures": ["step 1"] if c.cell in failing else [],
                                                           "seconds": 0.0})
    monkeypatch.setattr(latchrep, "REPORT", tmp_path / "latch_clock.md")
    monkeypatch.setattr(latchrep, "write", lambda results, corners: latchrep.REPORT.write_text("report\n"))
    assert latchrep.main(["--corners", "tt27", "ss125", "--jobs", "1"]) == (1 if failing else 0)


# =================================================================================================
# apscan.flow.hold
# =================================================================================================
def cdl_text(keeper_w: float = 0.15, other_w: float = 0.3) -> str:
    """A C-element's loop: keepers on x (gate xb), the inverter x -> xb, two series stacks
    on x, the output inverter xb -> Z."""
    dev = [("MKP", "x xb VDD VDD", "p", keeper_w), ("MKN", "x xb VSS VSS", "n", keeper_w),
           ("MIP", "xb x VDD VDD", "p", 0.5), ("MIN", "xb x VSS VSS", "n", other_w),
           ("MPT", "x A mp VDD", "p", 0.6), ("MPB", "mp B VDD VDD", "p", 0.6),
           ("MNT", "x A mn VSS", "n", 0.4), ("MNB", "mn B VSS VSS", "n", 0.4),
           ("MZP", "Z xb VDD VDD", "p", 0.6), ("MZN", "Z xb VSS VSS", "n", 0.4)]
    lines = [".SUBCKT apscan_scelem_after_1 A B SI SC[2] SC[1] SC[0] Z VDD VSS"]
    lines += [f"{n} {nets} {kit.PMOS if k == 'p' else kit.NMOS} w={w}u l=0.13u" for n, nets, k, w in dev]
    return "\n".join(lines + [".ENDS"]) + "\n"


def cdl(tmp_path: Path, **kw) -> Path:
    p = tmp_path / "apscan_scelem_after_1.cdl"
    p.write_text(cdl_text(**kw))
    return p


def test_loop_keepers_below_0_2_um(tmp_path):
    lp = hold.loop(hold.net_devices(cdl(tmp_path, keeper_w=0.2 - 1e-6)))
    assert (lp.x, lp.xb, lp.z_is_xb) == ("x", "xb", False)
    assert lp.stack["n"][0].name == "MNT" and lp.stack["p"][1].name == "MPB"
    with pytest.raises(BenchError, match="one n and one p keeper"):
        hold.loop(hold.net_devices(cdl(tmp_path, keeper_w=0.2)))
    with pytest.raises(BenchError, match="one n and one p keeper"):
        hold.loop(hold.net_devices(cdl(tmp_path, other_w=0.2 - 1e-6)))


@pytest.mark.parametrize("spike_at,counted", [(10e-9 - 1e-12, False), (10e-9 + 1e-12, True)])
def test_hold_run_worst_during_after_10_ns(monkeypatch, tmp_path, spike_at, counted):
    """500 mV on x at 10 ns after the last SC step, minus or plus 1 ps: before, the last step
    is still settling and the sample is not judged; after, it is the worst during the hold."""
    lp = hold.Loop(x="x", xb="xb", z_is_xb=False, keeper={}, stack={}, inverter=[])
    want = hold.expected(lp, 0)
    vdd = vdd_of("ss125")
    net = tmp_path / "cell.spice"
    net.write_text(".SUBCKT apscan_scelem_after_1 A B SI SC[2] SC[1] SC[0] Z VDD VSS\n.ENDS\n")
    t0 = len(hold.steps("001", 0)) * hold.PERIOD
    times = [0.0, t0 + spike_at, t0 + 20e-9, t0 + hold.HOLD]
    raw = {"time": times}
    for node, name in (("x", "v(xdut.x)"), ("xb", "v(xdut.xb)"), ("Z", "v(z)")):
        d = [0.0, 500.0 if node == "x" else 1.0, 7.0, 3.0]
        raw[name] = [x / 1e3 if want[node] == 0 else vdd - x / 1e3 for x in d]
    monkeypatch.setattr(hold, "ngspice", lambda *a, **k: "")
    monkeypatch.setattr(hold, "read_raw", lambda p: raw)
    r = hold.hold_run("apscan_scelem_after_1", net, "ss125", "001", 0, tmp_path, lp=lp)
    assert r["worst_during_mV"] == pytest.approx(500.0 if counted else 7.0)
    assert r["ok"]


def ratio_output(values: dict[str, float]) -> str:
    return "\n".join(f"i({k}) = {v:.6e}" for k, v in values.items()) + "\n"


@pytest.mark.parametrize("order", (0, 1))
def test_ratio_bench_takes_the_worse_stack_order(monkeypatch, tmp_path, order):
    """The stack's off current is the larger of its two orders (one device off at the top or
    at the bottom), given either way round, for x held high and low."""
    hi, lo = (1e-12, 3e-12), (5e-12, 2e-12)
    if order:
        hi, lo = hi[::-1], lo[::-1]
    printed = {"vk_xhi": -1e-6, "vo_xhi": 1e-12, "vs_xhi_topoff": hi[0], "vs_xhi_botoff": -hi[1],
               "vk_xlo": 2e-6, "vo_xlo": -2e-12, "vs_xlo_topoff": -lo[0], "vs_xlo_botoff": lo[1]}
    monkeypatch.setattr(hold, "ngspice", lambda *a, **k: ratio_output(printed))
    r = hold.ratio_bench(cdl(tmp_path), "ss125", tmp_path)
    assert r["xhi"]["stack_off_A"] == pytest.approx(3e-12) and r["xlo"]["stack_off_A"] == pytest.approx(5e-12)
    assert r["xhi"]["ratio_stack"] == pytest.approx(1e-6 / 3e-12)
    assert r["xhi"]["ratio"] == pytest.approx(1e-6 / 4e-12) and r["xlo"]["ratio"] == pytest.approx(2e-6 / 7e-12)


def test_ratio_bench_missing_current_raises(monkeypatch, tmp_path):
    printed = {"vk_xhi": -1e-6, "vo_xhi": 1e-12, "vs_xhi_topoff": 1e-12, "vk_xlo": 2e-6, "vo_xlo": -2e-12,
               "vs_xlo_topoff": 1e-12, "vs_xlo_botoff": 1e-12}
    monkeypatch.setattr(hold, "ngspice", lambda *a, **k: ratio_output(printed))
    with pytest.raises(KeyError):
        hold.ratio_bench(cdl(tmp_path), "ss125", tmp_path)


def run_snm(monkeypatch, tmp_path, value: int, flip_at: float | None, dev: float, corner: str = "ss125",
            start_flipped: bool = False, raw_file: bool = True) -> dict:
    """snm_bench on a made-up DC sweep: x on its held rail from Vn = 0 up to flip_at, then `dev`
    (V) away from it; below Vn = 0 x sits on the other rail (the sweep's start, not judged)."""
    vdd = vdd_of(corner)
    step = 2e-3
    n = int(round(1.5 * vdd / step)) + 1
    vn = [-vdd + k * step for k in range(n)]
    held = value * vdd  # the made-up loop's x holds Z's value (z_is_xb False)
    away = lambda d: held - d if value else held + d  # noqa: E731
    vx = [away(vdd) if v < -step / 2 or (start_flipped and abs(v) < step / 2)
          else away(dev) if flip_at is not None and v >= flip_at else held for v in vn]
    monkeypatch.setattr(hold, "ngspice", lambda *a, **k: "")
    monkeypatch.setattr(hold, "read_raw", (lambda p: {"v(nn)": vn, "v(x)": vx}) if raw_file else bench.read_raw)
    return hold.snm_bench(cdl(tmp_path), "apscan_scelem_after_1", corner, "001", value, tmp_path, step=step)


@pytest.mark.parametrize("value", (0, 1))
@pytest.mark.parametrize("corner", CORNERS)
def test_snm_flip_at_half_vdd_from_the_held_rail(monkeypatch, tmp_path, value, corner):
    vdd = vdd_of(corner)
    inside = run_snm(monkeypatch, tmp_path, value, 0.3, vdd / 2 - EPS, corner)
    assert not inside["flipped"] and inside["snm_mV"] == pytest.approx(vdd / 2 * 1e3, abs=1e-6)
    past = run_snm(monkeypatch, tmp_path, value, 0.3, vdd / 2 + EPS, corner)
    assert past["flipped"] and past["snm_mV"] == pytest.approx(298.0, abs=1e-6)
    assert hold.snm_txt(inside).startswith(">") and not hold.snm_txt(past).startswith(">")


@pytest.mark.parametrize("value", (0, 1))
def test_snm_not_held_at_zero_or_no_raw_fails(monkeypatch, tmp_path, value):
    with pytest.raises(BenchError, match="not in the held state at Vn=0"):
        run_snm(monkeypatch, tmp_path, value, 0.3, 1.0, start_flipped=True)
    with pytest.raises(OSError):
        run_snm(monkeypatch, tmp_path, value, 0.3, 1.0, raw_file=False)


MC_TABLE = {  # per sample: worst end, worst during, ok, keeper/leak ratio (x high, x low), SNM
    "end": [3.0, 9.0, 1.0, 5.0], "during": [2.0, 4.0, 8.0, 1.0], "ok": [True, False, True, True],
    "xhi": [50.0, 20.0, 80.0, 40.0], "xlo": [5.0, 900.0, 2.0, 700.0], "snm": [300.0, 250.0, 400.0, 200.0]}


@pytest.mark.parametrize("order", (0, 1))
@pytest.mark.parametrize("value", (0, 1))
def test_monte_carlo_worst_sample(monkeypatch, tmp_path, order, value):
    """Unequal samples in both orders: the worst end is the largest (with its seed), the worst
    during the largest, the keeper/leak ratio and the SNM the least; the ratio of the polarity
    that stores `value` (x high for Z=1 here), and every failing sample counted."""
    tab = {k: (v[::-1] if order else list(v)) for k, v in MC_TABLE.items()}
    seeds = [hold.SEED0 + k for k in range(1, 5)]
    lp = hold.Loop(x="x", xb="xb", z_is_xb=False, keeper={}, stack={}, inverter=[])
    monkeypatch.setattr(hold, "OUT", tmp_path)
    monkeypatch.setattr(hold, "inputs", lambda cell, build: (tmp_path / "c.pex.spice", tmp_path / "c.cdl"))
    monkeypatch.setattr(hold, "net_devices", lambda p: [])
    monkeypatch.setattr(hold, "loop", lambda devs: lp)
    monkeypatch.setattr(hold, "hold_run", lambda cell, pex, corner, cond, v, wd, hold, seed: {
        "seed": seed, "end_mV": {}, "worst_end_mV": tab["end"][seed - seeds[0]],
        "worst_during_mV": tab["during"][seed - seeds[0]], "ok": tab["ok"][seed - seeds[0]]})
    monkeypatch.setattr(hold, "ratio_bench", lambda cdl, corner, wd, seed: {
        "xhi": {"ratio": tab["xhi"][seed - seeds[0]]}, "xlo": {"ratio": tab["xlo"][seed - seeds[0]]}})
    monkeypatch.setattr(hold, "snm_bench", lambda cdl, cell, corner, cond, v, wd, seed: {
        "snm_mV": tab["snm"][seed - seeds[0]], "flipped": True})
    m = hold.monte_carlo("apscan_scelem_after_1", "ss150", "001", value, 4, tmp_path, 1)
    assert m["worst_end_mV"] == 9.0 and m["worst_seed"] == seeds[tab["end"].index(9.0)]
    assert m["worst_during_mV"] == 8.0 and m["fails"] == 1
    assert m["snm_min_mV"] == 200.0 and m["snm_median_mV"] == 275.0
    assert m["polarity"] == ("xhi" if value else "xlo")
    assert m["ratio_min"] == (20.0 if value else 2.0)
    assert m["ratio_median"] == (45.0 if value else 352.5)


def nominal_runs(corner: str, worst: tuple[str, int], ok: bool = True) -> list[dict]:
    """A nominal run per condition and value of apscan_scelem_after_1, the worst end at `worst`."""
    out = []
    for k, cond in enumerate(hold.CONDITIONS):
        for v in (0, 1):
            end = 60.0 if (cond, v) == worst else 10.0 + k + v
            out.append({"cell": "apscan_scelem_after_1", "corner": corner, "cond": cond, "value": v,
                        "worst_end_mV": end, "worst_during_mV": end + 1, "end_mV": {}, "ok": ok,
                        "snm": {"snm_mV": 300.0, "flipped": True}})
    return out


@pytest.mark.parametrize("worst", (("001", 0), ("000/10", 1), ("110", 1)))
@pytest.mark.parametrize("mc_fails,nominal_ok,want", [(0, True, 0), (2, True, 1), (0, False, 1)])
def test_hold_main_monte_carlo_on_the_worst_condition(monkeypatch, tmp_path, worst, mc_fails, nominal_ok, want):
    cell = "apscan_scelem_after_1"
    runs = nominal_runs("ss150", worst, nominal_ok)
    called = []
    monkeypatch.setattr(hold, "OUT", tmp_path / "hold")
    monkeypatch.setattr(hold, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(hold, "nominal", lambda cells, corners, build, workers: {
        "runs": runs, "ratios": {f"{cell} ss150": {}}})

    def mc(cell_, corner, cond, value, n, build, workers):
        called.append((cond, value))
        return {"cell": cell_, "cond": cond, "value": value, "fails": mc_fails, "n": n, "worst_end_mV": 1.0,
                "ratio_min": 1.0, "snm_min_mV": 1.0}
    monkeypatch.setattr(hold, "monte_carlo", mc)
    monkeypatch.setattr(hold, "report", lambda *a: "report\n")
    monkeypatch.setattr(hold, "plot", lambda nom, path: None)
    got = hold.main(["--cells", cell, "--corners", "ss150", "--mc", "2", "--jobs", "1"])
    assert called == [worst]
    assert got == want


def report_nom(corner: str, bad: tuple[str, int] | None) -> dict:
    runs = nominal_runs(corner, ("001", 0))
    for r in runs:
        r["ok"] = (r["cond"], r["value"]) != bad
    q = {"keeper_on_A": 1e-6, "stack_off_A": 1e-12, "keeper_off_A": 1e-12, "ratio_stack": 1e6, "ratio": 5e5}
    return {"runs": runs, "ratios": {f"apscan_scelem_after_1 {corner}": {"xhi": q, "xlo": q}}}


@pytest.mark.parametrize("corner,limit", [("tt27", "120"), ("ss125", "108"), ("ss150", "108")])
@pytest.mark.parametrize("bad", (None, ("010", 0), ("010", 1)))
def test_hold_report_limit_and_pass_column(corner, limit, bad):
    text = hold.report(report_nom(corner, bad), [], [corner], {"nominal": 1.0})
    assert f"limit {limit} mV)" in text
    rows = [ln for ln in text.splitlines() if ln.startswith("| apscan_scelem_after_1 |") and "| yes |" in ln
            or ln.endswith("| **NO** |")]
    assert len(rows) == len(hold.CONDITIONS)
    no = [ln for ln in rows if ln.endswith("| **NO** |")]
    assert [ln.split(" | ")[1] for ln in no] == (["010"] if bad else [])


def test_hold_report_a_missing_run_fails():
    nom = report_nom("ss125", None)
    nom["runs"] = [r for r in nom["runs"] if (r["cond"], r["value"]) != ("110", 1)]
    with pytest.raises(KeyError):
        hold.report(nom, [], ["ss125"], {})
