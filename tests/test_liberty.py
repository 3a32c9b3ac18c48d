"""The committed Liberty views (views/lib, five corners, made by `make lib`):

- every corner's file has every cell, with every pin, arc, constraint and pulse of its spec;
- OpenSTA reads every file without a warning, OpenROAD reads them with the kit's tech LEF
  and our LEF (views/lef) without one, and the LEF pins are the Liberty pins;
- OpenSTA times a small netlist of our cells and its arrival time is the table's;
- a spot check re-simulates three table points per cell on this run's extraction (the
  function bench, its own deck) and agrees with tt27's tables within 5 %;
- every setup and hold (every table point at tt27, the diagonal at ss125) and every minimum
  pulse width (tt27 and ss125) holds on a bench of its own (apscan.flow.concheck), and copies
  with the issue's damages (digest made again) fail it.

Each check also runs once on a corrupted copy and must fail there.
"""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest
import yaml

from apscan import kit
from apscan.cells import CELLS
from apscan.flow import arcs, char, concheck, libcheck, libwrite, stamp

LIBS = libcheck.lib_files()
TIMED = [c for c in CELLS if CELLS[c].function is not None]


@pytest.fixture(scope="module")
def libs() -> list:
    missing = [str(p) for p in LIBS.values() if not p.exists()]
    if missing:
        pytest.fail(f"Liberty files missing (run `make lib`): {missing}")
    return list(LIBS.values())


@pytest.mark.parametrize("corner", char.CORNERS)
def test_every_corner_has_every_cell(libs, corner):
    assert libcheck.completeness(LIBS[corner]) == []


def test_completeness_fails_on_a_missing_cell_and_arc(libs, tmp_path):
    text = LIBS["tt27"].read_text()
    text = re.sub(r"\n  cell \(apscan_fill_2\) \{.*?\n  \}\n", "\n", text, flags=re.S)  # a cell
    text = text.replace('related_pin : "RN";', 'related_pin : "D";', 1)  # an arc
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    found = "\n".join(libcheck.completeness(bad))
    assert "apscan_fill_2 missing" in found
    assert "no timing RN -> Q (clear)" in found


def test_sta_reads_every_liberty_without_warnings(libs):
    assert libcheck.sta_read(libs) == []


def test_sta_read_fails_on_a_broken_table(libs, tmp_path):
    bad = tmp_path / "bad.lib"
    text = LIBS["tt27"].read_text()
    m = re.search(r'(values \( \\\n\s*"[^"]*?), [-0-9.e]+"', text)  # drop one value of a table row
    bad.write_text(text[:m.start()] + m.group(1) + '"' + text[m.end():])
    assert libcheck.sta_read([bad]) != []


def test_openroad_reads_liberty_with_the_lef_without_warnings(libs):
    assert libcheck.openroad_read(libs) == []


def test_lef_against_liberty_fails_on_a_wrong_pin(libs, tmp_path):
    lef = tmp_path / "bad.lef"
    lef.write_text(libcheck.LEF.read_text().replace("  PIN SI\n", "  PIN SIN\n", 1))
    assert any("LEF" in b for b in libcheck.lef_vs_liberty(lef, [LIBS["tt27"]]))


def test_sta_times_a_netlist_of_our_cells(libs, tmp_path):
    report, bad = libcheck.sta_time(LIBS["tt27"], tmp_path)
    assert bad == [], report
    for port in ("GCLK", "CLKO", "ZS", "Q"):  # paths through the clock cells, the scan cell, the latch
        assert f"{port} (out)" in report or f"/{port}" in report, port


def test_sta_timing_check_fails_on_a_wrong_index(libs, tmp_path):
    """The load axis of the checked arc's tables moved: OpenSTA interpolates off the grid."""
    text = LIBS["tt27"].read_text()
    start = text.index('related_pin : "A";', text.index("pin (Z)", text.index("cell (apscan_celem_1)")))
    end = text.index("internal_power", start)
    load = f"{libcheck.OUT_LOAD:.6g}"
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:start] + text[start:end].replace(f", {load},", f", {libcheck.OUT_LOAD * 1.3:.6g},")
                   + text[end:])
    assert bad.read_text() != text
    _, found = libcheck.sta_time(bad, tmp_path / "run")
    assert any("arrives at" in b for b in found)


_spots: dict[str, list] = {}


def spots(name: str, extracted, tmp_path_factory) -> list:
    if name not in _spots:
        _spots[name] = libcheck.spot_simulate(name, extracted(name), "tt27", tmp_path_factory.mktemp(name))
    return _spots[name]


@pytest.mark.parametrize("name", TIMED)
def test_spot_check_three_points_per_cell(libs, extracted, tmp_path_factory, name):
    sims = spots(name, extracted, tmp_path_factory)
    assert len({(r["arc"], r["si"], r["li"]) for r in sims}) == 3
    assert libcheck.spot_compare(name, LIBS["tt27"], sims) == []


@pytest.mark.parametrize("name", ["apscan_celem_1"])
def test_spot_check_fails_on_a_value_off_by_eight_percent(libs, extracted, tmp_path_factory, tmp_path, name):
    sims = spots(name, extracted, tmp_path_factory)
    r = sims[0]
    text = LIBS["tt27"].read_text()
    start = text.index(f"cell ({name})")
    timing = text.index(f'related_pin : "{r["related"]}";', text.index(f"pin ({r['out']})", start))
    table = text.index(f"cell_{r['edge']} (", timing)
    row = text.index('"', text.index("values", table))
    for _ in range(r["si"]):
        row = text.index('"', text.index('"', row + 1) + 1)
    end = text.index('"', row + 1)
    vals = text[row + 1:end].split(", ")
    vals[r["li"]] = f"{float(vals[r['li']]) * 1.08:.6g}"
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:row + 1] + ", ".join(vals) + text[end:])
    found = libcheck.spot_compare(name, bad, sims)
    assert len(found) == 1 and f"cell_{r['edge']}" in found[0]


def test_liberty_writer_refuses_a_missing_characterization(tmp_path):
    with pytest.raises(char.CharError, match="not characterized"):
        libwrite.write("tt27", ["apscan_celem_1"], out_dir=tmp_path, char_dir=tmp_path / "none")
    assert not list(tmp_path.glob("*.lib")) and not list(tmp_path.glob("*.part"))


def test_corner_names_follow_the_kit():
    assert [char.corner_name(c) for c in char.CORNERS] == [
        "tt_1p20V_27C", "ss_1p08V_125C", "ss_1p08V_150C", "ff_1p32V_m40C", "ss_1p08V_m40C"]
    assert all(p.name.startswith("apscan_") for p in LIBS.values())
    assert shutil.which("sta") and shutil.which("openroad")


# --- setup and hold against a simulation of their own (apscan.flow.concheck) ----------------
CON_CELLS = [c for c in TIMED if CELLS[c].lib.constraints]
ROWS = Path(__file__).parent / "fixtures" / "icg_setup_rows.yaml"
# docs/views.md (Liberty, setup and hold): the check runs 10 ps past the Liberty's setup or hold
# beyond the characterizer's search stop at that point (2 ps + 0.25 % of the two ramps, a ramp
# being the 20-80 % slew / 0.6), and a held level stays within 10 % of VDD, an entered level is
# reached within 10 % of VDD and ends there. Written here, never read from apscan.flow.concheck
# or char, so that a loosened constant fails.
MARGIN_NS = 0.010
STOP_NS, STOP_REL = 0.002, 0.0025
BAND = 0.10


def past(*slews: float) -> float:
    """How far past the value (ns) the check runs for edges of these 20-80 % slews (ns)."""
    return MARGIN_NS + STOP_NS + STOP_REL * sum(x / 0.6 for x in slews)


