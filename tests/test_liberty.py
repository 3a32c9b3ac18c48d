"""The committed Liberty views (views/lib, five corners, made by `make lib`):

- every corner's file has every cell, with every pin, arc, constraint and pulse of its spec;
- OpenSTA reads every file without a warning, OpenROAD reads them with the kit's tech LEF
  and our LEF (views/lef) without one, and the LEF pins are the Liberty pins;
- OpenSTA times a small netlist of our cells and its arrival time is the table's;
- a spot check re-simulates three table points per cell on this run's extraction (the
  function bench, its own deck) and agrees with tt27's tables within 5 %.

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
CON_POINTS = ((0, 0), (3, 3))  # the table's corners: fastest and slowest slews of both pins
ROWS = Path(__file__).parent / "fixtures" / "icg_setup_rows.yaml"


@pytest.mark.parametrize("name", CON_CELLS)
def test_constraint_holds_at_its_value(libs, extracted, tmp_path, name):
    """Every setup and hold (recovery and removal) of the cell at tt27 and ss125, at the
    table's fastest and slowest slews: 10 ps past the Liberty's value the cell does what its
    function says for that order of the edges (no pulse where the output holds, a full pulse
    where it changes)."""
    bad = []
    for p in concheck.points([name], kit.CI_CORNERS, CON_POINTS):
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
    an entered level must be reached within 10 % and ended there; the start must be settled."""
    band, eps = concheck.LEVEL * vdd, 1e-4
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
    # the stretch that decides: held from the first edge, entered from the second
    assert concheck.verdict([0, 0], ok_start, (0.0, vdd, 0.0), (0.0, 0.0, 0.0), [], vdd) != []
    assert concheck.verdict([0, 1], ok_start, (0.0, 0.0, 0.0), (0.0, vdd, vdd), [], vdd) == []
    # an observe step that should hold and pulses; the start not settled; a stretch missing
    assert concheck.verdict([1, 0, 0], (vdd,) * 3, (0, vdd, 0), (0, vdd, 0), [(0.0, band + eps, 0.0)], vdd) != []
    assert concheck.verdict([0, 0], (0.0, band + eps, band + eps), (0, 0, 0), (0, 0, 0), [], vdd) != []
    assert concheck.verdict([1, 0, 0], (vdd,) * 3, (0, vdd, 0), (0, vdd, 0), [], vdd) != []


def test_constraint_check_refuses_a_missing_table(libs, tmp_path):
    p = concheck.Point("apscan_icgte_1", "tt27", 1, "setup")
    text = LIBS["tt27"].read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace("timing_type : setup_rising;", "timing_type : setup_falling;"))
    with pytest.raises(concheck.ConCheckError, match="0 timing groups"):
        concheck.liberty_value(bad, p)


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
    rel, absolute = regen.TOLERANCE["cell_rise"]
    lim = rel * 1.0 + absolute
    for sign in (1, -1):
        assert diff(rise=1.0 + sign * 0.99 * lim) == []
        assert diff(rise=1.0 + sign * 1.01 * lim) != []
    con = 2 * char.tol(2 * char.ramp(char.CON_SLEWS[0]))
    assert diff(con=0.1 + 0.99 * con) == [] and diff(con=0.1 - 1.01 * con) != []
    rel, absolute = regen.TOLERANCE["fall_capacitance"]
    cap = rel * 0.005 + absolute
    assert diff(cap=0.005 + 0.99 * cap) == [] and diff(cap=0.005 - 1.01 * cap) != []
    assert diff(words="cell_fall") != []
    made.write_text(lib(1.0, 0.1, 0.005).rsplit("\n", 2)[0] + "\n")
    assert "lines" in regen.differences_within(base, made)[0]
