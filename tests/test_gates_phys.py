"""Gates of the physical checks, each at its limit: a case just inside that passes and one just
past that fails, on each side; every worst value judged or reported given unequal inputs in
both orders, so that min for max fails; a removed or garbled input fails. No tool runs: the
kit's DRC and LVS, OpenROAD, OpenSTA and ngspice are replaced in the module under test by fakes
that write made-up reports in the tools' formats (.lyrdb, .lvsdb, ORFS metrics and logs,
OpenSTA's report lines, waveforms), or the pure function holding the verdict is called.

What it pins, by module (apscan/flow/):
- drc: markers counted per rule over every .lyrdb of a run (zero markers: exit 0, one: 1); a
  missing report, one cut short and one without its <items> section are errors; a sheet's
  markers handed to the part whose band holds them (clamped at the first and last part, once
  per part a marker lands in); the density deck's chip area and its boundary markers.
- lvs: verdict() from the .lvsdb cross-reference (short and long format) and the log: one
  circuit of several mismatched, no .lvsdb, a garbled one, a log without "Netlists match";
  run()'s exit codes (flat and deep) and its port order.
- abut: the cell harness's verdict (markers summed, LVS), the matrices' verdict (one entry
  with a marker), markers charged to the nearest seam of their row inside a block (GAP / 2
  round it), a block's width the wider row's, the reach (the farthest overhang), the nearest
  approach per band, the kit cover's nearest cell and narrow cells, the outline's height.
- viastack: a harness's verdict (markers, LVS; none for a slice without devices), the pad
  claims to 0.5 nm, pads' and the reach's extents (the longest pad), the keep-out, positions
  from -reach to width + reach, stacks on a copy `spacing` apart, the copy pitch, markers and
  touching spots reported as x from..to, the edge facing the stack, the DEF's crossing.
- orfs: metrics and logs read back (pin access: the last count, the global router's where
  the detailed router gave none, none at all a problem; the power grid's word per net), every
  verdict's metric missing is a problem; the rails check seeing no slice is an error.
- rows: a check that failed, a rail off its followpin, scan slices abutting unjoined are
  flagged; a run that checked no slice, or wrote no result, is an error.
- block: the run's verdict (DRC markers, LVS, missing cells, STA per corner and mode, the
  shift and the clock test per corner); density markers counted (no report is an error) and
  each layer's density against its min and max; the shift's logic levels (80 % / 20 % VDD,
  read at the end of a run of equal steps); the clock test's pulse width limit (half the
  shorter clock period less 0.25 ns), its shortest pulses reported, the period within 5 %,
  no rise where the gate is off, runts.
- blockspec: sta()'s verdict (violating endpoints, worst slacks below 0, design-rule counts,
  loops left, unannotated and partially annotated nets, OpenSTA's no-path slack), its log
  incomplete an error. The spec comparison's tolerance and one SPEF per RC corner are in
  tests/test_blockspec.py, beside the block spec's other tests.
"""
from __future__ import annotations

import json
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from apscan import kit
from apscan import template as T
from apscan.flow import abut, block, blockspec, drc, lvs, orfs, rows, viastack
from apscan.flow.block import Netlist

BOUNDARY = kit.LAYERS["prBoundary.boundary"]


def proc(returncode: int = 0, stdout: str = "") -> SimpleNamespace:
    return SimpleNamespace(returncode=returncode, stdout=stdout, stderr="")


# --- made-up KLayout report databases ------------------------------------------------------------
def lyrdb(path: Path, markers: list[tuple[str, str, object]], refs: dict[str, list[tuple[float, float]]] = None,
          top: str = "TOP") -> Path:
    """A .lyrdb as KLayout writes it: markers (rule, cell, value: a DBox, a DEdgePair or None),
    cells other than top placed in top at refs[cell] = [(x, y), ...]."""
    db = rdb.ReportDatabase("made up")
    db.top_cell_name = top
    cells = {top: db.create_cell(top)}
    for name, at in (refs or {}).items():
        cells[name] = db.create_cell(name)
        for x, y in at:
            cells[name].add_reference(rdb.RdbReference(kdb.DCplxTrans(x, y), cells[top].rdb_id()))
    cats = {}
    for rule, cell, value in markers:
        if rule not in cats:
            cats[rule] = db.create_category(rule)
        if cell not in cells:
            cells[cell] = db.create_cell(cell)
        item = db.create_item(cells[cell].rdb_id(), cats[rule].rdb_id())
        if value is not None:
            item.add_value(value)
    path.parent.mkdir(parents=True, exist_ok=True)
    db.save(str(path))
    return path


def box_at(x: float, y: float) -> kdb.DBox:
    return kdb.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05)


# ================================================================================================
# drc
# ================================================================================================
def fake_drc(monkeypatch, write):
    """drc._run_drc_py replaced: a fresh run folder, `write(run_dir)` puts the made-up reports."""
    def run_drc_py(gds, top, run_dir, switches):
        run_dir.mkdir(parents=True, exist_ok=True)
        write(run_dir)
        return proc(1)
    monkeypatch.setattr(drc, "_run_drc_py", run_drc_py)


def test_drc_counts_every_marker_by_rule_over_every_report(tmp_path):
    """Two reports (main and extra decks): markers summed per rule, the quotes KLayout puts
    round a rule name taken off."""
    run = tmp_path / "drc"
    lyrdb(run / "x_main.lyrdb", [("M1.a", "TOP", box_at(0, 0)), ("M1.a", "TOP", box_at(1, 0)),
                                 ("Cnt.b", "TOP", box_at(2, 0))])
    lyrdb(run / "x_extra.lyrdb", [("M1.a", "TOP", box_at(3, 0)), ("NW.b", "TOP", None)])
    assert drc.count_violations(run) == {"M1.a": 3, "Cnt.b": 1, "NW.b": 1}


@pytest.mark.parametrize("markers,code", [(0, 0), (1, 1), (2, 1)])
def test_drc_verdict_zero_markers_only(monkeypatch, tmp_path, capsys, markers, code):
    """drc.main: no marker passes, one fails."""
    fake_drc(monkeypatch, lambda d: lyrdb(d / "x_main.lyrdb", [("M1.a", "TOP", box_at(k, 0)) for k in range(markers)]))
    assert drc.main([str(tmp_path / "x.gds"), "TOP", str(tmp_path / "drc")]) == code
    assert f"DRC TOP: {markers} violation(s)" in capsys.readouterr().out


@pytest.mark.parametrize("counts,fails", [({}, False), ({"M1.b": 1}, True), ({"M1.b": 1, "Cnt.b": 1}, True)],
                         ids=["none", "one", "two-rules"])
def test_cell_drc_step_zero_markers_only(monkeypatch, tmp_path, counts, fails):
    """The flow's DRC step of a cell (apscan.flow.cell.step_drc): no marker passes, one fails."""
    from apscan.flow import cell as flow
    monkeypatch.setattr(drc, "run", lambda *a, **k: dict(counts))
    if fails:
        with pytest.raises(flow.StepFailed, match=f"{sum(counts.values())} violation"):
            flow.step_drc("apscan_celem_1", tmp_path)
    else:
        assert flow.step_drc("apscan_celem_1", tmp_path) == "0 violations"


def test_drc_one_marker_in_the_second_report_fails(monkeypatch, tmp_path):
    def write(d):
        lyrdb(d / "x_a_main.lyrdb", [])
        lyrdb(d / "x_b_extra.lyrdb", [("OffGrid.Metal1", "TOP", box_at(0, 0))])
    fake_drc(monkeypatch, write)
    assert drc.main([str(tmp_path / "x.gds"), "TOP", str(tmp_path / "drc")]) == 1


def _cut_short(d: Path):
    text = lyrdb(d / "x_main.lyrdb", [("M1.a", "TOP", box_at(0, 0))]).read_text()
    (d / "x_main.lyrdb").write_text(text[: text.index("<items>") + 20])


def _no_items(d: Path):
    text = lyrdb(d / "x_main.lyrdb", []).read_text()
    start, end = text.index("<items>"), text.index("</items>") + len("</items>")
    (d / "x_main.lyrdb").write_text(text[:start] + text[end:])


def _not_a_report(d: Path):
    (d / "x_main.lyrdb").write_text('<?xml version="1.0" encoding="utf-8"?>\n<netlist><items/></netlist>\n')


@pytest.mark.parametrize("damage", [lambda d: None, _cut_short, _no_items, _not_a_report],
                         ids=["no-report", "cut-short", "no-items-section", "not-a-report-database"])
def test_drc_missing_or_garbled_report_is_an_error(monkeypatch, tmp_path, damage):
    fake_drc(monkeypatch, damage)
    with pytest.raises(drc.DrcError):
        drc.run(tmp_path / "x.gds", "TOP", tmp_path / "drc")


PITCH = T.HEIGHT + drc.SHEET_GAP


def sheet_gds(tmp_path: Path, names: list[str]) -> Path:
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("SHEET")
    for j, n in enumerate(names):
        c = layout.create_cell(n)
        c.shapes(layout.layer(*BOUNDARY)).insert(kdb.Box(0, 0, 960, round(T.HEIGHT * 1000)))
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(0, round(j * PITCH * 1000))))
    path = tmp_path / "sheet.gds"
    layout.write(str(path))
    return path


PARTS = ["p0", "p1", "p2"]


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_sheet_markers_go_to_the_part_whose_band_holds_them(tmp_path, order):
    """A marker in part 0's band, one in part 2's, one below the sheet (part 0), one past the
    last part (part 2): each in its part's coordinates; part 1 has none."""
    markers = [("M1.a", "SHEET", box_at(1.0, 3.0)), ("M2.a", "SHEET", box_at(1.0, 2 * PITCH + 4.0)),
               ("M3.a", "SHEET", box_at(1.0, -20.0)), ("M4.a", "SHEET", box_at(1.0, 3 * PITCH + 9.0))]
    if order == "reversed":
        markers.reverse()
    lyrdb(tmp_path / "drc" / "s_main.lyrdb", markers, top="SHEET")
    got = drc.sheet_markers(tmp_path / "drc", sheet_gds(tmp_path, PARTS), PARTS)
    assert got["p1"] == []
    assert sorted(r for r, _, _ in got["p0"]) == ["M1.a", "M3.a"]
    assert sorted(r for r, _, _ in got["p2"]) == ["M2.a", "M4.a"]
    nums = {r: n for items in got.values() for r, _, n in items}
    assert nums["M1.a"] == pytest.approx([0.95, 2.95, 1.05, 3.05])
    assert nums["M2.a"] == pytest.approx([0.95, 3.95, 1.05, 4.05])  # part 2's own y
    assert nums["M4.a"] == pytest.approx([0.95, PITCH + 8.95, 1.05, PITCH + 9.05])
    assert drc.by_rule(got["p0"]) == {"M1.a": 1, "M3.a": 1}