@pytest.mark.parametrize("name", CON_CELLS)
def test_constraint_holds_at_its_value(libs, extracted, tmp_path, name):
    """Every setup and hold (recovery and removal) of the cell at every point of its 4 x 4
    tables at tt27 and at their diagonal at ss125 (concheck.points; the list is pinned by
    test_checked_points_are_the_documented_ones): 10 ps past the Liberty's value the cell does
    what its function says for that order of the edges (no pulse where the output holds, a full
    pulse where it changes)."""
    bad = []
    for p in concheck.points([name], kit.CI_CORNERS):
        r = concheck.check(p, LIBS[p.corner], extracted(name), tmp_path)
        if not r["ok"]:
            bad.append(f"{p.label()}: {r['value']:.4f} ns: {'; '.join(r['why'])}")
    assert not bad, "\n".join(bad)


def _row_point(row) -> concheck.Point:
    """A case row (cell, corner, pin, edge, slews) as the Liberty point it names."""
    cons = CELLS[row["cell"]].lib.constraints
    edge = ["rise" if c.steps[-1][c.pin] == 0 else "fall" for c in cons]
    ci = [k for k, c in enumerate(cons) if c.pin == row["pin"] and edge[k] == row["edge"]]
    assert len(ci) == 1, row
    return concheck.Point(row["cell"], row["corner"], ci[0], "setup", char.CON_SLEWS.index(row["slew_e"]),
                          char.CON_SLEWS.index(row["slew_clk"]))


@pytest.mark.parametrize("name", sorted({r["cell"] for r in yaml.safe_load(ROWS.read_text())["rows"]}))
def test_clock_gate_setup_rows(libs, extracted, tmp_path, name):
    """The rows of the clock gate's setup case (tests/fixtures/icg_setup_rows.yaml), each with
    the setup read from the Liberty under check, not from the case: 10 ps past it, a falling
    enable leaves no GCLK pulse, a rising one gives a full pulse."""
    rows = [r for r in yaml.safe_load(ROWS.read_text())["rows"] if r["cell"] == name]
    bad = []
    for row in rows:
        p = _row_point(row)
        r = concheck.check(p, LIBS[p.corner], extracted(name), tmp_path)
        assert r["levels"][1] == (0 if row["want"] == "no pulse" else 1), (row, r["levels"])
        if not r["ok"]:
            bad.append(f"{p.label()}: setup {r['value']:.4f} ns (case file: {row['setup']}): {r['why']}")
    assert not bad, "\n".join(bad)


def test_constraint_check_fails_one_value_just_past(libs, extracted, tmp_path):
    """A copy of tt27's Liberty with one value made too small (the clock gate's falling-E setup
    and the D latch's D-rise hold, each 80 ps less): those two points fail, their neighbours
    at the same corner still pass."""
    text = LIBS["tt27"].read_text()
    setup = concheck.Point("apscan_icgte_1", "tt27", 1, "setup")
    hold = concheck.Point("apscan_dlatrn_1", "tt27", 0, "hold")
    for p in (setup, hold):
        v = concheck.liberty_value(LIBS["tt27"], p)
        text = _with_value(text, p, v - 0.080)
    bad_lib = tmp_path / "bad.lib"
    bad_lib.write_text(text)
    for p, fails in ((setup, True), (hold, True), (concheck.Point("apscan_icgte_1", "tt27", 0, "setup"), False),
                     (concheck.Point("apscan_dlatrn_1", "tt27", 0, "setup"), False)):
        r = concheck.check(p, bad_lib, extracted(p.cell), tmp_path / p.cell)
        assert r["ok"] != fails, (p.label(), r["value"], r["why"])


def _with_value(text: str, p: concheck.Point, value: float) -> str:
    """The Liberty text with point p's table value replaced."""
    start = text.index(f"cell ({p.cell})")
    pin = text.index(f"pin ({p.con.pin})", start)
    t = pin
    while True:
        t = text.index(f'related_pin : "{p.con.related}";', t + 1)
        if text[t:text.index("}", t)].count(f"timing_type : {p.kind};"):
            break
    table = text.index(f"{p.edge}_constraint", t)
    row = text.index('"', text.index("values", table))
    for _ in range(p.i):
        row = text.index('"', text.index('"', row + 1) + 1)
    end = text.index('"', row + 1)
    vals = text[row + 1:end].split(", ")
    vals[p.j] = f"{value:.6g}"
    return text[:row + 1] + ", ".join(vals) + text[end:]


@pytest.mark.parametrize("vdd", (1.2, 1.08))
def test_constraint_verdict_just_inside_and_past(vdd):
    """concheck.verdict: a held 0 may reach 10 % VDD, not past it; a held 1 may droop to 90 %;
    an entered level must be reached within 10 % and ended there, rising and falling; the start
    must be settled at 0 and at 1; an observe step holds and enters its level the same way."""
    band, eps = BAND * vdd, 1e-4
    ok_start = (0.0, 0.0, 0.0)
    held0 = lambda hi: concheck.verdict([0, 0], ok_start, (0.0, hi, 0.0), (0.0, hi, 0.0), [], vdd)  # noqa: E731
    assert held0(band - eps) == [] and held0(band + eps) != []
    held1 = lambda lo: concheck.verdict([1, 1], (vdd,) * 3, (lo, vdd, vdd), (lo, vdd, vdd), [], vdd)  # noqa: E731
    assert held1(vdd - band + eps) == [] and held1(vdd - band - eps) != []
    rise = lambda hi, end: concheck.verdict([0, 1], ok_start, (0.0, 0.0, 0.0), (0.0, hi, end), [], vdd)  # noqa: E731
    assert rise(vdd - band + eps, vdd) == [] and rise(vdd - band - eps, vdd) != []
    assert rise(vdd, vdd - band + eps) == [] and rise(vdd, vdd - band - eps) != []
    fall = lambda lo: concheck.verdict([1, 0], (vdd,) * 3, (vdd, vdd, vdd), (lo, vdd, lo), [], vdd)  # noqa: E731
    assert fall(band - eps) == [] and fall(band + eps) != []
    fall_end = lambda end: concheck.verdict([1, 0], (vdd,) * 3, (vdd,) * 3, (0.0, vdd, end), [], vdd)  # noqa: E731
    assert fall_end(band - eps) == [] and fall_end(band + eps) != []
    start0 = lambda end: concheck.verdict([0, 0], (0.0, end, end), (0,) * 3, (0,) * 3, [], vdd)  # noqa: E731
    assert start0(band - eps) == [] and start0(band + eps) != []
    start1 = lambda end: concheck.verdict([1, 1], (end, vdd, end), (vdd,) * 3, (vdd,) * 3, [], vdd)  # noqa: E731
    assert start1(vdd - band + eps) == [] and start1(vdd - band - eps) != []
    # observe steps after a 1 -> 0 change: one holds 0 (may reach 10 % VDD), the next enters 1
    obs = lambda hi, w: concheck.verdict([1, 0, 0, 1], (vdd,) * 3, (0, vdd, 0), (0, vdd, 0),  # noqa: E731
                                         [(0.0, hi, 0.0), w], vdd)
    assert obs(band - eps, (0.0, vdd, vdd)) == [] and obs(band + eps, (0.0, vdd, vdd)) != []
    assert obs(0.0, (0.0, vdd - band + eps, vdd)) == [] and obs(0.0, (0.0, vdd - band - eps, vdd)) != []
    # the stretch that decides: held from the first edge, entered from the second
    assert concheck.verdict([0, 0], ok_start, (0.0, vdd, 0.0), (0.0, 0.0, 0.0), [], vdd) != []
    assert concheck.verdict([0, 1], ok_start, (0.0, 0.0, 0.0), (0.0, vdd, vdd), [], vdd) == []
    # an observe step that should hold and pulses; the start not settled; a stretch missing
    assert concheck.verdict([1, 0, 0], (vdd,) * 3, (0, vdd, 0), (0, vdd, 0), [(0.0, band + eps, 0.0)], vdd) != []
    assert concheck.verdict([0, 0], (0.0, band + eps, band + eps), (0, 0, 0), (0, 0, 0), [], vdd) != []
    assert concheck.verdict([1, 0, 0], (vdd,) * 3, (0, vdd, 0), (0, vdd, 0), [], vdd) != []


