"""Latch and clock cells: behavioural models, the timing helpers on circuits with a
known answer, and (slow) 1 ms retention at ss150 and the clock mux glitch sweep.
DRC, LVS, abutment and the function tests at every corner come from
tests/test_cells.py like every registered cell."""
from __future__ import annotations

from pathlib import Path

import pytest

from apscan import kit
from apscan.cells import clock, latch
from apscan.flow import function, glitch, timing
from apscan.flow.bench import BenchError

FAMILY = {"apscan_lssd": "lssd", "apscan_dlatrn": "dlatrn", "apscan_icgte": "icgte",
          "apscan_clkmux2": "clkmux2"}
CELLS = [f"{f}_{d}" for f in FAMILY for d in (1, 2)]


def family(cell: str) -> str:
    return FAMILY[cell.rsplit("_", 1)[0]]


def retention_cases():
    for cell in CELLS:
        mod = clock if family(cell) in clock.RETENTION else latch
        for cond, (steps, want) in mod.RETENTION[family(cell)].items():
            yield cell, cond, steps, want


# --- models and vectors ---------------------------------------------------------------------
def test_lssd_vectors_obey_the_clocking_rules():
    """docs/lssd.md: C and A never both 1; B never 1 with C or A, never switching with them."""
    steps = latch.LSSD_STEPS
    for a, b in zip(steps, steps[1:]):
        assert not (b["C"] and b["A"]) and not (b["B"] and (b["C"] or b["A"]))
        assert not (a["B"] != b["B"] and (a["C"] != b["C"] or a["A"] != b["A"]))
    with pytest.raises(ValueError):
        latch.lssd_settle([{"D": 0, "C": 1, "I": 0, "A": 1, "B": 0}])


def test_models():
    assert [o.get("Q") for o in latch.dlatrn_settle(latch._dl("101 111 101 100 111"))] == [None, 1, 1, 0, 1]
    assert [o.get("GCLK") for o in clock.icgte_settle(clock._icg("010 110 000 100 001 101"))] == [0, 1, 0, 0, 0, 1]
    # the mux: S = 1 only takes CLK1 after CLK0's enable has dropped on a CLK0 fall
    out = clock.mux_settle(clock._mux("000 010 000 100 000 100 000 001 011 001 101 001 011 001 011"))
    assert [o.get("CLKO") for o in out] == [0, None, 0, None, 0, 1, 0, 0, 0, 0, 1, 0, 0, 0, 1]


@pytest.mark.parametrize("cell,cond,steps,want", list(retention_cases()))
def test_retention_states_match_the_models(cell, cond, steps, want):
    """The storage levels the retention test expects agree with the behavioural models."""
    fam = family(cell)
    if fam == "lssd":
        out = latch.lssd_settle(steps)[-1]
        assert want["l1n"] == 1 - out["L1"] and want["l2n"] == 1 - out["L2"]
    elif fam == "dlatrn":
        assert want["qi"] == latch.dlatrn_settle(steps)[-1]["Q"]
    elif fam == "icgte":  # the latch took E | TE in the last CLK = 0 step, now CLK = 1
        low = [st for st in steps if not st["CLK"]][-1]
        assert want["en"] == low["E"] | low["TE"] and steps[-1]["CLK"] == 1
    else:  # S before the last falling clock edges
        s_taken = steps[-2]["S"]
        assert want["en0"] == 1 - s_taken and want["en1"] == s_taken


# --- the timing helpers on circuits with a known answer -------------------------------------
def test_bisect_finds_a_threshold():
    assert timing.bisect(lambda x: x >= 0.3e-9, -1e-9, 1e-9, 1e-13) == pytest.approx(0.3e-9, abs=1e-13)
    with pytest.raises(Exception):
        timing.bisect(lambda x: False, -1e-9, 1e-9)
    with pytest.raises(Exception):
        timing.bisect(lambda x: True, -1e-9, 1e-9)


def test_pwl_edges_centred_on_t50():
    pts = [float(x) for x in timing.pwl(0, [(1e-9, 1)], 1.2).split()]
    t0, t1 = pts[2], pts[4]
    assert (t0 + t1) / 2 == pytest.approx(1e-9) and t1 - t0 == pytest.approx(timing.RAMP)


