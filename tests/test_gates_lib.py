"""The numeric gates and the reported worst values of the Liberty views, the bench proof,
the reports, the datasheets and the specification's judge:

- apscan.flow.libcheck: completeness (each cell once, its pins, arcs, both sides of each
  constraint, pulses, leakage; one defect among many cells), the LEF against the Liberty
  (pins, pg pins, a macro or a cell missing on either side), the tool runs (a warning, an
  unfinished read or a non-zero exit is a finding), the STA arrival check (the larger of
  cell_rise and cell_fall, in both orders; 1e-4 ns + 0.1 % either way) and the spot check
  (5 % above and below, delay and slew, rise and fall, one point of six off);
- apscan.flow.kitref: the settled level before and after each edge (20 % of VDD from the
  rail, both sides of each rail), the worst difference it reports (the largest magnitude,
  a missing measure worst of all), the schematic-vs-extracted gap (the largest), and the
  bench proof's 15 % (tests/test_bench_proof.py: its `within` and its verdict over a
  cell's rows, fed made-up rows);
- apscan.flow.liberty: interpolation on and off the grid (the segment clamp at both ends),
  a garbled table, no or two timing groups, no table, no cell;
- apscan.flow.report and apscan.flow.datasheet: the kit neighbour's mean leakage and
  delays, a failed function or a CC-only extraction flagged, the scan checks' verdicts;
  the table point, units and corner of every datasheet number, the PNG size limit;
- apscan.spec.judge: limits just inside, at and just past on each side, a ratio limit of
  either kind, a figure or its reference missing, a NaN figure, one of two limits missed,
  a failure in any session whichever comes first (tests/test_spec.py has the rest);
- apscan.flow.char (called, never run): pin_caps' value and [min, max] range as the
  Liberty writer prints them, bisect_results on a search that never passed or never
  failed, values on a measure that failed.

No simulator or timer runs: each gate is fed made-up numbers where ngspice's, OpenSTA's or
OpenROAD's would be (monkeypatch in the module under test), or the pure function that holds
the verdict is called. Copies of the committed Liberty and LEF with one defect each are
written to tmp_path; a copy's findings are those the unmodified copy does not have (the
committed files themselves are judged by tests/test_liberty.py).
"""
from __future__ import annotations

import io
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

import test_bench_proof as bench_proof
from apscan import kit, spec
from apscan.cells import CELLS
from apscan.cells import cell as get_cell
from apscan.flow import char, datasheet, kitref, libcheck, liberty, libwrite, report
from apscan.flow.bench import BenchError, Result

LIB_TT = libcheck.lib_files()["tt27"]
LEF = libcheck.LEF


# --- helpers ----------------------------------------------------------------------------------
def cell_span(text: str, name: str) -> tuple[int, int]:
    start = text.index(f"  cell ({name}) {{")
    end = text.find("\n  cell (", start + 1)
    return start, (end if end >= 0 else text.rindex("\n}"))


def edit_cell(text: str, name: str, old: str, new: str, count: int = 1) -> str:
    """The Liberty text with `old` replaced (count times) inside cell `name` only."""
    s, e = cell_span(text, name)
    block = text[s:e]
    assert old in block, (name, old)
    return text[:s] + block.replace(old, new, count) + text[e:]


def add_cell(text: str, name: str, as_name: str) -> str:
    """The Liberty text with a copy of cell `name` (named as_name) before the library's end."""
    s, e = cell_span(text, name)
    block = text[s:e].replace(f"cell ({name})", f"cell ({as_name})", 1)
    end = text.rindex("\n}")
    return text[:end] + "\n" + block.rstrip("\n") + text[end:]


def write(tmp_path: Path, name: str, text: str) -> Path:
    """A new file per case: liberty.read_cell caches by path."""
    p = tmp_path / name
    p.write_text(text)
    return p


def nldm(kind: str, rows: list[list[float]], index_1=char.SLEWS, index_2=char.LOADS) -> str:
    vals = ", ".join(f'"{", ".join(repr(v) for v in r)}"' for r in rows)
    i2 = f' index_2 ("{", ".join(map(str, index_2))}");' if index_2 else ""
    return (f'{kind} (T) {{ index_1 ("{", ".join(map(str, index_1))}");{i2} '
            f"values ({vals}); }}")


def mini_lib(tmp_path: Path, name: str, cell: str, body: str) -> Path:
    return write(tmp_path, name, f"library (t) {{\n  cell ({cell}) {{\n{body}\n  }}\n}}\n")


def grid(f) -> list[list[float]]:
    """7x7 rows over the slews of f(slew index, load index)."""
    return [[f(i, j) for j in range(len(char.LOADS))] for i in range(len(char.SLEWS))]


# =============================================================================================
# libcheck.completeness: every cell once, its pins, arcs, constraints (both kinds), pulses,
# leakage; each case one defect in one cell of the committed tt27 file, the rest intact
# =============================================================================================
def findings(check, path: Path, *args) -> list[str]:
    """A check's findings on `path` with the file's own name left out (so that a copy's
    findings compare with the original's)."""
    return [f.replace(path.name, "LIB", 1) for f in check(path, *args)]


def new_findings(check, tmp_path: Path, name: str, text: str, *args) -> list[str]:
    """The findings on a defective copy that the unmodified copy does not have (the committed
    file is judged by tests/test_liberty.py; here only the defect's own finding counts)."""
    base = findings(check, write(tmp_path, f"base_{name}", LIB_TT.read_text()), *args)
    return [f for f in findings(check, write(tmp_path, name, text), *args) if f not in base]


def test_completeness_counts_each_cell_once():
    text = LIB_TT.read_text()
    assert all(libcheck._cells_in(text).count(c) == 1 for c in CELLS)