def test_sheet_marker_counted_once_per_part_it_lands_in(tmp_path):
    """A marker of a cell placed twice in part 0 counts once there; one of a cell placed in
    part 0 and in part 2 counts once in each."""
    refs = {"twice": [(0.0, 1.0), (0.5, 1.0)], "apart": [(0.0, 1.0), (0.0, 2 * PITCH + 1.0)]}
    lyrdb(tmp_path / "drc" / "s_main.lyrdb",
          [("V1.a", "twice", box_at(0.2, 0.2)), ("V2.a", "apart", box_at(0.2, 0.2))], refs, top="SHEET")
    got = drc.sheet_markers(tmp_path / "drc", sheet_gds(tmp_path, PARTS), PARTS)
    assert drc.by_rule(got["p0"]) == {"V1.a": 1, "V2.a": 1}
    assert drc.by_rule(got["p1"]) == {}
    assert drc.by_rule(got["p2"]) == {"V2.a": 1}


@pytest.mark.parametrize("damage", [lambda d: None, _cut_short, _no_items],
                         ids=["no-report", "cut-short", "no-items-section"])
def test_sheet_markers_missing_or_garbled_report_is_an_error(tmp_path, damage):
    run = tmp_path / "drc"
    run.mkdir(parents=True)
    damage(run)
    with pytest.raises(drc.DrcError):
        drc.sheet_markers(run, sheet_gds(tmp_path, PARTS), PARTS)


def test_sheet_markers_part_missing_from_the_gds_is_an_error(tmp_path):
    lyrdb(tmp_path / "drc" / "s_main.lyrdb", [], top="SHEET")
    with pytest.raises(drc.DrcError, match="no part p3"):
        drc.sheet_markers(tmp_path / "drc", sheet_gds(tmp_path, PARTS), PARTS + ["p3"])


def test_density_area_and_its_boundary_markers(monkeypatch, tmp_path):
    def write(d):
        (d / "run_drc.out").write_text("No prBoundary found. Using layout extent for chip area: 123.5 um^2\n")
        lyrdb(d / "x_density.lyrdb", [("DEN.BND.a", "TOP", box_at(0, 0)), ("M1.j", "TOP", box_at(1, 0))])
    fake_drc(monkeypatch, write)
    assert drc.density_area(tmp_path / "x.gds", "TOP", tmp_path / "den") == ("extent", 123.5, {"DEN.BND.a": 1})


@pytest.mark.parametrize("missing", ["area", "report"])
def test_density_area_missing_word_or_report_is_an_error(monkeypatch, tmp_path, missing):
    def write(d):
        (d / "run_drc.out").write_text("" if missing == "area" else
                                       "Using prBoundary (189/0) for chip area: 10 um^2\n")
        if missing != "report":
            lyrdb(d / "x_density.lyrdb", [])
    fake_drc(monkeypatch, write)
    with pytest.raises(drc.DrcError):
        drc.density_area(tmp_path / "x.gds", "TOP", tmp_path / "den")


# ================================================================================================
# lvs
# ================================================================================================
# the kit's .lvsdb, short format: the layout (J), the reference (H) and the cross-reference (Z);
# the layout's own X( lines (subcircuit instances) must not be read as the cross-reference
LVSDB = """#%lvsdb-klayout
J(
 W(top)
 U(0.001)
 X(sub
  R((0 0) (1 1))
 )
 X(top
  X(1 sub Y(0 0))
 )
)
H(
 X(SUB
 )
 X(TOP
 )
)
Z(
 X(sub SUB {sub}
  Z(
   N(1 1 1)
  )
 )
 X(top TOP {top}
  Z(
   N(1 2 1)
   D(1 1 1)
  )
 )
)
"""
LVSDB_LONG = """#%lvsdb-klayout
layout(
 top(top)
)
xref(
 circuit(sub SUB {sub}
  xref(
   net(1 1 match)
  )
 )
 circuit(top TOP {top}
  xref(
   net(1 2 match)
  )
 )
)
"""
LOG_MATCH = "INFO : Congratulations! Netlists match.\n"
LOG_MISMATCH = "ERROR : Netlists don't match\n"


def lvs_run_dir(tmp_path: Path, lvsdb: str | None, log: str | None, top: str = "top") -> Path:
    run = tmp_path / "lvs"
    run.mkdir(parents=True, exist_ok=True)
    if lvsdb is not None:
        (run / f"{top}.lvsdb").write_text(lvsdb)
    if log is not None:
        (run / f"{top}.log").write_text(log)
    return run


@pytest.mark.parametrize("fmt,ok_word,bad_word", [(LVSDB, "1", "0"), (LVSDB_LONG, "match", "mismatch")],
                         ids=["short", "long"])
@pytest.mark.parametrize("which", [None, "sub", "top"])
def test_lvs_verdict_one_circuit_mismatched_fails(tmp_path, fmt, ok_word, bad_word, which):
    status = {c: (bad_word if c == which else ok_word) for c in ("sub", "top")}
    ok, why = lvs.verdict(lvs_run_dir(tmp_path, fmt.format(**status), LOG_MATCH), "top")
    assert ok == (which is None), why
    if which is None:
        assert why == "2 circuit(s) match"
    else:
        assert why == f"mismatch in {which}/{which.upper()} ({bad_word})"


@pytest.mark.parametrize("case", ["no-lvsdb", "garbled-lvsdb", "empty-lvsdb", "no-log", "log-says-mismatch"])
def test_lvs_verdict_without_its_inputs_fails(tmp_path, case):
    good = LVSDB.format(sub="1", top="1")
    lvsdb = {"no-lvsdb": None, "garbled-lvsdb": good[: good.index("Z(")], "empty-lvsdb": ""}.get(case, good)
    log = {"no-log": None, "log-says-mismatch": LOG_MISMATCH}.get(case, LOG_MATCH)
    ok, why = lvs.verdict(lvs_run_dir(tmp_path, lvsdb, log), "top")
    assert not ok and why, case


def fake_lvs_tool(monkeypatch, code: int, lvsdb: str | None, lvs_log: str | None):
    def run(cmd, log=None, **kw):
        run_dir = Path(next(c for c in cmd if c.startswith("--run_dir=")).split("=", 1)[1])
        top = next(c for c in cmd if c.startswith("--topcell=")).split("=", 1)[1]
        if lvsdb is not None:
            (run_dir / f"{top}.lvsdb").write_text(lvsdb)
        if lvs_log is not None:
            (run_dir / f"{top}.log").write_text(lvs_log)
        return proc(code)
    monkeypatch.setattr(lvs, "tools", SimpleNamespace(run=run))


@pytest.mark.parametrize("deep,code,status,want", [
    (False, 0, "1", True), (False, 0, "0", False), (True, 2, "0", False), (True, 0, "1", True)],
    ids=["flat-match", "flat-mismatch-exit-0", "deep-mismatch-exit-2", "deep-match"])
def test_lvs_run_reads_the_verdict_not_the_exit_code(monkeypatch, tmp_path, deep, code, status, want):
    fake_lvs_tool(monkeypatch, code, LVSDB.format(sub="1", top=status), LOG_MATCH if want else LOG_MISMATCH)
    cdl = tmp_path / "top.cdl"
    cdl.write_text(".SUBCKT top A Z VDD VSS\n.ENDS\n")
    ok, why = lvs.run(tmp_path / "top.gds", cdl, "top", tmp_path / "lvs", deep=deep)
    assert ok == want, why


@pytest.mark.parametrize("deep,lvsdb", [(False, True), (True, False)], ids=["flat-exit-1", "deep-exit-1-no-lvsdb"])
def test_lvs_run_that_failed_is_an_error(monkeypatch, tmp_path, deep, lvsdb):
    """Flat: any non-zero exit; deep: a non-zero exit without an .lvsdb."""
    fake_lvs_tool(monkeypatch, 1, LVSDB.format(sub="1", top="1") if lvsdb else None, LOG_MATCH)
    with pytest.raises(lvs.LvsError):
        lvs.run(tmp_path / "top.gds", tmp_path / "top.cdl", "top", tmp_path / "lvs", deep=deep)


def test_lvs_run_matching_netlists_with_ports_out_of_order_fails(monkeypatch, tmp_path):
    fake_lvs_tool(monkeypatch, 0, LVSDB.format(sub="1", top="1"), LOG_MATCH)
    cdl = tmp_path / "top.cdl"
    cdl.write_text(".SUBCKT top Z A VDD VSS\n.ENDS\n")
    ok, why = lvs.run(tmp_path / "top.gds", cdl, "top", tmp_path / "lvs", ports=["A", "Z", "VDD", "VSS"])
    assert not ok and "declares A Z VDD VSS" in why
    assert lvs.run(tmp_path / "top.gds", cdl, "top", tmp_path / "lvs", ports=["Z", "A", "VDD", "VSS"])[0]


@pytest.mark.parametrize("ok,code", [(True, 0), (False, 1)])
def test_lvs_main_exit(monkeypatch, ok, code):
    monkeypatch.setattr(lvs, "run", lambda *a, **k: (ok, "why"))
    assert lvs.main(["x.gds", "x.cdl", "top", "run"]) == code


# ================================================================================================
# abut
# ================================================================================================
@pytest.mark.parametrize("counts,ok,code", [({}, True, 0), ({"NW.b": 1}, True, 1), ({}, False, 1),
                                            ({"NW.b": 1, "M1.b": 2}, True, 1)],
                         ids=["clean", "one-marker", "LVS-mismatch", "three-markers-of-two-rules"])
