"""The checks can fail: each one is shown a C-element broken on purpose.

Every mutation breaks the generator (a rule value, a wire, a band, a size)
and the matching check must report it; the unbroken cell passes the same
checks in test_cells.py.
"""
from __future__ import annotations

import dataclasses

import klayout.db as kdb

from apscan import template as T
from apscan.cells import celem
from apscan.flow import abut, drc, function, lvs, pex
from apscan.flow import cell as flow
from apscan.layout.build import write_gds

NAME = "apscan_celem_1"


def mutant(tmp_path, spec, monkeypatch=None):
    """Write a mutated apscan_celem_1 and a CDL of what was drawn."""
    gds = tmp_path / f"{NAME}.gds"
    sl = write_gds(spec, gds)
    cdl = tmp_path / f"{NAME}.cdl"
    body = [f"M{line}" for line in sl.device_lines()]
    cdl.write_text(f".SUBCKT {NAME} A B Z VDD VSS\n" + "\n".join(body) + "\n.ENDS\n")
    return gds, cdl


def renamed(gds, new: str):
    """A copy of the GDS beside it, its top cell NAME renamed new (two parts of one sheet)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.cell(NAME).name = new
    out = gds.with_name(f"{new}.gds")
    layout.write(str(out))
    return out


def test_drc_catches_short_activ_end(build, tmp_path, monkeypatch):
    """On a sheet beside the unbroken cell: the broken one gets the markers, the unbroken
    one none (drc.sheet_markers hands each part its own)."""
    monkeypatch.setattr(T, "ACT_END", 0.10)  # Activ 0.02 past a contact: Cnt.c wants 0.07
    gds, _ = mutant(tmp_path, celem.celem_spec(1))
    parts = [(NAME, flow.paths(NAME, build)["gds"]), ("celem_short_activ", renamed(gds, "celem_short_activ"))]
    sheet = drc.sheet(parts, tmp_path / "sheet.gds", "sheet")
    drc.run(sheet, "sheet", tmp_path / "drc")
    got = drc.sheet_markers(tmp_path / "drc", sheet, [p for p, _ in parts])
    assert got[NAME] == [], drc.by_rule(got[NAME])
    assert drc.by_rule(got["celem_short_activ"]).get("Cnt.c", 0) > 0, drc.by_rule(got["celem_short_activ"])


def test_lvs_catches_a_miswired_keeper(build, tmp_path):
    spec = celem.celem_spec(1)
    rows = dict(spec.rows)
    for kind in ("n", "p"):  # keeper gate on x, not Z
        rows[(1, kind)] = [t.replace("g:Z:", "g:x:") for t in rows[(1, kind)]]
    gds, _ = mutant(tmp_path, dataclasses.replace(spec, rows=rows))
    ok, why = lvs.run(gds, flow.paths(NAME, build)["cdl"], NAME, tmp_path / "lvs")
    assert not ok, why


def test_abutment_catches_inset_psd(build, tmp_path):
    """pSD bands stopping 0.1 um short of the edges pass alone, fail abutted (pSD.b)."""
    def inset_bands(cv, spec):
        for half in (0, 1):
            y0, y1 = T.Y_PSD_BOT, T.Y_PSD_TOP
            if half:
                y0, y1 = T.mirror_y(y1), T.mirror_y(y0)
            cv.rect("pSD", 0.1, y0, spec.width - 0.1, y1)
    spec = dataclasses.replace(celem.celem_spec(1), psd_bands=False, extra=inset_bands)
    gds, cdl = mutant(tmp_path, spec)
    names = abut.neighbours(NAME)
    gdss = {n: flow.paths(n, build)["gds"] for n in names} | {NAME: gds}
    cdls = {n: flow.paths(n, build)["cdl"] for n in names} | {NAME: flow.paths(NAME, build)["cdl"]}
    h_gds, _, top = abut.harness(NAME, gdss, cdls, tmp_path / "abut")
    parts = [("celem_inset_psd", renamed(gds, "celem_inset_psd")), (top, h_gds)]
    sheet = drc.sheet(parts, tmp_path / "sheet.gds", "sheet")
    drc.run(sheet, "sheet", tmp_path / "drc")
    got = drc.sheet_markers(tmp_path / "drc", sheet, [p for p, _ in parts])
    assert got["celem_inset_psd"] == [], drc.by_rule(got["celem_inset_psd"])  # alone it is clean
    assert drc.by_rule(got[top]).get("pSD.b", 0) > 0, drc.by_rule(got[top])


def test_function_catches_a_strong_keeper(tmp_path, monkeypatch):
    """A keeper as strong as the stacks: the C-element no longer switches."""
    strong = dict(celem.SIZES[1], kn=T.WN_MAX, kp=T.WP_MAX)
    monkeypatch.setitem(celem.SIZES, 1, strong)
    gds, cdl = mutant(tmp_path, celem.celem_spec(1))
    net = pex.run(gds, cdl, NAME, tmp_path / f"{NAME}.pex.spice")
    r = function.run(NAME, net, "tt27", tmp_path / "sim")
    assert r["failures"]
