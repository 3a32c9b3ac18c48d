"""Hot hold (apscan.flow.hold): the stored value survives 1 ms at ss 1.08 V 125 C.

The fast test runs one hold condition on one cell and shows the same check
failing on a mutant whose keeper is cut off from the storage node; the slow
test (`make hold` territory, `-m slow`) runs every condition on both cells.
"""
from __future__ import annotations

import pytest

from apscan import kit
from apscan.flow import hold

CORNER = "ss125"
LIMIT = 0.10  # apscan.flow.hold's docstring: a node further than 10 % of VDD from its rail fails


def cut_keeper(pex, lp, out):
    """The extracted netlist with both keeper drains moved off the storage node x."""
    names = {lp.keeper["n"].name, lp.keeper["p"].name}
    lines = []
    for ln in pex.read_text().splitlines():
        w = ln.split()
        if w and w[0] in names:
            ln = " ".join(f"kcut_{w[0][2:]}" if t.split(".")[0] == lp.x else t for t in w)
        lines.append(ln)
    out.write_text("\n".join(lines) + "\n")
    return out


def test_hold_one_condition_and_a_cut_keeper(extracted, tmp_path):
    cell = "apscan_scelem_after_1"
    pex = extracted(cell)
    r = hold.hold_run(cell, pex, CORNER, "001", 0, tmp_path / "good")
    assert r["hold_s"] >= 1e-3
    assert r["ok"], r["end_mV"]
    lp = hold.loop(hold.net_devices(pex))
    bad = cut_keeper(pex, lp, tmp_path / pex.name)
    m = hold.hold_run(cell, bad, CORNER, "001", 0, tmp_path / "cut", lp=lp)
    assert not m["ok"], f"x without a keeper still held: {m['end_mV']}"


@pytest.mark.slow
@pytest.mark.parametrize("cell", hold.CELLS)
def test_every_hold_condition_keeps_both_values(extracted, tmp_path, cell):
    pex = extracted(cell)
    limit = LIMIT * kit.corner(CORNER)[1] * 1e3
    for cond in hold.CONDITIONS:
        for value in (0, 1):
            r = hold.hold_run(cell, pex, CORNER, cond, value, tmp_path)
            assert r["hold_s"] >= 1e-3
            assert max(r["end_mV"].values()) <= limit, (cond, value, r["end_mV"])
