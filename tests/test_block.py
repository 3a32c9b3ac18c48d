"""The demonstrator block (issue 6): routed by OpenROAD from the slices, clean
in the kit's DRC (density on; Metal1-5 filled to their density rules, only
AFil.g and GFil.g left, which the slices leave no room to fill: docs/block.md) and LVS, and it shifts a 1 through all eight stages at
tt27. The shift runs on the kit LVS's netlist of the routed layout (the drawn
devices and their connectivity); kpex of the block and the clock test run in
`make block` (kpex alone takes about ten minutes)."""
from __future__ import annotations

import pytest

from apscan.flow import block

# the only kit density rules the block cannot meet: no place in the slices' template
# is far enough from taps, contacts, gates, pSD and NWell edges for the kit's Activ or
# GatPoly fill (docs/block.md, "Fill and density"); Metal1-5 are filled to >= 35 %
CHIP_LEVEL = {"AFil.g": "Activ", "GFil.g": "GatPoly"}


@pytest.fixture(scope="module")
def built(build):
    out = build.parent / "block"
    facts = block.build(build, out, extract=False)
    return out, facts


def test_block_drc_clean(built):
    _, f = built
    assert f["drc"]["other"] == {}, f"DRC violations: {f['drc']['other']}"
    assert set(f["drc"]["global_density"]) <= set(CHIP_LEVEL), f["drc"]["global_density"]
    for rule in f["drc"]["global_density"]:  # each one left stands only if the fill has no room
        room = f["feol_room"][CHIP_LEVEL[rule]]
        assert room["rule"] == rule and room["max_pct"] < room["limit_pct"], (rule, room)


def m4_macro(y: float, pin: bool = False) -> dict:
    """A macro with one Metal4 rectangle 0.2 high from y (cell coordinates), x 1.0-2.0."""
    rect = [[(1.0, y), (2.0, y + 0.2)]]
    return {"pins": {"A": {"Metal4": rect}} if pin else {}, "obs": {} if pin else {"Metal4": rect}}


@pytest.mark.parametrize("row,edge", [(0, "bottom"), (1, "top")])
def test_pin_keepout_gate(row, edge):
    """The edge pins keep Mn.b from a slice's Metal4: a shape just inside a pin's length plus
    Mn.b of the edge excludes its stretch, widened by half a pin and Mn.b; one just past it
    does not; pins count as obstructions do; the other edge is never touched."""
    band = block.PIN_LEN + block.T.SPACE["Metal4"]  # 0.93
    reach = block.PIN_W / 2 + block.T.SPACE["Metal4"]  # 0.31
    x0 = 4.8
    place = [block.Place("u", "m", x0, row)]
    for pin in (False, True):
        inside = block.pin_keepout(place, {"m": m4_macro(band - 0.01, pin)}, 2 * block.T.HEIGHT)
        assert inside == [f"{edge}:{x0 + 1.0 - reach:g}-{x0 + 2.0 + reach:g}"], inside
        assert block.pin_keepout(place, {"m": m4_macro(band + 0.01, pin)}, 2 * block.T.HEIGHT) == []


def test_block_lvs_match(built):
    _, f = built
    assert f["lvs"]["match"], f["lvs"]["why"]


def miswired(net: block.Netlist) -> block.Netlist:
    """Stage 3 on the even SC group: a wiring error the layout does not have."""
    insts = []
    for i in net.insts:
        conns = dict(i.conns)
        if i.name == "stage3":
            conns.update({f"SC[{k}]": f"L2SC[{k}]" for k in range(3)})
        insts.append(block.Inst(i.master, i.name, conns))
    return block.Netlist(net.top, net.ports, insts)


def test_block_lvs_catches_a_miswire(built, build):
    out, _ = built
    net = block.parse_verilog(block.VERILOG, block.pins_in(build))
    cdl = block.write_cdl(miswired(net), build, out / "miswired.cdl")
    ok, why = block.lvs_deep(out / f"{block.TOP}.gds", cdl, out / "lvs_miswired")
    assert not ok, "LVS matched a miswired netlist"


def test_block_shifts_tt27(built, build):
    out, _ = built
    sh = block.simulate(["tt27"], build, out, source="lvs", clock=False)["tt27"]["shift"]
    assert not sh["failures"], sh["failures"][:6]
    assert sh["flush_rise_ps"] and sh["flush_fall_ps"], "no SI -> SO edge through the eight stages"
