"""The characterizer's own gates (apscan.flow.char), just inside and just past:

- the setup/hold criteria (criterion_lines), run by ngspice on made-up waveforms (a PWL source,
  no cell): a held level may stray 10 % of VDD and not more, a transition must be past 50 %
  by its edge + 1.1 x the reference's 50 % delay and past 90 % from its edge + 1.1 x the
  reference's 90 % delay on; the bisection stops at 2 ps + 0.25 % of the ramps;
- the settled-level checks (2 % of VDD) of the state-setting prelude (warm_nodes) and of a
  leakage DC point (leak_op), fed made-up simulator output.

Each limit is the number docs/views.md gives, written here (never read from apscan.flow.char),
so that a loosened constant in the characterizer fails these tests.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from apscan.flow import char
from apscan.flow.bench import ngspice

VDD = 1.2
# docs/views.md (Liberty, setup and hold): every output transition at most 10 % later than in
# the reference run, at its 50 % and at its 90 % point
PUSH_OUT = 0.10
# docs/views.md (Liberty, setup and hold): the output never strays more than 10 % of VDD from a
# level it should hold
GLITCH = 0.10
# docs/views.md (Liberty): every step's output ends within 2 % of VDD of its rail
SETTLED = 0.02
# docs/views.md (Liberty, setup and hold): the search stops at 2 ps + 0.25 % of the ramps
STOP_NS, STOP_REL = 0.002, 0.0025
STUB = Path(__file__).parent / "cases" / "apscan_celem_1_stub.spice"
TIMES = char.ConTimes(t0=0.5e-9, tc=2e-9, to=4e-9, t_end=4e-9, h=1e-9, obs=())
REF = {2: (100e-12, 150e-12)}  # transition at the related edge: 50 % after 100 ps, 90 % after 150 ps


def judge(tmp_path: Path, phases: list[char.Phase], pwl: list[tuple[float, float]], ref=REF) -> bool:
    """ngspice on a source of the given waveform with the criterion's lines: ok_s."""
    deck = ["* criterion", f"Vout out 0 PWL({' '.join(f'{t:.6e} {v:g}' for t, v in pwl)})", "Rout out 0 1k",
            ".control", "set noaskquit", f"tran 1p {TIMES.t_end:.6e} 0 1p",
            *char.criterion_lines(phases, TIMES, f"{TIMES.tc - 0.5e-9:.6e}", ref, "out", VDD, "s"),
            "print ok_s", ".endc", ".end"]
    got = char.values(ngspice("\n".join(deck) + "\n", tmp_path, "crit"))
    assert "ok_s" in got, "the criterion printed no verdict"
    return got["ok_s"] > 0.5


HELD0 = [char.Phase("start", 0), char.Phase("pin", 0), char.Phase("related", 0)]
RISE = [char.Phase("start", 0), char.Phase("pin", 0), char.Phase("related", 1)]
FALL = [char.Phase("start", 1), char.Phase("pin", 1), char.Phase("related", 0)]


@pytest.mark.parametrize("dv,ok", [(-1e-3, True), (1e-3, False)])
def test_a_held_level_may_stray_its_glitch_band(tmp_path, dv, ok):
    """No transition: a 200 ps bump after the related edge up to GLITCH x VDD + dv."""
    top = GLITCH * VDD + dv
    pwl = [(0, 0), (2.3e-9, 0), (2.4e-9, top), (2.5e-9, top), (2.6e-9, 0), (4e-9, 0)]
    assert judge(tmp_path, HELD0, pwl) is ok


@pytest.mark.parametrize("dt,ok", [(-1e-12, True), (1e-12, False)])
def test_a_transition_may_be_late_by_its_push_out(tmp_path, dt, ok):
    """0 -> 1 at the related edge: a 40 ps ramp whose 50 % point is (1 + PUSH_OUT) x 100 ps
    after the edge, + dt."""
    mid = TIMES.tc + (1 + PUSH_OUT) * REF[2][0] + dt
    pwl = [(0, 0), (mid - 20e-12, 0), (mid + 20e-12, VDD), (4e-9, VDD)]
    assert judge(tmp_path, RISE, pwl) is ok