COMPLETENESS = {
    "cell_missing": (lambda t: t[:cell_span(t, "apscan_fill_2")[0]] + t[cell_span(t, "apscan_fill_2")[1] + 1:],
                     "cell apscan_fill_2 missing"),
    "cell_twice": (lambda t: add_cell(t, "apscan_fill_1", "apscan_fill_1"), "cell apscan_fill_1 2 times"),
    "unknown_cell": (lambda t: add_cell(t, "apscan_fill_1", "apscan_bogus_1"), "unknown cell apscan_bogus_1"),
    "pin_renamed": (lambda t: edit_cell(t, "apscan_dlatrn_1", "pin (D) {", "pin (DX) {"),
                    "apscan_dlatrn_1: pins ['DX', 'G', 'Q', 'RN'], layout has ['D', 'G', 'Q', 'RN']"),
    "arc_missing": (lambda t: edit_cell(t, "apscan_celem_1", 'related_pin : "B";', 'related_pin : "A";'),
                    "apscan_celem_1: no timing B -> Z (combinational)"),
    "hold_missing": (lambda t: edit_cell(t, "apscan_dlatrn_1", "timing_type : hold_falling;",
                                         "timing_type : setup_falling;"),
                     "apscan_dlatrn_1: no timing G -> D (hold_falling)"),
    "setup_missing": (lambda t: edit_cell(t, "apscan_dlatrn_1", "timing_type : setup_falling;",
                                          "timing_type : hold_falling;"),
                      "apscan_dlatrn_1: no timing G -> D (setup_falling)"),
    "pulse_missing": (lambda t: edit_cell(t, "apscan_dlatrn_1", "timing_type : min_pulse_width;",
                                          "timing_type : combinational;"),
                      "apscan_dlatrn_1: no timing G -> G (min_pulse_width)"),
    "no_cell_leakage": (lambda t: edit_cell(t, "apscan_celem_1", "cell_leakage_power :", "cell_leakage_powr :"),
                        "apscan_celem_1: no leakage"),
    "no_leakage_states": (lambda t: edit_cell(t, "apscan_celem_1", "leakage_power () {", "leakage_powr () {", -1),
                          "apscan_celem_1: no leakage"),
}


@pytest.mark.parametrize("case", list(COMPLETENESS))
def test_completeness_finds_the_one_defect(tmp_path, case):
    edit, want = COMPLETENESS[case]
    text = LIB_TT.read_text()
    bad = edit(text)
    assert bad != text
    found = new_findings(libcheck.completeness, tmp_path, f"{case}.lib", bad)
    assert len(found) == 1 and want in found[0], found


def test_completeness_of_a_missing_file_fails(tmp_path):
    assert libcheck.completeness(tmp_path / "none.lib") == [f"{tmp_path / 'none.lib'} missing"]


# =============================================================================================
# libcheck.lef_vs_liberty: every Liberty cell's pins (pg pins too) are its LEF macro's, every
# LEF macro has its cell
# =============================================================================================
def _drop_macro(lef: str, name: str) -> str:
    s = lef.index(f"MACRO {name}\n")
    e = lef.index(f"END {name}\n", s) + len(f"END {name}\n")
    return lef[:s] + lef[e:]


def _extra_macro(lef: str, name: str, as_name: str) -> str:
    s = lef.index(f"MACRO {name}\n")
    e = lef.index(f"END {name}\n", s) + len(f"END {name}\n")
    block = lef[s:e].replace(f"MACRO {name}\n", f"MACRO {as_name}\n").replace(f"END {name}\n", f"END {as_name}\n")
    return lef[:e] + "\n" + block + lef[e:]


@pytest.mark.parametrize("case", ["macro_missing", "macro_extra", "pg_pin", "lef_pin"])
def test_lef_against_liberty_finds_the_one_defect(tmp_path, case):
    lef, lib = LEF.read_text(), LIB_TT.read_text()
    if case == "macro_missing":
        lef, want = _drop_macro(lef, "apscan_fill_2"), "apscan_fill_2: pins ['VDD', 'VSS'], LEF []"
    elif case == "macro_extra":
        lef, want = _extra_macro(lef, "apscan_fill_2", "apscan_fill_8"), "LEF macro apscan_fill_8 has no cell"
    elif case == "pg_pin":
        lib, want = edit_cell(lib, "apscan_celem_1", "pg_pin (VSS)", "pg_pin (GND)"), "apscan_celem_1: pins"
    else:
        lef, want = lef.replace("  PIN RN\n", "  PIN R\n", 1), "apscan_dlatrn_1: pins"
    base = libcheck.lef_vs_liberty(LEF, [write(tmp_path, "t.lib", LIB_TT.read_text())])
    found = [f for f in libcheck.lef_vs_liberty(write(tmp_path, "t.lef", lef), [write(tmp_path, "u.lib", lib)])
             if f.replace("u.lib", "t.lib", 1) not in base]
    assert len(found) == 1 and want in found[0], found


def test_lef_against_liberty_without_the_lef_fails(tmp_path):
    assert libcheck.lef_vs_liberty(tmp_path / "none.lef", [LIB_TT]) == [f"{tmp_path / 'none.lef'} missing"]


# =============================================================================================
# libcheck: the tools' runs (sta, openroad): a warning, an error, an unfinished read or a
# non-zero exit is a finding
# =============================================================================================
@pytest.mark.parametrize("tool", ["sta", "openroad"])
@pytest.mark.parametrize("out,want", [
    ("read done\n", []),
    ("Warning: apscan.lib line 9, unknown attribute.\nread done\n", ["Warning: apscan.lib line 9"]),
    ("[ERROR ORD-0001] cannot read\nread done\n", ["[ERROR ORD-0001]"]),
    ("", ["did not finish reading"]),
], ids=["clean", "warning", "error", "unfinished"])
def test_tool_reads_fail_on_a_warning_or_an_unfinished_run(monkeypatch, tool, out, want):
    """The tool's output made up; OpenROAD's read adds the LEF-vs-Liberty findings after its own."""
    monkeypatch.setattr(libcheck, "_run", lambda cmd, script, cwd: out)
    monkeypatch.setattr(libcheck, "lef_vs_liberty", lambda lef, libs: ["LEF finding"])
    found = libcheck.sta_read([LIB_TT]) if tool == "sta" else libcheck.openroad_read([LIB_TT], LEF)
    want = want + (["LEF finding"] if tool == "openroad" else [])
    assert len(found) == len(want) and all(w in f for w, f in zip(want, found)), found


@pytest.mark.parametrize("rc", [0, 1])
def test_a_tool_that_exits_non_zero_is_a_finding(monkeypatch, rc):
    monkeypatch.setattr(libcheck.tools, "run", lambda cmd, cwd: SimpleNamespace(stdout="read done\n", stderr="",
                                                                                returncode=rc))
    assert libcheck.sta_read([LIB_TT]) == ([] if rc == 0 else ["exit status 1"])


# =============================================================================================
# libcheck.sta_time: A -> Z arrives at the larger of c0's cell_rise and cell_fall at
# (IN_SLEW, OUT_LOAD), within 1e-4 ns + 0.1 % either way
# =============================================================================================
SI_STA, LI_STA = char.SLEWS.index(libcheck.IN_SLEW), char.LOADS.index(libcheck.OUT_LOAD)