def _edge_50(deck: str, pin: str, after: float) -> float:
    """The 50 % point (ns) of the first level change of pin's PWL source after `after` ns."""
    src = re.search(rf"^V{char.net(pin)} \S+ 0 PWL\((.*)\)$", deck, re.M).group(1).split()
    pts = [(float(t.rstrip("n")), float(v)) for t, v in zip(src[::2], src[1::2])]
    return next((a + b) / 2 for (a, va), (b, vb) in zip(pts, pts[1:]) if a >= after and va != vb)


@pytest.mark.parametrize("value", (0.05, -0.03, 0.0))
@pytest.mark.parametrize("point", [("apscan_icgte_1", 1, "setup"), ("apscan_icgte_1", 1, "hold"),
                                   ("apscan_dlatrn_1", 0, "setup"), ("apscan_dlatrn_1", 2, "hold")],
                         ids=["icg-setup", "icg-hold", "latch-setup", "latch-removal"])
def test_constraint_bench_is_10_ps_past_the_value(tmp_path, point, value):
    """concheck.deck: the constrained pin's 50 % point is the Liberty's value + 10 ps + the search
    stop before the related edge's for a setup (recovery), after it for a hold (removal); a
    negative value too; at the tables' fastest and slowest slews."""
    cell, ci, side = point
    netlist = tmp_path / "n.spice"
    ports = {"apscan_icgte_1": "CLK E TE GCLK", "apscan_dlatrn_1": "D G RN Q"}[cell]
    netlist.write_text(f".SUBCKT {cell} {ports} VDD VSS\n.ENDS\n")
    for (i, j), slews in (((0, 0), (0.0186, 0.0186)), ((3, 1), (2.5074, 0.51636))):
        p = concheck.Point(cell, "tt27", ci, side, i, j)
        con = p.con
        deck, _, _ = concheck.deck(p, value, netlist)
        t_set = len(con.steps) * concheck.STEP
        tc, tp = _edge_50(deck, con.related, t_set), _edge_50(deck, con.pin, t_set)
        lead = tc - tp if side == "setup" else tp - tc
        assert lead == pytest.approx(value + past(*slews), abs=2e-6), (i, j, tc, tp)


# the tables' CONSTRAINT_4x4 slews (ns, 20-80 %) and their 0-100 % ramps; (constrained pin's,
# related pin's) slew index: the pin's ramp the longer (4.179 against 0.031 ns), then the related's
CON_SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)
BENCH_RAMPS = ((3, 0), (0, 3))


@pytest.mark.parametrize("side", ("setup", "hold"))
@pytest.mark.parametrize("ij", BENCH_RAMPS, ids=["pin-ramp-longer", "related-ramp-longer"])
def test_constraint_bench_ramps_start_after_the_lead_and_end_before_the_stretch_does(tmp_path, ij, side):
    """concheck.deck, whichever pin's ramp is the longer: the earlier of the two ramps starts
    1 ns after the state-setting steps (2 ns each) and the other not before it; the stretch
    measured after both edges ends a 2 ns step after the later of the two ramps ends (and one
    more step where the constraint has no observe steps)."""
    i, j = ij
    p = concheck.Point("apscan_dlatrn_1", "tt27", 0, side, i, j)
    netlist = tmp_path / "n.spice"
    netlist.write_text(".SUBCKT apscan_dlatrn_1 D G RN Q VDD VSS\n.ENDS\n")
    deck, _, _ = concheck.deck(p, 0.05, netlist)
    t_set = len(p.con.steps) * 2.0
    rc, rr = CON_SLEWS_NS[i] / 0.6, CON_SLEWS_NS[j] / 0.6
    tc, tp = _edge_50(deck, p.con.related, t_set), _edge_50(deck, p.con.pin, t_set)
    starts, ends = (tc - rr / 2, tp - rc / 2), (tc + rr / 2, tp + rc / 2)
    assert min(starts) == pytest.approx(t_set + 1.0, abs=2e-6), starts
    stretch_end = float(re.search(r"^meas tran fahi max \S+ from=\S+ to=([\d.]+)n$", deck, re.M).group(1))
    want = max(ends) + 2.0 + (0.0 if p.con.observe else 2.0)
    assert stretch_end == pytest.approx(want, abs=2e-6), (ends, stretch_end)


def test_constraint_check_refuses_a_missing_table(libs, tmp_path):
    p = concheck.Point("apscan_icgte_1", "tt27", 1, "setup")
    text = LIBS["tt27"].read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace("timing_type : setup_rising;", "timing_type : setup_falling;"))
    with pytest.raises(concheck.ConCheckError, match="0 timing groups"):
        concheck.liberty_value(bad, p)


# --- Liberty text edits for damaged copies (the digest made again as `make lib` writes it) -----
DAMAGES = Path(__file__).parent / "fixtures" / "lib_entry_damages.yaml"


def _block_end(text: str, start: int) -> int:
    """The index just past the brace that closes the first group opened at or after start."""
    depth = 0
    for k in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return k + 1
    raise ValueError("unbalanced braces")


def _values_span(text: str, cell: str, pin: str, related: str, timing_type: str, table: str) -> tuple[int, int]:
    """Where the values ( ... ) of one table lie: cell's pin, its timing group with this
    related_pin and timing_type, the table (rise_constraint, fall_constraint, ...)."""
    c = text.index(f"  cell ({cell}) {{")
    p = text.index(f"    pin ({pin}) {{", c, _block_end(text, c))
    p_end, t = _block_end(text, p), p
    while True:
        t = text.index("timing () {", t + 1, p_end)
        t_end = _block_end(text, t)
        body = text[t:t_end]
        if f'related_pin : "{related}";' in body and f"timing_type : {timing_type};" in body:
            break
    v = text.index("values (", text.index(f"{table} (", t, t_end), t_end)
    return v, text.index(");", v, t_end) + 2


def _edit_values(text: str, where: tuple[str, str, str, str, str], new) -> str:
    """The text with each value x at [i][j] of the table `where` names made new(i, j, x)."""
    a, b = _values_span(text, *where)
    rows = iter(range(100))

    def row(m: re.Match) -> str:
        i = next(rows)
        return '"' + ", ".join(f"{new(i, j, float(x)):.6g}" for j, x in enumerate(m.group(1).split(","))) + '"'
    return text[:a] + re.sub(r'"([^"]*)"', row, text[a:b]) + text[b:]


def _damaged_copies(folder: Path, edit) -> dict[str, Path]:
    """Every corner's committed Liberty with `edit` applied to its text and the digest line made
    again over the changed text (stamp.with_digest, as libwrite writes it): what a
    characterizer with that fault would commit."""
    folder.mkdir(parents=True, exist_ok=True)
    out = {}
    for corner, lib in LIBS.items():
        body = stamp.DIGEST.sub("", lib.read_text(), count=1)
        changed = edit(body)
        assert changed != body, corner
        out[corner] = folder / lib.name
        out[corner].write_text(stamp.with_digest(changed))
        assert stamp.digest_finding(out[corner].read_text(), lib.name) is None
    return out


def _damage(cell: str, where: str) -> dict:
    """The row of tests/fixtures/lib_entry_damages.yaml for this cell whose `where` begins so."""
    found = [d for d in yaml.safe_load(DAMAGES.read_text())["damages"] if d["cell"] == cell
             and d["where"].startswith(where)]
    assert len(found) == 1, (cell, where)
    return found[0]


def _con_index(cell: str, pin: str, edge: str) -> int:
    """The LibSpec index of cell's constraint on pin's edge (concheck.Point.edge)."""
    cons = CELLS[cell].lib.constraints
    found = [k for k, c in enumerate(cons) if c.pin == pin and concheck.Point(cell, "tt27", k, "setup").edge == edge]
    assert len(found) == 1, (cell, pin, edge)
    return found[0]


def _outcome(p, r: dict) -> str:
    """One line for a check's result on a damaged copy: the point, the value read, the verdict."""
    return f"{p.label()}: {r['value']:.4f} ns " + ("passed" if r["ok"] else "failed: " + "; ".join(r["why"]))


