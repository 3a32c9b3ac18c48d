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
    assert T.SCAN_TRACK not in T.M2_FORBIDDEN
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
    bad = SliceSpec("x", 3, {(0, "n"): ["c:VSS", "g:A:0.95", "c:Y"]}, {"A": "input"})
    with pytest.raises(T.TemplateError, match="W 0.95"):
        Slice(bad)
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