def test_abut_cell_verdict(monkeypatch, tmp_path, capsys, counts, ok, code):
    """The cell's own harness: markers summed over the rules, LVS's word; both must be clean."""
    monkeypatch.setattr(abut, "harness", lambda *a: (tmp_path / "h.gds", tmp_path / "h.cdl", "abut_x"))
    monkeypatch.setattr(drc, "run", lambda *a, **k: dict(counts))
    monkeypatch.setattr(lvs, "run", lambda *a, **k: (ok, "made up"))
    assert abut.main(["apscan_celem_1", str(tmp_path)]) == code
    assert f"DRC {sum(counts.values())} violation(s)" in capsys.readouterr().out


E_A, E_B, E_C = ("kit", "s", "k_a"), ("kit", "s", "k_b"), ("kit", "s", "k_c")
H2 = 2 * T.HEIGHT


def placed_blocks(order: str) -> list[abut.Placed]:
    seams = [(0, 2.0, E_A), (0, 6.0, E_B), (1, 4.0, E_C)]
    if order == "reversed":
        seams.reverse()
    y1 = H2 + abut.GAP
    return [abut.Placed("b0", (0.0, 0.0, 10.0, H2), seams),
            abut.Placed("b1", (0.0, y1, 10.0, y1 + H2), [(0, 5.0, ("slice", "a", "b")), (1, 5.0, ("slice", "a", "b"))])]


@pytest.mark.parametrize("order", ["listed", "reversed"])
@pytest.mark.parametrize("x,y,want", [
    (3.9, 1.0, E_A), (4.1, 1.0, E_B), (3.0, T.HEIGHT - 0.001, E_A), (3.0, T.HEIGHT, E_C),
    (10 + abut.GAP / 2 - 0.001, 1.0, E_B), (10 + abut.GAP / 2 + 0.001, 1.0, ("outside", "", "")),
    (-abut.GAP / 2 + 0.001, 1.0, E_A), (-abut.GAP / 2 - 0.001, 1.0, ("outside", "", "")),
    (3.0, -abut.GAP / 2 + 0.001, E_A), (3.0, -abut.GAP / 2 - 0.001, ("outside", "", "")),
    (3.0, H2 + abut.GAP / 2 - 0.001, E_C), (3.0, H2 + abut.GAP / 2 + 0.001, ("slice", "a", "b"))],
    ids=["nearer-A", "nearer-B", "row-0-top", "row-1-bottom", "right-inside", "right-past", "left-inside",
         "left-past", "below-inside", "below-past", "above-inside", "above-past-next-block"])
def test_marker_charged_to_the_nearest_seam_of_its_row(order, x, y, want):
    assert abut._entry(placed_blocks(order), kdb.DPoint(x, y)) == want


def test_charge_counts_markers_per_entry_and_rule(tmp_path):
    lyrdb(tmp_path / "drc" / "b_main.lyrdb",
          [("NW.b", "TOP", box_at(3.9, 1.0)), ("NW.b", "TOP", box_at(1.0, 2.0)), ("pSD.b", "TOP", box_at(5.0, 1.0)),
           ("NW.b", "TOP", box_at(3.0, 10.0)), ("M1.b", "TOP", box_at(3.0, 200.0)), ("M2.b", "TOP", None)])
    got = abut.charge(tmp_path / "drc", placed_blocks("listed"))
    assert got == {E_A: {"NW.b": 2}, E_B: {"pSD.b": 1}, E_C: {"NW.b": 1},
                   ("outside", "", ""): {"M1.b": 1, "M2.b": 1}}


def results_with(*entries) -> list[dict]:
    return [{"name": "kit1", "what": "made up", "blocks": 1, "seconds": 1.0,
             "counts": {}, "entries": [list(e) for e in entries]}]


CLEAN_ENTRIES = [("kit", "apscan_celem_1", "sg13g2_inv_1", {}), ("kit", "apscan_celem_1", "sg13g2_nand2_1", {}),
                 ("slice", "apscan_celem_1", "apscan_celem_1", {}), ("control", "sg13g2_inv_1", "", {})]


@pytest.mark.parametrize("dirty", [None, 0, 1, 2, 3, "outside"])
def test_abut_matrices_verdict_one_entry_with_a_marker(monkeypatch, tmp_path, dirty):
    """abut --ci: every entry clean exits 0; one entry (kit, slice, control, or a marker outside
    every block) with one marker among clean ones exits 1."""
    rows_ = [list(e) for e in CLEAN_ENTRIES]
    if dirty == "outside":
        rows_.append(["outside", "", "", {"NW.b": 1}])
    elif dirty is not None:
        rows_[dirty][3] = {"NW.b": 1}
    res = results_with(*rows_)
    monkeypatch.setattr(abut, "slice_gds", lambda names, build: {n: tmp_path / f"{n}.gds" for n in names})
    monkeypatch.setattr(abut, "load", lambda gds: None)
    monkeypatch.setattr(abut, "is_scan", lambda layout, n: False)
    monkeypatch.setattr(abut, "kit_cells", lambda layout: ["sg13g2_inv_1", "sg13g2_nand2_1"])
    monkeypatch.setattr(abut, "kit_cover", lambda layout, kits: ["sg13g2_inv_1", "sg13g2_nand2_1"])
    monkeypatch.setattr(abut, "reach", lambda layout: 1.0)
    monkeypatch.setattr(abut, "run_all", lambda batches, gds, out, jobs: res)
    code = abut.matrices(["--ci", "--cells", "apscan_celem_1", "--out", str(tmp_path / "out"),
                          "--report", str(tmp_path / "abutment.md")])
    assert code == (0 if dirty is None else 1)


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_abut_report_counts_clean_pairs_and_sums_markers(order):
    rows_ = [("kit", "apscan_celem_1", "sg13g2_inv_1", {"NW.b": 2}), ("kit", "apscan_celem_1", "sg13g2_nand2_1", {}),
             ("kit", "apscan_celem_1", "sg13g2_buf_1", {}), ("slice", "apscan_celem_1", "apscan_celem_1", {}),
             ("control", "sg13g2_inv_1", "", {"M1.b": 1})]
    if order == "reversed":
        rows_.reverse()
    res = results_with(*rows_) + results_with(("kit", "apscan_celem_1", "sg13g2_inv_1", {"NW.b": 1, "pSD.b": 1}))
    meta = {"command": "test", "build": "b", "slices": ["apscan_celem_1"],
            "kits": ["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_nand2_1"],
            "jobs": 1, "wall_s": 60.0}
    text = "\n".join(abut.report_lines(meta, res))
    assert "- kit matrix: 2 of 3 slice/kit-cell pairs clean; markers NW.b 3 pSD.b 1" in text
    assert "- slice matrix: 1 of 1 pairs clean; markers 0" in text
    assert "- kit-only control: 1 marker(s) over 1 kit cells" in text


def slice_layout(cells: dict[str, tuple[float, float, list[tuple[float, float, float, float]]]]) -> kdb.Layout:
    """A layout of cells: name -> (width, height, Metal1 boxes in um), outline from (0, 0)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name, (w, h, boxes) in cells.items():
        c = layout.create_cell(name)
        c.shapes(layout.layer(*BOUNDARY)).insert(kdb.DBox(0, 0, w, h))
        for b in boxes:
            c.shapes(layout.layer(8, 0)).insert(kdb.DBox(*b))
    return layout


@pytest.mark.parametrize("longer", [0, 1])
def test_abut_block_is_as_wide_as_its_wider_row(longer):
    layout = slice_layout({"sa": (0.96, T.HEIGHT, []), "sb": (1.44, T.HEIGHT, [])})
    long_row, short_row = [("sa", False), ("sb", False), ("sa", False)], [("sa", False)]
    rows_ = (long_row, short_row) if longer == 0 else (short_row, long_row)
    ents = tuple([E_A] * (len(r) - 1) for r in rows_)
    top = layout.create_cell("batch")
    p = abut.draw(layout, top, abut.Block("blk", rows_, ents), 0.0)
    assert p.box == pytest.approx((0.0, 0.0, 3.36, H2))
    assert [(r, round(x, 4)) for r, x, _ in p.seams] == [(longer, 0.96), (longer, 2.4)]


@pytest.mark.parametrize("widths", [(3.36, 0.96), (0.96, 3.36)], ids=["wider-first", "wider-last"])
def test_abut_vdd_strap_right_of_the_wider_row(widths):
    """abut.join_vdd: the Metal2 strap joining the rows' VDD rails stands one site (0.48 um) right
    of the wider row, whichever row it is, and each row's Metal1 rail reaches it."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("h")
    abut.join_vdd(layout, top, list(widths))
    m2 = [b for b in top.shapes(layout.layer(10, 0)).each()]
    assert len(m2) == 1 and m2[0].dbox.center().x == pytest.approx(3.36 + 0.48)
    rails = sorted((s.dbox for s in top.shapes(layout.layer(8, 0)).each()), key=lambda b: b.bottom)
    assert [(r.left, r.right) for r in rails] == [(w, pytest.approx(3.84 + T.RAIL_W / 2)) for w in widths]


@pytest.mark.parametrize("first", ["left", "right"])
def test_abut_reach_takes_the_farthest_overhang(first):
    """One cell draws 0.3 um past its left edge, the other 0.1 past its right: the reach is
    NW.b plus 0.3, whichever comes first."""
    cells = {"left": (0.96, T.HEIGHT, [(-0.3, 1.0, 0.5, 1.5)]), "right": (0.96, T.HEIGHT, [(0.5, 1.0, 1.06, 1.5)])}
    layout = slice_layout(dict(sorted(cells.items(), key=lambda kv: kv[0] != first)))
    assert abut.reach(layout) == T.snap(kit.rule("NW.b") + 0.3)


@pytest.mark.parametrize("nearer", ["left", "right"])
def test_abut_edge_profile_keeps_the_nearest_shape_per_band(nearer):
    """Two Metal1 shapes in one band of height, 0.1 and 0.2 um inside the left and right
    edges (the cell stands both ways round): the nearest, 0.1, is kept, either way."""
    d_left, d_right = (0.1, 0.2) if nearer == "left" else (0.2, 0.1)
    layout = slice_layout({"sg13g2_t": (2.0, T.ROW_H, [(d_left, 1.0, d_left + 0.1, 1.04),
                                                      (2.0 - d_right - 0.1, 1.0, 2.0 - d_right, 1.04)])})
    near, _ = abut.edge_profile(layout, "sg13g2_t", 0.5)
    assert near == {("8/0", 20): 100}


