"""The Verilog models (views/verilog) and the datasheets (docs/datasheets).

The committed Verilog is what apscan.flow.verilog writes today; Icarus runs its
testbench (every model through its cell's vectors: the scan C-elements through
the paper's Table 2 and Algorithm 1) and it passes, and fails on a broken model.
Every specify number is the committed tt27 Liberty's at the point the file's header
names (read here with the Liberty reader, not with verilog.py's own code), and Icarus
gives the C-element's A -> Z delay. Every cell has a datasheet page and a small PNG,
and each page is the one the committed Liberty makes.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from apscan import tools
from apscan.cells import CELLS, celem
from apscan.flow import char, datasheet, libwrite, verilog
from apscan.flow.liberty import _floats, read_cell

MODEL, TB = verilog.OUT / "apscan.v", verilog.OUT / "tb_apscan.v"


def test_verilog_views_are_current():
    assert MODEL.read_text() == verilog.library(), "views/verilog/apscan.v is stale: make views"
    assert TB.read_text() == verilog.testbench(), "views/verilog/tb_apscan.v is stale: make views"


def test_verilog_testbench_passes_in_icarus(tmp_path):
    ok, out = verilog.run_testbench(MODEL, TB, tmp_path)
    assert ok, out
    for name in CELLS:
        if CELLS[name].function is not None:
            assert f"PASS {name}:" in out
    assert "table2 80, alg1 35" in out  # the scan code table and Algorithm 1 ran


def test_verilog_testbench_fails_on_a_broken_model(tmp_path):
    bad = tmp_path / "apscan.v"
    wrong = celem.CELEM_UDP.replace("? 1 1 : ? : 1;", "? 1 1 : ? : 0;")
    assert wrong != celem.CELEM_UDP
    bad.write_text(verilog.library().replace(celem.CELEM_UDP, wrong))
    ok, out = verilog.run_testbench(bad, TB, tmp_path)
    assert not ok and "FAIL apscan_celem_1" in out


def test_datasheet_pages_are_current(build):
    """Every committed datasheet page is the one the committed Liberty and this build make
    (make datasheets after make lib); the pictures are not compared."""
    stale = [c for c in CELLS if (datasheet.OUT / f"{c}.md").read_text() != datasheet.page(c, build)]
    assert stale == [], f"stale datasheet pages (make datasheets): {stale}"


@pytest.mark.parametrize("cell", list(CELLS))
def test_datasheet_page_and_picture(cell):
    md, png = datasheet.OUT / f"{cell}.md", datasheet.OUT / f"{cell}.png"
    assert md.exists() and png.exists(), "make datasheets"
    text = md.read_text()
    assert f"({cell}.png)" in text and "## Pins" in text and "## Size" in text
    assert f'src="{cell}_sym.svg"' in text and (datasheet.OUT / f"{cell}_sym.svg").exists()
    if CELLS[cell].function is not None:
        for corner in char.CORNERS:
            assert char.corner_name(corner) in text
        assert "leakage" in text and "delay rise (ps)" in text and "energy" in text
    assert 0 < png.stat().st_size <= 100_000  # docs/views.md: a picture over 100 000 bytes stops make datasheets


# --- the specify numbers are the Liberty's (apscan.flow.verilog) -----------------------------
PATH = re.compile(r"^\s*(?:if \((?P<cond>.*)\) )?\((?P<pin>[\w\[\]]+) [*=]> (?P<out>\w+)\) = "
                  r"\((?P<rise>[-0-9.]+), (?P<fall>[-0-9.]+)\);$")
CHECK = re.compile(r"^\s*\$(?P<kind>setuphold|recrem|width) \((?P<args>[^)]*)\);$")


def specify_blocks(text: str) -> dict[str, list[str]]:
    """module name -> the lines of its specify block."""
    out = {}
    for m in re.finditer(r"^module (\w+) .*?^\tspecify\n(.*?)^\tendspecify", text, re.M | re.S):
        out[m.group(1)] = [ln for ln in m.group(2).splitlines() if ln.strip()]
    return out


def lib_table(cell, pin: str, related: str, kind: str, when: str | None, table: str) -> list[list[float]]:
    pins = [p for p in cell.sub("pin") + [p for b in cell.sub("bus") for p in b.sub("pin")] if p.args[:1] == [pin]]
    groups = [t for p in pins for t in p.sub("timing") if t.attrs.get("related_pin") == related
              and t.attrs.get("timing_type", "combinational") == kind and t.attrs.get("when") == when]
    assert len(groups) == 1, (pin, related, kind, when)
    g = groups[0].sub(table)
    if not g:
        return []
    flat = _floats(g[0].attrs["values"])
    n2 = len(_floats(g[0].attrs["index_2"])) if "index_2" in g[0].attrs else len(flat)
    return [flat[k:k + n2] for k in range(0, len(flat), n2)]


def specify_findings(model_text: str, lib: Path) -> list[str]:
    """Every specify number of the model against the Liberty at the stated points: a path's
    (rise, fall) against cell_rise / cell_fall at (SLEWS[1], LOADS[1]) (a one-table arc: both
    its value), a check's limits against the constraint tables' first point; every Liberty
    delay arc and check has its line."""
    bad = []
    blocks = specify_blocks(model_text)
    for name in (c for c in CELLS if CELLS[c].function is not None):
        g = read_cell(lib, name)
        lines = blocks.get(name, [])
        seen = 0
        for ln in lines:
            m, c = PATH.match(ln), CHECK.match(ln)
            if m:
                when = m["cond"].replace(" && ", " & ").replace(" || ", " | ") if m["cond"] else None
                arcs_ = [a for a in CELLS[name].lib.arcs if a.kind != "passive" and a.related == m["pin"]
                         and a.out == m["out"] and a.when == when]
                if len(arcs_) != 1:
                    bad.append(f"{name}: {ln.strip()} is no arc of the cell")
                    continue
                a = arcs_[0]
                got = {"rise": float(m["rise"]), "fall": float(m["fall"])}
                tables = {e: lib_table(g, a.out, a.related, a.kind, a.when, f"cell_{e}") for e in ("rise", "fall")}
                present = {e: t[1][1] for e, t in tables.items() if t}
                for e in ("rise", "fall"):
                    want = present.get(e, next(iter(present.values())))
                    if abs(got[e] - want) > 5e-5:
                        bad.append(f"{name}: {ln.strip()}: {e} {got[e]}, the Liberty says {want}")
                seen += 1
            elif c:
                args = [x.strip() for x in c["args"].split(",")]
                if c["kind"] == "width":
                    edge, pin = args[0].split()
                    t = lib_table(g, pin, pin, "min_pulse_width", None,
                                  "rise_constraint" if edge == "posedge" else "fall_constraint")
                    if abs(float(args[1]) - t[0][0]) > 5e-5:
                        bad.append(f"{name}: {ln.strip()}: the Liberty says {t[0][0]}")
                else:
                    (cedge, clk), (dedge, pin) = args[0].split(), args[1].split()
                    table = "rise_constraint" if dedge == "posedge" else "fall_constraint"
                    head = "setup" if c["kind"] == "setuphold" else "recovery"
                    tail = "hold" if c["kind"] == "setuphold" else "removal"
                    side = "rising" if cedge == "posedge" else "falling"
                    for limit, kind in ((args[2], f"{head}_{side}"), (args[3], f"{tail}_{side}")):
                        want = lib_table(g, pin, clk, kind, None, table)[0][0]
                        if abs(float(limit) - want) > 5e-5:
                            bad.append(f"{name}: {ln.strip()}: {kind} {limit}, the Liberty says {want}")
                seen += 1
            else:
                bad.append(f"{name}: cannot read the specify line {ln.strip()!r}")
        spec = CELLS[name].lib
        want_n = sum(a.kind != "passive" for a in spec.arcs) + len(spec.pulses) + len(spec.constraints)
        if seen != want_n:
            bad.append(f"{name}: {seen} specify lines read, the cell has {want_n} arcs and checks")
    return bad


def test_specify_numbers_are_the_libertys():
    """views/verilog/apscan.v against views/lib at the corner and points its header states."""
    text = MODEL.read_text()
    assert f"views/lib/{libwrite.path(verilog.DELAY_CORNER).name}" in text
    assert specify_findings(text, libwrite.path(verilog.DELAY_CORNER)) == []


def test_specify_check_fails_on_one_number_off(tmp_path):
    """One path's fall delay and one setup limit 1 % off in a copy: both found, nothing else."""
    text = MODEL.read_text()
    m = re.search(r"\(A => Z\) = \(([-0-9.]+), ([-0-9.]+)\);", text)
    text = text[:m.start(2)] + f"{float(m[2]) * 1.01:.4f}" + text[m.end(2):]
    m = re.search(r"\$setuphold \(posedge CLK, negedge E, ([-0-9.]+),", text)
    text = text[:m.start(1)] + f"{float(m[1]) * 1.01:.4f}" + text[m.end(1):]
    found = specify_findings(text, libwrite.path(verilog.DELAY_CORNER))
    assert len(found) == 2 and "(A => Z)" in found[0] and "negedge E" in found[1], found


