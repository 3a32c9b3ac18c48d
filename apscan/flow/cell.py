"""One cell through the flow: gds, cdl, drc, lvs, pex, sim, abut.

Outputs go to build/cells/<cell>/: <cell>.gds, <cell>.cdl, <cell>.pex.spice,
drc/, lvs/, pex/, sim/, abut/. A step that passes writes <step>.ok (its
verdict, one line); a failing step removes it and exits non-zero.
"""
from __future__ import annotations

import json
from pathlib import Path

from .. import kit
from ..cells import cell as get_cell
from ..layout.build import write_gds
from . import abut, cdl, drc, function, lvs, pex

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "cells"
STEPS = ("gds", "cdl", "drc", "lvs", "pex", "sim", "abut")


class StepFailed(RuntimeError):
    pass


def folder(name: str, build: Path = BUILD) -> Path:
    return build / name


def paths(name: str, build: Path = BUILD) -> dict[str, Path]:
    d = folder(name, build)
    return {"gds": d / f"{name}.gds", "cdl": d / f"{name}.cdl", "pex": d / f"{name}.pex.spice"}


def has_devices(name: str) -> bool:
    return get_cell(name).function is not None


def step_gds(name: str, build: Path) -> str:
    sl = write_gds(get_cell(name).spec(), paths(name, build)["gds"])
    return f"{len(sl.devices)} devices, {sl.spec.width:.2f} x 7.56 um"


def step_cdl(name: str, build: Path) -> str:
    out = cdl.netlist(name, paths(name, build)["cdl"])
    return f"{len(cdl.devices(out))} devices from xschem/{name}.sch"


def step_drc(name: str, build: Path) -> str:
    counts = drc.run(paths(name, build)["gds"], name, folder(name, build) / "drc")
    total = sum(counts.values())
    if total:
        raise StepFailed(f"DRC {name}: {total} violation(s): " +
                         ", ".join(f"{r} x{n}" for r, n in sorted(counts.items())))
    return "0 violations"


def ports(name: str) -> list[str]:
    """The cell's ports in order, as a netlist places it: its declared pins, then the supplies."""
    return [*get_cell(name).spec().pins, *cdl.SUPPLIES]


def step_lvs(name: str, build: Path) -> str:
    if not has_devices(name):
        # the kit's LVS drops circuits without devices: tap and fill are
        # compared in the abutment harness, between device slices
        return "no devices: LVS in the abutment harness"
    p = paths(name, build)
    ok, why = lvs.run(p["gds"], p["cdl"], name, folder(name, build) / "lvs", deep=True, ports=ports(name))
    if not ok:
        raise StepFailed(f"LVS {name}: {why}")
    return f"match ({why})"


def step_pex(name: str, build: Path) -> str:
    if not has_devices(name):
        return "no devices: nothing to extract"
    p = paths(name, build)
    pex.run(p["gds"], p["cdl"], name, p["pex"])
    return f"{p['pex'].name}"


def step_sim(name: str, build: Path, corners=kit.CI_CORNERS) -> str:
    if not has_devices(name):
        return "no devices: nothing to simulate"
    checks = ["function", *get_cell(name).checks]
    jobs = [(c, k) for c in corners for k in checks]
    for i, (corner, check) in enumerate(jobs, 1):
        print(f"[apscan] {name} sim {corner} {check} ({i}/{len(jobs)})", flush=True)
        r = function.run(name, paths(name, build)["pex"], corner, folder(name, build) / "sim", check)
        if r["failures"]:
            raise StepFailed(f"SIM {name} {corner} {check}: " + "; ".join(r["failures"][:6]))
    return f"{', '.join(checks)} ok at {', '.join(corners)}"


def step_abut(name: str, build: Path) -> str:
    names = {name, *abut.neighbours(name)}
    gds = {n: paths(n, build)["gds"] for n in names}
    cdls = {n: paths(n, build)["cdl"] for n in names}
    for n in names:
        for p in (gds[n], cdls[n]):
            if not p.exists():
                raise StepFailed(f"ABUT {name}: {p} is missing (build {n} first)")
    n_drc, ok, why = abut.run(name, gds, cdls, folder(name, build) / "abut")
    if n_drc or not ok:
        raise StepFailed(f"ABUT {name}: DRC {n_drc} violation(s), LVS {'match' if ok else why}")
    return f"DRC 0, LVS match ({why})"


RUNNERS = {"gds": step_gds, "cdl": step_cdl, "drc": step_drc, "lvs": step_lvs,
           "pex": step_pex, "sim": step_sim, "abut": step_abut}


def run_step(step: str, name: str, build: Path = BUILD, **kw) -> str:
    get_cell(name)  # unknown cell -> clear error before anything is written
    if step not in RUNNERS:
        raise StepFailed(f"unknown step {step!r}; steps are {', '.join(STEPS)}")
    d = folder(name, build)
    d.mkdir(parents=True, exist_ok=True)
    stamp = d / f"{step}.ok"
    stamp.unlink(missing_ok=True)
    print(f"[apscan] {name} {step} ...", flush=True)
    verdict = RUNNERS[step](name, build, **kw)
    stamp.write_text(verdict + "\n")
    print(f"[apscan] {name} {step}: {verdict}", flush=True)
    return verdict


def results(name: str, build: Path = BUILD) -> dict[str, dict]:
    """Simulation results per corner, as written by the sim step."""
    out = {}
    for p in sorted((folder(name, build) / "sim").glob("*.json")):  # functional vectors
        out[p.stem] = json.loads(p.read_text())
    return out
