"""Every cell through the flow: DRC 0, LVS match, schematic = layout devices,
abutment clean, and the function on the extracted netlist at the CI corners."""
from __future__ import annotations

import pytest

from apscan import kit
from apscan.cells import CELLS, cell
from apscan.flow import cdl, function
from apscan.flow import cell as flow
from apscan.layout.slice import Slice

ALL = list(CELLS)
WITH_DEVICES = [n for n in CELLS if cell(n).function]


@pytest.mark.parametrize("name", ALL)
def test_drc_clean(step, name):
    assert step(name, "drc") == "0 violations"  # violations raise StepFailed with the rules


@pytest.mark.parametrize("name", WITH_DEVICES)
def test_lvs_matches_xschem(step, name):
    assert step(name, "lvs").startswith("match")  # a mismatch raises StepFailed with the reason


@pytest.mark.parametrize("name", ALL)
def test_schematic_devices_are_the_drawn_ones(build, name):
    """The CDL from xschem and the generator's columns list the same transistors."""
    sch = sorted((d["model"], round(d["w"], 3), round(d["l"], 3)) for d in cdl.devices(flow.paths(name, build)["cdl"]))
    lay = sorted((d.model, round(d.w, 3), kit.L_MIN) for d in Slice(cell(name).spec()).devices)
    assert sch == lay


@pytest.mark.parametrize("name", ALL)
def test_abutment_clean(step, name):
    """Beside itself, the tap and the fills, mirrored in X and Y: DRC 0 and LVS match."""
    assert step(name, "abut").startswith("DRC 0, LVS match")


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
