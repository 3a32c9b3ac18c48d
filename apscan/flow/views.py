"""Small text views committed under views/: the library CDL (from the xschem
netlists of the build), the LEF (apscan.flow.lef) and the Verilog models with
their Icarus testbench (apscan.flow.verilog, which must pass). Every view is
written from the same build as the GDS, so it cannot describe another cell.
The Liberty (views/lib) comes from `make lib` (apscan.flow.char). The library's GDS,
every cell in one file for a user's flow (views/orfs/apscan.mk), is built, never committed:
build/gds/apscan.gds (`make gds`, --gds).

    python -m apscan.flow.views [--gds]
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


def write_cdl(out: Path = CDL) -> Path:
    parts = ["* Apscan slices for IHP SG13G2: netlisted from xschem/ in lvs mode (apscan.flow.cdl)\n"]
    for name in CELLS:
        src = paths(name)["cdl"]
        if not src.exists():
            raise FileNotFoundError(f"{src} missing: build {name} first (make cell CELL={name})")
        # xschem notes the schematic's absolute path: keep the view the same on every host
        parts.append(src.read_text().replace(f"{REPO}/", ""))
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".part")
    tmp.write_text("\n".join(parts))
    tmp.replace(out)
    return out


def main(argv: list[str]) -> int:
    try:
        if argv == ["--gds"]:
            print(write_gds())
            return 0
        print(write_cdl())
        print(lef.write())
    except (FileNotFoundError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return verilog.main([])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
