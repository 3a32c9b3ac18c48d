"""The platform's power-grid via stacks on the slices' rails (apscan/flow/viastack.py).

- The stack: plain OpenROAD builds the platform's power grid (its pdn.tcl unchanged) on an
  empty floorplan; the Via1..TopVia1 stack at a followpin/stripe crossing is read from the
  DEF. kit.PDN_STACK_PADS is its pads; a claim 5 nm off, or a pad left out, is caught.
- Every slice: every place a stripe of the platform can cross it (the stripes' phases on the
  site grid, mirrored for slices the placer may flip), copies of the slice with the stacks of
  those places on every rail of the stripe's net (viastack.spacing apart on one copy): the
  kit's DRC finds no marker, the kit's LVS matches one slice instance per copy (the stacks
  touch VDD and VSS only).
- Faults: a Metal2 piece of a signal node taken over the VDD rail of apscan_celem_1 (clean
  in the slice alone) is reported, by M2.b markers or an LVS mismatch the slice without it
  does not have; a Metal2 or Metal3 wire along the rails with its edge at the keep-out is
  clean, 0.01 um closer it is flagged (M2.b / M3.b).

Every harness, the planted faults' and the piece alone sit on one sheet through one run of
the kit's DRC (viastack.run): the module is one xdist group (its tests take `slice_name`,
not a cell parameter), so the sheet runs once.
"""
from __future__ import annotations

import klayout.db as kdb
import pytest

from apscan import kit
from apscan.cells import CELLS
from apscan.cells import spec as cell_spec
from apscan.flow import viastack

ALL = list(CELLS)
FAULT_CELL = "apscan_celem_1"  # small, with Metal2 on signal nodes next to the VDD rail
KEEPOUT_CELL = "apscan_fill_4"  # the widest slice without metal of its own off the rails
FAULT_TAG = "m2_under_vdd"
ALONE = f"{FAULT_CELL}_fault"  # the faulty slice by itself, without stacks


def keepout_tag(layer: str, closer: float) -> str:
    return f"{layer}_keepout_less_{round(closer * 1000)}nm"


@pytest.fixture(scope="session")
def stack(work):
    return viastack.platform_stack(work / "viastack")


@pytest.fixture(scope="module")
def sheet(build, stack, work):
    """Every slice's harness, the planted faults' and the faulty slice alone: one DRC."""
    out = work / "viastack"
    plant = viastack.signal_under_rail("VDD")
    jobs = [(n, "", None) for n in ALL] + [(FAULT_CELL, FAULT_TAG, plant)]
    jobs += [(KEEPOUT_CELL, keepout_tag(layer, closer), viastack.wires_at(stack, layer, closer))
             for layer in ("Metal2", "Metal3") for closer in (0.0, 0.01)]
    alone = viastack.write_variant(FAULT_CELL, build, plant, out / "fault_alone", ALONE)
    results, by_rule = viastack.run(jobs, build, stack, out, [(ALONE, alone)])
    return results, by_rule[ALONE], plant


def test_stack_is_read_from_the_platform(stack):
    assert set(stack["shapes"]) == set(viastack.STACK_LAYERS)
    assert stack["crossings"] > 0 and set(stack["phases"]) == {"VDD", "VSS"}
    # centred on the crossing: every layer's extent is symmetric about it
    for layer, boxes in stack["shapes"].items():
        x0, y0 = min(b[0] for b in boxes), min(b[1] for b in boxes)
        x1, y1 = max(b[2] for b in boxes), max(b[3] for b in boxes)
        assert abs(x0 + x1) < 1e-6 and abs(y0 + y1) < 1e-6, layer
    assert viastack.pads(stack)["Metal1"][1] == stack["followpin_w"]


def test_pdn_stack_pads_are_the_platforms(stack):
    assert viastack.check_pads(viastack.pads(stack), kit.PDN_STACK_PADS) == []


@pytest.mark.parametrize("layer", viastack.PAD_LAYERS)
@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("delta", [-0.005, 0.005])
def test_a_wrong_pad_is_caught(stack, layer, axis, delta):
    claimed = dict(kit.PDN_STACK_PADS)
    size = list(claimed[layer])
    size[axis] = round(size[axis] + delta, 4)
    claimed[layer] = tuple(size)
    assert len(viastack.check_pads(viastack.pads(stack), claimed)) == 1