def test_constraint_check_fails_the_halved_inner_setups(libs, extracted, tmp_path):
    """The damages file's row: apscan_icgte_1 pin E, setup_rising to CLK, fall_constraint x 0.5
    at [1][1], [1][2], [2][1], [2][2], in every corner's file with the digest made again. The
    check CI runs (concheck.points: every table point at tt27, the diagonal at ss125) fails
    each damaged point it looks at (all four at tt27, [1][1] and [2][2] at ss125), and passes
    every other point of that constraint, both sides: the undamaged setups and every hold."""
    row = _damage("apscan_icgte_1", "pin E, setup_rising to CLK")
    assert row["change"] == "x 0.5" and row["entry"].startswith("fall_constraint")
    inner = {(1, 1), (1, 2), (2, 1), (2, 2)}
    where = ("apscan_icgte_1", "E", "CLK", "setup_rising", "fall_constraint")
    bad_libs = _damaged_copies(tmp_path / "lib", lambda t: _edit_values(
        t, where, lambda i, j, x: 0.5 * x if (i, j) in inner else x))
    ci = _con_index("apscan_icgte_1", "E", "fall")
    todo = [p for p in concheck.points(["apscan_icgte_1"], kit.CI_CORNERS) if p.ci == ci]
    wrong, caught = [], 0
    for p in todo:
        r = concheck.check(p, bad_libs[p.corner], extracted(p.cell), tmp_path / "run")
        damaged = p.side == "setup" and (p.i, p.j) in inner
        assert r["value"] == pytest.approx((0.5 if damaged else 1.0) * concheck.liberty_value(LIBS[p.corner], p),
                                           rel=1e-5, abs=1e-6), p.label()
        caught += damaged and not r["ok"]
        if r["ok"] == damaged:
            wrong.append(_outcome(p, r))
    assert not wrong, "\n".join(wrong)
    assert caught == 6


def test_pulse_check_fails_the_halved_clock_pulse_width(libs, extracted, tmp_path):
    """The damages file's row: apscan_icgte_1 pin CLK, min_pulse_width rise_constraint and
    fall_constraint x 0.5, in every corner's file with the digest made again. At tt27 and ss125
    every one of its entries (high and low, four slews) fails: a pulse 10 ps wider than the
    halved value does not pass through to GCLK. The D latch's pulse widths in the same copies,
    undamaged, still pass."""
    row = _damage("apscan_icgte_1", "pin CLK, min_pulse_width")
    assert row["change"] == "x 0.5"

    def halve(t: str) -> str:
        for table in ("rise_constraint", "fall_constraint"):
            t = _edit_values(t, ("apscan_icgte_1", "CLK", "CLK", "min_pulse_width", table), lambda i, j, x: 0.5 * x)
        return t
    bad_libs = _damaged_copies(tmp_path / "lib", halve)
    todo = concheck.pulse_points(["apscan_icgte_1", "apscan_dlatrn_1"], kit.CI_CORNERS)
    wrong = []
    for p in todo:
        r = concheck.check_pulse(p, bad_libs[p.corner], extracted(p.cell), tmp_path / "run")
        damaged = p.cell == "apscan_icgte_1"
        assert r["value"] == pytest.approx((0.5 if damaged else 1.0) * concheck.pulse_value(LIBS[p.corner], p),
                                           rel=1e-5, abs=1e-6), p.label()
        if damaged and (r["ok"] or not any(w.startswith("wide") for w in r["why"])) or not damaged and not r["ok"]:
            wrong.append(_outcome(p, r))
    assert not wrong, "\n".join(wrong)
    assert sum(p.cell == "apscan_icgte_1" for p in todo) == 16



def test_pulse_check_fails_a_doubled_pulse_width(libs, extracted, tmp_path):
    """A copy of tt27's Liberty (digest made again) with the D latch's G high pulse and the clock
    gate's CLK low pulse twice their values at every slew: each of those eight entries fails on
    the narrow side (a pulse 0.7 x the doubled value, 1.4 x the true one, switches the latch or
    passes through to GCLK); the latch's RN pulse in the same copy still passes."""
    def double(t: str) -> str:
        t = _edit_values(t, ("apscan_dlatrn_1", "G", "G", "min_pulse_width", "rise_constraint"), lambda i, j, x: 2 * x)
        return _edit_values(t, ("apscan_icgte_1", "CLK", "CLK", "min_pulse_width", "fall_constraint"),
                            lambda i, j, x: 2 * x)
    bad_libs = _damaged_copies(tmp_path / "lib", double)
    todo = [p for p in concheck.pulse_points(["apscan_dlatrn_1", "apscan_icgte_1"], ["tt27"])
            if p.cell == "apscan_dlatrn_1" or p.edge == "fall"]
    wrong = []
    for p in todo:
        r = concheck.check_pulse(p, bad_libs["tt27"], extracted(p.cell), tmp_path / "run")
        damaged = (p.cell, p.spec.pin) in (("apscan_dlatrn_1", "G"), ("apscan_icgte_1", "CLK"))
        if damaged and (r["ok"] or not all(w.startswith("narrow") for w in r["why"])) or not damaged and not r["ok"]:
            wrong.append(_outcome(p, r))
    assert not wrong, "\n".join(wrong)
    assert len(todo) == 12

# --- minimum pulse widths against a simulation of their own (apscan.flow.concheck) ---------------
MPW_CELLS = [c for c in TIMED if CELLS[c].lib.pulses]
# docs/views.md (Liberty, minimum pulse width): a pulse 10 ps wider than the Liberty's value beyond
# the search stop there (past(slew)) does what the function says, one 0.7 x the value wide does
# not, each judged within 10 % of VDD (BAND); a pulse through the cell is one that takes the output
# past 80 % of VDD (a low one below 20 %: THROUGH), the width's definition. Written here, never
# read from apscan.flow.concheck.
NARROW = 0.7
THROUGH = 0.80
MPW_LOAD_PF = 0.001  # the output's load on the pulse bench: the Liberty's min_capacitance


@pytest.mark.parametrize("name", MPW_CELLS)
def test_pulse_width_holds_at_its_value(libs, extracted, tmp_path, name):
    """Every min_pulse_width of the cell at tt27 and ss125, at each of the table's four slews:
    a pulse 10 ps wider than the Liberty's value switches the output (or passes through it to
    within 10 % of VDD of the far rail and back), one 0.7 x as wide leaves it where it was."""
    bad = []
    for p in concheck.pulse_points([name], kit.CI_CORNERS):
        r = concheck.check_pulse(p, LIBS[p.corner], extracted(name), tmp_path)
        if not r["ok"]:
            bad.append(f"{p.label()}: {r['value']:.4f} ns: {'; '.join(r['why'])}")
    assert not bad, "\n".join(bad)


def test_checked_points_are_the_documented_ones():
    """What CI simulates: every setup and hold at the diagonal (0,0), (1,1), (2,2), (3,3) of the
    4 x 4 table and at (1,2), (2,1) at tt27 (the four inner points), at the diagonal at ss125;
    every pulse width of every cell at the four slews of its table at both corners."""
    table = {"tt27": {(0, 0), (1, 1), (2, 2), (3, 3), (1, 2), (2, 1)}, "ss125": {(0, 0), (1, 1), (2, 2), (3, 3)}}
    for c in CON_CELLS:
        for k in kit.CI_CORNERS:
            got = sorted((p.ci, p.side, p.i, p.j) for p in concheck.points([c], [k]))
            assert got == sorted((ci, side, i, j) for ci in range(len(CELLS[c].lib.constraints))
                                 for side in ("setup", "hold") for i, j in table[k]), (c, k)
    got = sorted((p.cell, p.corner, p.pi, p.si) for p in concheck.pulse_points(None, kit.CI_CORNERS))
    assert got == sorted((c, k, pi, si) for c in MPW_CELLS for k in ("tt27", "ss125")
                         for pi in range(len(CELLS[c].lib.pulses)) for si in range(4))


def _pulse_crossings(deck: str, pin: str, after: float, level: float) -> list[float]:
    """The times (ns) where pin's PWL source crosses `level` (V) after `after` ns."""
    src = re.search(rf"^V{char.net(pin)} \S+ 0 PWL\((.*)\)$", deck, re.M).group(1).split()
    pts = [(float(t.rstrip("n")), float(v)) for t, v in zip(src[::2], src[1::2])]
    return [a + (level - va) * (b - a) / (vb - va) for (a, va), (b, vb) in zip(pts, pts[1:])
            if a >= after and min(va, vb) < level < max(va, vb)]


