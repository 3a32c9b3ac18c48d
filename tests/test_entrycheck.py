"""The committed Liberty's delay, transition, internal power, pin capacitance and leakage entries
against simulations of their own (apscan.flow.entrycheck) on this run's extracted netlists, at
tt27 and ss125; and the damaged copies of the issue tracker's case c-lib-entries
(tests/fixtures/lib_entry_damages.yaml, made by tests/libdamage.py with the digest made again)
each failing that comparison, never the digest.
"""
from __future__ import annotations

from pathlib import Path

import pytest
import yaml

import libdamage
from apscan import kit
from apscan.cells import CELLS
from apscan.flow import entrycheck, libcheck, stamp
from apscan.flow.entrycheck import EntryCheckError, Finding

LIBS = libcheck.lib_files()
CHECKED = entrycheck.cells_checked()
FIXTURE = Path(__file__).parent / "fixtures" / "lib_entry_damages.yaml"

# our specification (docs/views.md, "Liberty entries against the cell"), written here and never
# read from the module, so that a loosened tolerance fails: (relative, absolute)
SPEC_TOLERANCE = {
    "delay": (0.10, 0.002),  # ns
    "transition": (0.10, 0.002),  # ns
    "energy": (0.25, 0.0002),  # pJ
    "capacitance": (0.05, 0.00001),  # pF
    "leakage": (0.20, 1.0),  # pW
    "sense": (0.0, 0.0),  # an edge pair the sense does not allow fails
}

_sims: dict[tuple[str, str], dict] = {}


def sims(name: str, corner: str, extracted, tmp_path_factory) -> dict:
    if (name, corner) not in _sims:
        _sims[(name, corner)] = entrycheck.simulate(name, corner, extracted(name),
                                                    tmp_path_factory.mktemp(f"{name}_{corner}"))
    return _sims[(name, corner)]


@pytest.mark.parametrize("corner", kit.CI_CORNERS)
@pytest.mark.parametrize("name", CHECKED)
def test_entries_agree_with_a_simulation(extracted, tmp_path_factory, name, corner):
    found = entrycheck.check(name, corner, LIBS[corner], sims(name, corner, extracted, tmp_path_factory))
    kinds = {f.kind for f in found}
    assert {"delay", "transition", "energy", "capacitance", "leakage"} <= kinds, kinds
    assert "sense" in kinds or all(a.kind != "combinational" for a in CELLS[name].lib.arcs)
    bad = [f.line() for f in found if not f.ok]
    assert not bad, "\n".join(bad)


# --- the tracker's damaged copies: each fails the comparison, the digest still vouches for it -------------
OWNED = [d for d in libdamage.DAMAGES if d.id not in ("icgte_clk_mpw_half", "icgte_e_setup_inner_half")]


def test_the_fixture_rows_are_the_damages():
    rows = yaml.safe_load(FIXTURE.read_text())["damages"]
    assert len(rows) == len(libdamage.DAMAGES)
    for d in libdamage.DAMAGES:
        assert rows[d.row]["cell"] == d.cell, (d.id, rows[d.row])


@pytest.mark.parametrize("corner", kit.CI_CORNERS)
@pytest.mark.parametrize("name,damage", [(d.cell, d.id) for d in OWNED])
def test_damaged_copy_fails_the_comparison(extracted, tmp_path_factory, tmp_path, name, damage, corner):
    d = libdamage.BY_ID[damage]
    text = libdamage.damaged(LIBS[corner].read_text(), d)
    assert stamp.digest_finding(text, "copy") is None  # the digest vouches for the damaged text
    copy = tmp_path / LIBS[corner].name
    copy.write_text(text)
    s = sims(name, corner, extracted, tmp_path_factory)
    clean = [f for f in entrycheck.check(name, corner, LIBS[corner], s) if not f.ok]
    bad = [f for f in entrycheck.check(name, corner, copy, s) if not f.ok]
    assert not clean, [f.line() for f in clean]
    assert bad and all(d.entry in f.entry for f in bad), [f.line() for f in bad]


# --- the verdict on made-up numbers ----------------------------------------------------------------
@pytest.mark.parametrize("kind", sorted(set(SPEC_TOLERANCE) - {"sense"}))
@pytest.mark.parametrize("side", (1, -1))
def test_tolerance_just_inside_and_past(kind, side):
    rel, absolute = SPEC_TOLERANCE[kind]
    lib = 2.0 if kind != "leakage" else 200.0
    limit = rel * lib + absolute
    assert entrycheck.within(lib + side * limit * 0.999, lib, kind)
    assert not entrycheck.within(lib + side * limit * 1.001, lib, kind)


def _events(caps: list[float]) -> list[dict]:
    return [{"step": k + 1, "pin": "A", "in_edge": "rise", "out_edge": None, "energy": 0.0, "cap": c}
            for k, c in enumerate(caps)]


