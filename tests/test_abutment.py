"""Every slice beside the kit's standard cells and beside every slice (apscan.flow.abut;
`make abut-all` runs the whole matrices into reports/abutment.md).

CI runs, each through the kit's run_drc.py --no_density with zero markers expected:
- every slice between two-row stacks of the kit cells of `abut.kit_cover`, on both sides,
  both ways round, in both rows (R0/MY under MX/R180), in two batches;
- the kit-only control: the same kit strips without the slice;
- a planted fault: a fill whose NWell edge is STEP below the kit cells' must get NW.d markers
  from those kit cells, one at the kit cells' edge none.
Why a subset: a kit cell costs about the same DRC time beside any slice, and the whole kit
matrix (every slice x 84 kit cells) is far more than a few minutes on two cores
(reports/abutment.md, Runs). A seam's rules reach NW.b past the neighbour's overhang;
`kit_cover` keeps, from the kit's GDS, the fewest kit cells that bring every drawn layer as
near to a seam, in every 0.05 um band of height, as the nearest of all kit cells, every
distinct NWell and pSD within reach, and every kit cell narrower than twice the reach.
Slices beside slices: CI runs each cell's own harness (itself, tap, fills; test_cells.py);
the whole slice matrix and the whole kit matrix are the slow tests here (make slow).

Each test's `name` is its batch, so that the batches spread over the xdist workers
(tests/conftest.py groups tests by `name`); the cells are the session's build fixture's.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from apscan import kit
from apscan import template as T
from apscan.cells import CELLS, spec
from apscan.flow import abut
from apscan.layout.geom import nm

REPO = Path(__file__).resolve().parents[1]
FAULT_SLICE = "apscan_fill_1"  # no devices: its NWell meets only the kit's NMOS
STEP = 0.01  # just past the limit


@pytest.fixture(scope="module")
def lib(build):
    """The session's slices (GDS), which are scan slices, the kit cells and CI's kit cells."""
    gds = abut.slice_gds(list(CELLS), build)
    layout = abut.load(gds)
    kits = abut.kit_cells(layout)
    return gds, {n: abut.is_scan(layout, n) for n in gds}, kits, abut.kit_cover(layout, kits)


def ci_batch(lib, name: str) -> abut.Batch:
    gds, scan, _, cover = lib
    return next(b for b in abut.ci_batches(list(gds), cover, scan) if b.name == name)


def run(batch: abut.Batch, gds: dict[str, Path], out: Path) -> dict:
    [r] = abut.run_all([batch], gds, out, jobs=1)
    return r


def markers(r: dict) -> dict[tuple[str, str, str], dict[str, int]]:
    return {e: v for e, v in abut.entries([r]).items() if v}


def check(r: dict, figure, key: str) -> None:
    total = sum(r["counts"].values())
    figure(f"abut/{key}/markers", total)
    assert total == 0, markers(r)


@pytest.mark.parametrize("name", ["abut-kit1", "abut-kit2"])
def test_slices_beside_kit_cells(lib, work, figure, name):
    """Every slice (half of them per batch) against every kit cell of the CI subset."""
    batch = ci_batch(lib, name.removeprefix("abut-"))
    check(run(batch, lib[0], work / "abut"), figure, batch.name)


@pytest.mark.parametrize("name", ["abut-control"])
def test_kit_only_control_is_clean(lib, work, figure, name):
    """The kit strips without our slices: clean, so a marker beside a slice is the slice's."""
    check(run(ci_batch(lib, "control"), lib[0], work / "abut"), figure, "control")


FULL = [f"kit{i + 1}" for i in range(abut.FULL_KIT_BATCHES)] + ["slices", "control"]


