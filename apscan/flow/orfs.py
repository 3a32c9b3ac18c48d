"""The mixed block through OpenROAD-flow-scripts, as a user runs it (docs/using.md).

tests/cases/orfs_mixed/config.mk is a user's design: every slice with a function among
kit cells, and the one include of views/orfs/apscan.mk. The platform's whole flow runs
(synthesis, floorplan, power grid, placement, CTS, routing, fill, the final report and
GDS merge) into <out>/ (ORFS's WORK_HOME); nothing is written into $FLOW_HOME. Then:
the flow's own verdicts (detailed placement, routing DRC, pin access, antenna, the final
power-grid analysis, from its metrics and logs), every slice's rails on the followpins of
the final database and no scan slices abutting unjoined (views/orfs/apscan_rails.tcl);
and, measured apart, the kit's DRC (run_drc.py --no_density) on the final GDS.

APSCAN_HOME is the library the design includes: the repository (its committed views and
build/gds/apscan.gds, `make orfs`), or a folder made by `home()` from a build's own LEF
and GDS (the tests).

    python -m apscan.flow.orfs [--out DIR] [--jobs N]
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, tools
from .. import template as T
from . import drc, views
from .rows import CASE, rails

REPO = Path(__file__).resolve().parents[2]
CONFIG = CASE / "config.mk"
OUT = REPO / "build" / "orfs"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")


class OrfsError(RuntimeError):
    pass


@dataclass
class Result:
    seconds: dict[str, float] = field(default_factory=dict)  # stage -> wall time
    metrics: dict[str, float] = field(default_factory=dict)
    rail_bad: list[str] = field(default_factory=list)
    scan_bad: list[str] = field(default_factory=list)  # "left right": scan slices abutting unjoined
    slices: int = 0
    drc: dict[str, int] = field(default_factory=dict)

    @property
    def problems(self) -> list[str]:
        """Why the flow's run is not clean: placement, routing, pin access, antenna, the final
        power grid, the rails, scan abutments. The kit's DRC on the result is measured apart (drc): beside some
        kit cells a slice's NWell still breaks NW.d, which the spec holds as unmet (issue 11)."""
        m, bad = self.metrics, []
        if m.get("detailedplace__design__violations") != 0:
            bad.append(f"detailed placement: {m.get('detailedplace__design__violations')} violations")
        if m.get("detailedroute__route__drc_errors") != 0:
            bad.append(f"routing: {m.get('detailedroute__route__drc_errors')} DRC errors")
        for k in ("detailedroute__antenna__violating__nets", "detailedroute__antenna__violating__pins"):
            if m.get(k) != 0:
                bad.append(f"{k} = {m.get(k)}")
        if m.get("pins_without_access") != 0:
            bad.append(f"routing: {m.get('pins_without_access')} cell pins without an access point")
        for net in ("VDD", "VSS"):
            if m.get(f"psm_{net}") != 1:
                bad.append(f"final power grid: net {net} not reported connected (PSM-0040)")
        bad += [f"rail off its followpin: {r}" for r in self.rail_bad]
        bad += [f"scan slices abut, the left one's Z not the right one's SI: {p}" for p in self.scan_bad]
        return bad


def home(out: Path, lef_file: Path, cells_dir: Path) -> Path:
    """An APSCAN_HOME of a build: its LEF and GDS, the committed Liberty and views/orfs."""
    h = out / "apscan_home"
    if h.exists():
        shutil.rmtree(h)
    (h / "views" / "lef").mkdir(parents=True)
    shutil.copy(lef_file, h / "views" / "lef" / "apscan.lef")
    for sub in ("lib", "orfs"):
        (h / "views" / sub).symlink_to(REPO / "views" / sub)
    views.write_gds(h / "build" / "gds" / "apscan.gds", cells_dir)
    return h


