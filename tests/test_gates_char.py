"""The characterizer's own gates (apscan.flow.char), just inside and just past:

- the setup/hold criteria (criterion_lines), run by ngspice on made-up waveforms (a PWL source,
  no cell): a held level may stray GLITCH x VDD and not more, a transition must be past 50 %
  by its edge + (1 + PUSH_OUT) x the reference's 50 % delay and past 90 % from its edge +
  (1 + PUSH_OUT) x the reference's 90 % delay on;
- the settled-level checks (SETTLED x VDD) of the state-setting prelude (warm_nodes) and of a
  leakage DC point (leak_op), fed made-up simulator output.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from apscan.flow import char
from apscan.flow.bench import ngspice

VDD = 1.2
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
    top = char.GLITCH * VDD + dv
    pwl = [(0, 0), (2.3e-9, 0), (2.4e-9, top), (2.5e-9, top), (2.6e-9, 0), (4e-9, 0)]
    assert judge(tmp_path, HELD0, pwl) is ok


@pytest.mark.parametrize("dt,ok", [(-1e-12, True), (1e-12, False)])
def test_a_transition_may_be_late_by_its_push_out(tmp_path, dt, ok):
    """0 -> 1 at the related edge: a 40 ps ramp whose 50 % point is (1 + PUSH_OUT) x 100 ps
    after the edge, + dt."""
    mid = TIMES.tc + (1 + char.PUSH_OUT) * REF[2][0] + dt
    pwl = [(0, 0), (mid - 20e-12, 0), (mid + 20e-12, VDD), (4e-9, VDD)]
    assert judge(tmp_path, RISE, pwl) is ok


@pytest.mark.parametrize("dt,ok", [(-1e-12, True), (1e-12, False)])
def test_a_falling_transition_may_be_late_by_its_push_out(tmp_path, dt, ok):
    mid = TIMES.tc + (1 + char.PUSH_OUT) * REF[2][0] + dt
    pwl = [(0, VDD), (mid - 20e-12, VDD), (mid + 20e-12, 0), (4e-9, 0)]
    assert judge(tmp_path, FALL, pwl) is ok


@pytest.mark.parametrize("dv,ok", [(1e-3, True), (-1e-3, False)])
def test_an_entered_level_may_droop_its_glitch_band(tmp_path, dv, ok):
    """0 -> 1 in time, then a droop to (1 - GLITCH) x VDD + dv after the 90 % deadline."""
    low = (1 - char.GLITCH) * VDD + dv
    pwl = [(0, 0), (2.08e-9, 0), (2.1e-9, VDD), (3e-9, VDD), (3.1e-9, low), (3.2e-9, low), (3.3e-9, VDD), (4e-9, VDD)]
    assert judge(tmp_path, RISE, pwl) is ok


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
    off = char.SETTLED * VDD + dv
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
def test_warm_nodes_end_within_settled(monkeypatch, tmp_path, dv, ok):
    """The state-setting prelude must leave the output SETTLED x VDD of its level or less."""
    steps = [{"A": 1, "B": 1}]  # Z = 1
    z = VDD - (char.SETTLED * VDD + dv)
    monkeypatch.setattr(char, "ngspice", lambda *a, **k: "")
    monkeypatch.setattr(char, "read_raw", lambda p: {"time": [0.0, 1e-9], "v(z)": [VDD, z], "v(xdut.x)": [0.0, 0.0]})
    (tmp_path / "warm.raw").write_text("")
    if ok:
        assert char.warm_nodes("apscan_celem_1", "tt27", steps, "Z", STUB, tmp_path, "warm") == {"x": 0.0}
    else:
        with pytest.raises(char.CharError, match="after the state-setting steps"):
            char.warm_nodes("apscan_celem_1", "tt27", steps, "Z", STUB, tmp_path, "warm")