@pytest.fixture
def known():
    """A subcircuit with a 20 fF input capacitor and a kit-model inverter driving 200 fF."""
    return Path(__file__).parent / "cases" / "known_inverter.spice"


def test_input_charge_reads_a_known_capacitor(known, tmp_path):
    c = timing.input_charge("known", known, "tt27", "A", {}, ["Y"], tmp_path)
    # 20 fF plus the inverter's gate (about 2 fF and its Miller share)
    assert 20.5e-15 < c["mean"] < 26e-15, c


def test_energy_of_a_known_load(known, tmp_path):
    """One full input cycle of an inverter charges and discharges 200 fF once: C VDD^2."""
    vdd = kit.corner("tt27")[1]
    waves = {"A": (1, [(2e-9, 0), (6e-9, 1)])}
    e = timing.energy("known", known, "tt27", waves, [(1.5e-9, 9.5e-9)], [], tmp_path, "e")[0]
    ideal = 205e-15 * vdd ** 2  # load + output diffusion, roughly
    assert 0.95 < e / ideal < 1.15, (e, ideal)


def test_energy_refuses_a_quiet_interval_that_is_not_quiet(known, tmp_path):
    """A falling input 0.5 ns before the cycle charges the load inside the leakage window."""
    waves = {"A": (1, [(1.5e-9, 0)])}
    with pytest.raises(BenchError, match="negative cycle energy"):
        timing.energy("known", known, "tt27", waves, [(2e-9, 6e-9)], [], tmp_path, "e")


def test_glitch_analysis_catches_runts_and_short_pulses():
    vdd, dt = 1.2, 10e-12
    t = [k * dt for k in range(int(120e-9 / dt))]

    def square(p, t0=0.0):
        return [vdd if ((x - t0) % p) < p / 2 else 0.0 for x in t]

    clean = square(10e-9)
    t_s = 80e-9
    assert glitch.CHECK0 < 45e-9
    r = glitch.analyse(t, clean, vdd, t_s, 10e-9, 10e-9)
    assert r["ok"] and not r["runts"]
    bump = [0.4 if 45.5e-9 < x < 45.8e-9 else v for x, v in zip(t, clean)]  # in a low phase
    assert glitch.analyse(t, bump, vdd, t_s, 10e-9, 10e-9)["runts"]
    short = [vdd if 46e-9 < x < 47e-9 else v for x, v in zip(t, clean)]  # full swing, 1 ns
    assert not glitch.analyse(t, short, vdd, t_s, 10e-9, 10e-9)["ok"]
    assert not glitch.analyse(t, clean, vdd, t_s, 10e-9, 13.7e-9)["ok"]  # never switched


# --- the cells (slow) ----------------------------------------------------------------------
@pytest.mark.slow
@pytest.mark.parametrize("cell,cond,steps,want", list(retention_cases()))
def test_retention_1ms_ss150(extracted, build, cell, cond, steps, want):
    """Every storage node keeps its level for 1 ms at ss 150 C (within 10 % of VDD)."""
    net = extracted(cell)
    nets = timing.lvs_nets(build / cell / "pex")
    outs = function.vectors(cell).outputs
    work = build / cell / "retention"
    tag = cond.replace(" ", "_").replace("=", "")
    r = timing.retention(cell, net, "ss150", steps, want, nets, outs, work, tag)
    assert r["ok"], r["nodes"]
    # the check reads the real nodes: the opposite levels fail
    wrong = timing.retention(cell, net, "ss150", steps, {n: 1 - v for n, v in want.items()}, nets,
                             outs, work, tag + "_wrong", hold=20e-9)
    assert not wrong["ok"]


@pytest.mark.slow
def test_clock_mux_has_no_runt(extracted):
    r = glitch.sweep("apscan_clkmux2_1", extracted("apscan_clkmux2_1"), "tt27", n=24)
    assert r["fails"] == 0 and r["runt_count"] == 0, [x for x in r["runs"] if not x["ok"]][:3]