@pytest.mark.parametrize("dt,ok", [(-1e-12, True), (1e-12, False)])
def test_a_falling_transition_may_be_late_by_its_push_out(tmp_path, dt, ok):
    mid = TIMES.tc + (1 + PUSH_OUT) * REF[2][0] + dt
    pwl = [(0, VDD), (mid - 20e-12, VDD), (mid + 20e-12, 0), (4e-9, 0)]
    assert judge(tmp_path, FALL, pwl) is ok


@pytest.mark.parametrize("dv,ok", [(1e-3, True), (-1e-3, False)])
def test_an_entered_level_may_droop_its_glitch_band(tmp_path, dv, ok):
    """0 -> 1 in time, then a droop to (1 - GLITCH) x VDD + dv after the 90 % deadline."""
    low = (1 - GLITCH) * VDD + dv
    pwl = [(0, 0), (2.08e-9, 0), (2.1e-9, VDD), (3e-9, VDD), (3.1e-9, low), (3.2e-9, low), (3.3e-9, VDD), (4e-9, VDD)]
    assert judge(tmp_path, RISE, pwl) is ok


HELD1 = [char.Phase("start", 1), char.Phase("pin", 1), char.Phase("related", 1)]


@pytest.mark.parametrize("dv,ok", [(1e-3, True), (-1e-3, False)])
def test_a_held_1_may_droop_its_glitch_band(tmp_path, dv, ok):
    """No transition, held at 1: a 200 ps droop after the related edge to (1 - 10 %) x VDD + dv."""
    low = (1 - GLITCH) * VDD + dv
    pwl = [(0, VDD), (2.3e-9, VDD), (2.4e-9, low), (2.5e-9, low), (2.6e-9, VDD), (4e-9, VDD)]
    assert judge(tmp_path, HELD1, pwl) is ok


@pytest.mark.parametrize("dv,ok", [(-1e-3, True), (1e-3, False)])
def test_an_entered_0_may_bump_its_glitch_band(tmp_path, dv, ok):
    """1 -> 0 in time, then a bump to 10 % of VDD + dv after the 90 % deadline."""
    top = GLITCH * VDD + dv
    pwl = [(0, VDD), (2.08e-9, VDD), (2.1e-9, 0), (3e-9, 0), (3.1e-9, top), (3.2e-9, top), (3.3e-9, 0), (4e-9, 0)]
    assert judge(tmp_path, FALL, pwl) is ok


@pytest.mark.parametrize("dt,ok", [(-1e-12, True), (1e-12, False)])
@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_a_transition_reaches_90_percent_by_its_push_out(tmp_path, edge, ok, dt):
    """A 162.5 ps linear ramp whose 90 % point (10 % falling) is 1.1 x 150 ps (the reference's
    90 % delay) after the related edge, + dt; its 50 % point, 65 ps earlier, is in time."""
    t90 = TIMES.tc + (1 + PUSH_OUT) * REF[2][1] + dt
    a, b = t90 - 0.9 * 162.5e-12, t90 + 0.1 * 162.5e-12
    v0, v1 = (0, VDD) if edge == "rise" else (VDD, 0)
    pwl = [(0, v0), (a, v0), (b, v1), (4e-9, v1)]
    assert judge(tmp_path, RISE if edge == "rise" else FALL, pwl) is ok