@pytest.mark.parametrize("nearer", ["sg13g2_a", "sg13g2_b"])
def test_kit_cover_keeps_the_nearest_cell(monkeypatch, nearer):
    other = "sg13g2_b" if nearer == "sg13g2_a" else "sg13g2_a"
    profiles = {nearer: ({("8/0", 3): 50}, set()), other: ({("8/0", 3): 100}, set())}
    monkeypatch.setattr(abut, "reach", lambda layout: 1.0)
    monkeypatch.setattr(abut, "edge_profile", lambda layout, k, within: profiles[k])
    monkeypatch.setattr(abut, "outline", lambda layout, k: kdb.DBox(0, 0, 5.0, T.ROW_H))
    assert abut.kit_cover(None, ["sg13g2_a", "sg13g2_b"]) == [nearer]


@pytest.mark.parametrize("width,kept", [(2.0 - 0.005, ["sg13g2_a"]), (2.0, ["sg13g2_b"])], ids=["narrower", "at-twice"])
def test_kit_cover_keeps_a_cell_narrower_than_twice_the_reach(monkeypatch, width, kept):
    """Reach 1.0: a kit cell 1.995 wide is kept for its width, one 2.0 wide is not (the other
    cell, first in the list, covers the one band both show)."""
    profiles = {k: ({("8/0", 3): 100}, set()) for k in ("sg13g2_a", "sg13g2_b")}
    monkeypatch.setattr(abut, "reach", lambda layout: 1.0)
    monkeypatch.setattr(abut, "edge_profile", lambda layout, k, within: profiles[k])
    monkeypatch.setattr(abut, "outline", lambda layout, k: kdb.DBox(0, 0, width if k == "sg13g2_a" else 5.0, T.ROW_H))
    assert abut.kit_cover(None, ["sg13g2_b", "sg13g2_a"]) == kept


@pytest.mark.parametrize("cell_name,box,ok", [
    ("sx", (0, 0, 960, 7560), True), ("sx", (0, 0, 960, 7561), False), ("sx", (0, 0, 960, 7559), False),
    ("sx", (1, 0, 960, 7560), False), ("sx", (0, 1, 960, 7561), False),
    ("sg13g2_x", (0, 0, 960, 3780), True), ("sg13g2_x", (0, 0, 960, 3781), False),
    ("sg13g2_x", (0, 0, 960, 7560), False)])
def test_abut_outline_height_to_the_database_unit(cell_name, box, ok):
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.create_cell(cell_name).shapes(layout.layer(*BOUNDARY)).insert(kdb.Box(*box))
    if ok:
        assert abut.outline(layout, cell_name).width() == pytest.approx(0.96)
    else:
        with pytest.raises(abut.AbutError):
            abut.outline(layout, cell_name)


def test_abut_entries_sum_over_batches():
    res = results_with(("kit", "s", "k", {"NW.b": 1})) + results_with(("kit", "s", "k", {"NW.b": 2, "M1.b": 1}))
    assert abut.entries(res) == {("kit", "s", "k"): {"NW.b": 3, "M1.b": 1}}


# ================================================================================================
# viastack
# ================================================================================================
def made_stack(lengths: dict[str, float] | None = None, height: float = 0.4, site: float = 0.48,
               phases: dict[str, list[float]] | None = None) -> dict:
    """A made-up platform stack: one box per layer, centred, `lengths` along the rail (1.0
    where not given), `height` across it; pads as kit.PDN_STACK_PADS claims unless lengths
    names them."""
    shapes = {}
    for lay in viastack.STACK_LAYERS:
        if lengths is None and lay in kit.PDN_STACK_PADS:
            ln, h = kit.PDN_STACK_PADS[lay]
        else:
            ln, h = (lengths or {}).get(lay, 1.0), height
        shapes[lay] = [[-ln / 2, -h / 2, ln / 2, h / 2]]
    return {"shapes": shapes, "vias": ["stk"], "fill": [], "stripe_w": 2.0, "followpin_w": 0.44, "site": site,
            "phases": phases or {"VDD": [0.0], "VSS": [0.24]}, "stripes": {}, "crossings": 2}


@pytest.mark.parametrize("drc_,lvs_ok,ok", [({}, True, True), ({}, None, True), ({"M2.b": 1}, True, False),
                                            ({"M2.b": 1}, None, False), ({}, False, False)])
def test_viastack_harness_verdict(drc_, lvs_ok, ok):
    """No marker, and LVS match (or no LVS: a slice without devices)."""
    r = viastack.Result("x", drc=dict(drc_), lvs_ok=lvs_ok)
    assert r.ok == ok and r.markers == sum(drc_.values())


@pytest.mark.parametrize("layer", viastack.PAD_LAYERS)
@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("delta", [-6e-4, -4e-4, 4e-4, 6e-4])
def test_pad_claim_to_half_a_nanometre(layer, axis, delta):
    """One pad's measured size 0.4 nm off its claim passes, 0.6 nm off fails; the others exact."""
    measured = {k: tuple(v) for k, v in kit.PDN_STACK_PADS.items()}
    size = list(measured[layer])
    size[axis] += delta
    measured[layer] = tuple(size)
    bad = viastack.check_pads(measured, kit.PDN_STACK_PADS)
    assert len(bad) == (1 if abs(delta) > 5e-4 else 0), bad
    if bad:
        assert bad[0].startswith(f"{layer}: claimed")


def test_pad_claim_without_a_measured_or_claimed_layer_fails():
    measured = {k: v for k, v in kit.PDN_STACK_PADS.items() if k != "Metal3"}
    assert viastack.check_pads(measured, kit.PDN_STACK_PADS) == [
        f"Metal3: claimed {tuple(kit.PDN_STACK_PADS['Metal3'])}, the platform's stack None"]
    claimed = {k: v for k, v in kit.PDN_STACK_PADS.items() if k != "Metal4"}
    assert viastack.check_pads(kit.PDN_STACK_PADS, claimed) == [
        "Metal4: a pad of the platform's stack not in the claim"]


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_pads_span_every_box_of_a_layer(order):
    stack = made_stack()
    boxes = [[-1.0, -0.1, 0.5, 0.1], [-0.5, -0.3, 1.2, 0.2]]
    stack["shapes"]["Metal2"] = boxes if order == "listed" else boxes[::-1]
    assert viastack.pads(stack)["Metal2"] == (2.2, 0.5)


@pytest.mark.parametrize("longest", ["Metal1", "TopMetal1"])
def test_viastack_reach_takes_the_longest_pad(longest):
    stack = made_stack({longest: 3.0, "Metal3": 2.0})
    assert viastack.reach(stack) == T.snap(1.5 + kit.rule("Mn.e"))


def test_viastack_keepout_and_spacing():
    stack = made_stack({}, height=0.4)
    assert viastack.keepout(stack, "Metal2") == T.snap(0.2 + kit.rule("Mn.b"))
    r = viastack.reach(stack)
    assert viastack.spacing(stack) == T.snap(2 * r + 2.0 + kit.rule("TM1.b"))


@pytest.mark.parametrize("extra,copies", [(0.0, 1), (-0.005, 2)])
def test_stacks_on_one_copy_at_least_spacing_apart(extra, copies):
    sep = viastack.spacing(made_stack({}))
    assert len(viastack.pack([(0.0, "VDD"), (T.snap(sep + extra), "VSS")], sep)) == copies


