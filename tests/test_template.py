"""The slice template and the generators' input checks."""
import re
from importlib.util import find_spec
from pathlib import Path

import pytest

from apscan import kit
from apscan import template as T
from apscan.cells import CELLS, spec
from apscan.cells.celem import celem_spec
from apscan.cells.tapfill import fill_spec
from apscan.layout.slice import Slice, SliceSpec


def test_outline_numbers():
    assert T.HEIGHT == pytest.approx(18 * 0.42) == pytest.approx(7.56)
    assert T.SITE_W == 0.48
    assert T.RAILS["VDD"] == (T.HEIGHT / 2,)
    assert T.Y_NWELL < T.RAILS["VDD"][0] < T.mirror_y(T.Y_NWELL)  # NWell band around the centre rail
    for name in CELLS:  # every slice a whole number of sites
        w = spec(name).width
        assert w / T.SITE_W == pytest.approx(round(w / T.SITE_W))


def test_rows_keep_the_kit_rules():
    r = kit.rule
    assert T.Y_N_BOT - T.PTAP_PSD_HALF >= r("pSD.j") - 1e-9
    assert T.Y_NWELL - T.Y_N_TOP >= r("NW.d") - 1e-9
    assert T.Y_P_BOT - T.Y_NWELL >= r("NW.c") - 1e-9
    assert T.Y_P_TOP + r("pSD.i") <= T.Y_PSD_TOP + 1e-9
    pad_cont = (T.Y_PAD - T.CONT / 2, T.Y_PAD + T.CONT / 2)
    assert pad_cont[0] - T.Y_N_TOP >= r("Cnt.e") - 1e-9 and T.Y_P_BOT - pad_cont[1] >= r("Cnt.e") - 1e-9
    # gate to contact column: Cnt.f, and a Metal1 strap beside a poly pad keeps M1.b
    assert T.COL_PITCH - T.GATE_L / 2 - T.CONT / 2 >= r("Cnt.f")
    assert T.COL_PITCH - T.WIRE["Metal1"] / 2 - T.PAD / 2 >= r("M1.b") - 1e-9
    assert T.SC_LANE_PITCH == 2 * T.SITE_W
    assert T.SCAN_TRACK not in T.M2_CLOSED
    # Metal2 pins (a Via2 landing tall) beside a pin or a wire on the next track keep Mn.b
    assert T.TRACK - T.PIN_W >= r("Mn.b") - 1e-9 and T.TRACK - (T.PIN_W + T.WIRE["Metal2"]) / 2 >= r("Mn.b") - 1e-9
    assert T.PIN_W >= kit.VIA2_M2_LANDING[1] and T.PIN_MIN_LEN >= kit.PLATFORM_M2_X_PITCH + kit.VIA2_M2_LANDING[0] - 1e-9
    # a lone Metal2 node (the shortest pin) is long enough for PIN_MIN_LEN
    from apscan.layout.route import EXT, M2
    assert 2 * EXT[M2] >= T.PIN_MIN_LEN


def test_generators_refuse_bad_input():
    with pytest.raises(T.TemplateError, match="1.0 um"):
        T.check_width(1.0)
    with pytest.raises(T.TemplateError, match="drive 3"):
        celem_spec(3)
    with pytest.raises(T.TemplateError, match="track 5"):
        T.check_track("SI", 5, {T.SCAN_TRACK})
    with pytest.raises(T.TemplateError, match="apscan_nope"):
        spec("apscan_nope")
    with pytest.raises(T.TemplateError, match="fill width 3"):
        fill_spec(3)
    bad = SliceSpec("x", 3, {(0, "n"): ["c:VSS", f"g:A:{T.WN_MAX + 0.01:.2f}", "c:Y"]}, {"A": "input"})
    with pytest.raises(T.TemplateError, match=f"W {T.WN_MAX + 0.01:.2f}"):
        Slice(bad)
    Slice(SliceSpec("x", 3, {(0, "n"): ["c:VSS", f"g:A:{T.WN_MAX}", "c:Y"]}, {"A": "input"}))
    bad = SliceSpec("x", 3, {(0, "n"): ["c:VSS", "g:A:0.5", "g:B:0.5"]}, {})
    with pytest.raises(T.TemplateError, match="start and end with a contact"):
        Slice(bad)


