"""DRC with the kit's run_drc.py: main and extra decks, density off (--no_density).

Density is a chip-level fill rule; --no_density is the kit's documented
switch for a lone cell and the only switch a sign-off uses (a block signs off
with density on). Violations are counted from the .lyrdb reports, never taken
from the exit code. density_area runs the density deck alone, with its boundary
sanity markers, only to read which area it measures a layout over: no sign-off.

A run of the kit's decks costs about half a minute however small the layout (the
decks' few hundred rules, each set up): checks of many small layouts put them on one
`sheet`, SHEET_GAP apart, through one run, and `sheet_markers` hands each layout its
own markers back.
"""
from __future__ import annotations

import re
import shutil
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from .. import kit, tools
from .. import template as T
from ..layout.geom import nm


class DrcError(RuntimeError):
    pass


def report_items(report: Path) -> list[ET.Element]:
    """The markers (<item>) of one .lyrdb. A file that is not a whole report database (cut
    short, or without its <items> section) is an error, never a report without markers."""
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as err:
        raise DrcError(f"{report}: not a report database ({err})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise DrcError(f"{report}: no <items> section, not a whole report database")
    return list(items.iter("item"))


def count_violations(run_dir: Path) -> dict[str, int]:
    """Rule name -> number of markers, over every .lyrdb in the run folder."""
    counts: dict[str, int] = {}
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise DrcError(f"DRC wrote no .lyrdb in {run_dir}")
    for report in reports:
        for item in report_items(report):
            cat = (item.findtext("category") or "?").strip("'")
            counts[cat] = counts.get(cat, 0) + 1
    return counts


def _run_drc_py(gds: Path, top: str, run_dir: Path, switches: list[str]):
    """The kit's run_drc.py on gds into a fresh run_dir, with the given switches."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.kit_python(), str(kit.run_drc_py()), f"--path={gds.resolve()}", f"--topcell={top}",
           f"--run_dir={run_dir.resolve()}", *switches]
    return tools.run(cmd, log=run_dir / "run_drc.out")


def run(gds: Path, top: str, run_dir: Path, density: bool = False, threads: int | None = None) -> dict[str, int]:
    """Markers per rule of the kit's run_drc.py on gds: --no_density for a cell (the only
    switch), the kit's defaults with density on for a chip-level block (density). `threads`
    caps KLayout's threads (run_drc.py's --density_thr sets them for every deck; its default
    is every core), for a caller that runs several DRCs side by side."""
    switches = ([] if density else ["--no_density"]) + ([f"--density_thr={threads}"] if threads else [])
    proc = _run_drc_py(gds, top, run_dir, switches)
    # run_drc.py exits non-zero on violations too: the .lyrdb is the verdict
    if not list(run_dir.glob("*.lyrdb")):
        raise DrcError(f"run_drc.py failed on {gds} (exit {proc.returncode}, see {run_dir}/run_drc.out)")
    return count_violations(run_dir)


# --- many layouts through one run ---------------------------------------------------------------
# Farther than any rule of the decks reaches between two slices: the longest, LU.a and LU.b
# (20 um from a device to its well's tie), grow inside a well, which never spans two parts
SHEET_GAP = 25.0
Item = tuple[str, str, list[float]]  # (rule, part it lies in, the numbers of its shape there)


def copy_in(layout: kdb.Layout, gds: Path, name: str) -> kdb.Cell | None:
    """The cell `name` of a GDS, with its hierarchy, as a new cell of layout (its own cells
    renamed where layout has their names already); None where the GDS has no such cell."""
    src = kdb.Layout()
    src.read(str(gds))
    if src.cell(name) is None:
        return None
    cell = layout.create_cell(name)
    cell.copy_tree(src.cell(name))
    return cell


def sheet(parts: list[tuple[str, Path]], path: Path, top_name: str) -> Path:
    """Each (top cell, GDS) of parts in one GDS under top_name, part j at y = j * (HEIGHT +
    SHEET_GAP); each keeps its top cell's name, its own cells are copies of its own (renamed
    where two parts share a name). Written whole or not at all."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    for j, (name, gds) in enumerate(parts):
        part = copy_in(layout, gds, name)
        if part is None:
            raise DrcError(f"{gds} has no cell {name}")
        top.insert(kdb.CellInstArray(part.cell_index(), kdb.Trans(0, nm(j * (T.HEIGHT + SHEET_GAP)))))
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".part.gds")
    layout.write(str(tmp))
    tmp.replace(path)
    return path


