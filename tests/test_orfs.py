"""Slices as row cells (issue 10): the LEF, its antenna and pin data, the outline layer,
and OpenROAD placing and powering the slices among the kit's cells.

- LEF: every macro CLASS CORE on our site (template.SITE, 0.48 x 7.56), scan slices
  never mirrored left to right; a LEF that still says BLOCK, or names no site, is caught.
- Antenna: ANTENNAGATEAREA / ANTENNADIFFAREA of apscan_celem_1 from its drawn layout,
  against a hand count from the template's numbers; the count catches a missing piece.
- Pins: every Metal2 pin takes the platform's Via2 landing and crosses a platform
  Metal2 track; a pin 5 nm too narrow or too short stops the LEF. The platform facts
  (apscan/kit.py) are read back from the platform's files.
- Rails (apscan/flow/rows.py): plain OpenROAD places tests/cases/orfs_mixed/mixed.v on
  CoreSite + ApscanSite rows; check_placement, check_power_grid and every slice's rails
  on followpins of their own net are clean; a slice forced onto a row that starts at VDD
  is flagged by all three.
- Outline: the kit's density deck takes the extent of a merged array of slices and kit
  cells for its area; a slice outline on prBoundary.drawing (189/0) would shrink it.
- The ORFS fragment (views/orfs/apscan.mk): what it sets, and its one-line errors.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from apscan import kit, tools
from apscan import template as T
from apscan.cells import CELLS
from apscan.cells import spec as cell_spec
from apscan.flow import cell as flow
from apscan.flow import drc, lef, orfs, rows

REPO = Path(__file__).resolve().parents[1]
FRAGMENT = REPO / "views" / "orfs" / "apscan.mk"


def row_cell_problems(text: str) -> list[str]:
    """What keeps a LEF's slices from being row cells on our site."""
    bad = []
    site = re.search(rf"^SITE {T.SITE}\n(.*?)^END {T.SITE}", text, re.S | re.M)
    if not site or "CLASS CORE" not in site.group(1) or f"SIZE {T.SITE_W:g} BY {T.HEIGHT:g}" not in site.group(1):
        bad.append(f"no SITE {T.SITE} CLASS CORE {T.SITE_W:g} x {T.HEIGHT:g}")
    for name, m in lef.read(text).items():
        s = cell_spec(name)
        scan = s.si_net is not None or s.so_net is not None
        if m.get("class") != "CORE":
            bad.append(f"{name}: CLASS {m.get('class')}")
        if m.get("site") != T.SITE:
            bad.append(f"{name}: SITE {m.get('site')}")
        if m.get("symmetry") != ("X" if scan else "X Y"):
            bad.append(f"{name}: SYMMETRY {m.get('symmetry')}")
    return bad


@pytest.fixture(scope="module")
def fresh_lef(build, work):
    """The LEF of every cell, written from this build's GDS."""
    return lef.write(work / "orfs" / "apscan.lef", build=build)


def test_lef_row_cells(fresh_lef):
    text = fresh_lef.read_text()
    assert set(lef.read(text)) == set(CELLS)
    assert row_cell_problems(text) == []
    # OpenROAD reads it with the kit's LEFs: our site, every macro CORE on it
    tcl = fresh_lef.with_name("read.tcl")
    tcl.write_text(f"read_lef {kit.ORFS_PLATFORM}/lef/sg13g2_tech.lef\nread_lef {kit.ORFS_PLATFORM}/lef/sg13g2_stdcell.lef\n"
                   f"read_lef {fresh_lef}\n"
                   "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {\n"
                   "  if {[string match apscan_* [$m getName]]} {\n"
                   "    puts \"M [$m getName] [$m getType] [[$m getSite] getName] [$m getHeight]\" } } }\n")
    out = tools.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)])
    assert "WARNING" not in out.stdout + out.stderr, out.stdout + out.stderr
    got = {w[1]: w[2:] for w in (line.split() for line in out.stdout.splitlines()) if w[:1] == ["M"]}
    assert got == {name: ["CORE", T.SITE, str(round(T.HEIGHT * 1000))] for name in CELLS}


