"""The platform's power-grid via stacks on the slices' rails (apscan/flow/viastack.py).

- The stack: plain OpenROAD builds the platform's power grid (its pdn.tcl unchanged) on an
  empty floorplan; the Via1..TopVia1 stack at a followpin/stripe crossing is read from the
  DEF. kit.PDN_STACK_PADS is its pads; a claim 5 nm off, or a pad left out, is caught.
- Every slice: one copy per place a stripe of the platform can cross it (the stripes'
  phases on the site grid, mirrored for slices the placer may flip), the stack on every rail
  of the stripe's net: the kit's DRC finds no marker, the kit's LVS matches one slice
  instance per copy (the stacks touch VDD and VSS only).
- Faults: a Metal2 piece of a signal node taken over the VDD rail of apscan_celem_1 (clean
  in the slice alone) is reported, by M2.b markers or an LVS mismatch the slice without it
  does not have; a Metal2 or Metal3 wire along the rails with its edge at the keep-out is
  clean, 0.01 um closer it is flagged (M2.b / M3.b).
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
_runs: dict[tuple[str, str], viastack.Result] = {}


@pytest.fixture(scope="session")
def stack(work):
    return viastack.platform_stack(work / "viastack")


@pytest.fixture(scope="session")
def harness(build, stack, work):
    """A slice's (or a variant's) harness through DRC and LVS, once per session."""
    def run(name: str, tag: str = "", extra=None) -> viastack.Result:
        if (name, tag) not in _runs:
            _runs[(name, tag)] = viastack.run(name, build, stack, work / "viastack", extra, tag)
        return _runs[(name, tag)]
    return run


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


@pytest.mark.parametrize("name", ALL)
def test_positions_cover_the_slice(build, stack, name):
    """The slice's width and flip as the harness reads them from its GDS are the spec's (a
    slice with SI/SO is never mirrored); every position a stripe of each net can take over
    it, within reach of its edges, mirrored phases only for a slice the placer may flip."""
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


@pytest.mark.parametrize("name", ALL)
def test_stacks_on_every_rail(harness, name):
    r = harness(name)
    assert r.markers == 0, f"{r.line()}; where: {r.where}; stack touching the slice on: {r.touching}"
    assert r.lvs_ok is not False, f"{r.line()}; stack touching the slice on: {r.touching}"


@pytest.mark.parametrize("name", [FAULT_CELL])
def test_signal_metal2_under_the_rail_is_reported(harness, build, work, name):
    plant = viastack.signal_under_rail("VDD")
    # the piece alone, without stacks, is clean: only the stacks find it
    alone = viastack.write_variant(name, build, plant, work / "viastack" / "fault_alone", f"{name}_fault")
    assert sum(viastack.kit_drc(alone, f"{name}_fault", work / "viastack" / "fault_alone" / "drc").values()) == 0
    clean = harness(name)
    fault = harness(name, "m2_under_vdd", plant)
    reported = (fault.drc.get("M2.b", 0) > clean.drc.get("M2.b", 0)
                or (clean.lvs_ok is not False and fault.lvs_ok is False))
    assert reported, f"not reported: {fault.line()} (piece {plant.piece}); clean: {clean.line()}"


@pytest.mark.parametrize("layer", ["Metal2", "Metal3"])
@pytest.mark.parametrize("closer", [0.0, 0.01])
def test_keepout_limit(harness, stack, layer, closer):
    """Wires along every rail of a fill slice, edge at the keep-out: clean; 0.01 um closer: flagged."""
    r = harness(KEEPOUT_CELL, f"{layer}_keepout_less_{round(closer * 1000)}nm", viastack.wires_at(stack, layer, closer))
    rule = {"Metal2": "M2.b", "Metal3": "M3.b"}[layer]
    if closer == 0:
        assert r.markers == 0, f"{r.line()}; where: {r.where}"
    else:
        assert r.drc.get(rule, 0) > 0, r.line()