@pytest.mark.parametrize("extra,sites", [(0.0, 0), (0.005, 1)])
def test_copy_pitch_is_the_next_whole_site(extra, sites):
    """A need of exactly k sites takes k sites; 5 nm more takes k + 1."""
    stack = made_stack({})
    fixed = 2 * viastack.reach(stack) + stack["stripe_w"] + kit.rule("TM1.b")
    k = -(-fixed // 0.48) + 1
    width = T.snap(k * 0.48 - fixed + extra)
    assert viastack.pitch(width, stack) == T.snap((k + sites) * 0.48)


def test_positions_from_minus_reach_to_width_plus_reach():
    """A phase that puts a stack centre exactly at -reach and at width + reach: both are
    positions; 5 nm narrower, or the phase 5 nm lower, the outermost is not."""
    stack = made_stack({})
    r, site = viastack.reach(stack), 0.48
    q = round((-r) % site, 4)
    w = T.snap(10 * site - 2 * r)
    stack["phases"] = {"VDD": [q]}
    xs = [x for x, _ in viastack.positions(w, False, stack)]
    assert min(xs) == pytest.approx(-r) and max(xs) == pytest.approx(w + r)
    assert max(x for x, _ in viastack.positions(T.snap(w - 0.005), False, stack)) == pytest.approx(w + r - site)
    stack["phases"] = {"VDD": [round(q - 0.005, 4)]}
    assert min(x for x, _ in viastack.positions(w, False, stack)) == pytest.approx(-r - 0.005 + site)


def test_positions_mirrored_only_for_a_slice_that_flips():
    stack = made_stack({}, phases={"VDD": [0.1]})
    plain = {round(x % 0.48, 4) for x, _ in viastack.positions(3.0, False, stack)}
    both = {round(x % 0.48, 4) for x, _ in viastack.positions(3.0, True, stack)}
    assert plain == {0.1} and both == {0.1, 0.38}


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_stack_stripe_spans_every_rail_and_pad(order):
    stack = made_stack({})
    tm1 = [[-0.5, -0.3, 0.5, 0.1], [-0.5, -0.1, 0.5, 0.3]]
    stack["shapes"]["TopMetal1"] = tm1 if order == "listed" else tm1[::-1]
    stripe = viastack._stack_boxes(stack, 5.0, "VDD")[-1]
    assert stripe[0] == "TopMetal1"
    assert stripe[1] == kdb.Box(4000, -300, 6000, round(T.HEIGHT * 1000) + 300)


TOP = "viastack_x"
COPIES = [(0.0, [(-1.0, "VSS"), (3.0, "VDD")]), (20.0, [(1.0, "VDD")])]


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_viastack_markers_where_reported(order):
    """Markers traced to the nearest stack of their copy (clamped to the first and last copy)
    and the nearest rail: x from the least to the greatest; of an edge pair, the edge
    farther from the rail is the slice's."""
    on_rail, off_rail = [0.0, 3.78, 1.0, 3.78], [0.0, 4.2, 1.0, 4.2]
    items = [("M2.b", TOP, [2.9, 3.5, 3.1, 3.6]), ("M2.b", TOP, [21.2, 3.9, 21.3, 4.0]),
             ("M3.b", TOP, [2.95] + on_rail[1:] + [2.95] + off_rail[1:]),
             ("M3.b", TOP, [-30.0, -0.1, -29.9, 0.1]), ("M3.b", TOP, [100.0, 7.5, 100.1, 7.6]),
             ("M1.a", "other", [0.0, 0.0, 1.0, 1.0])]
    if order == "reversed":  # the markers the other way round, the edge pair's edges too
        items = [(r, c, (n[4:] + n[:4]) if len(n) == 8 else n) for r, c, n in reversed(items)]
    got = viastack.markers(items, TOP, COPIES, 20.0)
    assert got == {"M1.a": ["in other"],
                   "M2.b": ["y=3.78 x=1..3 (2), against y "],
                   "M3.b": ["y=0 x=-1..-1 (1), against y ", "y=3.78 x=3..3 (1), against y 4.2",
                            "y=7.56 x=1..1 (1), against y "]}


def test_touching_spots_from_least_to_greatest(tmp_path):
    """Metal2 of the slice along the VDD rail from x = 0 to 10: stacks at 1, 3 and 5 touch it,
    one at 20 and a VSS stack do not."""
    layers = viastack.kit_layers()
    layout = kdb.Layout()
    layout.dbu = 0.001
    c = layout.create_cell("sl")
    c.shapes(layout.layer(*layers["Metal2"])).insert(kdb.DBox(0, 3.7, 10, 3.86))
    gds = tmp_path / "h.gds"
    layout.write(str(gds))
    copies = [(0.0, [(5.0, "VDD"), (2.0, "VSS")]), (30.0, [(20.0, "VDD"), (1.0, "VDD")]), (60.0, [(3.0, "VDD")])]
    assert viastack.touching(gds, "sl", made_stack({}), copies) == {"Metal2": ["y=3.78 x=1..5 (3)"]}


@pytest.mark.parametrize("box,ok", [((0, 0, 960, 7560), True), ((0, 0, 960, 7561), False),
                                    ((0, 0, 960, 7559), False), ((1, 0, 961, 7560), False)])
def test_viastack_slice_outline_to_the_database_unit(box, ok):
    layout = kdb.Layout()
    layout.dbu = 0.001
    c = layout.create_cell("sx")
    c.shapes(layout.layer(*BOUNDARY)).insert(kdb.Box(*box))
    if ok:
        assert viastack.slice_facts(layout, c) == (pytest.approx(0.96), True)
    else:
        with pytest.raises(viastack.ViaStackError):
            viastack.slice_facts(layout, c)


def def_text(via_dx: int = 0, vss_stripe_w: int = 2000, units: bool = True, vias: bool = True) -> str:
    """A pdngen DEF: rows from x = 20 um, site 0.48; a VDD and a VSS TopMetal1 stripe, each
    crossing a followpin of its net with the via `stk` (every stack layer) at the crossing."""
    rects = "".join(f"  + RECT {lay} ( -500 -200 ) ( 500 200 )\n" for lay in viastack.STACK_LAYERS)
    return ("VERSION 5.8 ;\nDESIGN viastack ;\n" + ("UNITS DISTANCE MICRONS 1000 ;\n" if units else "") +
            "ROW ROW_0 CoreSite 20000 20000 N DO 333 BY 1 STEP 480 0 ;\n"
            "ROW ROW_1 CoreSite 20000 23780 FS DO 333 BY 1 STEP 480 0 ;\n" +
            (f"VIAS 1 ;\n- stk\n{rects} ;\nEND VIAS\n" if vias else "") +
            "SPECIALNETS 2 ;\n"
            "- VDD ( * VDD ) + USE POWER\n"
            "  + ROUTED TopMetal1 2000 + SHAPE STRIPE ( 50000 10000 ) ( 50000 190000 )\n"
            "  NEW Metal1 440 + SHAPE FOLLOWPIN ( 20000 23780 ) ( 180000 23780 )\n"
            f"  NEW TopMetal1 0 ( {50000 + via_dx} 23780 ) stk\n ;\n"
            "- VSS ( * VSS ) + USE GROUND\n"
            f"  + ROUTED TopMetal1 {vss_stripe_w} + SHAPE STRIPE ( 80000 10000 ) ( 80000 190000 )\n"
            "  NEW Metal1 440 + SHAPE FOLLOWPIN ( 20000 20000 ) ( 180000 20000 )\n"
            f"  NEW TopMetal1 0 ( {80000 + via_dx} 20000 ) stk\n ;\n"
            "END SPECIALNETS\nEND DESIGN\n")


def test_read_def_takes_the_via_at_the_crossing(tmp_path):
    (tmp_path / "a.def").write_text(def_text())
    got = viastack.read_def(tmp_path / "a.def")
    assert got["vias"] == ["stk"] and got["crossings"] == 2
    assert got["phases"] == {"VDD": [0.24], "VSS": [0.0]} and got["stripe_w"] == 2.0 and got["followpin_w"] == 0.44
    assert viastack.pads(got)["Metal2"] == (1.0, 0.4)


@pytest.mark.parametrize("damage,words", [
    (dict(via_dx=1), "nothing on"), (dict(vss_stripe_w=2010), "more than one width"),
    (dict(units=False), "no UNITS"), (dict(vias=False), "no VIAS section")],
    ids=["via-1nm-off", "two-stripe-widths", "no-units", "no-vias-section"])
def test_read_def_via_off_the_crossing_or_def_garbled_is_an_error(tmp_path, damage, words):
    """A via 1 nm off the crossing is not the crossing's; stripes of two widths, a DEF without
    its units or its VIAS section: errors."""
    (tmp_path / "a.def").write_text(def_text(**damage))
    with pytest.raises(viastack.ViaStackError, match=words):
        viastack.read_def(tmp_path / "a.def")


@pytest.mark.parametrize("case,code", [("clean", 0), ("one-marker", 1), ("lvs-mismatch", 1), ("pad-claim-off", 1)])
def test_viastack_main_verdict(monkeypatch, tmp_path, case, code):
    cells = ["apscan_celem_1", "apscan_fill_1"]
    for c in cells:
        (tmp_path / "b" / c).mkdir(parents=True)
        for ext in ("gds", "cdl"):
            (tmp_path / "b" / c / f"{c}.{ext}").write_text("")
    res = {(c, ""): viastack.Result(c, positions=4, copies=2, lvs_ok=True if c == "apscan_celem_1" else None)
           for c in cells}
    if case == "one-marker":
        res[("apscan_fill_1", "")].drc = {"M2.b": 1}
    elif case == "lvs-mismatch":
        res[("apscan_celem_1", "")].lvs_ok = False
    stack = made_stack()
    if case == "pad-claim-off":
        monkeypatch.setitem(kit.PDN_STACK_PADS, "Metal3", (1.93, 0.2006))
    monkeypatch.setattr(viastack, "platform_stack", lambda out: stack)
    monkeypatch.setattr(viastack, "run", lambda jobs, build, stack, out: (res, {}))
    (tmp_path / "o").mkdir()
    assert viastack.main([*cells, "--build", str(tmp_path / "b"), "--out", str(tmp_path / "o")]) == code


@pytest.mark.parametrize("off,code", [(0.0, 0), (0.0006, 1)])
def test_viastack_stack_only_verdict(monkeypatch, tmp_path, off, code):
    stack = made_stack()
    monkeypatch.setattr(viastack, "platform_stack", lambda out: stack)
    monkeypatch.setitem(kit.PDN_STACK_PADS, "Metal5", (1.93 + off, 0.62))
    assert viastack.main(["--stack", "--out", str(tmp_path)]) == code


# ================================================================================================
# orfs
# ================================================================================================
CLEAN_METRICS = {"detailedplace__design__violations": 0, "detailedroute__route__drc_errors": 0,
                 "detailedroute__antenna__violating__nets": 0, "detailedroute__antenna__violating__pins": 0}
PSM = "[INFO PSM-0040] All shapes on net {} are connected.\n"


def fake_orfs(monkeypatch, metrics=None, route="#stdCellPinNoAp = 0\n", grt="", report=None, fail=None):
    """orfs.run with make, the rails check and the kit's DRC replaced: the flow's metrics and
    logs written as ORFS writes them."""
    def run(cmd, env_extra=None, log=None, **kw):
        stage = cmd[-1]
        out = Path(next(c for c in cmd if c.startswith("WORK_HOME=")).split("=", 1)[1])
        base = out / "logs" / "ihp-sg13g2" / "mixed" / "base"
        base.mkdir(parents=True, exist_ok=True)
        (base / "5_route.json").write_text(json.dumps(CLEAN_METRICS if metrics is None else metrics))
        (base / "2_floorplan.json").write_text(json.dumps({"floorplan__design__io": "text is ignored"}))
        (base / "5_2_route.log").write_text(route)
        (base / "5_1_grt.log").write_text(grt)
        (base / "6_report.log").write_text(PSM.format("VDD") + PSM.format("VSS") if report is None else report)
        return proc(1 if stage == fail else 0)
    monkeypatch.setattr(orfs, "tools", SimpleNamespace(run=run))
    monkeypatch.setattr(orfs, "final_rails", lambda odb, out: (5, [], []))
    monkeypatch.setattr(drc, "run", lambda *a, **k: {})


def orfs_problems(monkeypatch, tmp_path, **kw) -> list[str]:
    fake_orfs(monkeypatch, **kw)
    return orfs.run(tmp_path / "orfs", tmp_path).problems


@pytest.mark.parametrize("kw,clean", [
    ({}, True),
    (dict(route="#stdCellPinNoAp = 1\n"), False),
    (dict(route="#stdCellPinNoAp = 4\n#stdCellPinNoAp = 0\n"), True),
    (dict(route="#stdCellPinNoAp = 0\n#stdCellPinNoAp = 4\n"), False),
    (dict(route="", grt="#stdCellPinNoAp = 0\n"), True),
    (dict(route="", grt="#stdCellPinNoAp = 2\n"), False),
    (dict(route="", grt=""), False),
    (dict(report=PSM.format("VDD")), False),
    (dict(report=PSM.format("VSS")), False),
    (dict(metrics={**CLEAN_METRICS, "detailedroute__route__drc_errors": 1}), False),
    (dict(metrics={k: v for k, v in CLEAN_METRICS.items() if k != "detailedplace__design__violations"}), False),
    (dict(metrics={**CLEAN_METRICS, "detailedroute__antenna__violating__pins": "n/a"}), False)],
    ids=["clean", "pin-access-1", "pin-access-last-0", "pin-access-last-4", "grt-0", "grt-2", "no-pin-access-count",
         "no-VSS-grid-word", "no-VDD-grid-word", "drc-errors-1", "placement-metric-missing", "antenna-not-a-number"])
def test_orfs_run_reads_its_verdicts_from_metrics_and_logs(monkeypatch, tmp_path, kw, clean):
    problems = orfs_problems(monkeypatch, tmp_path, **kw)
    assert (problems == []) == clean, problems


def test_orfs_stage_that_failed_is_an_error(monkeypatch, tmp_path):
    fake_orfs(monkeypatch, fail="route")
    with pytest.raises(orfs.OrfsError, match="ORFS stopped in route"):
        orfs.run(tmp_path / "orfs", tmp_path)


@pytest.mark.parametrize("key,change", [
    *((k, "missing") for k in ("detailedplace__design__violations", "detailedroute__route__drc_errors",
                               "detailedroute__antenna__violating__nets", "detailedroute__antenna__violating__pins",
                               "pins_without_access", "psm_VDD", "psm_VSS")),
    ("detailedroute__antenna__violating__pins", "one-past"), ("psm_VDD", "one-past")])
def test_orfs_verdict_metric_missing_or_one_past(key, change):
    """Each of the flow's verdicts: its metric missing is a problem; one past (a count of 1,
    a grid word 0) where tests/test_orfs.py::test_orfs_verdict_limits has none."""
    m = {**CLEAN_METRICS, "psm_VDD": 1, "psm_VSS": 1, "pins_without_access": 0}
    if change == "missing":
        del m[key]
    else:
        m[key] = 0 if key.startswith("psm_") else 1
    assert len(orfs.Result(metrics=m).problems) == 1


@pytest.mark.parametrize("out,result", [
    ("SLICES 3\nBAD c0 VSS 26.46 on VDD\nSCAN s1 s0\n", (3, ["c0 VSS 26.46 on VDD"], ["s1 s0"])),
    ("SLICES 1\n", (1, [], [])), ("SLICES 0\n", None), ("", None), ("SLICES 3\nerror\n", "exit-1")],
    ids=["three-one-bad-one-scan", "one", "no-slice", "no-count", "exit-1"])
def test_orfs_rails_check_read_back(monkeypatch, tmp_path, out, result):
    code = 1 if result == "exit-1" else 0
    monkeypatch.setattr(orfs, "tools", SimpleNamespace(run=lambda cmd, log=None: proc(code, out)))
    if isinstance(result, tuple):
        assert orfs.final_rails(tmp_path / "6_final.odb", tmp_path) == result
    else:
        with pytest.raises(orfs.OrfsError):
            orfs.final_rails(tmp_path / "6_final.odb", tmp_path)


@pytest.mark.parametrize("problems,code", [([], 0), (["rail off its followpin: c0"], 1)])
def test_orfs_main_verdict(monkeypatch, tmp_path, problems, code):
    gds = tmp_path / "apscan.gds"
    gds.write_text("")
    monkeypatch.setattr(orfs.views, "GDS", gds)
    r = orfs.Result(metrics={**CLEAN_METRICS, "psm_VDD": 1, "psm_VSS": 1, "pins_without_access": 0},
                    rail_bad=[p.split(": ")[1] for p in problems])
    monkeypatch.setattr(orfs, "run", lambda *a, **k: r)
    assert orfs.main(["--out", str(tmp_path)]) == code


# ================================================================================================
# rows
# ================================================================================================
ROWS_CLEAN = ("row CoreSite 20.0 R0 20.0 80.0\nrow ApscanSite 20.0 R0 20.0 80.0\ncheck_placement ok\n"
              "check_power_grid VDD ok\ncheck_power_grid VSS ok\nslices_checked 9\n")


def fake_rows(monkeypatch, text: str | None, code: int = 0):
    def run(cmd, cwd=None, env_extra=None, log=None):
        if text is not None:
            Path(env_extra["OUT"]).write_text(text)
        return proc(code)
    monkeypatch.setattr(rows, "tools", SimpleNamespace(run=run))


@pytest.mark.parametrize("change,flagged", [
    (None, []), (("check_placement ok", "check_placement FAIL overlap"), ["check_placement"]),
    (("check_power_grid VSS ok", "check_power_grid VSS FAIL unconnected"), ["check_power_grid VSS"]),
    (("slices_checked 9", "slices_checked 9\nrail_bad c0 VSS 26.46 on VDD"), ["rails"]),
    (("slices_checked 9", "slices_checked 9\nscan_bad s1 s0"), ["scan abutment"]),
    (("slices_checked 9", "slices_checked 9\ncheck_placement_forced FAIL c0"), ["check_placement_forced"])])
def test_rows_flags_one_failed_check(monkeypatch, tmp_path, change, flagged):
    fake_rows(monkeypatch, ROWS_CLEAN if change is None else ROWS_CLEAN.replace(*change))
    r = rows.run(tmp_path, tmp_path / "a.lef")
    assert r.flagged == flagged and r.slices == 9


@pytest.mark.parametrize("text,code", [(None, 0), (ROWS_CLEAN.replace("slices_checked 9\n", ""), 0),
                                       (ROWS_CLEAN.replace("slices_checked 9", "slices_checked 0"), 0),
                                       (ROWS_CLEAN, 1)], ids=["no-result", "no-count", "no-slice", "exit-1"])
def test_rows_run_that_checked_nothing_is_an_error(monkeypatch, tmp_path, text, code):
    fake_rows(monkeypatch, text, code)
    with pytest.raises(rows.RowsError):
        rows.run(tmp_path, tmp_path / "a.lef")


@pytest.mark.parametrize("rail_bad,code", [([], 0), (["c0 VSS 26.46 on VDD"], 1)])
def test_rows_main_verdict(monkeypatch, rail_bad, code):
    r = rows.Result(checks={"check_placement": "ok"}, rail_bad=rail_bad, slices=3)
    monkeypatch.setattr(rows, "run", lambda *a, **k: r)
    assert rows.main([]) == code


# ================================================================================================
# block: the run's verdict
# ================================================================================================
CORNERS = ["tt27", "ss125"]


def block_facts() -> dict:
    return {"problems": [], "kit_drc": {}, "lvs": {"match": True, "why": "1 circuit(s) match"}, "missing_cells": [],
            "sta": {f"{c} {m}": {"met": True} for c in CORNERS for m in ("functional", "test")}}


def block_sims() -> dict:
    return {c: {"shift": {"failures": []}, "clock": {"failures": []}} for c in CORNERS}


def _set(path: str, value):
    def change(facts, sims):
        target = {"facts": facts, "sims": sims}
        keys = path.split("/")
        for k in keys[:-1]:
            target = target[k]
        target[keys[-1]] = value
    return change


@pytest.mark.parametrize("change", [
    None, _set("facts/problems", ["routing: 1 DRC errors"]), _set("facts/kit_drc", {"M1.b": 1}),
    _set("facts/lvs/match", False), _set("facts/missing_cells", ["apscan_tap"]),
    _set("facts/sta/ss125 test/met", False), _set("sims/ss125/shift/failures", ["step 9: SO=0.6 V, want 1"]),
    _set("sims/tt27/clock/failures", ["runt at 30.00 ns"])],
    ids=["clean", "flow-problem", "one-DRC-marker", "LVS-mismatch", "missing-cell", "one-STA-not-met",
         "shift-fails-at-ss125", "clock-fails-at-tt27"])
def test_block_verdict_one_failure_fails(monkeypatch, tmp_path, change):
    facts, sims = block_facts(), block_sims()
    if change:
        change(facts, sims)
    monkeypatch.setattr(block, "build", lambda *a: facts)
    monkeypatch.setattr(block, "simulate", lambda corners, out: sims)
    assert block.main(["--corners", *CORNERS, "--out", str(tmp_path)]) == (0 if change is None else 1)


@pytest.mark.parametrize("err", [block.BlockError, drc.DrcError, orfs.OrfsError])
def test_block_run_that_stopped_is_an_error(monkeypatch, tmp_path, err):
    def stop(*a):
        raise err("made up")
    monkeypatch.setattr(block, "build", stop)
    assert block.main(["--out", str(tmp_path)]) == 2


DENSITY_LOG = ("2026-01-01 00:00:00 +0000: INFO : Metal1 Density % = 41.20% [Min = 35.00%, Max = 60.00%]\n"
               "2026-01-01 00:00:00 +0000: INFO : TopMetal2 Density % = 12.50% [Min = 25.00%]\n"
               "2026-01-01 00:00:00 +0000: INFO : GatPoly Density % = 3.10%\n")


@pytest.mark.parametrize("case", ["as-measured", "no-table", "no-report", "report-cut-short"])
def test_block_density_reads_the_table_and_counts_markers(monkeypatch, tmp_path, case):
    def write(d):
        (d / "apscan_block_density.log").write_text("" if case == "no-table" else DENSITY_LOG)
        if case != "no-report":
            lyrdb(d / "apscan_block_density.lyrdb", [("TM2.pd", "apscan_block", box_at(0, 0))])
        if case == "report-cut-short":
            _cut_short(d)
    fake_drc(monkeypatch, write)
    if case == "as-measured":
        assert block.density(tmp_path / "b.gds", tmp_path / "den") == {
            "layers": {"Metal1": [41.2, 35.0, 60.0], "TopMetal2": [12.5, 25.0, None], "GatPoly": [3.1, None, None]},
            "markers": {"TM2.pd": 1}}
    else:
        with pytest.raises((block.BlockError, drc.DrcError)):
            block.density(tmp_path / "b.gds", tmp_path / "den")


def block_json(layers: dict) -> dict:
    return {"metrics": {"finish__design__die__area": 100.0, "finish__design__core__area": 80.0,
                        "finish__design__instance__area": 40.0, "finish__design__instance__utilization": 0.5,
                        "finish__design__instance__count": 10},
            "masters": {"apscan_celem_1": 1, "sg13g2_inv_1": 2}, "missing_cells": [], "wire_um": {"Metal2": 10.0},
            "problems": [], "slices": 1, "kit_drc": {"M1.b": 2, "V1.a": 1}, "lvs": {"match": True, "why": "ok"},
            "density": {"layers": layers, "markers": {}}, "sta": {}, "seconds": {}}


@pytest.mark.parametrize("v,word", [(35.0, ""), (34.9, "below min"), (60.0, ""), (60.1, "above max")],
                         ids=["at-min", "below-min", "at-max", "above-max"])
def test_block_report_density_against_min_and_max(monkeypatch, tmp_path, v, word):
    out = tmp_path / "block"
    out.mkdir()
    (out / "block.json").write_text(json.dumps(block_json({"Metal1": [v, 35.0, 60.0], "GatPoly": [0.1, None, None]})))
    monkeypatch.setattr(block, "routed_netlist", lambda odb, o: Netlist(block.TOP, [], []))
    monkeypatch.setattr(block, "REPORT", tmp_path / "block.md")
    text = block.report(out).read_text()
    assert f"| Metal1 | {v:.1f} | 35 | 60 | {word} |" in text
    assert "| GatPoly | 0.1 | - | - |  |" in text
    assert "| 3 markers: M1.b x2, V1.a x1 |" in text


# ================================================================================================
# block: after layout, the scan shift's levels
# ================================================================================================
SHIFT_STEPS = [{"SI": 0}, {"SI": 1}, {"SI": 1}, {"SI": 0}]
SHIFT_EXPECT = [{"SO": 0, "Z[1]": 0}, {"SO": 0, "Z[1]": 1}, {"SO": 1, "Z[1]": 1}, {"SO": 0, "Z[1]": 0}]
PERIOD = 3e-9


def fake_shift(monkeypatch, tmp_path, levels: dict[str, list[float]]) -> dict:
    """simulate_shift on four made-up steps; levels[pin][k] the pin's level (V) through step k."""
    monkeypatch.setattr(block, "shift_program", lambda net: (SHIFT_STEPS, [f"s{k}" for k in range(4)], 1))
    monkeypatch.setattr(block, "shift_expect", lambda net, steps: SHIFT_EXPECT)

    def run(self, corner, workdir):
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / f"{block.TOP}_tb_{corner}.raw").write_text("")
        return SimpleNamespace(delay=lambda arc: 1e-9)
    monkeypatch.setattr(block.ShiftBench, "run", run)
    times = [(k + f) * PERIOD for k in range(4) for f in (0.5, 0.99)]
    raw = {"time": times} | {f"v({block.node(p).lower()})": [v for v in lv for _ in (0, 1)] for p, lv in levels.items()}
    monkeypatch.setattr(block, "read_raw", lambda path: raw)
    net = Netlist(block.TOP, [("SI", "input"), ("SO", "output"), ("Z[1]", "output")], [])
    return block.simulate_shift(net, tmp_path / "tb.spice", "tt27", tmp_path)