def test_a_missing_pad_is_caught(stack):
    claimed = {k: v for k, v in kit.PDN_STACK_PADS.items() if k != "Metal4"}
    assert viastack.check_pads(viastack.pads(stack), claimed)


@pytest.mark.parametrize("slice_name", ALL)
def test_positions_cover_the_slice(build, stack, slice_name):
    """The slice's width and flip as the harness reads them from its GDS are the spec's (a
    slice with SI/SO is never mirrored); every position a stripe of each net can take over
    it, within reach of its edges, mirrored phases only for a slice the placer may flip."""
    name = slice_name
    layout = kdb.Layout()
    layout.read(str(build / name / f"{name}.gds"))
    w, flips = viastack.slice_facts(layout, layout.cell(name))
    s = cell_spec(name)
    assert w == pytest.approx(s.width) and flips == (s.si_net is None and s.so_net is None)
    site, r = stack["site"], viastack.reach(stack)
    pos = viastack.positions(w, flips, stack)
    for net, phases in stack["phases"].items():
        want = set(phases) | ({round(-p % site, 4) for p in phases} if flips else set())
        assert {round(x % site, 4) for x, n in pos if n == net} == want, net
        for q in want:  # every phase from the first centre past -r to the last short of w + r
            xs = [x for x, n in pos if n == net and round(x % site, 4) == q]
            assert min(xs) - site < -r <= min(xs) and max(xs) <= w + r < max(xs) + site
            assert len(xs) == round((max(xs) - min(xs)) / site) + 1


def test_stacks_on_one_copy_keep_their_spacing(stack):
    """pack: every position once, on as few copies as a window of `spacing` holds, stacks on
    a copy spacing or more apart; positions a hair closer go to another copy."""
    sep = viastack.spacing(stack)
    pos = viastack.positions(cell_spec("apscan_clkmux2_1").width, True, stack)  # the widest slice
    copies = viastack.pack(pos, sep)
    assert sorted(p for c in copies for p in c) == sorted(pos)
    assert all(b[0] - a[0] >= sep - 1e-9 for c in copies for a, b in zip(c, c[1:]))
    most = max(sum(1 for q, _ in pos if x <= q < x + sep - 1e-6) for x, _ in pos)  # pairwise too close
    assert len(copies) == most < len(pos)
    assert len(viastack.pack([(0.0, "VDD"), (sep, "VSS")], sep)) == 1
    assert len(viastack.pack([(0.0, "VDD"), (sep - 0.005, "VSS")], sep)) == 2


@pytest.mark.parametrize("slice_name", ALL)
def test_stacks_on_every_rail(sheet, stack, slice_name):
    r, s = sheet[0][(slice_name, "")], cell_spec(slice_name)
    assert r.positions == len(viastack.positions(s.width, s.si_net is None and s.so_net is None, stack))
    assert r.markers == 0, f"{r.line()}; where: {r.where}; stack touching the slice on: {r.touching}"
    assert r.lvs_ok is not False, f"{r.line()}; stack touching the slice on: {r.touching}"


def test_signal_metal2_under_the_rail_is_reported(sheet):
    results, alone, plant = sheet
    # the piece alone, without stacks, is clean: only the stacks find it
    assert plant.piece is not None and sum(alone.values()) == 0, alone
    clean, fault = results[(FAULT_CELL, "")], results[(FAULT_CELL, FAULT_TAG)]
    reported = (fault.drc.get("M2.b", 0) > clean.drc.get("M2.b", 0)
                or (clean.lvs_ok is not False and fault.lvs_ok is False))
    assert reported, f"not reported: {fault.line()} (piece {plant.piece}); clean: {clean.line()}"


@pytest.mark.parametrize("layer", ["Metal2", "Metal3"])
@pytest.mark.parametrize("closer", [0.0, 0.01])
def test_keepout_limit(sheet, layer, closer):
    """Wires along every rail of a fill slice, edge at the keep-out: clean; 0.01 um closer: flagged."""
    r = sheet[0][(KEEPOUT_CELL, keepout_tag(layer, closer))]
    rule = {"Metal2": "M2.b", "Metal3": "M3.b"}[layer]
    if closer == 0:
        assert r.markers == 0, f"{r.line()}; where: {r.where}"
    else:
        assert r.drc.get(rule, 0) > 0, r.line()
