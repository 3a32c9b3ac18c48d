"""The checks can fail: each one is shown a C-element broken on purpose.

Every mutation breaks the generator (a rule value, a wire, a band, a size)
and the matching check must report it; the unbroken cell passes the same
checks in test_cells.py.
"""
from __future__ import annotations

import dataclasses
import shutil

import pytest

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


def test_drc_catches_short_activ_end(tmp_path, monkeypatch):
    monkeypatch.setattr(T, "ACT_END", 0.10)  # Activ 0.02 past a contact: Cnt.c wants 0.07
    gds, _ = mutant(tmp_path, celem.celem_spec(1))
    counts = drc.run(gds, NAME, tmp_path / "drc")
    assert counts.get("Cnt.c", 0) > 0, counts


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
    assert sum(drc.run(gds, NAME, tmp_path / "drc").values()) == 0  # alone it is clean
    names = abut.neighbours(NAME)
    gdss = {n: flow.paths(n, build)["gds"] for n in names} | {NAME: gds}
    cdls = {n: flow.paths(n, build)["cdl"] for n in names} | {NAME: flow.paths(NAME, build)["cdl"]}
    n_drc, ok, _ = abut.run(NAME, gdss, cdls, tmp_path / "abut")
    assert n_drc > 0


def test_function_catches_a_strong_keeper(tmp_path, monkeypatch):
    """A keeper as strong as the stacks: the C-element no longer switches."""
    strong = dict(celem.SIZES[1], kn=T.WN_MAX, kp=T.WP_MAX)
    monkeypatch.setitem(celem.SIZES, 1, strong)
    gds, cdl = mutant(tmp_path, celem.celem_spec(1))
    net = pex.run(gds, cdl, NAME, tmp_path / f"{NAME}.pex.spice")
    r = function.run(NAME, net, "tt27", tmp_path / "sim")
    assert r["failures"]
