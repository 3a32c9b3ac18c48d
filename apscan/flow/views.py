"""Small text views committed under views/: the library CDL (from the xschem
netlists of the build), the LEF (apscan.flow.lef) and the Verilog models with
their Icarus testbench (apscan.flow.verilog, which must pass). Every view is
written from the same build as the GDS, so it cannot describe another cell.
The Liberty (views/lib) comes from `make lib` (apscan.flow.char). The library's GDS,
every cell in one file for a user's flow (views/orfs/apscan.mk), is built, never committed:
build/gds/apscan.gds (`make gds`, --gds).

    python -m apscan.flow.views [--gds | --check]

--check makes the CDL, LEF and Verilog from this build (build/check-views/) and names every
committed one that differs.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

from ..cells import CELLS
from . import lef, verilog
from .cell import BUILD, paths

REPO = Path(__file__).resolve().parents[2]
CDL = REPO / "views" / "cdl" / "apscan.cdl"
GDS = REPO / "build" / "gds" / "apscan.gds"


def write_gds(out: Path = GDS, build: Path = BUILD) -> Path:
    """Every cell's GDS of the build in one library file (each cell a top cell)."""
    layout = kdb.Layout()
    for name in CELLS:
        src = paths(name, build)["gds"]
        if not src.exists():
            raise FileNotFoundError(f"{src} missing: build {name} first (make cell CELL={name})")
        layout.read(str(src))
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.stem + ".part.gds")
    layout.write(str(tmp))
    tmp.replace(out)
    return out


def write_cdl(out: Path = CDL, build: Path = BUILD) -> Path:
    parts = ["* Apscan slices for IHP SG13G2: netlisted from xschem/ in lvs mode (apscan.flow.cdl)\n"]
    for name in CELLS:
        src = paths(name, build)["cdl"]
        if not src.exists():
            raise FileNotFoundError(f"{src} missing: build {name} first (make cell CELL={name})")
        # xschem notes the schematic's absolute path: keep the view the same on every host
        parts.append(src.read_text().replace(f"{REPO}/", ""))
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".part")
    tmp.write_text("\n".join(parts))
    tmp.replace(out)
    return out


def differences(committed: Path, made: Path) -> list[str]:
    """Where a view made now differs from the committed one: its first differing lines."""
    if not committed.exists():
        return [f"{committed} missing"]
    a, b = committed.read_text().splitlines(), made.read_text().splitlines()
    if a == b:
        return []
    k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    name = committed.relative_to(REPO) if committed.is_relative_to(REPO) else committed
    return [f"{name} line {k + 1} (of {len(a)}; made now: {len(b)}): "
            f"committed {a[k] if k < len(a) else '(end)'!r}, made now {b[k] if k < len(b) else '(end)'!r}"]


def check(build: Path = BUILD, work: Path = REPO / "build" / "check-views") -> list[str]:
    """The CDL, LEF and Verilog made from this build against the committed ones."""
    work.mkdir(parents=True, exist_ok=True)
    made = {CDL: write_cdl(work / CDL.name, build), lef.OUT: lef.write(work / lef.OUT.name, build=build)}
    (work / "apscan.v").write_text(verilog.library())
    made[verilog.OUT / "apscan.v"] = work / "apscan.v"
    (work / "tb_apscan.v").write_text(verilog.testbench())
    made[verilog.OUT / "tb_apscan.v"] = work / "tb_apscan.v"
    return [d for committed, path in made.items() for d in differences(committed, path)]


def main(argv: list[str]) -> int:
    try:
        if argv == ["--gds"]:
            print(write_gds())
            return 0
        if argv == ["--check"]:
            bad = check()
            for b in bad:
                print(b)
            print(f"views: {'the committed CDL, LEF and Verilog are the ones this build makes' if not bad else 'DIFFER'}")
            return 1 if bad else 0
        print(write_cdl())
        print(lef.write())
    except (FileNotFoundError, ValueError, RuntimeError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return verilog.main([])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