@pytest.mark.parametrize("width", (0.03, 0.7, 6.0))
@pytest.mark.parametrize("si", (0, 3))
@pytest.mark.parametrize("pulse", [("apscan_icgte_1", 0), ("apscan_icgte_1", 1), ("apscan_dlatrn_1", 1)],
                         ids=["clk-high", "clk-low", "rn-low"])
def test_pulse_bench_is_the_width_at_the_slew(tmp_path, pulse, si, width):
    """concheck.pulse_deck: 1 ns after the state-setting steps (2 ns each) the pin leaves its
    level, its edges ramp at the table slew's rate (0-100 % in slew / 0.6) and cross 50 % of
    VDD `width` apart, a trapezoid or, narrower than a ramp, a triangle; the output carries the
    Liberty's min_capacitance."""
    cell, pi = pulse
    p = concheck.Pulse(cell, "tt27", pi, si)
    netlist = tmp_path / "n.spice"
    ports = {"apscan_icgte_1": "CLK E TE GCLK", "apscan_dlatrn_1": "D G RN Q"}[cell]
    netlist.write_text(f".SUBCKT {cell} {ports} VDD VSS\n.ENDS\n")
    deck, vdd = concheck.pulse_deck(p, width, netlist)
    t_set = len(p.spec.steps) * 2.0
    a, b = _pulse_crossings(deck, p.spec.pin, t_set, vdd / 2)
    assert b - a == pytest.approx(width, abs=2e-6)
    rp = CON_SLEWS_NS[si] / 0.6
    starts = _pulse_crossings(deck, p.spec.pin, t_set, 1e-9 if p.edge == "rise" else vdd - 1e-9)
    assert starts[0] == pytest.approx(t_set + 1.0, abs=1e-5)
    assert a - starts[0] == pytest.approx(rp / 2, abs=1e-5)  # the first edge's rate: the slew's
    out = char.net(p.spec.out)
    assert re.search(rf"^C{out} {out} 0 {MPW_LOAD_PF}p$", deck, re.M)
    # the windows judged: the least and the greatest output from the pulse's start to the run's
    # end (2 ns after the pulse), and before the pulse
    t_end = float(re.search(r"^\.tran 1p ([\d.]+)n", deck, re.M).group(1))
    assert t_end == pytest.approx(starts[0] + width + rp + 2.0, abs=1e-5)  # trapezoid or triangle: w + rp long
    for tag, kind in (("pulo", "min"), ("puhi", "max")):
        m = re.search(rf"^meas tran {tag} {kind} v\({out}\) from=([\d.]+)n to=([\d.]+)n$", deck, re.M)
        assert m and float(m.group(1)) == pytest.approx(starts[0], abs=1e-5) and float(m.group(2)) == t_end
    for tag, kind in (("stlo", "min"), ("sthi", "max")):
        m = re.search(rf"^meas tran {tag} {kind} v\({out}\) from=([\d.]+)n to=([\d.]+)n$", deck, re.M)
        assert m and float(m.group(2)) < starts[0]


@pytest.mark.parametrize("pulse", [("apscan_icgte_1", 1), ("apscan_dlatrn_1", 0)], ids=["through", "switch"])
def test_pulse_check_runs_10_ps_wider_and_0_7_x_as_wide(libs, tmp_path, monkeypatch, pulse):
    """concheck.check_pulse simulates two pulses: the Liberty's value + 10 ps + the search stop
    and 0.7 x the value (the runs themselves replaced here by made-up windows that pass)."""
    p = concheck.Pulse(pulse[0], "tt27", pulse[1], 2)
    o0, far = concheck.pulse_levels(p)
    widths = []

    def run(q, width, netlist, work, name):
        widths.append(width)
        wide = len(widths) == 1
        end = o0 if p.spec.through or not wide else far
        peak = far if wide else o0
        return {"st": (o0 * 1.2,) * 3, "pu": (0.0 if 0 in (peak, end) else 1.2, 1.2 if 1 in (peak, end) else 0.0,
                                              end * 1.2)}, 1.2
    monkeypatch.setattr(concheck, "pulse_run", run)
    value = concheck.pulse_value(LIBS["tt27"], p)
    r = concheck.check_pulse(p, LIBS["tt27"], tmp_path / "n.spice", tmp_path)
    assert r["ok"], r["why"]
    assert widths == pytest.approx([value + past(1.263), NARROW * value], abs=1e-9)


@pytest.mark.parametrize("vdd", (1.2, 1.08))
def test_pulse_verdict_just_inside_and_past(vdd):
    """concheck.pulse_verdict on made-up windows, a high and a low pulse each: the start settled
    within 10 % of VDD of its level; a wide pulse that switches the output ends within 10 % of
    VDD of the new level; a narrow one ends within 10 % of the old; a wide pulse through the
    output takes it past 80 % of VDD towards the far rail (a low pulse below 20 %) and back
    within 10 % of the start's; a narrow one through does not take it past 80 % and ends back."""
    band, eps = BAND * vdd, 1e-4

    def at(bit: int, d: float) -> float:  # d volts from bit's rail, towards the other one
        return bit * vdd + (d if bit == 0 else -d)

    def window(o0: int, peak: float, end: float):
        return (min(peak, end, o0 * vdd), max(peak, end, o0 * vdd), end)
    v = concheck.pulse_verdict
    for o0 in (0, 1):
        far, start = 1 - o0, (o0 * vdd,) * 3
        settled = lambda d: (at(o0, d),) * 3  # noqa: E731
        # a pulse that switches the output
        assert v(False, o0, far, start, window(o0, at(far, 0), at(far, band - eps)), vdd, True) == []
        assert v(False, o0, far, start, window(o0, at(far, 0), at(far, band + eps)), vdd, True) != []
        assert v(False, o0, far, start, window(o0, at(far, 0), at(o0, band - eps)), vdd, False) == []
        assert v(False, o0, far, start, window(o0, at(far, 0), at(o0, band + eps)), vdd, False) != []
        # a pulse through the output: past 80 % (a low one below 20 %) and back within 10 %
        through = (1 - THROUGH) * vdd  # volts from the far rail
        assert v(True, o0, far, start, window(o0, at(far, through - eps), at(o0, 0)), vdd, True) == []
        assert v(True, o0, far, start, window(o0, at(far, through + eps), at(o0, 0)), vdd, True) != []
        assert v(True, o0, far, start, window(o0, at(far, 0), at(o0, band - eps)), vdd, True) == []
        assert v(True, o0, far, start, window(o0, at(far, 0), at(o0, band + eps)), vdd, True) != []
        assert v(True, o0, far, start, window(o0, at(far, through + eps), at(o0, 0)), vdd, False) == []
        assert v(True, o0, far, start, window(o0, at(far, through - eps), at(o0, 0)), vdd, False) != []
        assert v(True, o0, far, start, window(o0, at(o0, 0), at(o0, band - eps)), vdd, False) == []
        assert v(True, o0, far, start, window(o0, at(o0, 0), at(o0, band + eps)), vdd, False) != []
        # the start, either kind and side
        for through in (False, True):
            for wide in (False, True):
                ok_end = at(far if wide and not through else o0, 0)
                ok_peak = at(far, 0) if wide else at(o0, 0)
                assert v(through, o0, far, settled(band - eps), window(o0, ok_peak, ok_end), vdd, wide) == []
                assert v(through, o0, far, settled(band + eps), window(o0, ok_peak, ok_end), vdd, wide) != []