def test_layer_map_matches_ihp_gdsfactory():
    """Our kit layer names and numbers agree with ihp-gdsfactory's LayerMapIHP."""
    tech = Path(find_spec("ihp").submodule_search_locations[0]) / "tech.py"
    ihp = {m[0]: (int(m[1]), int(m[2]))
           for m in re.findall(r"^\s+(\w+): Layer = \((\d+), (\d+)\)", tech.read_text(), re.M)}
    for name, gds in kit.LAYERS.items():
        base, _, purpose = name.partition(".")
        key = base + {"": "drawing", "pin": "pin", "text": "text", "boundary": "boundary"}[purpose]
        assert ihp[key] == gds, name


# --- beside the kit's cells and under the platform's power grid ---------------------------------
def kit_nwell_edges(layout, cells) -> dict[str, set[float]]:
    """Bottom of the NWell that each kit cell runs past its left and right edges."""
    import klayout.db as kdb
    out = {}
    for name in cells:
        cell = layout.cell(name)
        box = kdb.Region(cell.begin_shapes_rec(layout.layer(189, 4))).bbox()
        nwell = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["NWell"]))).merged()
        ys = set()
        for x0, x1 in ((box.left - 10, box.left), (box.right, box.right + 10)):
            over = nwell & kdb.Region(kdb.Box(x0, box.bottom, x1, box.top))
            ys.add(round(over.bbox().bottom * layout.dbu, 3) if not over.is_empty() else None)
        out[name] = ys
    return out