@pytest.mark.slow
@pytest.mark.parametrize("name", [f"abut-full-{b}" for b in FULL])
def test_whole_matrices(lib, work, figure, name):
    """The whole matrices of make abut-all: every slice x every kit cell, every pair of slices
    in R0, MX, MY and R180, the kit-only control of every kit cell."""
    gds, scan, kits, _ = lib
    batch = next(b for b in abut.full_batches(list(gds), kits, scan) if b.name == name.removeprefix("abut-full-"))
    check(run(batch, gds, work / "abut_full"), figure, f"full/{batch.name}")


def nwell_copy(src: Path, name: str, new: str, bottom: float, out: Path) -> Path:
    """A copy of slice `name`, called `new`, whose NWell is one band over its drawn x extent
    from y = bottom to HEIGHT - KIT_NWELL_Y (a fill's NWell is that band)."""
    layout = kdb.Layout()
    layout.read(str(src))
    cell = layout.cell(name)
    cell.name = new
    li = layout.layer(*kit.LAYERS["NWell"])
    box = cell.bbox_per_layer(li)
    cell.shapes(li).clear()
    cell.shapes(li).insert(kdb.Box(box.left, nm(bottom), box.right, nm(T.HEIGHT - kit.KIT_NWELL_Y)))
    out.mkdir(parents=True, exist_ok=True)
    layout.write(str(out / f"{new}.gds"))
    return out / f"{new}.gds"


@pytest.mark.parametrize("name", ["abut-fault"])
def test_nwell_edge_just_past_the_kits_is_caught(lib, work, name):
    """A fill whose NWell edge is the kit cells' (KIT_NWELL_Y: their NMOS keep NW.d to it)
    meets the CI kit cells with no NW.d marker; moved STEP down, it must get NW.d markers."""
    gds, _, _, cover = lib
    out = work / "abut_fault"
    copies = {f"abut_nw_{tag}": nwell_copy(gds[FAULT_SLICE], FAULT_SLICE, f"abut_nw_{tag}", y, out)
              for tag, y in (("at_limit", kit.KIT_NWELL_Y), ("past_limit", kit.KIT_NWELL_Y - STEP))}
    [batch] = abut.plan(list(copies), cover, [], {}, 1, control=False)
    r = run(batch, copies, out)
    nw_d = {n: sum(v.get("NW.d", 0) for (_, row, _), v in abut.entries([r]).items() if row == n) for n in copies}
    assert nw_d["abut_nw_at_limit"] == 0, nw_d
    assert nw_d["abut_nw_past_limit"] > 0, nw_d


def test_scan_slices_as_drawn_are_the_specs(lib):
    """The harness reads scan slices from the GDS (SI and SO stubs at the edges): the same
    slices as apscan.cells.spec(name).si_net / so_net."""
    assert lib[1] == {n: spec(n).si_net is not None or spec(n).so_net is not None for n in lib[0]}
    assert any(lib[1].values()) and not all(lib[1].values())


def test_scan_slices_never_flipped_beside_each_other(lib):
    scan = lib[1]
    a, b = [n for n in CELLS if scan[n]][:2]
    assert abut.slice_pair(a, b, scan).rows[0] == [(a, False), (b, False), (a, False)]
    with pytest.raises(abut.AbutError, match="scan slices"):
        abut.check_scan_rule(abut.Block("x", ([(a, False), (b, True)], []), ([], [])), scan)


@pytest.mark.parametrize("args,words", [
    (["--cells", "apscan_nope"], ["error:", "unknown cell 'apscan_nope'"]),
    (["--cells", "apscan_tap", "--build", "{tmp}"], ["error:", "no GDS of apscan_tap"]),
])
def test_bad_input_stops_with_one_line(tmp_path, args, words):
    args = [a.replace("{tmp}", str(tmp_path)) for a in args]
    p = subprocess.run([sys.executable, "-m", "apscan.flow.abut", "--ci", *args, "--out", str(tmp_path / "out")],
                       capture_output=True, text=True, cwd=REPO)
    err = p.stderr.strip()
    assert p.returncode == 2 and "Traceback" not in err and len(err.splitlines()) == 1, err
    assert all(w in err for w in words), err
    assert not (tmp_path / "out").exists()