def test_pulse_check_refuses_a_garbled_table(libs, tmp_path, capsys):
    """A Liberty without the pin's min_pulse_width group, or with a 1 x 3 table, stops the check
    with one line (concheck.pulse_value, and the command before any simulation)."""
    p = concheck.Pulse("apscan_icgte_1", "tt27", 0, 0)
    text = LIBS["tt27"].read_text()
    missing = tmp_path / "missing" / LIBS["tt27"].name
    missing.parent.mkdir()
    missing.write_text(text.replace("timing_type : min_pulse_width;", "timing_type : minimum_period;"))
    where = ("apscan_icgte_1", "CLK", "CLK", "min_pulse_width", "rise_constraint")
    a, b = _values_span(text, *where)
    short = tmp_path / "short" / LIBS["tt27"].name
    short.parent.mkdir()
    short.write_text(text[:a] + re.sub(r', [^,"]+"', '"', text[a:b]) + text[b:])
    for lib, msg in ((missing, "0 timing groups match"), (short, "a 1 x 3 table, want 1 x 4")):
        with pytest.raises(concheck.ConCheckError, match=msg) as err:
            concheck.pulse_value(lib, p)
        assert "\n" not in str(err.value)
        rc = concheck.main(["--cells", "apscan_icgte_1", "--corners", "tt27", "--lib-dir", str(lib.parent)])
        out = capsys.readouterr()
        assert rc == 2 and out.out == "" and len(out.err.splitlines()) == 1 and msg in out.err, out


# --- every one-input change that moves an output has its arc (apscan.flow.arcs) ----------------
EVENTS = Path(__file__).parent / "fixtures" / "scelem_arc_events.yaml"


def test_arcs_follow_the_function_in_the_spec():
    """Each cell's LibSpec: an arc for every output-moving one-input change its function
    allows, and no arc edge that none fires (the scan C-elements: 88 changes each)."""
    assert [f for c in TIMED for f in arcs.findings(c)] == []
    assert {c: len(arcs.events(c)) for c in ("apscan_scelem_after_1", "apscan_scelem_before_1")} == {
        "apscan_scelem_after_1": 88, "apscan_scelem_before_1": 88}


@pytest.mark.parametrize("corner", char.CORNERS)
def test_arcs_follow_the_function(libs, corner):
    """The same against every corner's Liberty file: what a timer reads."""
    assert [f for c in TIMED for f in arcs.findings(c, LIBS[corner])] == []


@pytest.mark.parametrize("corner", char.CORNERS)
def test_scan_arc_case_rows(libs, corner):
    """The rows of the scan C-elements' arc case (tests/fixtures/scelem_arc_events.yaml): the
    change is one of the function's, and the Liberty has an arc that covers it."""
    case = yaml.safe_load(EVENTS.read_text())
    for name in case["cells"]:
        found = arcs.liberty_arcs(LIBS[corner], name)
        for row in case["rows"]:
            code = dict(zip(("SC[2]", "SC[1]", "SC[0]"), (int(b) for b in row["sc"].split("->")[0])))
            side = {"A": row["A"], "B": row["B"], "SI": row["SI"], **code}
            pin_edge = "rise" if side[row["pin"]] == 0 else "fall"
            z0, z1 = (int(v) for v in row["Z"].split("->"))
            ev = arcs.Event(row["pin"], pin_edge, "Z", "rise" if z1 else "fall",
                            tuple((p, v) for p, v in side.items() if p != row["pin"]))
            evs = [e for e in arcs.events(name) if (e.pin, e.pin_edge, e.out_edge) == (ev.pin, ev.pin_edge, ev.out_edge)
                   and dict(e.side) == dict(ev.side)]
            assert evs, f"{name}: the case row {row} is no change of the function"
            assert any(arcs.covers(a, ev) for a in found), f"{LIBS[corner].name} {name}: no arc for {row}"


def test_arc_check_fails_on_a_missing_and_on_a_dead_arc(libs, tmp_path):
    """tt27's Liberty with the arc of the load entered from hold 001 at SI = 1 taken out:
    exactly those changes are reported; with the function arc's when made 'SC[2] & !SC[2]'
    (an arc no change can fire) it is reported as unfired, and its changes as missing."""
    text = LIBS["tt27"].read_text()
    cell = text.index("cell (apscan_scelem_after_1)")
    gone = text.index('when : "!SC[2] & SC[0] & SI";', cell)
    start = text.rindex("timing () {", cell, gone)
    end = text.index("\n      }\n", gone) + len("\n      }\n")
    bad = tmp_path / "bad.lib"
    bad.write_text(text[:start] + text[end:])
    found = arcs.findings("apscan_scelem_after_1", bad)
    assert found and all("SC[1] rise -> Z rise" in f and "SI=1" in f for f in found), found
    dead = text[:cell] + text[cell:].replace('when : "!SC[2] & !SC[1] & !SC[0]";', 'when : "SC[2] & !SC[2]";', 1)
    bad = tmp_path / "dead.lib"  # a file of its own: the Liberty reader keeps what it read by path
    bad.write_text(dead)
    found = arcs.findings("apscan_scelem_after_1", bad)
    assert any("is fired by no change" in f for f in found) and any("no arc for A" in f for f in found), found


@pytest.mark.parametrize("expr,levels,want", [
    ("!SC[2] & SC[0] & SI", {"SC[2]": 0, "SC[0]": 1, "SI": 1}, True),
    ("!SC[2] & SC[0] & SI", {"SC[2]": 0, "SC[0]": 1, "SI": 0}, False),
    ("!SC[1] & !SC[0] & (A & !B | !A & B)", {"SC[1]": 0, "SC[0]": 0, "A": 1, "B": 0}, True),
    ("!SC[1] & !SC[0] & (A & !B | !A & B)", {"SC[1]": 0, "SC[0]": 0, "A": 1, "B": 1}, False),
    ("A' + B * C", {"A": 1, "B": 1, "C": 1}, True), ("A' + B * C", {"A": 1, "B": 0, "C": 1}, False),
    ("A ^ B", {"A": 1, "B": 1}, False), ("A B", {"A": 1, "B": 0}, False)])
def test_liberty_boolean(expr, levels, want):
    assert arcs.evaluate(expr, levels) is want


@pytest.mark.parametrize("expr", ["A &", "(A | B", "A | X", "A $ B"])
def test_liberty_boolean_refuses_garbage(expr):
    with pytest.raises(arcs.ArcError):
        arcs.evaluate(expr, {"A": 1, "B": 0})


def test_sta_sees_the_scan_load_entry(libs, tmp_path):
    """OpenSTA on one scan C-element with SC[2] = 0 and SC[0] = 1: a path from SC[1] to Z (the
    load entered from the hold code 001)."""
    (tmp_path / "one.v").write_text("module one (A, B, SI, SC, Z);\n  input A, B, SI;\n  input [2:0] SC;\n"
                                    "  output Z;\n  apscan_scelem_after_1 s0 (.A(A), .B(B), .SI(SI), .SC(SC), .Z(Z));\n"
                                    "endmodule\n")
    script = "\n".join([f"read_liberty {LIBS['tt27']}", "read_verilog one.v", "link_design one",
                        "set_case_analysis 0 [get_ports {SC[2]}]", "set_case_analysis 1 [get_ports {SC[0]}]",
                        "report_checks -from [get_ports {SC[1]}] -to [get_ports Z] -unconstrained -digits 4",
                        'puts "sta done"', "exit", ""])
    out = libcheck._run(["sta", "-no_init", "-no_splash", "-exit"], script, tmp_path)
    assert "sta done" in out and "No paths found" not in out, out
    assert re.search(r"data arrival time", out), out