def sta_lib(tmp_path: Path, name: str, rise: float, fall: float) -> Path:
    """apscan_celem_1's A -> Z tables: `rise` and `fall` at the STA point; elsewhere larger
    values, and the transposed point ([LI][SI]) different."""
    def table(v):
        return grid(lambda i, j: v if (i, j) == (SI_STA, LI_STA) else 5.0 + i + 0.1 * j)
    body = ('    pin (Z) { direction : output; timing () { related_pin : "A"; '
            + nldm("cell_rise", table(rise)) + " " + nldm("cell_fall", table(fall)) + " } }")
    return mini_lib(tmp_path, name, "apscan_celem_1", body)


def sta_out(arrival: float | None, done: bool = True, extra: str = "") -> str:
    lines = ["Startpoint: A (input port clocked by clk)", "Endpoint: Z (output port clocked by clk)", extra]
    if arrival is not None:
        lines += [f"   {arrival!r}   data arrival time", "   10.00000   data required time"]
    return "\n".join(lines + (["sta done"] if done else [])) + "\n"


def sta_findings(monkeypatch, tmp_path, lib: Path, out: str) -> list[str]:
    monkeypatch.setattr(libcheck, "_run", lambda cmd, script, cwd: out)
    return libcheck.sta_time(lib, tmp_path / "sta")[1]


@pytest.mark.parametrize("rise,fall", [(0.25, 0.3), (0.3, 0.25)], ids=["fall_larger", "rise_larger"])
def test_sta_arrival_is_the_larger_of_rise_and_fall(monkeypatch, tmp_path, rise, fall):
    """The larger of the two, given in both orders: at it no finding, at the smaller one a
    finding (a min would pass the smaller)."""
    lib = sta_lib(tmp_path, f"r{rise}_f{fall}.lib", rise, fall)
    assert sta_findings(monkeypatch, tmp_path, lib, sta_out(max(rise, fall))) == []
    found = sta_findings(monkeypatch, tmp_path, lib, sta_out(min(rise, fall)))
    assert len(found) == 1 and "the Liberty says 0.30000 ns" in found[0], found


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
def test_sta_arrival_tolerance_just_inside_and_past(monkeypatch, tmp_path, side, inside):
    want = 0.3
    tol = 1e-4 + 1e-3 * want
    got = want + side * tol * (1 - 1e-3 if inside else 1 + 1e-3)
    lib = sta_lib(tmp_path, "t.lib", want, 0.2)
    found = sta_findings(monkeypatch, tmp_path, lib, sta_out(got))
    assert (found == []) is inside, found


@pytest.mark.parametrize("out,want", [
    (sta_out(None), "no data arrival time for A -> Z"),
    (sta_out(0.3, done=False), "sta did not finish"),
    (sta_out(0.3, extra="Warning: demo.v line 3, module apscan_x not found."), "Warning: demo.v"),
], ids=["no_arrival", "unfinished", "warning"])
def test_sta_arrival_check_fails_without_its_numbers(monkeypatch, tmp_path, out, want):
    found = sta_findings(monkeypatch, tmp_path, sta_lib(tmp_path, "t.lib", 0.3, 0.2), out)
    assert len(found) == 1 and want in found[0], found


# =============================================================================================
# libcheck.spot_compare: each simulated delay and slew within 5 % of the Liberty's table, above
# and below, rise and fall; six points of apscan_celem_1, one of them off
# =============================================================================================
SPOT_CELL = "apscan_celem_1"


def spot_sims() -> list[dict]:
    """The spot points of apscan_celem_1 (as spot_simulate lists them) at the committed tt27
    table values."""
    g = liberty.read_cell(LIB_TT, SPOT_CELL)
    out = []
    for ai, si, li in libcheck.spot_points(SPOT_CELL):
        a = get_cell(SPOT_CELL).lib.arcs[ai]
        t = [t for t in g.sub("pin", a.out)[0].sub("timing") if t.attrs.get("related_pin") == a.related][0]
        for edge in ("rise", "fall"):
            out.append({"arc": ai, "related": a.related, "out": a.out, "edge": edge, "si": si, "li": li,
                        "delay": libcheck._grid(t, f"cell_{edge}")[si][li],
                        "slew": libcheck._grid(t, f"{edge}_transition")[si][li]})
    return out


def test_spot_check_passes_the_table_itself():
    sims = spot_sims()
    assert len(sims) == 6 and len({(r["arc"], r["si"], r["li"]) for r in sims}) == 3
    assert libcheck.spot_compare(SPOT_CELL, LIB_TT, sims) == []