VDD = kit.corner("tt27")[1]
EPS = 1e-6


@pytest.mark.parametrize("level,fails", [(0.8 * VDD, False), (0.8 * VDD + EPS, False), (0.8 * VDD - EPS, True),
                                         (0.2 * VDD, False), (0.2 * VDD - EPS, False), (0.2 * VDD + EPS, True)],
                         ids=["at-80pc", "80pc-plus-1uV", "80pc-less-1uV", "at-20pc", "20pc-less-1uV", "20pc-plus-1uV"])
def test_block_shift_levels_just_inside_and_past(monkeypatch, tmp_path, level, fails):
    """SO at step 2 (want 1) or at step 3 (want 0) at `level`, Z[1] and every other step at
    their rails: just past 80 % / 20 % VDD is a failure of SO alone."""
    so = [0.0, 0.0, VDD, 0.0]
    so[2 if level > VDD / 2 else 3] = level
    got = fake_shift(monkeypatch, tmp_path, {"SO": so, "Z[1]": [0.0, VDD, VDD, 0.0]})
    assert bool(got["failures"]) == fails, got["failures"]
    if fails:
        assert len(got["failures"]) == 1 and "SO=" in got["failures"][0]


def test_block_shift_reads_a_level_at_the_end_of_a_run_of_equal_steps(monkeypatch, tmp_path):
    """Steps 1 and 2 are equal: Z[1] half way at step 1 is not read, at step 2 it fails."""
    so = [0.0, 0.0, VDD, 0.0]
    assert fake_shift(monkeypatch, tmp_path, {"SO": so, "Z[1]": [0.0, VDD / 2, VDD, 0.0]})["failures"] == []
    got = fake_shift(monkeypatch, tmp_path, {"SO": so, "Z[1]": [0.0, VDD, VDD / 2, 0.0]})["failures"]
    assert len(got) == 1 and got[0].startswith("step 2 ") and "Z[1]=" in got[0]