# --- the committed Liberty is the one make lib wrote from this build (apscan.flow.stamp) --------
def cell_text(text: str, name: str) -> str:
    start = text.index(f"\n  cell ({name}) {{")
    end = text.find("\n  cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


@pytest.mark.parametrize("corner", char.CORNERS)
def test_liberty_text_is_what_make_lib_wrote(libs, corner):
    """The digest on top of the file is the hash of the rest: no number changed since."""
    assert stamp.digest_finding(LIBS[corner].read_text(), LIBS[corner].name) is None


@pytest.mark.parametrize("name", TIMED)
def test_liberty_made_from_this_build(libs, build, name):
    """Every corner's cell was characterized from this build's layout and schematic netlist
    (what its extracted netlist is made from), this spec and function, this characterizer and
    extraction, the kit's models and ngspice as they are here."""
    want = char.made_from(name, build)
    for corner, lib in LIBS.items():
        got = stamp.read_made_from(cell_text(lib.read_text(), name))
        assert got == want, f"{lib.name} {name}: made from {got}, this build is {want}: make lib"


def test_liberty_area_is_this_builds(libs, build):
    for corner, lib in LIBS.items():
        text = lib.read_text()
        for name in CELLS:
            got = float(re.search(r"area : ([0-9.]+);", cell_text(text, name)).group(1))
            assert got == pytest.approx(round(char.gds_area(name, build), 4), abs=1e-9), (lib.name, name)


def test_stamp_checks_fail_on_one_digit_and_on_another_layout(libs, build, tmp_path):
    """A copy with one table value's last digit changed fails the digest; a copy without the
    digest line too; a layout with one shape moved 5 nm, and a schematic netlist with one
    device 1 nm wider, hash differently."""
    text = LIBS["tt27"].read_text()
    m = re.search(r'values \( \\\n\s*"([-0-9.e]+)', text)
    v = m.group(1)
    changed = text[:m.start(1)] + v[:-1] + str((int(v[-1]) + 1) % 10) + text[m.end(1):]
    assert stamp.digest_finding(changed, "x") is not None
    assert stamp.digest_finding(text.split("\n", 1)[1], "x") is not None
    import klayout.db as kdb
    gds = build / "apscan_celem_1" / "apscan_celem_1.gds"
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell("apscan_celem_1")
    li = layout.find_layer(*kit.LAYERS["Metal1"])
    shape = next(iter(cell.shapes(li).each()))
    shape.transform(kdb.Trans(0, 5))  # 5 nm up
    moved = tmp_path / "moved.gds"
    layout.write(str(moved))
    assert stamp.layout_hash(moved, "apscan_celem_1") != stamp.layout_hash(gds, "apscan_celem_1")
    cdl = build / "apscan_celem_1" / "apscan_celem_1.cdl"
    other = tmp_path / "other.cdl"
    other.write_text(cdl.read_text().replace("w=0.74u", "w=0.741u", 1))
    assert other.read_text() != cdl.read_text()
    assert stamp.netlist_hash(other) != stamp.netlist_hash(cdl)
    assert stamp.read_made_from(stamp.made_from_line({"netlist": "a", "spec": "b"})) == {"netlist": "a", "spec": "b"}


@pytest.mark.slow
def test_liberty_regenerates_equal(tmp_path):
    """Every cell at every corner characterized again from this build (about an hour on eight
    cores): the files equal the committed ones line by line (make check-lib does the same)."""
    from apscan.flow import regen
    assert regen.compare(regen.remake(char.CORNERS, os.cpu_count() or 2, tmp_path)) == []


# docs/views.md (Liberty, make check-lib): how far a number of a Liberty made again may be from
# the committed one, (relative part of the larger of the two, absolute part in the file's units);
# any other number must be equal. Written here, never read from apscan.flow.regen.
REGEN_TOL = {
    "cell_rise": (0.01, 5e-4), "cell_fall": (0.01, 5e-4),
    "rise_transition": (0.01, 5e-4), "fall_transition": (0.01, 5e-4),
    "rise_power": (0.01, 1e-6), "fall_power": (0.01, 1e-6),
    "capacitance": (0.01, 1e-6), "rise_capacitance": (0.01, 1e-6), "fall_capacitance": (0.01, 1e-6),
    "rise_capacitance_range": (0.01, 1e-6), "fall_capacitance_range": (0.01, 1e-6),
    "value": (0.01, 1e-3), "cell_leakage_power": (0.01, 1e-3),
}
# a setup or hold: twice the search's stop (2 ps + 0.25 % of the ramps, docs/views.md) at the
# table point, here both pins at the fastest slew, 0.0186 ns (0-100 %: 0.0186 / 0.6)
REGEN_CON_0 = 2 * (0.002 + 0.0025 * 2 * 0.0186 / 0.6)


def test_regen_compare_tolerances(tmp_path):
    """regen.differences_within: each number within its quantity's tolerance passes, just past
    it fails, on either side; a constraint within twice its bisection's stop; a changed word
    or a missing line fails; the digest line is not compared."""
    from apscan.flow import regen

    def lib(rise: float, con: float, cap: float, words: str = "cell_rise") -> str:
        return ("/* apscan digest 0123456789abcdef */\n"
                f"        {words} (TIMING_DELAY_7x7ds1) {{\n          values ( \\\n"
                f'            "0.5, {rise:.9f}" \\\n          );\n        }}\n'
                "        rise_constraint (CONSTRAINT_4x4) {\n          values ( \\\n"
                f'            "{con:.9f}, 0.1" \\\n          );\n        }}\n'
                f"      fall_capacitance : {cap:.9f};\n")
    base = tmp_path / "a.lib"
    base.write_text(lib(1.0, 0.1, 0.005))
    made = tmp_path / "b.lib"

    def diff(**kw) -> list[str]:
        args = {"rise": 1.0, "con": 0.1, "cap": 0.005} | kw
        made.write_text(lib(**args).replace("0123456789abcdef", "fedcba9876543210"))
        return regen.differences_within(base, made)
    assert diff() == []
    rel, absolute = REGEN_TOL["cell_rise"]
    # the limit is rel x the larger + abs: above 1.0 the larger is the one made again
    for sign, lim in ((1, (rel + absolute) / (1 - rel)), (-1, rel * 1.0 + absolute)):
        assert diff(rise=1.0 + sign * 0.99 * lim) == []
        assert diff(rise=1.0 + sign * 1.01 * lim) != []
    con = REGEN_CON_0
    assert diff(con=0.1 + 0.99 * con) == [] and diff(con=0.1 - 1.01 * con) != []
    assert diff(con=0.1 - 0.99 * con) == [] and diff(con=0.1 + 1.01 * con) != []
    rel, absolute = REGEN_TOL["fall_capacitance"]
    cap = rel * 0.005 + absolute
    assert diff(cap=0.005 + 0.99 * cap) == [] and diff(cap=0.005 - 1.01 * cap) != []
    assert diff(words="cell_fall") != []
    made.write_text(lib(1.0, 0.1, 0.005).rsplit("\n", 2)[0] + "\n")
    assert "lines" in regen.differences_within(base, made)[0]


def _regen_line(q: str, x: float) -> str:
    """A Liberty text with one number x of quantity q: a table's values row, a range or an
    attribute."""
    if q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        return (f"        {q} (TIMING_DELAY_7x7ds1) {{\n          values ( \\\n"
                f'            "0.5, {x:.12f}" \\\n          );\n        }}\n')
    if q.endswith("_range"):
        return f"      {q} (0.5, {x:.12f});\n"
    return f"      {q} : {x:.12f};\n"


@pytest.mark.parametrize("q", [*REGEN_TOL, "area"])
def test_regen_tolerance_of_every_quantity(tmp_path, q):
    """regen.differences_within, each quantity the docs list: a number made again just inside
    its tolerance above and below the committed 0.5 passes, just past it fails; a quantity the
    docs do not list (area) must be equal."""
    from apscan.flow import regen
    rel, absolute = REGEN_TOL.get(q, (0.0, 0.0))
    a = 0.5
    up, down = (a + absolute) / (1 - rel), a * (1 - rel) - absolute  # |a - b| = rel x max(a, b) + abs
    base, made = tmp_path / "a.lib", tmp_path / "b.lib"
    base.write_text(_regen_line(q, a))

    def differs(b: float) -> bool:
        made.write_text(_regen_line(q, b))
        return regen.differences_within(base, made) != []
    if q == "area":
        assert not differs(a) and differs(a + 1e-6) and differs(a - 1e-6)
        return
    for edge in (up, down):
        assert not differs(a + (edge - a) * (1 - 1e-3)), (q, edge)
        assert differs(a + (edge - a) * (1 + 1e-3)), (q, edge)


# (quantity, the smaller number, one inside the tolerance of the larger only, one past even that):
# each pair differs by more than rel x the smaller + abs and by less than rel x the larger + abs
# (REGEN_TOL): rise_capacitance_range 1.0101 - 1 = 0.0101 > 0.010001 and <= 0.010102; the times
# 1.0106 - 1 = 0.0106 > 0.0105 and <= 0.010606; past: 0.0103 > 0.010104, 0.0108 > 0.010608
REGEN_LARGER = [("rise_capacitance_range", 1.0, 1.0101, 1.0103), ("fall_transition", 1.0, 1.0106, 1.0108),
                ("cell_rise", 1.0, 1.0106, 1.0108)]


@pytest.mark.parametrize("made_larger", (True, False), ids=["made-again-larger", "committed-larger"])
@pytest.mark.parametrize("case", REGEN_LARGER, ids=[c[0] for c in REGEN_LARGER])
def test_regen_tolerance_is_relative_to_the_larger_number(tmp_path, case, made_larger):
    """regen.differences_within takes the relative tolerance from the larger of the committed and
    the made-again number, whichever it is: two numbers further apart than the tolerance of the
    smaller and within that of the larger pass, in both orders; a pair past that of the larger fails."""
    from apscan.flow import regen
    q, small, inside, past = case
    committed, made = tmp_path / "a.lib", tmp_path / "b.lib"

    def differs(larger: float) -> list[str]:
        a, b = (small, larger) if made_larger else (larger, small)
        committed.write_text(_regen_line(q, a))
        made.write_text(_regen_line(q, b))
        return regen.differences_within(committed, made)
    assert differs(inside) == []
    assert len(differs(past)) == 1


# --- the committed pin capacitances made again on this build (apscan.flow.regen.pin_caps) ---------
# docs/views.md (Liberty, committed views): every pin capacitance figure of the committed files lies
# within 1 % of the larger of it and the one this build makes again, at tt27 and ss125. Written here,
# never read from apscan.flow.regen.
CAP_TOL = 0.01
CAP_ROWS = Path(__file__).parent / "fixtures" / "lib_regen_pins.yaml"
_made_caps: dict[tuple[str, str], dict] = {}


def made_caps(name: str, corner: str, extracted, tmp_path_factory) -> dict:
    from apscan.flow import regen
    if (name, corner) not in _made_caps:
        _made_caps[(name, corner)] = regen.pin_caps(name, corner, extracted(name),
                                                    tmp_path_factory.mktemp(f"caps_{name}_{corner}"))
    return _made_caps[(name, corner)]


@pytest.mark.parametrize("corner", kit.CI_CORNERS)
@pytest.mark.parametrize("name", TIMED)
def test_pin_capacitances_made_again_within_1_percent(libs, extracted, tmp_path_factory, name, corner):
    from apscan.flow import regen
    made = made_caps(name, corner, extracted, tmp_path_factory)
    assert set(made) == {p for p in CELLS[name].spec().pins if CELLS[name].function
                         and p in CELLS[name].function.inputs}
    assert regen.cap_differences(name, LIBS[corner], made) == []


def _with_cap(text: str, cell: str, pin: str, key: str, k: int, value: float) -> str:
    """The Liberty text with number k of cell/pin's attribute `key` (a value or a range) replaced."""
    import libdamage
    a, b = libdamage.groups(text, cell, pin)[0]
    seg = text[a:b]
    m = re.search(rf"\b{key}\s*(?::|\()\s*([^;]*);", seg)
    nums = re.findall(r"[-0-9.e]+", m.group(1))
    nums[k] = f"{value:.6g}"
    body = nums[0] if len(nums) == 1 else f"{nums[0]}, {nums[1]})"
    seg = seg[:m.start(1)] + body + seg[m.end(1):]
    return text[:a] + seg + text[b:]


@pytest.mark.parametrize("name", sorted({r["cell"] for r in yaml.safe_load(CAP_ROWS.read_text())["rows"]}))
def test_the_case_rows_figures_fail_the_capacitance_check(libs, extracted, tmp_path_factory, tmp_path, name):
    """The issue tracker's case c-lib-regen (tests/fixtures/lib_regen_pins.yaml): each figure as it
    was committed at aad4fad, written into a copy of tt27's file, fails the check exactly when it
    is more than 1 % from what this build makes. Measured on this commit's build: apscan_lssd_2's
    three range ends (2.5 to 4.7 % off) fail; apscan_scelem_before_1's pin B figures sit within
    1 % of the measurement made with the charge tolerance set (0.5 % for its fall_capacitance)."""
    from apscan.flow import regen
    made = made_caps(name, "tt27", extracted, tmp_path_factory)
    text = LIBS["tt27"].read_text()
    assert regen.cap_differences(name, LIBS["tt27"], made) == []
    for n, row in enumerate(r for r in yaml.safe_load(CAP_ROWS.read_text())["rows"] if r["cell"] == name):
        key = row["attribute"].split(",")[0]
        k = 1 if "greatest" in row["attribute"] else 0
        which = "range" if "range" in key else "value"
        now = made[row["pin"]][key.split("_")[0]][which]
        now = now[k] if which == "range" else now
        past = abs(now - row["committed"]) > CAP_TOL * max(now, row["committed"])
        if name == "apscan_lssd_2":
            assert past, (row, now)
        bad = tmp_path / f"row{n}.lib"
        bad.write_text(_with_cap(text, name, row["pin"], key, k, row["committed"]))
        found = regen.cap_differences(name, bad, made)
        assert (len(found) == 1 and f"pin {row['pin']} {key}" in found[0]) if past else found == [], (row, now, found)


@pytest.mark.parametrize("committed_larger", (True, False), ids=["committed-larger", "made-again-larger"])
def test_capacitance_tolerance_just_inside_and_past(tmp_path, committed_larger):
    """regen.cap_differences on made-up numbers: 0.995 % apart of the larger passes, 1.005 % fails,
    whichever of the two is larger (0.995 % of the larger is past 1 % of the smaller)."""
    from apscan.flow import regen
    text = LIBS["tt27"].read_text()
    base = 0.004
    for rel, ok in ((0.00995, True), (0.01005, False)):
        other = base * (1 - rel)
        committed, made_v = (base, other) if committed_larger else (other, base)
        lib = tmp_path / f"c_{rel}_{committed_larger}.lib"  # the reader caches by path
        t = _with_cap(text, "apscan_celem_1", "A", "rise_capacitance", 0, committed)
        lib.write_text(t)
        g = {p.args[0]: p for p in liberty_pins(lib, "apscan_celem_1")}["A"].attrs
        made = {"A": {"rise": {"value": made_v, "range": [float(x) for x in g["rise_capacitance_range"]]},
                      "fall": {"value": float(g["fall_capacitance"]),
                               "range": [float(x) for x in g["fall_capacitance_range"]]}}}
        made["A"]["rise"]["value"] = made_v
        found = regen.cap_differences("apscan_celem_1", lib, made)
        rise = [f for f in found if "rise_capacitance:" in f]
        assert (rise == []) == ok, (rel, committed_larger, found)


def liberty_pins(lib: Path, cell: str) -> list:
    from apscan.flow.liberty import pins, read_cell
    return pins(read_cell(lib, cell))


def test_capacitance_check_refuses_a_garbled_figure(libs, tmp_path):
    from apscan.flow import regen
    text = LIBS["tt27"].read_text()
    g = {p.args[0]: p for p in liberty_pins(LIBS["tt27"], "apscan_celem_1")}["A"].attrs
    made = {"A": {e: {"value": float(g[f"{e}_capacitance"]),
                      "range": [float(x) for x in g[f"{e}_capacitance_range"]]} for e in ("rise", "fall")}}
    assert [f for f in regen.cap_differences("apscan_celem_1", LIBS["tt27"], made) if "capacitance " in f] == []
    a, b = __import__("libdamage").groups(text, "apscan_celem_1", "A")[0]
    three = tmp_path / "three.lib"
    three.write_text(text[:a] + text[a:b].replace("rise_capacitance_range (", "rise_capacitance_range (0.001, ")
                     + text[b:])
    assert any("has 3 numbers" in f for f in regen.cap_differences("apscan_celem_1", three, made))
    gone = tmp_path / "gone.lib"
    gone.write_text(text[:a] + re.sub(r"\n\s*fall_capacitance : [^;]*;", "", text[a:b]) + text[b:])
    assert any("fall_capacitance is None" in f for f in regen.cap_differences("apscan_celem_1", gone, made))