@pytest.mark.parametrize("which", [0, 3, 5], ids=["rise0", "fall1", "fall2"])  # first, middle, last record
@pytest.mark.parametrize("q", ["delay", "slew"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
def test_spot_check_tolerance_just_inside_and_past(which, q, side, inside):
    """One record's delay or slew 5 % (less or more by 0.1 % of the tolerance) above or below
    the table; the other five at it. Records alternate rise and fall."""
    sims = spot_sims()
    r = sims[which]
    r[q] *= 1 + side * 0.05 * (1 - 1e-3 if inside else 1 + 1e-3)
    found = libcheck.spot_compare(SPOT_CELL, LIB_TT, sims)
    kind = f"cell_{r['edge']}" if q == "delay" else f"{r['edge']}_transition"
    if inside:
        assert found == [], found
    else:
        assert len(found) == 1 and f" {kind} " in found[0], found


def test_spot_check_edges_cover_rise_and_fall():
    assert [r["edge"] for r in spot_sims()] == ["rise", "fall"] * 3


def test_spot_check_fails_a_point_without_its_timing_group():
    sims = spot_sims()
    sims[2] = {**sims[2], "related": "SI"}
    found = libcheck.spot_compare(SPOT_CELL, LIB_TT, sims)
    assert found == [f"{SPOT_CELL} SI->Z: 0 timing groups"], found


@pytest.mark.parametrize("missing", ["d_e", "s_e"])
def test_spot_simulation_without_a_measure_raises(monkeypatch, tmp_path, missing):
    """The function bench's delay or slew of a spot point not measured: an error, never a
    point left out."""
    values = {"d_e": 0.2e-9, "s_e": 0.1e-9}
    monkeypatch.setattr(libcheck.char, "warm_nodes", lambda *a, **k: {})
    monkeypatch.setattr(libcheck.Bench, "run", lambda self, corner, wd: Result(self, corner, 1.2, dict(values),
                                                                                wd / "x.log"))
    sims = libcheck.spot_simulate(SPOT_CELL, tmp_path / "n.spice", "tt27", tmp_path)
    assert len(sims) == 6 and all(r["delay"] == pytest.approx(0.2) for r in sims)
    del values[missing]
    with pytest.raises(char.CharError, match="no delay / slew"):
        libcheck.spot_simulate(SPOT_CELL, tmp_path / "n.spice", "tt27", tmp_path)


# =============================================================================================
# liberty.py: interpolation (the segment clamp at both ends of each axis); garbled input
# =============================================================================================
G = {-1.0: -1.0, 0.5: 0.5, 2.0: 5.0, 3.0: 9.0, 4.0: 13.0}  # slew axis (0, 1, 3), values (0, 1, 9)
H = {-1.0: -5.0, 1.0: 5.0, 2.5: 25.0, 3.0: 40.0, 4.0: 70.0}  # load axis (0, 2, 3), values (0, 10, 40)


@pytest.mark.parametrize("x", list(G))
@pytest.mark.parametrize("y", list(H))
def test_table_interpolates_in_its_segment_and_extrapolates_from_the_end_ones(x, y):
    """z = g(i) + h(j) on uneven axes: below the grid the first segment's line, above it the
    last one's, at the last point the last value, inside the segment holding the point."""
    g, h = (0.0, 1.0, 9.0), (0.0, 10.0, 40.0)
    t = liberty.Table([0.0, 1.0, 3.0], [0.0, 2.0, 3.0], [[gi + hj for hj in h] for gi in g])
    assert t.at(x, y) == pytest.approx(G[x] + H[y], abs=1e-12)


def test_liberty_reader_refuses_garbled_input(tmp_path):
    body = ('    area : 1.5; cell_leakage_power : 7.25;\n'
            '    pin (A) { direction : input; capacitance : 0.002; }\n'
            '    pin (Z) { direction : output;\n'
            '      timing () { related_pin : "A"; timing_sense : positive_unate; '
            + nldm("cell_rise", [[1.0, 2.0], [3.0]], index_1=(0.1, 0.2), index_2=(0.01, 0.02)) + " }\n"
            '      timing () { related_pin : "B"; } timing () { related_pin : "B"; } }')
    c = liberty.cell(mini_lib(tmp_path, "g.lib", "x", body), "x")
    assert (c.area, c.leakage, c.capacitance("A")) == (1.5, 7.25, 0.002)
    with pytest.raises(liberty.LibertyError, match="3 values for a 2x2 table"):
        c.table("cell_rise", "Z", "A")
    with pytest.raises(liberty.LibertyError, match="no cell_fall table"):
        c.table("cell_fall", "Z", "A")
    with pytest.raises(liberty.LibertyError, match="2 timing groups match"):
        c.timing("Z", "B")
    with pytest.raises(liberty.LibertyError, match="0 timing groups match"):
        c.timing("Z", "C")
    with pytest.raises(liberty.LibertyError, match="0 timing groups match"):
        c.timing("Z", "A", timing_sense="negative_unate")
    with pytest.raises(liberty.LibertyError, match="no pin Q"):
        c.pin("Q")
    with pytest.raises(liberty.LibertyError, match="no cell y"):
        liberty.cell(tmp_path / "g.lib", "y")
    with pytest.raises(liberty.LibertyError, match="unexpected token"):
        liberty.cell(mini_lib(tmp_path, "h.lib", "x", "    area 1.5 ;"), "x")


# =============================================================================================
# kitref: the settled levels around each measured edge; the worst difference it reports; the
# schematic-vs-extracted gap; the bench proof's 15 % (tests/test_bench_proof.py)
# =============================================================================================
VDD = 1.2


def inv_values(**over) -> dict[str, float]:
    """sg13g2_inv_1's bench (Y: 1, 0, 1) at the rails, delays and transitions measured."""
    v = {"v_y_0": VDD, "v_y_1": 0.0, "v_y_2": VDD, "d_a_r_y_f": 20e-12, "s_a_r_y_f": 30e-12,
         "d_a_f_y_r": 25e-12, "s_a_f_y_r": 35e-12}
    return {**v, **over}


def kit_measure(monkeypatch, values: dict[str, float]) -> list:
    monkeypatch.setattr(kitref.Bench, "run", lambda self, corner, wd: Result(self, corner, VDD, values,
                                                                              Path("bench.log")))
    return kitref.measure("sg13g2_inv_1", "schematic", kitref.LOADS_PF[1])


@pytest.mark.parametrize("node,bit", [("v_y_0", 1), ("v_y_1", 0), ("v_y_2", 1)])
@pytest.mark.parametrize("toward_middle", [True, False], ids=["toward_middle", "beyond_rail"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
def test_kit_bench_levels_just_inside_and_past(monkeypatch, node, bit, toward_middle, inside):
    """Each level before or after an edge 20 % of VDD (less or more by 1e-6 of it) from its
    rail, toward mid-rail or beyond the rail."""
    off = 0.2 * VDD * (1 - 1e-6 if inside else 1 + 1e-6)
    sign = (1 if bit == 0 else -1) * (1 if toward_middle else -1)
    values = inv_values(**{node: bit * VDD + sign * off})
    if inside:
        assert len(kit_measure(monkeypatch, values)) == 2
    else:
        with pytest.raises(BenchError, match="did not"):
            kit_measure(monkeypatch, values)


def test_kit_bench_without_a_level_raises(monkeypatch):
    values = inv_values()
    del values["v_y_1"]
    with pytest.raises(BenchError, match="did not fall at step 1"):
        kit_measure(monkeypatch, values)


def test_kit_bench_rows_against_the_kit_liberty(monkeypatch):
    """Ours in ns against the kit Liberty's table at the bench's slew and load; the difference
    (ours - Liberty) / Liberty; a delay not measured is None, never zero."""
    rows = kit_measure(monkeypatch, inv_values())
    lib = liberty.cell(kit.stdcell("lib", kitref.LIB), "sg13g2_inv_1")
    r = rows[0]
    assert r.arc == "A_r_Y_f" and r.delay == pytest.approx(0.020) and r.trans == pytest.approx(0.030)
    assert r.lib_delay == pytest.approx(lib.table("cell_fall", "Y", "A").at(kitref.SLEW_NS, kitref.LOADS_PF[1]))
    assert r.delay_pct == pytest.approx(100 * (0.020 - r.lib_delay) / r.lib_delay)
    values = inv_values()
    del values["d_a_f_y_r"]
    missing = kit_measure(monkeypatch, values)[1]
    assert missing.delay is None and missing.delay_pct is None and not bench_proof.within(missing)


def krow(cell="sg13g2_inv_1", view="extracted", arc="A_r_Y_f", load=kitref.LOADS_PF[0], d_pct=0.0, t_pct=0.0,
         lib_delay=0.1, lib_trans=0.05) -> kitref.Row:
    """A made-up row d_pct, t_pct percent off the Liberty (None: not measured)."""
    return kitref.Row(cell, view, arc, kitref.SLEW_NS, load, lib_delay,
                      None if d_pct is None else lib_delay * (1 + d_pct / 100), lib_trans,
                      None if t_pct is None else lib_trans * (1 + t_pct / 100))


@pytest.mark.parametrize("pcts,worst", [((3.0, -10.0, 5.0), "-10.0 %"), ((-3.0, 10.0, -5.0), "+10.0 %"),
                                        ((3.0, None, -10.0), "n/a %")], ids=["negative", "positive", "missing"])
@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_kit_report_worst_is_the_largest_magnitude(pcts, worst, order):
    rows = [krow(arc=f"a{k}", d_pct=p, t_pct=p) for k, p in enumerate(pcts)][::order]
    assert kitref._worst(rows, "delay_pct").startswith(worst)
    assert kitref._worst(rows, "trans_pct").startswith(worst)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_kit_report_gap_and_worst_lines(monkeypatch, tmp_path, order):
    """write_report on made-up rows, in both orders: the worst per view is the largest
    magnitude, the schematic-vs-extracted gap the largest over the arcs (2 % and 7 %)."""
    ld = kitref.LOADS_PF[1]
    inv = [krow(view="schematic", arc="A_r_Y_f", load=ld, d_pct=-10.0, t_pct=1.0),
           krow(view="extracted", arc="A_r_Y_f", load=ld, d_pct=-8.0, t_pct=2.0),
           krow(view="schematic", arc="A_f_Y_r", load=ld, d_pct=-20.0, t_pct=-3.0),
           krow(view="extracted", arc="A_f_Y_r", load=ld, d_pct=-13.0, t_pct=-1.0)]
    mux = [krow(cell="sg13g2_mux2_1", arc="A0_r_X_r", d_pct=3.0, t_pct=-20.0),
           krow(cell="sg13g2_mux2_1", arc="A1_f_X_f", d_pct=-10.0, t_pct=2.0),
           krow(cell="sg13g2_mux2_1", view="schematic", arc="S_r_X_r", d_pct=-1.0, t_pct=1.0)]
    alt = [krow(cell="sg13g2_mux2_1", arc="A0_r_X_r_A1_0", d_pct=4.0, t_pct=1.0),
           krow(cell="sg13g2_mux2_1", arc="A1_f_X_f_A0_1", d_pct=-6.0, t_pct=-12.0)]

    def fake_compare(cells=tuple(kitref.CELLS), views=kitref.VIEWS, loads=kitref.LOADS_PF, spec=None):
        return (alt if spec is kitref.MUX_SIDE_FLIPPED else inv + mux)[::order]
    monkeypatch.setattr(kitref, "compare", fake_compare)
    out = tmp_path / "bench_proof.md"
    kitref.write_report(out)
    text = out.read_text()
    assert "differ from each other by at most 7.0 %" in text
    assert "**schematic**: worst delay difference -20.0 % (sg13g2_inv_1 A_f_Y_r" in text
    assert re.search(r"\*\*extracted\*\*: worst delay difference -13\.0 %.*worst transition difference "
                     r"-20\.0 % \(sg13g2_mux2_1 A0_r_X_r", text)
    assert "worst delay -10.0 % (sg13g2_mux2_1 A1_f_X_f" in text
    assert "the same arcs give worst delay -6.0 %" in text and "and worst transition -12.0 %" in text


# --- the bench proof's 15 % (tests/test_bench_proof.py) ----------------------------------------
TOL = 15.0  # %: the bench proof's tolerance on delay and on 20-80 % transition


@pytest.mark.parametrize("q", ["delay", "trans"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "past"])
def test_bench_proof_tolerance_just_inside_and_past(q, side, inside):
    p = side * TOL * (1 - 1e-6 if inside else 1 + 1e-6)
    r = krow(d_pct=p if q == "delay" else 1.0, t_pct=p if q == "trans" else -1.0)
    assert bench_proof.within(r) is inside
    assert bench_proof.TOL_PCT == TOL


def proof_rows(cell: str, spec_cell, pct: dict | None = None) -> list:
    """Every arc of spec_cell at every load, 14.9 % off (alternating signs) unless `pct` says
    otherwise for (arc, load)."""
    pct = pct or {}
    return [krow(cell=cell, arc=a.name, load=ld, d_pct=pct.get((a.name, ld), (14.9, 14.9))[0] * s,
                 t_pct=pct.get((a.name, ld), (14.9, 14.9))[1] * -s)
            for k, (a, _) in enumerate(spec_cell.arcs) for ld in kitref.LOADS_PF for s in [(-1) ** k]]


PAST = TOL * (1 + 1e-6)


@pytest.mark.parametrize("case", ["all_inside", "one_delay_past", "one_trans_past", "one_row_missing",
                                  "one_not_measured"])
def test_bench_proof_verdict_over_the_inverter_rows(case):
    """Six rows 14.9 % off; one of them (A_f_Y_r at the largest load) 15 % (+1e-6 of it) off:
    its delay below the Liberty or its transition above; or one row left out, or one delay
    not measured."""
    past = {"one_delay_past": (PAST, 1.0), "one_trans_past": (1.0, PAST)}.get(case)
    rows = proof_rows("sg13g2_inv_1", kitref.CELLS["sg13g2_inv_1"],
                      {("A_f_Y_r", kitref.LOADS_PF[2]): past} if past else None)
    if case == "one_row_missing":
        rows = rows[:-1]
    if case == "one_not_measured":
        rows[3] = krow(arc=rows[3].arc, load=rows[3].load, d_pct=None)
    if case == "all_inside":
        bench_proof.test_extracted_agrees_with_liberty(rows, [], "sg13g2_inv_1")
    else:
        with pytest.raises(AssertionError):
            bench_proof.test_extracted_agrees_with_liberty(rows, [], "sg13g2_inv_1")


@pytest.mark.parametrize("arc,flipped_pct,agrees", [
    ("A0_r_X_r", 14.9, True),  # a data arc past, its other side state inside: agrees
    ("A0_r_X_r", PAST, False),  # both side states past
    ("S_r_X_r", 14.9, False),  # an S arc has a `when`: no other side state to take
], ids=["data_arc_other_side_inside", "data_arc_both_sides_past", "select_arc_past"])
def test_bench_proof_verdict_over_the_mux_rows(arc, flipped_pct, agrees):
    ld = kitref.LOADS_PF[0]
    rows = proof_rows("sg13g2_mux2_1", kitref.CELLS["sg13g2_mux2_1"], {(arc, ld): (PAST, 1.0)})
    flipped = proof_rows("sg13g2_mux2_1", kitref.MUX_SIDE_FLIPPED,
                         {("A0_r_X_r_A1_0", ld): (flipped_pct, 1.0)})
    if agrees:
        bench_proof.test_extracted_agrees_with_liberty(rows, flipped, "sg13g2_mux2_1")
    else:
        with pytest.raises(AssertionError):
            bench_proof.test_extracted_agrees_with_liberty(rows, flipped, "sg13g2_mux2_1")


# =============================================================================================
# report.py: the kit neighbour's numbers (mean leakage, delays in ps, a missing one NaN), a
# failed function or a CC-only extraction flagged, the scan checks' verdicts
# =============================================================================================
@pytest.mark.parametrize("leak", [[1e-9, 4e-9, 1e-9], [4e-9, 1e-9, 1e-9]], ids=["forward", "reversed"])
def test_report_kit_neighbour_mean_leakage_and_delays(monkeypatch, leak):
    delays = {"d_r": 30e-12, "d_f": 40e-12, "g_r": 50e-12}  # g_f not measured

    res = SimpleNamespace(delay=lambda arc: delays.get(arc), transition=lambda arc: {"d_r": 7e-12}.get(arc))
    monkeypatch.setattr(report.kitref, "extracted", lambda cell: (Path("n.spice"), True))
    monkeypatch.setattr(report.function, "measure", lambda cell, net, f, corner, work: (res, [], leak))
    r = report.measure_kit("sg13g2_dlhq_1", "tt27")
    assert r["leakage_nA"]["mean"] == pytest.approx(2.0)
    ps = r["ps"]
    assert ps["D->Q rise"] == pytest.approx(30.0) and ps["GATE->Q rise"] == pytest.approx(50.0)
    assert ps["Q t_r"] == pytest.approx(7.0)
    assert math.isnan(ps["GATE->Q fall"]) and math.isnan(ps["Q t_f"])
    assert "nan" in report._fmt(ps["GATE->Q fall"])


def test_report_flags_a_failed_kit_function_and_a_cc_extraction(monkeypatch):
    calls = []

    def fake(cell, corner):
        calls.append((cell, corner))
        first = len(calls) == 1
        return {"ps": {"x": 1.0}, "failures": [3] if first else [], "leakage_nA": {"mean": 1.0}, "rc": not first}
    monkeypatch.setattr(report, "measure_kit", fake)
    lines = [ln for ln in report.kit_rows() if "| x 1.0" in ln]
    assert len(lines) == len(calls) >= 2
    assert "(FUNCTION FAILED at steps [3])" in lines[0] and "CC only" in lines[0]
    assert not any("FAILED" in ln or "CC only" in ln for ln in lines[1:])


def test_report_scan_checks_one_failed(monkeypatch, tmp_path):
    monkeypatch.setattr(report, "REPO", tmp_path)
    n = 0
    for name in report.SCAN_CELLS[1:]:
        for check in CELLS[name].checks:
            for corner in kit.CI_CORNERS:
                d = tmp_path / "build" / "cells" / name / "sim" / check
                d.mkdir(parents=True, exist_ok=True)
                bad = (name, check, corner) == (report.SCAN_CELLS[2], "alg1", "ss125")
                (d / f"{corner}.json").write_text(
                    '{"corner": "%s", "steps": 35, "failures": %s}' % (corner, '["s3", "s9"]' if bad else "[]"))
                n += 1
    rows = report.checks_rows()[2:]
    assert len(rows) == n == 8
    assert [r for r in rows if "FAIL" in r] == [f"| {report.SCAN_CELLS[2]} | alg1 | ss125 | 35 | FAIL (2) |"]
    assert sum(r.endswith("| pass |") for r in rows) == n - 1


# =============================================================================================
# datasheet.py: the NLDM point [SI][LI] (not transposed), the constraint and pulse points,
# units and corners of every number; the PNG size limit; missing inputs
# =============================================================================================
def test_datasheet_takes_the_table_point_not_its_transpose(tmp_path):
    f = lambda i, j: (10 * i + j + 1) * 1e-3  # noqa: E731: ns / pJ; x 1e3 -> ps / fJ
    body = ("    pin (Z) { direction : output;\n"
            '      timing () { related_pin : "A"; ' + nldm("cell_rise", grid(f)) + " "
            + nldm("fall_transition", grid(lambda i, j: 2 * f(i, j))) + " }\n"
            '      internal_power () { related_pin : "A"; ' + nldm("rise_power", grid(lambda i, j: 3 * f(i, j)))
            + " } }\n"
            "    pin (D) { direction : input;\n"
            '      timing () { related_pin : "G"; timing_type : setup_falling; '
            + nldm("rise_constraint", [[0.011, 0.012, 0.013, 0.014], [0.021, 0.022, 0.023, 0.024],
                                       [0.031, 0.032, 0.033, 0.034], [0.041, 0.042, 0.043, 0.044]],
                   index_1=char.CON_SLEWS, index_2=char.CON_SLEWS) + " } }\n"
            "    pin (G) { direction : input;\n"
            '      timing () { related_pin : "G"; timing_type : min_pulse_width; '
            + nldm("rise_constraint", [[0.05, 0.06, 0.07, 0.08]], index_1=char.MPW_SLEWS, index_2=None) + " "
            + nldm("fall_constraint", [[0.09, 0.10, 0.11, 0.12]], index_1=char.MPW_SLEWS, index_2=None) + " } }")
    g = liberty.read_cell(mini_lib(tmp_path, "d.lib", "x", body), "x")
    si, li = datasheet.SI, datasheet.LI
    assert (si, li) != (li, si) and datasheet.CI == 0
    arcs = datasheet.arc_values(g)["A->Z"]
    assert arcs == pytest.approx({"delay rise (ps)": 1e3 * f(si, li), "slew fall (ps)": 2e3 * f(si, li),
                                  "energy rise (fJ)": 3e3 * f(si, li)})
    assert datasheet.check_values(g) == pytest.approx({"setup_falling D rise / G (ps)": 11.0,
                                                       "min pulse G high (ps)": 50.0, "min pulse G low (ps)": 90.0})


def test_datasheet_page_numbers_per_corner(monkeypatch):
    """Leakage in nW (the Liberty's pW x 1e-3) and a delay in ps, each under its own corner."""
    monkeypatch.setattr(datasheet, "devices", lambda name, build=None: 8)
    text = datasheet.page(SPOT_CELL)
    leak = [1e-3 * float(datasheet.lib_cell(c, SPOT_CELL).attrs["cell_leakage_power"]) for c in char.CORNERS]
    assert len(set(leak)) == len(leak)
    assert f"| leakage, mean over states (nW) | {' | '.join(f'{v:.4g}' for v in leak)} |" in text
    delay = [1e3 * libcheck._grid([t for t in datasheet.lib_cell(c, SPOT_CELL).sub("pin", "Z")[0].sub("timing")
                                   if t.attrs["related_pin"] == "A"][0], "cell_rise")[datasheet.SI][datasheet.LI]
             for c in char.CORNERS]
    assert f"| A->Z delay rise (ps) | {' | '.join(f'{v:.4g}' for v in delay)} |" in text


PNG_LIMIT = 100_000  # bytes: the datasheet picture's limit (docs/views.md, the views table)


@pytest.mark.parametrize("size,ok", [(PNG_LIMIT, True), (PNG_LIMIT + 1, False)])
def test_datasheet_png_limit_at_and_just_past(monkeypatch, tmp_path, size, ok):
    """plot() with the layout render and the PNG's bytes made up: a picture of exactly the
    limit is written, one byte more is refused and nothing is written."""
    import matplotlib.image

    import apscan.flow.render as render

    class Sized(io.BytesIO):
        def getvalue(self):
            return b"\0" * size
    gds = write(tmp_path, "x.gds", "")
    monkeypatch.setattr(datasheet, "paths", lambda name, build=None: {"gds": gds})
    monkeypatch.setattr(render, "render", lambda *a, **k: None)
    monkeypatch.setattr(matplotlib.image, "imread", lambda path: [[[0.0, 0.0, 0.0]]])
    monkeypatch.setattr(datasheet, "io", SimpleNamespace(BytesIO=Sized))
    png = tmp_path / "out" / "x.png"
    if ok:
        assert datasheet.plot(SPOT_CELL, png) == png and png.stat().st_size == size
    else:
        with pytest.raises(datasheet.DatasheetError, match=f"{size} bytes, over {PNG_LIMIT}"):
            datasheet.plot(SPOT_CELL, png)
        assert not png.exists()


def test_datasheet_without_its_inputs_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(datasheet.libwrite, "path", lambda corner: tmp_path / "none.lib")
    with pytest.raises(datasheet.DatasheetError, match="missing: run `make lib`"):
        datasheet.lib_cell("tt27", SPOT_CELL)
    monkeypatch.setattr(datasheet.libwrite, "path", lambda corner: LIB_TT)
    with pytest.raises(datasheet.DatasheetError, match="no cell apscan_none"):
        datasheet.lib_cell("tt27", "apscan_none")
    monkeypatch.setattr(datasheet, "paths", lambda name, build=None: {"cdl": tmp_path / "none.cdl", "gds": tmp_path / "n.gds"})
    with pytest.raises(datasheet.DatasheetError, match="none.cdl missing"):
        datasheet.devices(SPOT_CELL)
    with pytest.raises(datasheet.DatasheetError, match="n.gds missing"):
        datasheet.plot(SPOT_CELL, tmp_path / "x.png")


# =============================================================================================
# char.py, called only: pin capacitance and its range as the Liberty writer prints them; a
# bisection that never passed or never failed; a measure that failed
# =============================================================================================
CAPS = {"rise": [(0, 1.5e-3), (1, 2.0e-3), (1, 4.0e-3), (2, 0.5e-3), (6, 7.0e-3)],
        "fall": [(1, 3.0e-3), (0, 9.0e-3), (3, 0.25e-3)]}


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_pin_caps_value_and_range(order):
    caps = {"A": {e: v[::order] for e, v in CAPS.items()}}
    pc = char.pin_caps(caps)["A"]
    assert pc["rise"] == {"value": pytest.approx(3.0e-3), "range": [0.5e-3, 7.0e-3]}
    assert pc["fall"] == {"value": pytest.approx(3.0e-3), "range": [0.25e-3, 9.0e-3]}
    data = {"cell": "x", "corner": "tt27", "caps": {"A": pc}, "passive": {}, "mpw": {}, "constraints": {}}
    text = "\n".join(libwrite.input_pin("A", data, {}, ""))
    assert "  rise_capacitance_range (0.0005, 0.007);" in text
    assert "  fall_capacitance_range (0.00025, 0.009);" in text
    assert "  capacitance : 0.003;" in text and "  rise_capacitance : 0.003;" in text


def test_liberty_limits_are_the_tables_least_and_greatest_index():
    """libwrite: the library's default_max_capacitance and default_max_transition, an input
    pin's max_transition and an output pin's min_capacitance / max_capacitance are the greatest
    and least load and slew of the delay tables' axes (the kit's: 0.0186 .. 2.5074 ns,
    0.001 .. 0.3 pF), which are listed in increasing order."""
    assert list(char.SLEWS) == sorted(char.SLEWS) and list(char.LOADS) == sorted(char.LOADS)
    head = "\n".join(libwrite.header("tt27", {}))
    assert "  default_max_capacitance : 0.3;" in head and "  default_max_transition : 2.5074;" in head
    data = {"cell": "x", "corner": "tt27", "caps": {"A": char.pin_caps({"A": CAPS})["A"]}, "passive": {},
            "mpw": {}, "constraints": {}, "arcs": []}
    assert "  max_transition : 2.5074;" in libwrite.input_pin("A", data, {}, "")
    out = libwrite.output_pin("Z", data, CELLS["apscan_celem_1"].lib, "")
    assert "  min_capacitance : 0.001;" in out and "  max_capacitance : 0.3;" in out


def test_pin_caps_without_an_edge_at_the_bench_slew_raises():
    with pytest.raises(char.CharError, match="pin A: no fall edge measured"):
        char.pin_caps({"A": {"rise": CAPS["rise"], "fall": [(0, 1e-3), (2, 2e-3)]}})


@pytest.mark.parametrize("corner", char.CORNERS)
def test_committed_capacitance_ranges_hold_their_values(corner):
    """Every input pin of every cell in the committed Liberty: min <= value <= max."""
    path = libcheck.lib_files()[corner]
    n = 0
    for name in libcheck._cells_in(path.read_text()):
        for p in liberty.pins(liberty.read_cell(path, name)):
            for edge in ("rise", "fall"):
                if f"{edge}_capacitance_range" in p.attrs:
                    lo, hi = map(float, p.attrs[f"{edge}_capacitance_range"])
                    assert lo <= float(p.attrs[f"{edge}_capacitance"]) <= hi, (name, p.args, edge)
                    n += 1
    assert n > 50


@pytest.mark.parametrize("seen,why", [("1 1", None), ("0 1", "fails over the whole search range"),
                                      ("1 0", "passes over the whole search range"),
                                      ("0 0", "fails over the whole search range")],
                         ids=["both_seen", "never_passed", "never_failed", "neither"])
def test_bisection_must_see_a_pass_and_a_fail(seen, why):
    """One search among three that did not see both ends: an error naming it."""
    out = "\n".join(["BISECT c0_0 -1.0e-10 -0.9e-10 1 1 1", f"BISECT c1_0 2.5e-11 2.6e-11 {seen} 0",
                     "BISECT c0_1 3.0e-11 3.1e-11 1 1 1", "other output"])
    if why is None:
        got = char.bisect_results(out, "here")
        assert got == {"c0_0": (-1.0e-10, -0.9e-10, True), "c1_0": (2.5e-11, 2.6e-11, False),
                       "c0_1": (3.0e-11, 3.1e-11, True)}
    else:
        with pytest.raises(char.CharError, match=f"here c1_0: {why}"):
            char.bisect_results(out, "here")


def test_bisection_with_garbled_ends_raises():
    with pytest.raises(ValueError):
        char.bisect_results("BISECT w0 $lo $hi 1 1 1", "here")


def test_measure_values_leave_out_a_failed_measure():
    out = "\n".join(["d1_0_0              =  1.234560e-10 targ=  3.0e-09 trig=  2.9e-09",
                     "LV0_0_0 = 1.19", "qin1_0_0 = -2.5E-15 from= 1e-09 to= 2e-09", "s1_0_0 = failed",
                     "Error: measure  s1_0_0  (TRIG) : out of interval", "  indented = 3"])
    assert char.values(out) == {"d1_0_0": 1.23456e-10, "lv0_0_0": 1.19, "qin1_0_0": -2.5e-15}


# =============================================================================================
# spec.judge: what tests/test_spec.py leaves out
# =============================================================================================
def judge(limits, figures: dict[str, float]) -> list[str]:
    res = spec.Results({"t::a": "passed"}, {k: {"value": v, "unit": "", "test": "t::a"} for k, v in figures.items()})
    return spec.judge(spec.Row("r", "goal", "w", ("t::a",), tuple(limits)), res)


@pytest.mark.parametrize("op,bound,value,met", [
    ("max", 250.0, 250.0 - 1e-6, True), ("max", 250.0, 250.0, True), ("max", 250.0, 250.0 + 1e-6, False),
    ("min", 0.5, 0.5 + 1e-9, True), ("min", 0.5, 0.5, True), ("min", 0.5, 0.5 - 1e-9, False),
    ("max", -0.1, -0.1 - 1e-9, True), ("max", -0.1, -0.1 + 1e-9, False),
    ("min", -0.1, -0.1 + 1e-9, True), ("min", -0.1, -0.1 - 1e-9, False),
    ("max", 250.0, math.nan, False), ("min", 0.5, math.nan, False),
], ids=["max_inside", "max_at", "max_past", "min_inside", "min_at", "min_past", "neg_max_inside", "neg_max_past",
        "neg_min_inside", "neg_min_past", "max_nan", "min_nan"])
def test_limit_just_inside_at_and_past(op, bound, value, met):
    assert (judge([spec.Limit("f", op, value=bound)], {"f": value}) == []) is met


@pytest.mark.parametrize("op,value,met", [
    ("max", 110.0 - 1e-6, True), ("max", 110.0, True), ("max", 110.0 + 1e-6, False),
    ("min", 90.0 + 1e-6, True), ("min", 90.0, True), ("min", 90.0 - 1e-6, False),
], ids=["max_inside", "max_at", "max_past", "min_inside", "min_at", "min_past"])
def test_ratio_limit_of_either_kind(op, value, met):
    """ours <= kit x 1.1 or ours >= kit x 0.9, kit = 100."""
    lim = spec.Limit("ours", op, ref="kit", times=1.1 if op == "max" else 0.9)
    why = judge([lim], {"ours": value, "kit": 100.0})
    assert (why == []) is met, why
    if not met:
        assert why == [f"ours = {value:.4g}, target {'<=' if op == 'max' else '>='} "
                       f"{110.0 if op == 'max' else 90.0:.4g} (kit = 100, x {lim.times:g})"]


def test_a_limit_without_its_figure_or_its_reference_is_unmet():
    lim = spec.Limit("ours", "min", ref="kit", times=0.9)
    assert judge([lim], {"ours": 95.0}) == ["kit not measured in this build (ours = 95)"]
    assert judge([lim], {"kit": 100.0}) == ["ours not measured in this build (target >= kit x 0.9)"]


@pytest.mark.parametrize("first", [0, 1], ids=["max_first", "min_first"])
def test_one_of_two_limits_missed(first):
    lims = [spec.Limit("a", "max", value=1.0), spec.Limit("b", "min", value=1.0)][::1 if first == 0 else -1]
    assert judge(lims, {"a": 1.0, "b": 1.0}) == []
    assert judge(lims, {"a": 1.0 + 1e-9, "b": 1.0}) == ["a = 1, target <= 1"]
    assert judge(lims, {"a": 1.0, "b": 1.0 - 1e-9}) == ["b = 1, target >= 1"]


@pytest.mark.parametrize("order", [("passed", "failed"), ("failed", "passed")], ids=["failed_last", "failed_first"])
def test_a_failure_in_any_session_wins_in_either_order(tmp_path, order):
    for k, outcome in enumerate(order):
        spec.write_results(tmp_path / f"{k}.json", "fp", {"t::x": outcome},
                           {"f": {"key": "f", "value": 1.0, "unit": "", "test": "t::x"}})
    res = spec.results(tmp_path, fp="fp")
    assert res.outcomes == {"t::x": "failed"}
    row = spec.Row("r", "goal", "w", ("t::x",), (spec.Limit("f", "max", value=2.0),))
    assert spec.judge(row, res) == ["failed: t::x"]
