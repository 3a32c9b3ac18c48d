"""Views agree with the cells: every LEF pin and obstruction is the GDS's, and the committed
LEF and CDL are the ones this build makes (the Verilog: tests/test_models.py; the Liberty:
tests/test_liberty.py)."""
from __future__ import annotations

import re

import klayout.db as kdb
import pytest

from apscan import kit
from apscan.cells import CELLS
from apscan.flow import lef, views
from apscan.flow import cell as flow


def regions(shapes: dict[str, list]) -> dict[str, kdb.Region]:
    """lef.read's shapes per layer as regions in nm."""
    out = {}
    for layer, polys in shapes.items():
        reg = out.setdefault(layer, kdb.Region())
        for pts in polys:
            p = [kdb.Point(round(x * 1000), round(y * 1000)) for x, y in pts]
            reg.insert(kdb.Polygon(kdb.Box(p[0], p[1])) if len(p) == 2 else kdb.Polygon(p))
    return out


@pytest.mark.parametrize("name", list(CELLS))
def test_lef_pins_and_obs_are_the_gds(build, tmp_path, name):
    m = lef.read(lef.write(tmp_path / "apscan.lef", cells=[name], build=build).read_text())[name]
    m["pins"] = {pin: regions(shapes) for pin, shapes in m["pins"].items()}
    m["obs"] = regions(m["obs"])
    layout = kdb.Layout()
    layout.read(str(flow.paths(name, build)["gds"]))
    cell = layout.cell(name)
    region = lambda key: kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[key])))  # noqa: E731
    assert m["size"] == pytest.approx((CELLS[name].spec().width, 7.56))
    for metal in lef.METALS:
        pins = kdb.Region()
        for shapes in m["pins"].values():
            pins += shapes.get(metal, kdb.Region())
        drawn = region(f"{metal}.pin") if metal in lef.PIN_METALS else kdb.Region()
        # every drawn pin shape is a LEF pin; the rest of a pin's ports (its net's Metal3 and
        # Metal4, lef.with_upper_metal) is drawn metal of that layer, never an obstruction too
        assert (drawn - pins).is_empty(), f"{metal} pins differ"
        assert (pins - drawn - region(metal)).is_empty(), f"{metal} ports off the drawn metal"
        obs = m["obs"].get(metal, kdb.Region())
        assert (pins & obs).is_empty(), f"{metal} pin and obstruction overlap"
        assert ((pins + obs) ^ region(metal)).is_empty(), f"{metal} differs"
    # every CDL port is a LEF pin and nothing else is
    ports = set(re.search(rf"\.subckt {name} ([^\n]*)", flow.paths(name, build)["cdl"].read_text(),
                          re.I).group(1).split())
    assert set(m["pins"]) == ports


# --- the committed views are the ones this build makes ----------------------------------------
def test_views_regenerate_equal_lef(build, tmp_path):
    """views/lef/apscan.lef is the LEF this build's GDS makes, every line of it."""
    made = lef.write(tmp_path / "apscan.lef", build=build)
    assert views.differences(lef.OUT, made) == []


def test_views_regenerate_equal_cdl(build, tmp_path):
    """views/cdl/apscan.cdl is the CDL this build's schematics make."""
    made = views.write_cdl(tmp_path / "apscan.cdl", build=build)
    assert views.differences(views.CDL, made) == []


def test_view_differences_name_the_line(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    a.write_text("x\ny\nz\n")
    b.write_text("x\ny\nz\n")
    assert views.differences(a, b) == []
    b.write_text("x\nY\nz\n")
    assert "line 2" in views.differences(a, b)[0]
    b.write_text("x\ny\n")
    assert "line 3" in views.differences(a, b)[0]
    assert "missing" in views.differences(tmp_path / "none", b)[0]