def run(out: Path = OUT, apscan_home: Path = REPO, jobs: int = 1, config: Path = CONFIG, design: str = "mixed",
        env_extra: dict[str, str] | None = None) -> Result:
    """The whole platform flow on config (its DESIGN_NAME: design), then the checks; stage
    by stage, with progress. env_extra: what the design's config.mk takes from the
    environment besides APSCAN_HOME."""
    out = out.resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    env = {"APSCAN_HOME": str(apscan_home.resolve()), "FLOW_HOME": str(kit.FLOW_HOME),
           "XDG_RUNTIME_DIR": str(out / "runtime"), "TMPDIR": str(out / "tmp"), **(env_extra or {})}
    for d in ("runtime", "tmp"):
        (out / d).mkdir(mode=0o700)
    res = Result()
    make = ["make", "-C", str(kit.FLOW_HOME), f"DESIGN_CONFIG={config.resolve()}", f"WORK_HOME={out}",
            f"NUM_CORES={jobs}"]
    for k, stage in enumerate(STAGES):
        print(f"[orfs] {design}: {stage} ({k + 1}/{len(STAGES)})", flush=True)
        t0 = time.time()
        proc = tools.run([*make, stage], env_extra=env, log=out / f"make_{stage}.log")
        res.seconds[stage] = round(time.time() - t0, 1)
        if proc.returncode != 0:
            tail = "\n".join(((proc.stdout or "") + (proc.stderr or "")).splitlines()[-5:])
            raise OrfsError(f"ORFS stopped in {stage} (see {out}/make_{stage}.log):\n{tail}")
    base = out / "logs" / "ihp-sg13g2" / design / "base"
    for f in sorted(base.glob("*.json")):
        res.metrics.update({k: v for k, v in json.loads(f.read_text()).items() if isinstance(v, (int, float))})
    # pin access as the detailed router used it: its own, or the global-route stage's where it
    # took that one (detailed_route -no_pin_access)
    noap = (re.findall(r"#stdCellPinNoAp\s*=\s*(\d+)", (base / "5_2_route.log").read_text())
            or re.findall(r"#stdCellPinNoAp\s*=\s*(\d+)", (base / "5_1_grt.log").read_text()))
    res.metrics["pins_without_access"] = int(noap[-1]) if noap else -1
    report = (base / "6_report.log").read_text()
    for net in ("VDD", "VSS"):
        res.metrics[f"psm_{net}"] = int(f"PSM-0040] All shapes on net {net} are connected" in report)
    final = out / "results" / "ihp-sg13g2" / design / "base"
    res.slices, res.rail_bad, res.scan_bad = final_rails(final / "6_final.odb", out)
    print(f"[orfs] {design}: the kit's DRC on 6_final.gds", flush=True)
    t0 = time.time()
    res.drc = drc.run(final / "6_final.gds", design, out / "kit_drc")
    res.seconds["kit drc"] = round(time.time() - t0, 1)
    (out / "orfs.json").write_text(json.dumps({"seconds": res.seconds, "slices": res.slices,
                                               "rail_bad": res.rail_bad, "scan_bad": res.scan_bad, "drc": res.drc,
                                               "problems": res.problems}, indent=1))
    return res


def final_rails(odb: Path, out: Path) -> tuple[int, list[str], list[str]]:
    """apscan_check_rails and apscan_check_scan_abutment on the flow's final database."""
    tcl = out / "rails.tcl"
    tcl.write_text(f"read_db {odb}\nsource {REPO / 'views' / 'orfs' / 'apscan_rails.tcl'}\n"
                   f"set r [apscan_check_rails {{{rails()}}} {T.SITE}]\n"
                   "puts \"SLICES [lindex $r 0]\"\nforeach b [lrange $r 1 end] { puts \"BAD $b\" }\n"
                   "foreach p [apscan_check_scan_abutment] { puts \"SCAN $p\" }\n")
    proc = tools.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], log=out / "rails.log")
    lines = (proc.stdout or "").splitlines()
    n = [int(x.split()[1]) for x in lines if x.startswith("SLICES ")]
    if proc.returncode != 0 or not n:
        raise OrfsError(f"the rails check did not run (see {out}/rails.log)")
    if n[0] == 0:  # a rails check that saw no slice has checked nothing
        raise OrfsError(f"the rails check found no instance on {T.SITE} (see {out}/rails.log)")
    return n[0], [x[4:] for x in lines if x.startswith("BAD ")], [x[5:] for x in lines if x.startswith("SCAN ")]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args(argv)
    if not views.GDS.exists():
        raise OrfsError(f"{views.GDS} missing: run `make gds` first")
    r = run(a.out, REPO, a.jobs)
    print(f"[orfs] {r.slices} slices; stages (s): {r.seconds}")
    for p in r.problems:
        print(f"[orfs] {p}")
    print(f"[orfs] the kit's DRC on the final GDS: {sum(r.drc.values())} markers {r.drc or ''}")
    print(f"[orfs] the flow's run {'clean' if not r.problems else 'NOT clean'}: {a.out}/orfs.json")
    return 1 if r.problems else 0


if __name__ == "__main__":
    sys.exit(main())
