"""Slices as row cells in plain OpenROAD: placed among kit cells, rails on the followpins.

A few rows of the kit's CoreSite and of our site (template.SITE) are floorplanned; the
platform's power grid is built (its pdn.tcl: Metal1 followpins every 3.78 um) with the
hooks views/orfs/apscan.mk gives ORFS around pdngen; OpenROAD's global and detailed
placement place a netlist of every slice among kit cells (tests/cases/orfs_mixed/mixed.v);
then rows.tcl checks the placement (check_placement), the
grid (check_power_grid) and every slice's rails: VSS on its lower and upper edge and VDD
on its centre line, each lying on a followpin of its own net and on none of the other.
force=INST first moves one slice onto a row that starts at VDD (the fault the check must
flag); abut="L R" puts two scan slices side by side (L's SO stub on R's SI stub), which the
check flags unless L's Z is R's SI in the netlist.

    python -m apscan.flow.rows [--lef F] [--force INST] [--out DIR]
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, tools
from .. import template as T
from . import lef as leflib

REPO = Path(__file__).resolve().parents[2]
TCL = Path(__file__).with_name("rows.tcl")
ORFS_VIEWS = REPO / "views" / "orfs"
CASE = REPO / "tests" / "cases" / "orfs_mixed"
VERILOG, TOP = CASE / "mixed.v", "mixed"
LIB = REPO / "views" / "lib" / "apscan_tt_1p20V_27C.lib"
OUT = REPO / "build" / "rows"
# die and core (um): a 20 um margin holds the platform's core rings; 60 x 60 um of core
# is about 30 % used by the netlist, so a free odd row is there for the fault
DIE, CORE = (0, 0, 100, 100), (20, 20, 80, 80)


class RowsError(RuntimeError):
    pass


@dataclass
class Result:
    rows: list[tuple[str, float, str, float, float]] = field(default_factory=list)  # site, y, orient, x0, x1
    checks: dict[str, str] = field(default_factory=dict)  # check -> "ok" or "FAIL ..."
    rail_bad: list[str] = field(default_factory=list)
    scan_bad: list[str] = field(default_factory=list)  # "left right": scan slices abutting unjoined
    slices: int = 0
    forced: str = ""

    @property
    def flagged(self) -> list[str]:
        """Every check that failed, by name."""
        return ([k for k, v in self.checks.items() if v != "ok"] + (["rails"] if self.rail_bad else [])
                + (["scan abutment"] if self.scan_bad else []))


def rails() -> str:
    return " ".join(f"{net}:{y:g}" for net, ys in T.RAILS.items() for y in ys)


def parse(text: str) -> Result:
    r = Result()
    for line in text.splitlines():
        key, _, rest = line.partition(" ")
        if key == "row":
            site, y, orient, x0, x1 = rest.split()
            r.rows.append((site, float(y), orient, float(x0), float(x1)))
        elif key in ("check_placement", "check_placement_forced"):
            r.checks[key] = rest
        elif key == "check_power_grid":
            net, _, verdict = rest.partition(" ")
            r.checks[f"check_power_grid {net}"] = verdict
        elif key == "rail_bad":
            r.rail_bad.append(rest)
        elif key == "scan_bad":
            r.scan_bad.append(rest)
        elif key == "slices_checked":
            r.slices = int(rest)
        elif key == "forced":
            r.forced = rest
    return r


def run(out: Path = OUT, lef: Path = leflib.OUT, force: str = "", abut: str = "", lib: Path = LIB) -> Result:
    """Place, power and check; the results (and OpenROAD's log, the DEF) in out."""
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    res = out / "rows.txt"
    res.unlink(missing_ok=True)
    env = {"PLATFORM_DIR": str(kit.ORFS_PLATFORM), "APSCAN_LEF": str(lef.resolve()), "APSCAN_LIB": str(lib.resolve()),
           "SITE": T.SITE, "ORFS_VIEWS": str(ORFS_VIEWS), "VERILOG": str(VERILOG), "TOP": TOP, "DIE": " ".join(map(str, DIE)),
           "CORE": " ".join(map(str, CORE)), "RAILS": rails(), "FORCE": force, "ABUT": abut,
           "OUT": str(res)}
    proc = tools.run(["openroad", "-exit", "-no_init", "-no_splash", str(TCL)], cwd=out, env_extra=env,
                     log=out / "openroad.log")
    if proc.returncode != 0 or not res.exists() or "slices_checked" not in res.read_text():
        raise RowsError(f"OpenROAD stopped (exit {proc.returncode}): see {out / 'openroad.log'}")
    r = parse(res.read_text())
    if r.slices == 0:  # a rails check that saw no slice has checked nothing
        raise RowsError(f"the rails check found no instance on {T.SITE} (see {out / 'openroad.log'})")
    return r


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lef", type=Path, default=leflib.OUT)
    ap.add_argument("--force", default="", help="an instance to force onto a VDD row (the fault)")
    ap.add_argument("--abut", default="", help='"LEFT RIGHT": two scan slices side by side')
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    r = run(a.out, a.lef, a.force, a.abut)
    for k, v in r.checks.items():
        print(f"{k}: {v}")
    for bad in r.rail_bad:
        print(f"rail off its followpin: {bad}")
    for bad in r.scan_bad:
        print(f"scan slices abut, the left one's Z not the right one's SI: {bad}")
    print(f"{r.slices} slices checked; {'flagged: ' + ', '.join(r.flagged) if r.flagged else 'clean'}")
    return 1 if r.flagged else 0


if __name__ == "__main__":
    sys.exit(main())