def value_box(v) -> kdb.DBox | None:
    """The bounding box of a report value (box, edge pair, polygon, edge, path or text)."""
    for test, get in ((v.is_box, v.box), (v.is_edge_pair, v.edge_pair), (v.is_polygon, v.polygon),
                      (v.is_edge, v.edge), (v.is_path, v.path), (v.is_text, v.text)):
        if test():
            return get().bbox()
    return None


def to_top(db, cell_id: int, depth: int = 0) -> list[kdb.DCplxTrans]:
    """Every transformation from a report cell into the top cell (its references, up)."""
    refs = list(db.cell_by_id(cell_id).each_reference())
    if not refs or depth > 8:
        return [kdb.DCplxTrans()]
    return [t * r.trans for r in refs for t in to_top(db, r.parent_cell_id, depth + 1)]


def _numbers(v, t: kdb.DCplxTrans) -> list[float]:
    """A value in the top cell: an edge pair's two edges (x1 y1 x2 y2 x3 y3 x4 y4, as the
    report writes them), anything else its box (left bottom right top)."""
    if v.is_edge_pair():
        ep = v.edge_pair().transformed(t)
        return [ep.first.x1, ep.first.y1, ep.first.x2, ep.first.y2,
                ep.second.x1, ep.second.y1, ep.second.x2, ep.second.y2]
    b = value_box(v)
    if b is None:
        return []
    b = b.transformed(t)
    return [b.left, b.bottom, b.right, b.top]


def sheet_markers(run_dir: Path, gds: Path, names: list[str]) -> dict[str, list[Item]]:
    """The markers of a sheet's run, per part (names in sheet order): each marker, wherever
    the decks put it in the hierarchy, taken into the sheet's top cell through its cell's
    references and handed to the part whose band holds it (once per part it lands in), in
    that part's coordinates, as (rule, part, numbers)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    for name in names:
        if layout.cell(name) is None:
            raise DrcError(f"{gds} has no part {name}")
    out: dict[str, list[Item]] = {n: [] for n in names}
    pitch = T.HEIGHT + SHEET_GAP
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise DrcError(f"DRC wrote no .lyrdb in {run_dir}")
    for path in reports:
        report_items(path)  # a report cut short or without its items: an error, not zero markers
        db = rdb.ReportDatabase("")
        db.load(str(path))
        for item in db.each_item():
            rule = db.category_by_id(item.category_id()).name().strip("'")
            values = list(item.each_value())
            landed = {}
            for t in to_top(db, item.cell_id()):
                nums = _numbers(values[0], t) if values else []
                y = (nums[1] + nums[3]) / 2 if len(nums) >= 4 else 0.0
                j = min(max(round(y / pitch), 0), len(names) - 1)
                landed.setdefault(j, [v - j * pitch if k % 2 else v for k, v in enumerate(nums)])
            for j, nums in landed.items():
                out[names[j]].append((rule, names[j], nums))
    return out


def by_rule(items: list[Item]) -> dict[str, int]:
    """Markers per rule, as count_violations gives them for a whole run."""
    return dict(Counter(rule for rule, _, _ in items))


# the density deck's word on the area it measures density over (rule_decks/density.drc)
CHIP_AREA = re.compile(r"(Using prBoundary \(189/0\)|No prBoundary found\. Using layout extent|"
                       r"Using EdgeSeal\.boundary \(39/4\)) for chip area: ([0-9.eE+-]+) um\^2")


def density_area(gds: Path, top: str, run_dir: Path) -> tuple[str, float, dict[str, int]]:
    """What the kit's density deck takes for the chip: (where from, area in um2, its
    boundary sanity markers), from a density-only run with the deck's sanity markers on.
    This measures what the deck sees; it is no sign-off (drc.run is)."""
    proc = _run_drc_py(gds, top, run_dir, ["--density_only", "--density_sanity"])
    text = (run_dir / "run_drc.out").read_text() + "".join(p.read_text() for p in run_dir.glob("*.log"))
    found = CHIP_AREA.search(text)
    if not found:
        raise DrcError(f"the density deck named no chip area (exit {proc.returncode}, see {run_dir}/run_drc.out)")
    source = next(k for k in ("extent", "prBoundary", "EdgeSeal") if k in found.group(1))
    markers = {k: v for k, v in count_violations(run_dir).items() if k.startswith("DEN.BND")}
    return source, float(found.group(2)), markers


def main(argv: list[str]) -> int:
    gds, top, run_dir = Path(argv[0]), argv[1], Path(argv[2])
    counts = run(gds, top, run_dir)
    total = sum(counts.values())
    for rule, n in sorted(counts.items()):
        print(f"  {rule}: {n}")
    print(f"DRC {top}: {total} violation(s)")
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
