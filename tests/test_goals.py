"""Figures the specification's goals read (spec/targets.yaml), measured in this build
beside the nearest kit cell on the same bench. These tests pass when the measurement
is sound; whether a figure meets its goal is judged by `make unmet` (apscan.spec).

- area: our slice's prBoundary in the built GDS, the kit cell's outline in its LEF;
- clock-to-output: the latch and clock cells and their kit neighbours on latchrep's
  benches (apscan.flow.latchrep: same slew, load and corners, kpex RC netlists of both).
"""
from __future__ import annotations

import pytest

from apscan import kit, spec
from apscan.flow import char, latchrep

LIMITS = [lim for row in spec.load() for lim in row.limits]
AREA = sorted({(lim.figure.split("/")[1], lim.ref.split("/")[1]) for lim in LIMITS
               if lim.figure.startswith("area_um2/") and lim.ref})
# the cells whose clock-to-output the goals compare, as latchrep's benches measure them
WANTED = {key.split("/")[1] for lim in LIMITS for key in (lim.figure, lim.ref or "") if key.startswith("clk_out_ps/")}
CASES = {c.cell: c for pair in latchrep.cases() for c in pair if c.cell in WANTED}


@pytest.mark.parametrize("name,kit_cell", AREA, ids=[a for a, _ in AREA])
def test_area(build, figure, name, kit_cell):
    ours = char.gds_area(name, build)
    w, h = kit.stdcell_size(kit_cell)
    assert ours > 0 and w * h > 0
    figure(f"area_um2/{name}", ours, "um2")
    figure(f"area_um2/{kit_cell}", w * h, "um2")


@pytest.mark.parametrize("corner", kit.CI_CORNERS)
@pytest.mark.parametrize("cell", list(CASES))
def test_clock_to_output(extracted, figure, cell, corner):
    """Clock edge to output, 50-50 %, rise and fall (latchrep's `clk->out` columns)."""
    c = CASES[cell]
    r = latchrep.bench(c, corner, extracted(cell) if c.ours else None, leak=False)
    assert not r["failures"], r["failures"]
    for edge in ("rise", "fall"):
        ps = r["ps"][f"clk->out {edge}"]
        assert ps is not None and ps > 0, (edge, r["ps"])
        figure(f"clk_out_ps/{cell}/{corner}/{edge}", ps, "ps")


def test_every_goal_figure_has_a_bench():
    """A clock-to-output figure the spec names that no bench measures would stay unmet unseen."""
    assert WANTED and WANTED <= set(CASES), WANTED - set(CASES)
