"""Every cell through the flow: DRC 0, LVS match, schematic = layout devices,
abutment clean, and the function on the extracted netlist at the CI corners.

The kit's DRC of every cell alone and of every cell's abutment harness (the flow's drc and
abut steps) is one run over a sheet of all thirty (drc.sheet; each part gets its own
markers back): the module's sheet tests take `slice_name`, not a cell parameter, so they
are one xdist group and the sheet runs once. tests/test_mutations.py shows a fault landing
on its own part of a sheet."""
from __future__ import annotations

import pytest

from apscan import kit
from apscan.cells import CELLS, cell
from apscan.flow import abut, cdl, drc, function, lvs
from apscan.flow import cell as flow
from apscan.layout.slice import Slice

ALL = list(CELLS)
WITH_DEVICES = [n for n in CELLS if cell(n).function]


@pytest.fixture(scope="module")
def sheet(build, work):
    """Every cell alone, then every cell's abutment harness (abut.harness: beside itself, the
    tap and the fills, mirrored in X and Y), through one run of the kit's run_drc.py
    --no_density: (markers per part, the harnesses' (GDS, CDL, top), run folder)."""
    out = work / "cells_sheet"
    parts = [(n, flow.paths(n, build)["gds"]) for n in ALL]
    harnesses = {}
    for n in ALL:
        names = {n, *abut.neighbours(n)}
        harnesses[n] = abut.harness(n, {m: flow.paths(m, build)["gds"] for m in names},
                                    {m: flow.paths(m, build)["cdl"] for m in names}, out / n)
        parts.append((harnesses[n][2], harnesses[n][0]))
    gds = drc.sheet(parts, out / "cells_sheet.gds", "cells_sheet")
    drc.run(gds, "cells_sheet", out / "drc")
    return drc.sheet_markers(out / "drc", gds, [p for p, _ in parts]), harnesses, out


@pytest.mark.parametrize("slice_name", ALL)
def test_drc_clean(sheet, slice_name):
    """The cell alone: no marker of the kit's decks."""
    mine = sheet[0][slice_name]
    assert mine == [], drc.by_rule(mine)


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_lvs_matches_xschem(step, name):
    assert step(name, "lvs").startswith("match")  # a mismatch raises StepFailed with the reason


def test_port_order_is_the_declared_one(tmp_path):
    """LVS's port check (lvs.port_order): the .SUBCKT line, continuation lines joined, must list
    the declared ports in order; two exchanged, one missing or one more fail; no .SUBCKT fails."""
    cdl_file = tmp_path / "c.cdl"
    want = flow.ports("apscan_scelem_before_1")
    cdl_file.write_text(".SUBCKT apscan_scelem_before_1 A B SI SC[2]\n+ SC[1] SC[0] Z VDD VSS\nM1 a b c d m\n.ENDS\n")
    assert lvs.port_order(cdl_file, "apscan_scelem_before_1", want) is None
    for bad in (["B", "A", *want[2:]], want[:-1], [*want, "X"]):
        assert "declares" in lvs.port_order(cdl_file, "apscan_scelem_before_1", bad)
    assert "no .SUBCKT" in lvs.port_order(cdl_file, "apscan_celem_1", flow.ports("apscan_celem_1"))


@pytest.mark.parametrize("name", ALL)
def test_schematic_devices_are_the_drawn_ones(build, name):
    """The CDL from xschem and the generator's columns list the same transistors."""
    sch = sorted((d["model"], round(d["w"], 3), round(d["l"], 3)) for d in cdl.devices(flow.paths(name, build)["cdl"]))
    lay = sorted((d.model, round(d.w, 3), kit.L_MIN) for d in Slice(cell(name).spec()).devices)
    assert sch == lay


@pytest.mark.parametrize("slice_name", ALL)
def test_abutment_clean(sheet, slice_name):
    """Beside itself, the tap and the fills, mirrored in X and Y: DRC 0 and LVS match."""
    markers, harnesses, out = sheet
    gds, cdl_path, top = harnesses[slice_name]
    assert markers[top] == [], drc.by_rule(markers[top])
    ok, why = lvs.run(gds, cdl_path, top, out / slice_name / "lvs")
    assert ok, why


@pytest.mark.parametrize("corner", kit.CI_CORNERS)
@pytest.mark.parametrize("name", WITH_DEVICES)
def test_function_after_extraction(extracted, build, figure, name, corner):
    r = function.run(name, extracted(name), corner, build / name / "sim")
    assert not r["failures"], r["failures"]
    assert all(v is not None and 0 < v < 5000 for v in r["ps"].values()), r["ps"]
    for col, ps in r["ps"].items():  # the delays the specification's goals read (spec/targets.yaml)
        figure(f"ps/{name}/{corner}/{col}", ps, "ps")


@pytest.mark.slow
@pytest.mark.parametrize("corner", [c for c in kit.CORNERS if c not in (*kit.CI_CORNERS, "tt25")])
@pytest.mark.parametrize("name", WITH_DEVICES)
def test_function_at_far_corners(extracted, build, name, corner):
    """-40 C to 150 C: captures at ss 1.08 V -40 C, works at ss 150 C and ff 1.32 V -40 C."""
    r = function.run(name, extracted(name), corner, build / name / "sim")
    assert not r["failures"], r["failures"]


CHECKS = [(n, k) for n in CELLS for k in cell(n).checks]


@pytest.mark.parametrize("corner", kit.CI_CORNERS)
@pytest.mark.parametrize("name,check", CHECKS)
def test_scan_codes_and_algorithm1(extracted, build, name, check, corner):
    """Table 2 from both stored values, and Algorithm 1, at logic levels."""
    r = function.run(name, extracted(name), corner, build / name / "sim", check)
    assert r["steps"] >= 30 and not r["failures"], r["failures"][:5]