def _with_range(tmp_path, lo: float, hi: float) -> Path:
    """tt27's Liberty with apscan_celem_1 pin A's rise capacitance range (lo, hi), its rise value the mean."""
    text = LIBS["tt27"].read_text()
    a, b = libdamage.groups(text, "apscan_celem_1", "A")[0]
    seg = text[a:b]
    import re
    seg = re.sub(r"rise_capacitance_range \([^)]*\)", f"rise_capacitance_range ({lo:g}, {hi:g})", seg)
    out = tmp_path / f"range_{lo:g}_{hi:g}.lib"  # the reader caches by path
    out.write_text(text[:a] + seg + text[b:])
    return out


@pytest.mark.parametrize("order", ("rising", "falling"))
def test_range_ends_are_the_least_and_the_greatest(tmp_path, order):
    """Two edges of pin A at one slew with 3 and 4 fF, given in both orders, against a range of
    (3, 4) fF: both ends agree; against (4, 3) both fail. A least taken for the greatest (or
    the first edge for either) fails the first."""
    caps = [0.003, 0.004] if order == "rising" else [0.004, 0.003]
    sims = {(0, 4, 0): _events(caps)}
    got = {f.entry: f for f in entrycheck.compare_arcs("apscan_celem_1", "tt27", _with_range(tmp_path, 0.003, 0.004),
                                                       sims) if "rise_capacitance_range" in f.entry}
    assert got["pin A rise_capacitance_range (least)"].simulated == 0.003
    assert got["pin A rise_capacitance_range (greatest)"].simulated == 0.004
    assert all(f.ok for f in got.values())
    swapped = [f for f in entrycheck.compare_arcs("apscan_celem_1", "tt27", _with_range(tmp_path, 0.004, 0.003), sims)
               if "rise_capacitance_range" in f.entry]
    assert swapped and not any(f.ok for f in swapped)


def test_a_garbled_liberty_stops_with_one_line(tmp_path):
    text = LIBS["tt27"].read_text()
    sims = {(0, 4, 0): _events([0.0035])}
    a, b = libdamage.groups(text, "apscan_celem_1", "A")[0]
    three = tmp_path / "three.lib"
    three.write_text(text[:a] + text[a:b].replace("rise_capacitance_range (", "rise_capacitance_range (0.001, ")
                     + text[b:])
    with pytest.raises(EntryCheckError, match="3 numbers"):
        entrycheck.compare_arcs("apscan_celem_1", "tt27", three, sims)
    gone = tmp_path / "gone.lib"
    gone.write_text(text.replace("cell (apscan_celem_1)", "cell (apscan_celem_x)"))
    with pytest.raises(EntryCheckError):
        entrycheck.compare_arcs("apscan_celem_1", "tt27", gone, sims)
    leak = tmp_path / "leak.lib"
    a, b = libdamage.groups(text, "apscan_celem_1", None)[0]
    leak.write_text(text[:a] + text[a:b].replace('when : "!A&!B&!Z";', 'when : "!A&&B";') + text[b:])
    with pytest.raises(EntryCheckError, match="not a pin"):
        entrycheck.compare_leakage("apscan_celem_1", "tt27", leak, [{"state": {"A": 0, "B": 0, "Z": 0}, "power": 1.0}])


def test_a_state_the_liberty_does_not_name_fails():
    with pytest.raises(EntryCheckError, match="0 leakage_power groups"):
        entrycheck.compare_leakage("apscan_celem_1", "tt27", LIBS["tt27"],
                                   [{"state": {"A": 1, "B": 1, "Z": 0}, "power": 1.0}])


def test_finding_line_names_the_entry_and_both_figures():
    f = Finding("c", "tt27", "Z<-A cell_rise", "slew 1 load 2", 1.5, 1.0, "delay")
    assert not f.ok and "simulated 1.5" in f.line() and "Liberty 1" in f.line()


def test_a_flipped_sense_fails(tmp_path):
    """apscan_celem_1's A -> Z arc said negative_unate: the simulated rise -> rise fails it."""
    text = LIBS["tt27"].read_text()
    a, b = libdamage.groups(text, "apscan_celem_1", "Z", "timing", related_pin="A")[0]
    bad = tmp_path / "sense.lib"
    bad.write_text(text[:a] + text[a:b].replace("positive_unate", "negative_unate") + text[b:])
    ev = [{"step": 1, "pin": "A", "in_edge": "rise", "out_edge": "rise", "energy": 0.0, "cap": 0.0035,
           "delay": 0.1, "transition": 0.1}]
    sims = {(0, 1, 0): ev}
    good = [f for f in entrycheck.compare_arcs("apscan_celem_1", "tt27", LIBS["tt27"], sims) if f.kind == "sense"]
    flipped = [f for f in entrycheck.compare_arcs("apscan_celem_1", "tt27", bad, sims) if f.kind == "sense"]
    assert good and all(f.ok for f in good)
    assert flipped and not any(f.ok for f in flipped)