@pytest.mark.parametrize("fault", ["CLASS BLOCK", "no SITE", "SITE CoreSite", "scan slice SYMMETRY X Y",
                                   "site 3.78 high"])
def test_lef_row_cells_catches(fresh_lef, fault):
    text = fresh_lef.read_text()
    bad = {"CLASS BLOCK": lambda t: t.replace("  CLASS CORE ;", "  CLASS BLOCK ;", 1),
           "no SITE": lambda t: t.replace(f"  SITE {T.SITE} ;\n", "", 1),
           "SITE CoreSite": lambda t: t.replace(f"  SITE {T.SITE} ;", "  SITE CoreSite ;", 1),
           "scan slice SYMMETRY X Y": lambda t: re.sub(r"(MACRO apscan_scelem_after_1\n(?:.*\n)*?  SYMMETRY) X ;",
                                                       r"\1 X Y ;", t, count=1),
           "site 3.78 high": lambda t: t.replace(f"SIZE {T.SITE_W:g} BY {T.HEIGHT:g} ;", "SIZE 0.48 BY 3.78 ;", 1)}
    broken = bad[fault](text)
    assert broken != text
    assert row_cell_problems(broken), fault


# --- antenna data ------------------------------------------------------------------------------
def celem_hand_count() -> dict[str, tuple[float, float]]:
    """apscan_celem_1 by hand (apscan/cells/celem.py, docs/template.md): pin -> (gate, diffusion).
    A and B: one NMOS 0.74 and one PMOS 1.24 gate each, L 0.13, no diffusion on the pin's
    net. Z: the keeper's two 0.15 gates; its diffusion is the contact column 5 of the upper
    half, from the gate edge of column 4 to the strip's end (ACT_END right of the column),
    as wide as the output devices (NMOS 0.74, PMOS 1.12)."""
    sd_len = (T.col_x(5) + T.ACT_END) - (T.col_x(4) + T.GATE_L / 2)
    return {"A": ((0.74 + 1.24) * 0.13, 0.0), "B": ((0.74 + 1.24) * 0.13, 0.0),
            "Z": (2 * 0.15 * 0.13, sd_len * (0.74 + 1.12))}


ANTENNA_TOL = 1e-4  # um2: the LEF's 4 decimals


def test_antenna_areas_hand_count(build):
    layout = kdb.Layout()
    layout.read(str(flow.paths("apscan_celem_1", build)["gds"]))
    got = lef.antenna(layout, layout.cell("apscan_celem_1"))
    hand = celem_hand_count()
    assert set(got) == set(hand)
    for pin, (gate, diff) in hand.items():
        assert abs(got[pin][0] - gate) <= ANTENNA_TOL and abs(got[pin][1] - diff) <= ANTENNA_TOL, (pin, got[pin], gate, diff)
    assert abs(hand["Z"][1] - 1.0509) < ANTENNA_TOL  # the figure the issue measured by hand


def test_antenna_areas_catch_a_missing_diffusion(build):
    """The upper half's Z diffusion (its strips' right ends) cut by 5 nm: the count moves
    past the tolerance."""
    layout = kdb.Layout()
    layout.read(str(flow.paths("apscan_celem_1", build)["gds"]))
    cell = layout.cell("apscan_celem_1")
    li = layout.layer(*kit.LAYERS["Activ"])
    x1 = round((T.col_x(5) + T.ACT_END) * 1000)
    cut = kdb.Region(kdb.Box(x1 - 5, round((T.ROW_H + T.TAP_HALF) * 1000), x1, round(T.HEIGHT * 1000) - 200))
    activ = kdb.Region(cell.shapes(li)) - cut
    cell.shapes(li).clear()
    cell.shapes(li).insert(activ)
    got = lef.antenna(layout, cell)["Z"][1]
    assert abs(got - celem_hand_count()["Z"][1]) > ANTENNA_TOL, got


