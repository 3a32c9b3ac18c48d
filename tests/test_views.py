"""Views agree with the cells: every LEF pin and obstruction is the GDS's."""
from __future__ import annotations

import re

import klayout.db as kdb
import pytest

from apscan import kit
from apscan.cells import CELLS
from apscan.flow import lef
from apscan.flow import cell as flow


def parse_lef(text: str) -> dict[str, dict]:
    """Macro -> {size, pins: {name: {layer: Region}}, obs: {layer: Region}} (um -> nm)."""
    macros, cur, where, layer = {}, None, None, None
    for line in text.splitlines():
        w = line.split("#")[0].split()
        if not w:
            continue
        if w[0] == "MACRO":
            cur = macros[w[1]] = {"pins": {}, "obs": {}}
        elif w[0] == "SIZE" and cur is not None:  # a macro's, not the SITE's
            cur["size"] = (float(w[1]), float(w[3]))
        elif w[0] == "PIN":
            where = cur["pins"].setdefault(w[1], {})
        elif w[0] == "OBS":
            where = cur["obs"]
        elif w[0] == "LAYER" and where is not None:
            layer = w[1]
        elif w[0] in ("RECT", "POLYGON"):
            nums = [int(round(float(v) * 1000)) for v in w[1:-1]]
            pts = [kdb.Point(nums[i], nums[i + 1]) for i in range(0, len(nums), 2)]
            poly = kdb.Polygon(kdb.Box(pts[0], pts[1])) if w[0] == "RECT" else kdb.Polygon(pts)
            where.setdefault(layer, kdb.Region()).insert(poly)
        elif w[0] == "END" and len(w) > 1 and cur is not None and w[1] in cur["pins"]:
            where = None
    return macros


@pytest.mark.parametrize("name", list(CELLS))
def test_lef_pins_and_obs_are_the_gds(build, tmp_path, name):
    m = parse_lef(lef.write(tmp_path / "apscan.lef", cells=[name], build=build).read_text())[name]
    layout = kdb.Layout()
    layout.read(str(flow.paths(name, build)["gds"]))
    cell = layout.cell(name)
    region = lambda key: kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[key])))  # noqa: E731
    assert m["size"] == pytest.approx((CELLS[name].spec().width, 7.56))
    for metal in lef.METALS:
        pins = kdb.Region()
        for shapes in m["pins"].values():
            pins += shapes.get(metal, kdb.Region())
        assert (pins ^ region(f"{metal}.pin")).is_empty(), f"{metal} pins differ"
        assert ((pins + m["obs"].get(metal, kdb.Region())) ^ region(metal)).is_empty(), f"{metal} differs"
    # every CDL port is a LEF pin and nothing else is
    ports = set(re.search(rf"\.subckt {name} ([^\n]*)", flow.paths(name, build)["cdl"].read_text(),
                          re.I).group(1).split())
    assert set(m["pins"]) == ports