def test_nwell_band_is_the_kit_cells():
    """Every kit cell's NWell crosses its edges from KIT_NWELL_Y up, as ours does: at a seam
    the two wells are one band. A kit cell whose band starts 0.01 um lower is told apart."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(kit.stdcell("gds", "sg13g2_stdcell.gds")))
    cells = [c.name for c in layout.each_cell() if c.name.startswith("sg13g2_")]
    assert len(cells) == 84
    edges = kit_nwell_edges(layout, cells)
    assert {y for ys in edges.values() for y in ys} == {kit.KIT_NWELL_Y} == {T.Y_NWELL}
    assert T.NW_TAP_EXT == kit.rule("NW.e") == 0.24
    inv = layout.cell("sg13g2_inv_1")
    inv.shapes(layout.layer(*kit.LAYERS["NWell"])).insert(kdb.Box(-240, 1740, 0, 1750))
    assert kit_nwell_edges(layout, ["sg13g2_inv_1"])["sg13g2_inv_1"] == {1.74, kit.KIT_NWELL_Y}


def test_rail_tracks_keep_clear_of_the_via_stacks():
    """Metal2 off the rails and their neighbour tracks; Metal3 runs along the neighbour
    tracks (its half width keeps Mn.b to the stack's pad) but never ends or turns there;
    the limits just past either way."""
    assert sorted(T.M2_CLOSED) == [0, 1, 8, 9, 10, 17, 18]
    assert sorted(T.M3_CLOSED) == [0, 9, 18] and sorted(T.M3_RUN_ONLY) == [1, 8, 10, 17]
    assert T.SC_LANE_TRACKS == (11, 16)
    m3 = T.rail_keep("Metal3")  # 0.31 from the rail
    assert m3 == kit.PDN_STACK_PADS["Metal3"][1] / 2 + kit.rule("Mn.b")
    assert T.rail_clear("Metal3", 1, T.TRACK - m3) and not T.rail_clear("Metal3", 1, T.TRACK - m3 + 0.005)
    m2 = T.rail_keep("Metal2")  # 0.355
    assert T.rail_clear("Metal2", 2, 2 * T.TRACK - m2) and not T.rail_clear("Metal2", 2, 2 * T.TRACK - m2 + 0.005)


@pytest.mark.parametrize("name", [n for n in CELLS])
def test_slice_metal_clear_of_the_via_stacks(name):
    """No Metal2/3/4 of a slice within Mn.b of a via stack's pad on any rail, no Metal5."""
    from apscan.layout.build import build, rail_faults
    cv, _, _ = build(spec(name))
    assert rail_faults(cv, spec(name).width) == []


def test_rail_faults_catch_metal_just_inside():
    from apscan.layout.build import build, rail_faults
    keep = T.rail_keep("Metal2")
    cv, _, _ = build(spec("apscan_fill_2"))
    cv.rect("Metal2", 0.2, keep, 0.8, keep + 0.2)  # edge on the limit: clear
    assert rail_faults(cv, 0.96) == []
    cv.rect("Metal2", 0.2, keep - 0.005, 0.8, keep + 0.2)  # 5 nm inside
    assert len(rail_faults(cv, 0.96)) == 1
    cv.rect("Metal4", 0.2, 2.0, 0.8, 2.2)  # Metal4 between the rails: clear
    assert len(rail_faults(cv, 0.96)) == 1
    cv.rect("Metal4", 0.2, T.ROW_H - 0.4, 0.8, T.ROW_H - 0.2)  # Metal4 at the VDD rail's stack
    assert len(rail_faults(cv, 0.96)) == 2
    import klayout.db as kdb
    cv.regions["Metal5"] = kdb.Region(kdb.Box(200, 2000, 800, 2500))
    assert "Metal5 drawn" in rail_faults(cv, 0.96)


def test_cross_half_nets_ride_poly_bridges():
    """apscan_celem_1's x crosses the centre rail on GatPoly only: one bridge, a gap in the
    ntap strip either side of it (Gat.d), and no metal across the rail."""
    import klayout.db as kdb
    from apscan.layout.build import build
    from apscan.layout.geom import nm
    from apscan.layout.route import bridges_used
    cv, sl, routing = build(spec("apscan_celem_1"))
    assert bridges_used(routing) == {4: "x"}
    x = T.col_x(4)
    rail = kdb.Region(kdb.Box(nm(x - 0.2), nm(T.ROW_H - 0.3), nm(x + 0.2), nm(T.ROW_H + 0.3)))
    assert not (cv.region("GatPoly") & rail).is_empty()
    gap = cv.region("Activ") & kdb.Region(kdb.Box(nm(x - T.BRIDGE_GAP), nm(T.ROW_H - 0.2),
                                                   nm(x + T.BRIDGE_GAP), nm(T.ROW_H + 0.2)))
    assert gap.is_empty()
    assert T.BRIDGE_GAP == T.GATE_L / 2 + kit.rule("Gat.d")
    for layer in ("Metal2", "Metal3"):
        assert (cv.region(layer) & kdb.Region(kdb.Box(0, nm(3.0), nm(10), nm(4.5)))).is_empty()


def test_metal3_conflicts_judged_by_the_drawn_shapes():
    """Two Metal3 bars along neighbouring tracks keep Mn.b exactly (0.42 - 0.21): clear. A
    bar that turns beside another net's bar comes 0.04 closer: a conflict. So do two lone
    Via2/Via3 landings (0.72 long bars) one track apart, and a wire on a rail's neighbour
    track may not end there."""
    from apscan.layout import route as R
    from apscan.layout.geom import Canvas
    def conflicts(**nets):
        cong = R.Congestion(R.Grid(6))
        for net, nodes in nets.items():
            cong.add([(R.M3, c, t) for c, t in nodes], net)
        return sorted(set(cong.conflicts()))
    assert T.TRACK - T.WIRE["Metal3"] == pytest.approx(kit.rule("Mn.b"))
    assert conflicts(a=[(0, 3), (1, 3), (2, 3)], b=[(0, 4), (1, 4), (2, 4)]) == []
    assert conflicts(a=[(0, 3), (1, 3), (1, 2)], b=[(1, 4), (2, 4)]) == [(R.M3, 1, 3), (R.M3, 1, 4)]
    assert conflicts(a=[(1, 3)], b=[(1, 5)]) == [(R.M3, 1, 3), (R.M3, 1, 5)]
    assert conflicts(a=[(1, 3)], b=[(1, 6)]) == []
    grid, cv = R.Grid(6), Canvas("x")
    with pytest.raises(R.RouteError, match="beside a rail"):
        R.draw_mesh(cv, [(R.M3, 1, 1)])


def test_no_other_metal_over_a_pin():
    """Another net's Metal3 (or Metal4) over a pin's Metal2 node, or over the column either
    side of it, is a conflict; two columns off, over a net without a pin, or the pin net's
    own metal, it is not."""
    from apscan.layout import route as R
    def conflicts(pins, **nets):
        cong = R.Congestion(R.Grid(8, top=R.M4), frozenset(pins))
        for net, nodes in nets.items():
            cong.add(nodes, net)
        return sorted(set(cong.conflicts()))
    pin_m2 = [(R.M2, 1, 3), (R.M2, 2, 3)]
    over = [(R.M3, 2, 3), (R.M3, 2, 4)]
    assert conflicts({"A"}, A=pin_m2, X=over) == [(R.M2, 1, 3), (R.M2, 2, 3), (R.M3, 2, 3)]
    assert conflicts({"A"}, A=pin_m2, X=[(R.M4, 3, 3), (R.M4, 4, 3)]) == [(R.M2, 2, 3), (R.M4, 3, 3)]
    assert conflicts({"A"}, A=pin_m2, X=[(R.M3, 4, 3), (R.M3, 4, 4)]) == []
    assert conflicts(set(), A=pin_m2, X=over) == []
    assert conflicts({"A"}, A=pin_m2 + [(R.M3, 2, 3)]) == []