def test_antenna_on_every_signal_pin(fresh_lef):
    """Every output says its diffusion, every input with a gate says its gate area."""
    text = fresh_lef.read_text()
    for name in CELLS:
        s = cell_spec(name)
        body = re.search(rf"MACRO {name}\n(.*?)END {name}\n", text, re.S).group(1)
        for pin, direction in s.pins.items():
            block = re.search(rf"  PIN {re.escape(pin)}\n(.*?)  END {re.escape(pin)}\n", body, re.S)
            assert block, (name, pin)
            key = "ANTENNADIFFAREA" if direction == "output" else "ANTENNAGATEAREA"
            assert re.search(rf"{key} [0-9.]+ ;", block.group(1)), (name, pin, key)


# --- pins -----------------------------------------------------------------------------------------
def test_platform_facts():
    """kit.VIA2_M2_LANDING and PLATFORM_M2_X_PITCH are the platform's own numbers."""
    tech = (kit.ORFS_PLATFORM / "lef" / "sg13g2_tech.lef").read_text()
    m2 = set()
    for via in ("Via2_XX", "Via2_XY"):
        body = re.search(rf"Via\s+{via} DEFAULT(.*?)END {via}\b", tech, re.S).group(1)
        x0, y0, x1, y1 = map(float, re.search(r"LAYER Metal2 ;\s*RECT ([-0-9. ]+);", body).group(1).split())
        m2.add((round(x1 - x0, 3), round(y1 - y0, 3)))
    assert m2 == {kit.VIA2_M2_LANDING}
    tracks = (kit.ORFS_PLATFORM / "make_tracks.tcl").read_text()
    assert float(re.search(r"make_tracks Metal2 .*-x_pitch ([0-9.]+)", tracks).group(1)) == kit.PLATFORM_M2_X_PITCH


def test_metal2_pins_take_a_via2_landing(fresh_lef):
    text = fresh_lef.read_text()
    n = 0
    for block in re.findall(r"      LAYER Metal2 ;\n((?:        RECT .*\n)+)", text):
        for rect in re.findall(r"RECT ([-0-9. ]+);", block):
            x0, y0, x1, y1 = map(float, rect.split())
            assert y1 - y0 >= T.PIN_W - 1e-6 and x1 - x0 >= T.PIN_MIN_LEN - 1e-6, rect
            n += 1
    assert n > 50


@pytest.mark.parametrize("w,length,ok", [(0.21, 0.71, True), (0.205, 0.72, False), (0.21, 0.705, False)])
def test_pin_check_limits(w, length, ok):
    """check_pins at its limits: 0.21 x 0.71 passes, 5 nm less either way stops."""
    box = kdb.Region(kdb.Box(0, 0, round(length * 1000), round(w * 1000)))
    pins = {"A": [("Metal2", box)]}
    if ok:
        lef.check_pins("x", pins, 0.001)
    else:
        with pytest.raises(ValueError, match="Metal2 pin A"):
            lef.check_pins("x", pins, 0.001)


# --- rails on the followpins ------------------------------------------------------------------------
def test_rails_on_followpins(fresh_lef, work):
    r = rows.run(work / "orfs" / "rows", fresh_lef)
    assert r.flagged == [], (r.checks, r.rail_bad)
    placed = {m.group(1) for m in re.finditer(r"\b(apscan_\w+) \w+", rows.VERILOG.read_text())}
    assert r.slices == len(placed) == len([c for c in CELLS if cell_spec(c).pins])
    # our rows start where the kit's R0 rows start (a VSS rail), never at a VDD row
    r0 = {y for site, y, o, *_ in r.rows if site == "CoreSite" and o == "R0"}
    ours = [y for site, y, o, *_ in r.rows if site == T.SITE]
    assert ours and set(ours) <= r0
    # whole: slices may sit under the power stripes (their metal keeps clear of the via
    # stacks, tests/test_via_stack.py), so no row is cut around one
    assert len(ours) == len(set(ours)), "a slice row was split"


def test_rails_on_followpins_flags_a_slice_on_a_vdd_row(fresh_lef, work):
    r = rows.run(work / "orfs" / "rows_forced", fresh_lef, force="c0")
    assert r.forced.startswith("c0 ")
    assert {"check_placement_forced", "check_power_grid VSS", "rails"} <= set(r.flagged), r.flagged
    assert any(b.startswith("c0 VSS") for b in r.rail_bad), r.rail_bad