def test_icarus_delay_is_the_libertys(tmp_path):
    """Icarus with the specify delays: B = 1, then A rises; Z rises the Liberty's cell_rise of
    A -> Z at the stated point later (to the 10 ps of the timescale)."""
    g = read_cell(libwrite.path(verilog.DELAY_CORNER), "apscan_celem_1")
    want = lib_table(g, "Z", "A", "combinational", None, "cell_rise")[1][1]
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ns/10ps\nmodule tb;\n  reg A, B; wire Z; real t0;\n"
                  "  apscan_celem_1 dut (.Z(Z), .A(A), .B(B));\n"
                  "  initial begin A = 0; B = 0; #5 B = 1; #5 A = 1; t0 = $realtime; @(posedge Z);\n"
                  '    $display("DELAY %0.3f", $realtime - t0); $finish; end\nendmodule\n')
    exe = tmp_path / "tb.vvp"
    comp = tools.run(["iverilog", "-g2005", "-gspecify", "-o", str(exe), "-s", "tb", str(MODEL), str(tb)])
    assert comp.returncode == 0, comp.stderr
    out = tools.run(["vvp", "-n", str(exe)]).stdout
    got = float(re.search(r"DELAY ([0-9.]+)", out).group(1))
    assert abs(got - want) <= 0.0051, (got, want)