@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_the_reference_delays_are_read_at_50_and_90_percent(tmp_path, edge):
    """The reference run's measures on a 100 ps linear ramp starting 50 ps after the related
    edge: 50 % after 100 ps, 90 % (10 % falling) after 140 ps."""
    v0, v1 = (0, VDD) if edge == "rise" else (VDD, 0)
    a = TIMES.tc + 50e-12
    pwl = [(0, v0), (a, v0), (a + 100e-12, v1), (4e-9, v1)]
    phases = RISE if edge == "rise" else FALL
    deck = ["* reference", f"Vout out 0 PWL({' '.join(f'{t:.6e} {v:g}' for t, v in pwl)})", "Rout out 0 1k",
            ".control", "set noaskquit", f"tran 1p {TIMES.t_end:.6e} 0 1p",
            *char._ref_lines(phases, TIMES, f"{TIMES.tc - 0.5e-9:.6e}", "out", VDD, "r"), ".endc", ".end"]
    got = char.values(ngspice("\n".join(deck) + "\n", tmp_path, "ref"))
    assert got["r50_r_2"] == pytest.approx(100e-12, abs=0.5e-12), got
    assert got["r90_r_2"] == pytest.approx(140e-12, abs=0.5e-12), got


def test_the_bisection_stops_at_2_ps_and_a_quarter_percent_of_the_ramps():
    """char.tol, the search's stop on the passing side (ns), for no ramp and for the fastest and
    the slowest pair of the constraint tables' ramps."""
    for ramps in (0.0, 2 * 0.0186 / 0.6, 2 * 2.5074 / 0.6):
        assert char.tol(ramps) == pytest.approx(STOP_NS + STOP_REL * ramps, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("vdd", (1.2, 1.08))
def test_a_pulse_passes_past_80_and_20_percent(vdd):
    """The pulse-width search's pass condition (char.at_level, an ngspice test of vz): past
    80 % of VDD for a 1, below 20 % for a 0 (docs/views.md), just inside and just past."""
    def passes(bit: int, v: float) -> bool:
        cond = char.at_level(bit, vdd)
        assert cond.startswith("vz ")
        return bool(eval(cond.replace("vz", repr(v))))  # noqa: S307: the two-term condition only
    eps = 1e-4
    assert passes(1, 0.8 * vdd + eps) and not passes(1, 0.8 * vdd - eps)
    assert passes(0, 0.2 * vdd - eps) and not passes(0, 0.2 * vdd + eps)


def test_the_start_level_is_held_before_the_first_transition(tmp_path):
    """A pulse before the related edge (where the output should sit at 0) fails the run."""
    pwl = [(0, 0), (1.0e-9, 0), (1.1e-9, VDD), (1.2e-9, VDD), (1.3e-9, 0), (2.08e-9, 0), (2.1e-9, VDD), (4e-9, VDD)]
    assert judge(tmp_path, RISE, pwl) is False
    pwl = [(0, 0), (2.08e-9, 0), (2.1e-9, VDD), (4e-9, VDD)]
    assert judge(tmp_path, RISE, pwl) is True


def test_a_transition_that_never_comes_fails(tmp_path):
    assert judge(tmp_path, RISE, [(0, 0), (4e-9, 0)]) is False
    assert judge(tmp_path, HELD0, [(0, 0), (4e-9, 0)]) is True


def test_trajectory_and_transitions_of_the_clock_gate():
    """The clock gate's falling-E constraint: pin first, GCLK holds 0 throughout; related first,
    GCLK rises with CLK and holds."""
    con = char.get_cell("apscan_icgte_1").lib.constraints[1]
    pin_first = char.trajectory("apscan_icgte_1", con, "pin")
    rel_first = char.trajectory("apscan_icgte_1", con, "related")
    assert [p.level for p in pin_first] == [0, 0, 0] and char.transitions(pin_first) == []
    assert [(p.edge, p.level) for p in rel_first] == [("start", 0), ("related", 1), ("pin", 1)]
    assert char.transitions(rel_first) == [1]


# --- settled levels: SETTLED x VDD of the rail -------------------------------------------------
@pytest.mark.parametrize("dv,ok", [(-1e-4, True), (1e-4, False)])
@pytest.mark.parametrize("bit", (0, 1))
def test_leak_op_output_within_settled(monkeypatch, tmp_path, bit, dv, ok):
    """A leakage DC point whose output sits SETTLED x VDD - dv off its rail is accepted, + dv
    refused; a point without its supply current is refused."""
    off = SETTLED * VDD + dv
    v = off if bit == 0 else VDD - off
    monkeypatch.setattr(char, "ngspice", lambda *a, **k: f"i(vvdd) = -1.5e-09\nv(z) = {v:.6f}\n")
    call = lambda: char.leak_op("apscan_celem_1", "tt27", {"A": bit, "B": bit}, {"Z": bit}, {}, STUB,  # noqa: E731
                                tmp_path, "leak")
    if ok:
        assert call() == pytest.approx(1.5e-9)
    else:
        with pytest.raises(char.CharError, match="did not hold"):
            call()


def test_leak_op_without_the_current_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(char, "ngspice", lambda *a, **k: "v(z) = 0.0\n")
    with pytest.raises(char.CharError, match="no supply current"):
        char.leak_op("apscan_celem_1", "tt27", {"A": 0, "B": 0}, {"Z": 0}, {}, STUB, tmp_path, "leak")


@pytest.mark.parametrize("dv,ok", [(-1e-4, True), (1e-4, False)])
@pytest.mark.parametrize("bit", (1, 0))
def test_warm_nodes_end_within_settled(monkeypatch, tmp_path, bit, dv, ok):
    """The state-setting prelude must leave the output 2 % of VDD of its level or less (Z = 1:
    below VDD; Z = 0: above 0)."""
    steps = [{"A": bit, "B": bit}]  # Z = bit
    z = VDD - (SETTLED * VDD + dv) if bit else SETTLED * VDD + dv
    monkeypatch.setattr(char, "ngspice", lambda *a, **k: "")
    monkeypatch.setattr(char, "read_raw", lambda p: {"time": [0.0, 1e-9], "v(z)": [VDD, z], "v(xdut.x)": [0.0, 0.0]})
    (tmp_path / "warm.raw").write_text("")
    if ok:
        assert char.warm_nodes("apscan_celem_1", "tt27", steps, "Z", STUB, tmp_path, "warm") == {"x": 0.0}
    else:
        with pytest.raises(char.CharError, match="after the state-setting steps"):
            char.warm_nodes("apscan_celem_1", "tt27", steps, "Z", STUB, tmp_path, "warm")


class _AnyValue(dict):
    """Made-up simulator measures: every measure read is there, 1.0."""
    def __contains__(self, key) -> bool:
        return True

    def __missing__(self, key) -> float:
        return 1.0


# events of an arc (their step in the vectors), listed either way round: the first is at step 3
# (then the run starts from step 2, warmed over steps 0-2) or at step 0 (no warm-up)
ARC_EVENTS = [((3, 5), 2), ((5, 3), 2), ((0, 4), -1), ((4, 0), -1)]


@pytest.mark.parametrize("steps_at,k1", ARC_EVENTS, ids=["3-5", "5-3", "0-4", "4-0"])
def test_arc_run_starts_a_step_before_the_earliest_event(monkeypatch, tmp_path, steps_at, k1):
    """char.arc_run on made-up measures: the measured run starts one step before the earliest
    of the arc's events, whichever is listed first (the steps before it warm the nodes), and
    every value is filed under its event's own step in the vectors."""
    seen = {}
    monkeypatch.setattr(char, "expect", lambda cell, steps: [{} for _ in steps])

    def warm(cell, corner, steps, *a) -> dict:
        seen["warm"] = len(steps)
        return {}
    monkeypatch.setattr(char, "warm_nodes", warm)
    monkeypatch.setattr(char, "header", lambda *a, **k: [])
    monkeypatch.setattr(char, "pwl", lambda *a: "0 0")
    monkeypatch.setattr(char, "ngspice", lambda *a, **k: "")
    monkeypatch.setattr(char, "values", lambda text: _AnyValue())

    def lines(corner, arc, steps, outs, evs, slews, loads):
        seen["evs"] = sorted(e.step for e in evs)
        return [], [[(2.0 * k, 2.0 * k + 0.5, 2.0 * k + 1.0) for k in range(len(steps))] for _ in slews]
    monkeypatch.setattr(char, "arc_lines", lines)
    arc = type("Arc", (), {"out": "Z", "related": "A"})()
    evs = [char.Event(s, "A", "rise", "rise") for s in steps_at]
    res = char.arc_run("apscan_celem_1", "tt27", arc, [{"A": 0}] * 6, evs, [0.1], [0.01], STUB, tmp_path, "r")
    first = min(steps_at)
    assert seen["evs"] == sorted(s - max(k1, 0) for s in steps_at) and min(seen["evs"]) == min(first, 1)
    assert seen.get("warm") == (k1 + 1 if k1 >= 1 else None)
    assert sorted(res) == sorted((s, 0, 0) for s in steps_at)


@pytest.mark.parametrize("odd_end", ("first", "last"))
def test_run_leakage_reads_each_state_at_its_nearest_sample(monkeypatch, tmp_path, odd_end):
    """char.run_leakage on a made-up transient: each leakage state's output is read at the
    sample nearest 0.1 ns before its step ends, where it sits at its rail; the run's first or
    its last sample, far from every such time, holds VDD / 2 (which no state may read)."""
    states, outs, at = char.leakage_states("apscan_celem_1")
    steps = list(char.get_cell("apscan_celem_1").lib.leakage)
    tl = char.timeline(steps, set(), char.SETUP_SLEW)
    times = [(tl[s][2] - 0.1) * 1e-9 for s in at]
    z = [o["Z"] * VDD for o in outs]
    times, z = [0.0, *times, 1e-6], [z[0], *z, z[-1]]
    z[0 if odd_end == "first" else -1] = VDD / 2
    monkeypatch.setattr(char, "ngspice", lambda text, wd, name: (wd / "apscan_celem_1_tt27_leak.raw").write_bytes(b""))
    monkeypatch.setattr(char, "read_raw", lambda p: {"time": times, "v(z)": z})
    monkeypatch.setattr(char, "leak_op", lambda *a: 1e-9)
    got = char.run_leakage("apscan_celem_1", "tt27", str(STUB), str(tmp_path))
    assert [g["outputs"] for g in got] == outs and all(g["current"] == 1e-9 for g in got)


class _SearchesRan(Exception):
    pass


class _Measures(dict):
    """Made-up measures of the reference run: vpre given, every 50 % and 90 % delay the same."""
    def __init__(self, vpre: float, d50: float, d90: float):
        super().__init__(vpre=vpre)
        self.d = {"r50": d50, "r90": d90}

    def get(self, key, default=None):
        return self.d.get(key.split("_")[0], super().get(key, default))


@pytest.mark.parametrize("d50,d90,ok", [(-1e-12, 20e-12, False), (20e-12, -1e-12, False), (0.0, 20e-12, False),
                                        (1e-12, 20e-12, True)])
def test_constraint_reference_delays_must_both_be_positive(monkeypatch, tmp_path, d50, d90, ok):
    """char.run_constraint: a reference run whose output moves at 50 % or at 90 % no later than
    its edge (either of the two delays not above 0, given first or second) fails; both above 0
    and the 90 % one not before the 50 % one, the searches run (here stopped at their start)."""
    cell, ci = "apscan_dlatrn_1", 0
    con = char.get_cell(cell).lib.constraints[ci]
    steps = char.constraint_seq(cell, con)[0]
    vpre = char.expect(cell, steps)[-1][con.out] * VDD

    def sim(text, wd, name):
        if not name.endswith("_ref"):
            raise _SearchesRan
        return ""
    monkeypatch.setattr(char, "warm_nodes", lambda *a: {})
    monkeypatch.setattr(char, "header", lambda *a, **k: [])
    monkeypatch.setattr(char, "ngspice", sim)
    monkeypatch.setattr(char, "values", lambda text: _Measures(vpre, d50, d90))
    with pytest.raises(_SearchesRan if ok else char.CharError, match=None if ok else "did not show"):
        char.run_constraint(cell, "tt27", ci, str(STUB), str(tmp_path))