def test_block_shift_missing_trace_is_an_error(monkeypatch, tmp_path):
    with pytest.raises(KeyError):
        fake_shift(monkeypatch, tmp_path, {"SO": [0.0, 0.0, VDD, 0.0]})


@pytest.mark.parametrize("t,v", [(0.5, 5.0), (1.5, 20.0), (0.0, 0.0), (2.0, 30.0), (2.5, 40.0), (-0.5, -5.0)])
def test_level_at_interpolates_between_the_samples_round_t(t, v):
    assert block.level_at({"time": [0.0, 1.0, 2.0], "x": [0.0, 10.0, 30.0]}, "x", t) == pytest.approx(v)


# ================================================================================================
# block: after layout, the clock muxes and gate (GCLK)
# ================================================================================================
NS = 1e-9
RAMP = 0.02 * NS
# ns: the shorter clock's half period less 0.25 ns ("The demonstrator block", After layout)
LIMIT_NS = min(4.0, 5.48) / 2 - 0.25


def base_pulses() -> list[tuple[float, float, float]]:
    """GCLK high pulses (rise ns, fall ns, level x VDD) that follow CLK (4 ns) in 15-25 ns,
    TCLK (5.48 ns) in 40-60 ns and CLK again in 82-96 ns; low where EN gates it off."""
    clk = [(17.0, 19.0), (21.0, 23.0), (25.0, 27.0)]
    tclk = [(45.21, 47.95), (50.69, 53.43), (56.17, 58.91)]
    clk2 = [(85.0, 87.0), (89.0, 91.0), (93.0, 95.0)]
    return [(a, b, 1.0) for a, b in clk + tclk + clk2]


def gclk_wave(pulses, dips=()) -> tuple[list[float], list[float]]:
    """Samples of GCLK: 0 V between the pulses, linear 20 ps edges centred on each time;
    dips: (from, to, level) inside a pulse."""
    edges = []
    for a, b, lv in pulses:
        edges += [(a, lv), (b, 0.0)]
    for a, b, lv in dips:
        edges += [(a, lv), (b, 1.0)]
    edges.sort()
    t, v, lvl = [0.0], [0.0], 0.0
    for e, new in edges:
        t += [e * NS - RAMP / 2, e * NS + RAMP / 2]
        v += [lvl * VDD, new * VDD]
        lvl = new
    t.append(block.CLOCK_END)
    v.append(lvl * VDD)
    return t, v


def fake_clock(monkeypatch, tmp_path, pulses, dips=()) -> dict:
    netlist = tmp_path / "block.lvs.spice"
    netlist.write_text(f".SUBCKT {block.TOP} CLK TCLK TM EN GCLK VDD VSS\n.ENDS\n")
    t, v = gclk_wave(pulses, dips)

    def ngspice(deck, workdir, name, check=True):
        (workdir / f"{name}.raw").write_text("")
        return ""
    monkeypatch.setattr(block, "ngspice", ngspice)
    monkeypatch.setattr(block, "read_raw", lambda path: {"time": t, "v(gclk)": v})
    net = Netlist(block.TOP, [("CLK", "input"), ("TCLK", "input"), ("TM", "input"), ("EN", "input"),
                              ("GCLK", "output")], [])
    return block.simulate_clock(net, netlist, tmp_path / "tb.spice", "tt27", tmp_path)


def test_block_clock_follows_both_clocks(monkeypatch, tmp_path):
    got = fake_clock(monkeypatch, tmp_path, base_pulses())
    assert got["failures"] == [] and got["limit_ns"] == pytest.approx(LIMIT_NS)
    assert got["min_high_ns"] == pytest.approx(2.0) and got["min_low_ns"] == pytest.approx(2.0)


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("kind", ["high", "low"])
@pytest.mark.parametrize("delta,fails", [(0.001, False), (-0.001, True)])
def test_block_clock_pulse_width_just_inside_and_past(monkeypatch, tmp_path, swap, kind, delta, fails):
    """One pulse (high, or the low between two CLK pulses) LIMIT + 1 ps wide passes, LIMIT - 1
    ps fails; the limit is the shorter clock's half period less 0.25 ns, whichever clock is
    which (swap)."""
    if swap:
        clk, tclk = block.CLK_T, block.TCLK_T
        monkeypatch.setattr(block, "CLK_T", tclk)
        monkeypatch.setattr(block, "TCLK_T", clk)
    pulses = base_pulses()
    w = LIMIT_NS + delta
    pulses[1] = (21.0, 21.0 + w, 1.0) if kind == "high" else (21.0, 25.0 - w, 1.0)
    got = fake_clock(monkeypatch, tmp_path, pulses)
    assert bool(got["failures"]) == fails, got["failures"]
    if fails:
        assert got["failures"] == [f"{kind} pulse of {w:.3f} ns"]


