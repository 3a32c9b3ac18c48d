"""DRC with the kit's run_drc.py: main and extra decks, density off (--no_density).

Density is a chip-level fill rule; --no_density is the kit's documented
switch for a lone cell and the only switch a sign-off uses (a block signs off
with density on). Violations are counted from the .lyrdb reports, never taken
from the exit code. density_area runs the density deck alone, with its boundary
sanity markers, only to read which area it measures a layout over: no sign-off.
"""
from __future__ import annotations

import re
import shutil
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import kit, tools


class DrcError(RuntimeError):
    pass


def count_violations(run_dir: Path) -> dict[str, int]:
    """Rule name -> number of markers, over every .lyrdb in the run folder."""
    counts: dict[str, int] = {}
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise DrcError(f"DRC wrote no .lyrdb in {run_dir}")
    for rdb in reports:
        root = ET.parse(rdb).getroot()
        for item in root.iter("item"):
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