@pytest.mark.parametrize("left,right,joined", [("s0", "s1", True), ("s1", "s0", False)])
def test_scan_slices_abutting(fresh_lef, work, left, right, joined):
    """Side by side, s0 | s1 is the netlist's own scan link (s0.Z is s1.SI); s1 | s0 would
    short s1's Z to s0's SI, and is flagged."""
    r = rows.run(work / "orfs" / f"abut_{left}_{right}", fresh_lef, abut=f"{left} {right}")
    assert r.forced.startswith(f"{left} {right} "), r.forced
    assert (r.scan_bad == []) == joined, r.scan_bad
    assert "rails" not in r.flagged


# --- the outline layer: the density deck measures a merged array right ---------------------------------
def merged_array(build: Path, out: Path, drawing_outline: str | None = None) -> tuple[Path, float]:
    """Every slice in a row, kit cells in a row of CoreSite rows below them; returns the
    GDS and its extent (um2). drawing_outline: a slice whose outline is moved to 189/0."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name in CELLS:
        layout.read(str(flow.paths(name, build)["gds"]))
    layout.read(str(kit.stdcell("gds", "sg13g2_stdcell.gds")))
    top = layout.create_cell("merged")
    x = 0
    for name in CELLS:
        top.insert(kdb.CellInstArray(layout.cell(name).cell_index(), kdb.Trans(x, 0)))
        x += round(cell_spec(name).width * 1000)
    kx = 0
    for kc in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbpq_1", "sg13g2_buf_2"):
        top.insert(kdb.CellInstArray(layout.cell(kc).cell_index(), kdb.Trans(kdb.Trans.M0, kx, 0)))
        kx += round(kit.stdcell_size(kc)[0] * 1000)
    if drawing_outline:
        c = layout.cell(drawing_outline)
        src, dst = layout.layer(*kit.LAYERS["prBoundary.boundary"]), layout.layer(189, 0)
        c.move(src, dst)
    gds = out / "merged.gds"
    out.mkdir(parents=True, exist_ok=True)
    top.write(str(gds))
    return gds, top.bbox().area() * 1e-6


def test_density_deck_measures_a_merged_array(build, work):
    gds, extent = merged_array(build, work / "orfs" / "merged")
    source, area, markers = drc.density_area(gds, "merged", work / "orfs" / "merged_drc")
    assert source == "extent" and markers == {}
    assert abs(area - extent) <= 0.01 * extent, (area, extent)


def test_density_deck_catches_a_slice_outline_on_drawing(build, work):
    gds, extent = merged_array(build, work / "orfs" / "merged_bad", drawing_outline="apscan_celem_1")
    source, area, _ = drc.density_area(gds, "merged", work / "orfs" / "merged_bad_drc")
    assert source == "prBoundary" and abs(area - extent) > 0.01 * extent, (source, area, extent)


# --- the ORFS fragment ------------------------------------------------------------------------------
def fragment_vars(tmp: Path, home: Path | None, platform: str = "ihp-sg13g2") -> subprocess.CompletedProcess:
    mk = tmp / "probe.mk"
    mk.write_text(f"PLATFORM = {platform}\n" + (f"APSCAN_HOME = {home}\n" if home else "")
                  + f"include {FRAGMENT}\n"
                  "show:\n\t@echo LEFS=$(ADDITIONAL_LEFS)\n\t@echo TYP=$(ADDITIONAL_TYP_LIBS)\n"
                  "\t@echo SLOW=$(ADDITIONAL_SLOW_LIBS)\n\t@echo FAST=$(ADDITIONAL_FAST_LIBS)\n"
                  "\t@echo GDS=$(ADDITIONAL_GDS)\n\t@echo SITES=$(ADDITIONAL_SITES)\n"
                  "\t@echo PRE=$(PRE_PDN_TCL)\n\t@echo POST=$(POST_PDN_TCL)\n\t@echo DONT=$(DONT_USE_CELLS)\n"
                  "\t@echo PAD=$(PRE_DETAIL_PLACE_TCL) $(PRE_REPAIR_TIMING_POST_PLACE_TCL) $(PRE_CTS_TCL) "
                  "$(PRE_GLOBAL_ROUTE_TCL)\n")
    return subprocess.run(["make", "-s", "-f", str(mk), "show"], capture_output=True, text=True, cwd=tmp)


def test_orfs_fragment_sets_the_views(tmp_path):
    home = tmp_path / "apscan"
    (home / "build" / "gds").mkdir(parents=True)
    (home / "build" / "gds" / "apscan.gds").write_bytes(b"")
    (home / "views").symlink_to(REPO / "views")
    p = fragment_vars(tmp_path, home)
    assert p.returncode == 0, p.stderr
    got = dict(line.split("=", 1) for line in p.stdout.splitlines())
    v = f"{home}/views"
    assert got["LEFS"] == f"{v}/lef/apscan.lef"
    assert got["TYP"] == f"{v}/lib/apscan_tt_1p20V_27C.lib"
    assert got["SLOW"] == f"{v}/lib/apscan_ss_1p08V_125C.lib"
    assert got["FAST"] == f"{v}/lib/apscan_ff_1p32V_m40C.lib"
    assert got["GDS"] == f"{home}/build/gds/apscan.gds"
    assert got["SITES"] == T.SITE
    assert got["DONT"] == "apscan_*"
    for key in ("LEFS", "TYP", "SLOW", "FAST", "PRE", "POST"):
        assert Path(got[key]).exists(), key
    # every detailed placement keeps a site free beside each scan slice (apscan_pad.tcl)
    assert got["PAD"].split() == [f"{v}/orfs/apscan_pad.tcl"] * 4, got["PAD"]
    assert "set_placement_padding -masters $apscan_scan_masters -left 1 -right 1" in Path(got["PAD"].split()[0]).read_text()
    # the hooks and the rails check name our site and rails as the template does
    assert f'"{T.SITE}"' in Path(got["PRE"]).read_text()
    rails_tcl = (REPO / "views" / "orfs" / "apscan_rails.tcl").read_text()
    assert f"{{{{rails {{{rows.rails()}}}}} {{site {T.SITE}}}}}" in rails_tcl


@pytest.mark.parametrize("case,msg", [("no home", "APSCAN_HOME is not set"),
                                      ("other platform", "drawn for the ihp-sg13g2 platform, not 'nokit'"),
                                      ("no gds", "apscan.gds is missing: run `make gds`")])
def test_orfs_fragment_one_line_errors(tmp_path, case, msg):
    home = tmp_path / "apscan"
    (home / "views").mkdir(parents=True)
    p = fragment_vars(tmp_path, None if case == "no home" else home,
                      platform="nokit" if case == "other platform" else "ihp-sg13g2")
    assert p.returncode != 0 and msg in p.stderr and len(p.stderr.strip().splitlines()) == 1, p.stderr


# --- the ORFS run's verdict (the run itself: tests/test_block.py, the demonstrator block) --------------
CLEAN = {"detailedplace__design__violations": 0, "detailedroute__route__drc_errors": 0,
         "detailedroute__antenna__violating__nets": 0, "detailedroute__antenna__violating__pins": 0,
         "psm_VDD": 1, "psm_VSS": 1, "pins_without_access": 0}


@pytest.mark.parametrize("fault", [None, "detailedplace__design__violations", "detailedroute__route__drc_errors",
                                   "detailedroute__antenna__violating__nets", "pins_without_access", "psm_VSS",
                                   "rail", "scan"])
def test_orfs_verdict_limits(fault):
    """The run's verdict at its limits: clean is clean; one of anything is a problem."""
    r = orfs.Result(metrics=dict(CLEAN))
    if fault == "rail":
        r.rail_bad = ["c0 VSS 26.46 on VDD"]
    elif fault == "scan":
        r.scan_bad = ["s1 s0"]
    elif fault == "psm_VSS":
        r.metrics["psm_VSS"] = 0
    elif fault:
        r.metrics[fault] = 1
    assert bool(r.problems) == (fault is not None), r.problems