@pytest.mark.parametrize("where", [0, -1])
def test_block_clock_reports_its_shortest_pulses(monkeypatch, tmp_path, where):
    """A 1.9 ns high pulse and a 1.8 ns low one among longer ones, first or last: reported."""
    pulses = base_pulses()
    if where == 0:
        pulses[0] = (17.0, 18.9, 1.0)  # high 1.9
        pulses[1] = (20.7, 23.0, 1.0)  # low 18.9 .. 20.7: 1.8
    else:
        pulses[-1] = (93.0, 94.9, 1.0)
        pulses[-2] = (89.0, 91.2, 1.0)  # low 91.2 .. 93.0: 1.8
    got = fake_clock(monkeypatch, tmp_path, pulses)
    assert got["min_high_ns"] == pytest.approx(1.9) and got["min_low_ns"] == pytest.approx(1.8)


@pytest.mark.parametrize("shift,fails", [(-0.2 + 0.001, False), (-0.2 - 0.001, True), (0.2 - 0.001, False),
                                         (0.2 + 0.001, True)],
                         ids=["longer-inside", "longer-past", "shorter-inside", "shorter-past"])
def test_block_clock_period_within_five_percent(monkeypatch, tmp_path, shift, fails):
    """The first CLK rise in 15-25 ns moved by `shift` ns: its period to the next, 4 ns less
    the shift, within 5 % (0.2 ns) passes, past it fails, longer or shorter."""
    pulses = base_pulses()
    pulses[0] = (17.0 + shift, 19.0, 1.0)
    got = fake_clock(monkeypatch, tmp_path, pulses)
    assert bool(got["failures"]) == fails, got["failures"]
    if fails:
        assert got["failures"] == ["GCLK in 15-25 ns does not follow the 4.0 ns clock"]


@pytest.mark.parametrize("rise,fails", [(70.0 + 0.001, True), (70.0 - 0.001 - 2.0, False),
                                        (76.0 - 0.001, True), (76.0 + 0.001, False)])
def test_block_clock_no_rise_where_gated_off(monkeypatch, tmp_path, rise, fails):
    """A 2 ns pulse rising just inside 70-76 ns (gated off) fails, just outside passes."""
    pulses = sorted(base_pulses() + [(rise, rise + 2.0, 1.0)])
    got = fake_clock(monkeypatch, tmp_path, pulses)
    assert bool(got["failures"]) == fails, got["failures"]
    if fails:
        assert got["failures"] == ["GCLK rises in 70-76 ns, where it is gated off"]


def test_block_clock_window_with_one_rise_fails(monkeypatch, tmp_path):
    pulses = [p for p in base_pulses() if p[0] not in (89.0, 93.0)]
    assert fake_clock(monkeypatch, tmp_path, pulses)["failures"] == [
        "GCLK in 82-96 ns does not follow the 4.0 ns clock"]


@pytest.mark.parametrize("kind,level,fails", [("bump", 0.8 + 1e-4, False), ("bump", 0.8 - 1e-4, True),
                                              ("dip", 0.2 - 1e-4, False), ("dip", 0.2 + 1e-4, True)],
                         ids=["bump-above-80pc", "bump-below-80pc", "dip-below-20pc", "dip-above-20pc"])
def test_block_clock_runt_just_inside_and_past(monkeypatch, tmp_path, kind, level, fails):
    """Between the windows: a 2 ns bump from low that must pass 80 % VDD, or a 2 ns dip in a
    6 ns high pulse that must pass below 20 % VDD, else it is a runt."""
    pulses = base_pulses()
    if kind == "bump":
        pulses.append((31.0, 33.0, level))
        dips = ()
    else:
        pulses.append((30.0, 36.0, 1.0))
        dips = [(32.0, 34.0, level)]
    got = fake_clock(monkeypatch, tmp_path, sorted(pulses), dips)
    assert bool(got["failures"]) == fails, got["failures"]
    if fails:
        assert len(got["failures"]) == 1 and got["failures"][0].startswith("runt at ")


def test_block_clock_without_its_waveform_is_an_error(monkeypatch, tmp_path):
    netlist = tmp_path / "block.lvs.spice"
    netlist.write_text(f".SUBCKT {block.TOP} CLK TCLK TM EN GCLK VDD VSS\n.ENDS\n")
    monkeypatch.setattr(block, "ngspice", lambda deck, workdir, name, check=True: "")
    net = Netlist(block.TOP, [("CLK", "input"), ("GCLK", "output")], [])
    with pytest.raises(block.BlockError, match="wrote no clock_tt27.raw"):
        block.simulate_clock(net, netlist, tmp_path / "tb.spice", "tt27", tmp_path)


# ================================================================================================
# blockspec: the STA verdict
# ================================================================================================
STA_SPEC = {"loop_breaks": [{"inst": "ring1", "from": "B", "to": "Z"}]}
STA_LOG = """APSCAN setup_wns {setup}
APSCAN hold_wns {hold}
APSCAN section annotation
Found {unann} unannotated drivers.
{unann_list}Found {partial} partially unannotated drivers.
APSCAN section dangling
{dangling}APSCAN section setup
Endpoint                                Required     Actual      Slack
--------------------------------------------------------------------------
lat0/D (sg13g2_dlhq_1)                  19.5000     12.0000     7.5000 (MET)
{setup_line}APSCAN section hold
Endpoint                                Required     Actual      Slack
--------------------------------------------------------------------------
stage3/SI (apscan_scelem_after_1)        0.1000      0.4000     0.3000 (MET)
{hold_line}APSCAN section limits
APSCAN max_slew_violations {slew}
APSCAN max_cap_violations {cap}
APSCAN max_fanout_violations {fanout}
APSCAN section loops
Warning: There are 3 combinational loops in the design.
ring1 B Z constraint
ring1 B Z loop
{loop_line}APSCAN section unconstrained
APSCAN section paths
APSCAN section done
"""
COUNTS = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
STA_CLEAN = dict(setup="0.0000", hold="0.1500", unann=0, unann_list="", partial=0, dangling="", setup_line="",
                 hold_line="", slew=0, cap=0, fanout=0, loop_line="")


def fake_sta(monkeypatch, tmp_path, log: str, code: int = 0, spef: bool = True) -> dict:
    script = tmp_path / "sta_tt27_functional.tcl"
    script.write_text("")
    text = log
    monkeypatch.setattr(blockspec, "sta_script", lambda *a, **k: script)
    monkeypatch.setattr(blockspec, "tools", SimpleNamespace(run=lambda cmd, cwd=None, log=None: proc(code, text)))
    return blockspec.sta(STA_SPEC, "tt27", "functional", tmp_path / "6_final.v",
                         tmp_path / "6_final.spef" if spef else None, tmp_path)


@pytest.mark.parametrize("change,met", [
    ({}, True),
    (dict(setup="-0.0001"), False), (dict(setup="0.0001"), True),
    (dict(hold="-0.0001"), False), (dict(hold="0.0000"), True),
    (dict(setup="1e+30"), True), (dict(hold="1e+30"), True),
    (dict(setup_line="lat1/D (sg13g2_dlhq_1)  19.5  19.6  -0.1000 (VIOLATED)\n"), False),
    (dict(setup_line="lat1/D (sg13g2_dlhq_1)  19.5  19.5  0.0000 (MET)\n"), True),
    (dict(hold_line="stage4/SI (apscan_scelem_after_1)  0.1  0.0  -0.1000 (VIOLATED)\n"), False),
    (dict(slew=1), False), (dict(cap=1), False), (dict(fanout=1), False),
    (dict(loop_line="ring2 B Z loop\n"), False),
    (dict(unann=1, unann_list=" u1/Y\n"), False),
    (dict(unann=1, unann_list=" clkload0/X\n", dangling="APSCAN dangling clkload0/X\n"), True),
    (dict(partial=1), False)],
    ids=["clean", "setup-wns-just-below-0", "setup-wns-just-above-0", "hold-wns-just-below-0", "hold-wns-0",
         "no-setup-path", "no-hold-path", "setup-violated", "setup-slack-0-met", "hold-violated", "slew-1",
         "cap-1", "fanout-1", "loop-left", "unannotated-1", "unannotated-dangling", "partially-annotated-1"])
def test_sta_verdict_at_its_limits(monkeypatch, tmp_path, change, met):
    r = fake_sta(monkeypatch, tmp_path, STA_LOG.format(**(STA_CLEAN | change)))
    assert r["met"] == met, r


@pytest.mark.parametrize("v,reported", [("1e+29", None), ("-1e+29", None), ("9.99e+28", 9.99e28), ("-0.00004", -0.0)])
def test_sta_worst_slack_read_back(monkeypatch, tmp_path, v, reported):
    """OpenSTA's worst slack of no path (1e30) is reported as none from 1e29 on; a slack is
    kept to 0.1 ps."""
    r = fake_sta(monkeypatch, tmp_path, STA_LOG.format(**(STA_CLEAN | dict(hold=v))))
    assert r["hold_wns_ns"] == reported


@pytest.mark.parametrize("case", ["exit-1", "no-done-section", "no-annotation-counts", "no-partial-count",
                                  "no-slew-count", "unannotated-listed-short"])
def test_sta_log_incomplete_is_an_error(monkeypatch, tmp_path, case):
    log = STA_LOG.format(**STA_CLEAN)
    log = {"no-done-section": log.replace("APSCAN section done\n", ""),
           "no-annotation-counts": log.replace(COUNTS, ""),
           "no-partial-count": log.replace("Found 0 partially unannotated drivers.\n", ""),
           "no-slew-count": log.replace("APSCAN max_slew_violations 0\n", ""),
           "unannotated-listed-short": log.replace("Found 0 unannotated", "Found 2 unannotated")}.get(case, log)
    with pytest.raises((blockspec.StaError, KeyError)):
        fake_sta(monkeypatch, tmp_path, log, code=1 if case == "exit-1" else 0)


def test_sta_without_spef_judges_no_annotation(monkeypatch, tmp_path):
    log = STA_LOG.format(**STA_CLEAN).replace(COUNTS, "")
    r = fake_sta(monkeypatch, tmp_path, log, spef=False)
    assert r["met"] and r["unannotated_nets"] is None
