"""Hot hold: how long do the scan C-elements keep a stored value at ss 1.08 V, 125/150 C?

For each cell, corner, hold condition (SC=001, 101, 010, 110; SC=000 with AB=01, 10)
and stored value, a transient on the extracted netlist drives the cell into the
state by one-bit SC steps from a set code (100 sets Z=0, 111 sets Z=1), then
holds for HOLD seconds with ngspice free to take large steps. At the end the
C-element's storage node x, its complement xb (the keeper's gate) and Z are
read as distance to the rail they should sit at; a node further than 10 % of
VDD fails. x and xb are found in the netlist by topology, the same way in the
CDL and in the extracted netlist: the keeper is the only pair of 0.15 um
devices, x is their common drain, xb their common gate.

Two DC benches on the schematic (CDL) devices, instantiated as the kit's X models:
  - keeper / leak: the keeper transistor on (|Vgs| = VDD, |Vds| = 10 % VDD)
    against what discharges x: the off series stack (one device on, one off,
    the worse order, Vds = VDD) plus the opposite keeper device (off, Vds = VDD).
  - loop noise margin (Seevinck's static noise margin): the whole cell with its
    inputs in the hold state, the loop opened by two series voltage sources of
    equal size Vn, one in front of the keeper gate and one in front of the output
    inverter's gate, each pushing towards a flip. Vn is swept up from 0 in a DC
    sweep that follows the held branch; the SNM is the last Vn before x crosses
    VDD/2 (the side of the largest square of the loaded butterfly).

Monte Carlo: the kit's mos_<corner>_mismatch section draws per-instance agauss
mismatch (delvto, factuo, w, l) for every X device, so it works on the extracted
netlist directly. Each sample is one ngspice run with `.option seed=<n>`
(reproducible), at ss150, on the worst nominal hold condition of each cell,
for the full hold interval; the two DC benches run with the same seed on the
schematic devices (their own, independent draws).

    python -m apscan.flow.hold [--corners ss125 ss150] [--mc 100] [--jobs N]
writes build/hold/*.json, reports/hold.md and reports/hold.png.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..cells.scelem import settle
from . import cdl as cdlmod
from .bench import RAW_FORMAT, Bench, BenchError, ngspice, read_raw, subckt_ports

REPO = Path(__file__).resolve().parents[2]
OUT = REPO / "build" / "hold"
REPORTS = REPO / "reports"
CELLS = ("apscan_scelem_after_1", "apscan_scelem_before_1")
CORNERS = ("ss125", "ss150")
HOLD = 1e-3  # s, the hold interval
PERIOD = 5e-9  # s per SC step while driving the cell into the state
SLEW = 0.0966e-9  # s, 20-80 % input slew (as the function bench)
LOAD = 5e-15  # F on Z
LIMIT = 0.10  # a node must sit within 10 % of VDD of its rail
SEED0 = 1000  # MC sample k uses seed SEED0 + k
INPUTS = ["A", "B", "SI", "SC[2]", "SC[1]", "SC[0]"]

# hold condition -> (SC code, AB)
CONDITIONS = {"001": ("001", "00"), "101": ("101", "00"), "010": ("010", "00"),
              "110": ("110", "00"), "000/01": ("000", "01"), "000/10": ("000", "10")}
# (condition, stored Z) -> SC codes, one bit apart: a set code first, then only
# codes whose (a, b) never oppose the stored value (Table 2)
PATHS = {("101", 0): ["100", "101"], ("101", 1): ["111", "101"],
         ("001", 0): ["100", "101", "001"], ("001", 1): ["111", "101", "001"],
         ("110", 0): ["100", "110"], ("110", 1): ["111", "110"],
         ("010", 0): ["100", "110", "010"], ("010", 1): ["111", "110", "010"],
         ("000/01", 0): ["100", "000"], ("000/01", 1): ["111", "101", "001", "000"],
         ("000/10", 0): ["100", "000"], ("000/10", 1): ["111", "110", "010", "000"]}


def steps(cond: str, value: int) -> list[dict[str, int]]:
    """Input steps of a hold run; checked against Table 2 and one-bit SC changes."""
    _, ab = CONDITIONS[cond]
    codes = PATHS[(cond, value)]
    out = [{"SC[2]": int(c[0]), "SC[1]": int(c[1]), "SC[0]": int(c[2]),
            "A": int(ab[0]), "B": int(ab[1]), "SI": 0} for c in codes]
    if any(sum(x != y for x, y in zip(p, q)) != 1 for p, q in zip(codes, codes[1:])):
        raise ValueError(f"{cond}/{value}: SC path {codes} is not one bit at a time")
    if [s["Z"] for s in settle(out, 1 - value)] != [value] * len(out):
        raise ValueError(f"{cond}/{value}: path {codes} does not set and keep Z={value}")
    return out


# --- netlists -------------------------------------------------------------------------
@dataclass
class Dev:
    name: str
    kind: str  # 'n' or 'p'
    d: str
    g: str
    s: str
    w: float  # um
    l: float  # um


def net_devices(netlist: Path) -> list[Dev]:
    """MOS devices of a CDL (M lines) or an extracted netlist (X lines); extracted
    sub-nodes (`$25.P0.pSD`, `$25.$3.Metal1`) are folded into their net ($25)."""
    out = []
    for ln in cdlmod._lines(netlist.read_text()):
        w = ln.split()
        if ln[0] not in "mMxX" or len(w) < 6 or w[5] not in (kit.NMOS, kit.PMOS):
            continue
        p = dict(t.lower().split("=", 1) for t in w[6:] if "=" in t)
        d, g, s = (n.split(".")[0] for n in w[1:4])
        out.append(Dev(w[0], "n" if w[5] == kit.NMOS else "p", d, g, s,
                       cdlmod._um(p["w"]), cdlmod._um(p["l"])))
    return out


@dataclass
class Loop:
    x: str  # storage node (keeper drains)
    xb: str  # its complement (keeper gates, output of the inverter on x)
    z_is_xb: bool  # before: xb is Z; after: Z = not xb
    keeper: dict  # 'n'/'p' -> Dev
    stack: dict  # 'n'/'p' -> (Dev at x, Dev at the rail)
    inverter: list  # the devices with gate x


def loop(devs: list[Dev]) -> Loop:
    """The C-element's loop by topology: two 0.15 um keeper devices share x (drain)
    and xb (gate); the inverter on x drives xb; each stack is two series devices."""
    rails = {"VDD", "VSS"}
    keep = [d for d in devs if d.w < 0.2]
    if sorted(d.kind for d in keep) != ["n", "p"]:
        raise BenchError(f"expected one n and one p keeper (w < 0.2 um), got {keep}")
    xs = {({k.d, k.s} - rails).pop() for k in keep}
    xbs = {k.g for k in keep}
    if len(xs) != 1 or len(xbs) != 1:
        raise BenchError(f"keeper devices do not share drain/gate: {keep}")
    x, xb = xs.pop(), xbs.pop()
    inv = [d for d in devs if d.g == x]
    if sorted(d.kind for d in inv) != ["n", "p"] or any(xb not in (d.d, d.s) for d in inv):
        raise BenchError(f"no inverter {x} -> {xb}: {inv}")
    stack = {}
    for kind in "np":
        top = [d for d in devs if d.kind == kind and x in (d.d, d.s) and d not in keep]
        if len(top) != 1:
            raise BenchError(f"expected one {kind} stack device at {x}: {top}")
        mid = ({top[0].d, top[0].s} - {x}).pop()
        bot = [d for d in devs if d.kind == kind and mid in (d.d, d.s) and d is not top[0]]
        if len(bot) != 1:
            raise BenchError(f"expected one {kind} stack device at {mid}: {bot}")
        stack[kind] = (top[0], bot[0])
    return Loop(x, xb, xb == "Z", {k.kind: k for k in keep}, stack, inv)


def expected(lp: Loop, value: int) -> dict[str, int]:
    """Logic level of x, xb and Z when Z holds `value`."""
    xb = value if lp.z_is_xb else 1 - value
    return {"x": 1 - xb, "xb": xb, "Z": value}


# --- running ngspice ---------------------------------------------------------------------
def section(corner: str, mc: bool) -> str:
    return kit.corner(corner)[0] + ("_mismatch" if mc else "")


def header(title: str, corner: str, seed: int | None) -> list[str]:
    _, vdd, temp = kit.corner(corner)
    return [f"* {title}", *([f".option seed={seed}"] if seed is not None else []),
            f".lib cornerMOSlv.lib {section(corner, seed is not None)}", f".temp {temp}",
            f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0"]


def hold_run(cell: str, netlist: Path, corner: str, cond: str, value: int, workdir: Path,
             hold: float = HOLD, seed: int | None = None, lp: Loop | None = None) -> dict:
    """One hold transient on the extracted netlist; distances to the rails in mV.
    `lp` names the loop nets when the netlist is not the cell's own (a mutant)."""
    _, vdd, _ = kit.corner(corner)
    lp = lp or loop(net_devices(netlist))
    st = steps(cond, value)
    bench = Bench(cell, netlist, INPUTS, ["Z"], st, period=PERIOD, slew=SLEW)
    ports = subckt_ports(netlist, cell)
    t0 = len(st) * PERIOD
    t_end = t0 + hold
    nodes = {"x": f"xdut.{lp.x}", "xb": f"xdut.{lp.xb}", "Z": "z"}
    if lp.z_is_xb:
        nodes["xb"] = "z"
    name = f"{cond.replace('/', '_')}_{value}" + ("" if seed is None else f"_s{seed}")
    lines = header(f"hold {cell} {corner} {cond} Z={value}", corner, seed)
    lines += [f".include {netlist.resolve()}", f"XDUT {' '.join(ports)} {cell}"]
    lines += [f"V{p} {p} 0 PWL({bench.pwl(p, vdd)})" for p in INPUTS]
    lines += [f"CLZ Z 0 {LOAD}", ".save " + " ".join(f"v({n})" for n in set(nodes.values())),
              # large steps in the hold: max step hold/200, breakpoints at the SC edges;
              # gear: trapezoidal rings point to point (+-7 mV on x) with large steps
              ".option method=gear", f".tran {PERIOD / 100:.3e} {t_end:.6e} 0 {hold / 200:.3e}",
              ".control", "set noaskquit", "run", RAW_FORMAT, f"write {name}.raw",
              ".endc", ".end"]
    ngspice("\n".join(lines) + "\n", workdir, name)
    raw = read_raw(workdir / f"{name}.raw")
    want = expected(lp, value)
    time_ = raw["time"]
    dist = {k: [1e3 * (v if want[k] == 0 else vdd - v) for v in raw[f"v({n})".lower()]]
            for k, n in nodes.items()}
    end = {k: d[-1] for k, d in dist.items()}
    # worst over the hold, after 10 ns for the last SC step to settle
    held = [i for i, t in enumerate(time_) if t >= t0 + 10e-9]
    worst = [max(dist[k][i] for k in dist) for i in held]
    return {"cell": cell, "corner": corner, "cond": cond, "value": value, "seed": seed,
            "hold_s": hold, "vdd": vdd, "nets": {"x": lp.x, "xb": lp.xb},
            "end_mV": end, "worst_end_mV": max(end.values()),
            "worst_during_mV": max(worst) if worst else None,
            "ok": max(end.values()) <= LIMIT * vdd * 1e3,
            "trace": {"t": [time_[i] - t0 for i in held], "worst_mV": worst}}


def flat_cdl(cdl: Path, keeper_gate: str | None = None,
             inv_gate: str | None = None) -> list[str]:
    """The cell's CDL devices as top-level X lines of the kit models (brackets in
    net names become underscores); optionally the keeper's and the inverter's
    gates are moved to new nets to open the loop."""
    lp = loop(net_devices(cdl))
    out = []
    for ln in cdlmod._lines(cdl.read_text()):
        w = ln.split()
        if ln[0] not in "mM":
            continue
        nets = w[1:5]
        if keeper_gate and w[0] in (lp.keeper["n"].name, lp.keeper["p"].name):
            nets[1] = keeper_gate
        if inv_gate and w[0] in (d.name for d in lp.inverter):
            nets[1] = inv_gate
        out.append(" ".join(["X" + w[0][1:], *(safe(n) for n in nets), *w[5:]]))
    return out


def safe(net: str) -> str:
    return net.replace("[", "_").replace("]", "_")


def ratio_bench(cdl: Path, corner: str, workdir: Path, seed: int | None = None) -> dict:
    """Keeper on-current against the leakage that discharges x, for x held high and low."""
    _, vdd, _ = kit.corner(corner)
    lp = loop(net_devices(cdl))

    def x(name, kind, d, g, s, dev):
        b = "VSS" if kind == "n" else "VDD"
        model = kit.NMOS if kind == "n" else kit.PMOS
        return f"X{name} {d} {g} {s} {b} {model} w={dev.w}u l={dev.l}u ng=1 m=1"

    lines = header(f"keeper vs leak {cdl.stem} {corner}", corner, seed)
    hi, lo = "VDD", "VSS"
    # x high: p keeper on (gate 0, drain at 0.9 VDD); n stack and n keeper leak from x = VDD
    # x low: n keeper on (gate VDD, drain at 0.1 VDD); p stack and p keeper leak into x = 0
    for pol, keep, leak, v_on, v_leak, g_on, g_off in (
            ("xhi", "p", "n", 0.9 * vdd, vdd, lo, lo), ("xlo", "n", "p", 0.1 * vdd, 0.0, hi, hi)):
        rail_leak = lo if leak == "n" else hi
        rail_keep = hi if keep == "p" else lo
        lines += [f"VK_{pol} k_{pol} 0 {v_on}",
                  x(f"K_{pol}", keep, f"k_{pol}", g_on, rail_keep, lp.keeper[keep]),
                  f"VO_{pol} o_{pol} 0 {v_leak}",
                  x(f"O_{pol}", leak, f"o_{pol}", g_off, rail_leak, lp.keeper[leak])]
        top, bot = lp.stack[leak]
        on, off = (hi, lo) if leak == "n" else (lo, hi)
        for order, (gt, gb) in (("topoff", (off, on)), ("botoff", (on, off))):
            tag = f"{pol}_{order}"
            lines += [f"VS_{tag} s_{tag} 0 {v_leak}",
                      x(f"T_{tag}", leak, f"s_{tag}", gt, f"m_{tag}", top),
                      x(f"B_{tag}", leak, f"m_{tag}", gb, rail_leak, bot)]
    lines += [".control", "op", "print all", "print " + " ".join(
        f"i({v}_{p})" for p in ("xhi", "xlo") for v in ("VK", "VO")) + " "
        + " ".join(f"i(VS_{p}_{o})" for p in ("xhi", "xlo") for o in ("topoff", "botoff")),
        ".endc", ".end"]
    name = f"ratio_{corner}" + ("" if seed is None else f"_s{seed}")
    outp = ngspice("\n".join(lines) + "\n", workdir, name)
    i = {k.lower(): abs(float(v)) for k, v in re.findall(r"^i\((\S+)\)\s*=\s*([-+0-9.eE]+)", outp, re.M)}
    res = {}
    for pol in ("xhi", "xlo"):
        on = i[f"vk_{pol}"]
        stack = max(i[f"vs_{pol}_topoff"], i[f"vs_{pol}_botoff"])
        other = i[f"vo_{pol}"]
        res[pol] = {"keeper_on_A": on, "stack_off_A": stack, "keeper_off_A": other,
                    "ratio_stack": on / stack, "ratio": on / (stack + other)}
    return res


def snm_bench(cdl: Path, cell: str, corner: str, cond: str, value: int, workdir: Path,
              seed: int | None = None, step: float = 2e-3) -> dict:
    """Seevinck SNM of the held loop: whole cell in the hold state, two series sources
    of Vn (keeper gate, inverter gate) pushing towards a flip; DC sweep of Vn. The
    sweep starts at Vn = -VDD, where the loop has one solution (the held state), so
    the continuation follows the held branch through Vn = 0 to the flip."""
    _, vdd, _ = kit.corner(corner)
    lp = loop(net_devices(cdl))
    want = expected(lp, value)
    s = -1 if want["x"] else 1  # x high: lift the keeper gate, lower the inverter input
    sc, ab = CONDITIONS[cond]
    levels = {"SC[2]": sc[0], "SC[1]": sc[1], "SC[0]": sc[2], "A": ab[0], "B": ab[1], "SI": "0"}
    x, xb = safe(lp.x), safe(lp.xb)
    name = f"snm_{cond.replace('/', '_')}_{value}" + ("" if seed is None else f"_s{seed}")
    lines = header(f"snm {cell} {corner} {cond} Z={value}", corner, seed)
    lines += flat_cdl(cdl, keeper_gate="xbk_", inv_gate="xi_")
    lines += [f"V{safe(p)} {safe(p)} 0 {int(v) * vdd}" for p, v in levels.items()]
    lines += ["VN nn 0 0", f"E1 xbk_ {xb} nn 0 {-s}", f"E2 xi_ {x} nn 0 {s}",
              f".nodeset v({x})={want['x'] * vdd} v({xb})={want['xb'] * vdd} v(Z)={value * vdd}",
              ".save v(nn) " + f"v({x})", f".dc VN {-vdd:.4f} {vdd / 2:.4f} {step}",
              ".control", "set noaskquit", "run", RAW_FORMAT,
              f"write {name}.raw", ".endc", ".end"]
    ngspice("\n".join(lines) + "\n", workdir, name)
    raw = read_raw(workdir / f"{name}.raw")
    k0 = next(k for k, v in enumerate(raw["v(nn)"]) if v >= -step / 2)  # Vn = 0
    vn, vx = raw["v(nn)"][k0:], raw[f"v({x})".lower()][k0:]
    held = [abs(v - want["x"] * vdd) < vdd / 2 for v in vx]
    if not held[0]:
        raise BenchError(f"{cell} {corner} {cond}/{value}: loop not in the held state at Vn=0")
    flip = next((k for k, h in enumerate(held) if not h), None)
    return {"snm_mV": 1e3 * (vn[flip - 1] if flip else vn[-1]), "flipped": flip is not None}


# --- the whole study -------------------------------------------------------------------------
def inputs(cell: str, build: Path) -> tuple[Path, Path]:
    d = build / cell
    pex, cdl = d / f"{cell}.pex.spice", d / f"{cell}.cdl"
    for p in (pex, cdl):
        if not p.is_file():
            raise FileNotFoundError(f"{p} missing: run `python -m apscan <step> {cell}` "
                                    "for gds cdl lvs pex")
    return pex, cdl


def pool_map(fn, jobs: list, workers: int, label) -> list:
    """Run fn(*job) in threads (each waits on an ngspice process); print progress."""
    out = [None] * len(jobs)
    with ThreadPoolExecutor(workers) as ex:
        futs = {ex.submit(fn, *job): k for k, job in enumerate(jobs)}
        for n, fut in enumerate(as_completed(futs), 1):
            k = futs[fut]
            out[k] = fut.result()
            print(f"[hold] {label(jobs[k])} {n}/{len(jobs)}", flush=True)
    return out


def nominal(cells, corners, build: Path, workers: int) -> dict:
    jobs = []
    for cell in cells:
        pex, cdl = inputs(cell, build)
        for corner in corners:
            for cond in CONDITIONS:
                for value in (0, 1):
                    jobs.append((cell, pex, corner, cond, value, OUT / cell / corner))
    runs = pool_map(hold_run, jobs, workers, lambda j: f"{j[0]} {j[2]} {j[3]} Z={j[4]} hold")
    snm_jobs = [(inputs(j[0], build)[1], j[0], j[2], j[3], j[4], j[5]) for j in jobs]
    snms = pool_map(snm_bench, snm_jobs, workers, lambda j: f"{j[1]} {j[2]} {j[3]} Z={j[4]} snm")
    for r, s in zip(runs, snms):
        r["snm"] = s
    ratios = {f"{cell} {corner}": ratio_bench(inputs(cell, build)[1], corner, OUT / cell / corner)
              for cell in cells for corner in corners}
    return {"runs": runs, "ratios": ratios}


def monte_carlo(cell: str, corner: str, cond: str, value: int, n: int, build: Path,
                workers: int, hold: float = HOLD) -> dict:
    pex, cdl = inputs(cell, build)
    wd = OUT / "mc" / cell
    seeds = [SEED0 + k for k in range(1, n + 1)]

    def one(seed):
        r = hold_run(cell, pex, corner, cond, value, wd, hold=hold, seed=seed)
        r["ratio"] = ratio_bench(cdl, corner, wd, seed=seed)
        r["snm"] = snm_bench(cdl, cell, corner, cond, value, wd, seed=seed)
        for f in wd.glob(f"*_s{seed}.raw"):
            f.unlink()  # the numbers are kept in the json
        return r

    runs = pool_map(one, [(s,) for s in seeds], workers,
                    lambda j: f"{cell} {corner} {cond} Z={value} mc seed {j[0]}")
    pol = "xhi" if expected(loop(net_devices(cdl)), value)["x"] else "xlo"
    ratios = sorted(r["ratio"][pol]["ratio"] for r in runs)
    snm = sorted(r["snm"]["snm_mV"] for r in runs)
    worst = max(runs, key=lambda r: r["worst_end_mV"])
    return {"cell": cell, "corner": corner, "cond": cond, "value": value, "n": n,
            "hold_s": hold, "seeds": [seeds[0], seeds[-1]], "polarity": pol,
            "fails": sum(not r["ok"] for r in runs),
            "worst_end_mV": worst["worst_end_mV"], "worst_seed": worst["seed"],
            "worst_during_mV": max(r["worst_during_mV"] for r in runs),
            "ratio_min": ratios[0], "ratio_median": statistics.median(ratios),
            "snm_min_mV": snm[0], "snm_median_mV": statistics.median(snm),
            "runs": [{k: r[k] for k in ("seed", "end_mV", "worst_end_mV", "ok", "snm")}
                     | {"ratio": r["ratio"][pol]["ratio"]} for r in runs]}


def write_json(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".part")
    tmp.write_text(json.dumps(data, indent=1))
    tmp.replace(path)


def report(nom: dict, mcs: list[dict], corners, secs: dict) -> str:
    lim = {c: LIMIT * kit.corner(c)[1] * 1e3 for c in corners}
    out = ["# Hot hold of the scan C-elements", "",
           f"Generated by `python -m apscan.flow.hold` (apscan/flow/hold.py). Extracted netlists, "
           f"hold {HOLD * 1e3:g} ms after one-bit SC steps from a set code. Margin = distance "
           f"of a node to its rail at the end of the hold (mV), worst of x, xb (C-element "
           f"storage node and complement) and Z; limit 10 % VDD. SNM: Seevinck series-source "
           f"DC sweep on the schematic devices, loop in the hold state. Keeper/leak: keeper "
           f"on (|Vds| = 10 % VDD) / (off stack, worse order + opposite keeper off, "
           f"|Vds| = VDD), schematic devices.", ""]
    for corner in corners:
        _, vdd, temp = kit.corner(corner)
        out += [f"## {corner} ({vdd} V, {temp:g} C; limit {lim[corner]:.0f} mV)", "",
                "| cell | condition | Z=0 end / during (mV) | Z=1 end / during (mV) | SNM Z=0 / Z=1 (mV) | pass |",
                "|---|---|---|---|---|---|"]
        for cell in CELLS:
            rs = {(r["cond"], r["value"]): r for r in nom["runs"]
                  if r["cell"] == cell and r["corner"] == corner}
            if not rs:
                continue
            for cond in CONDITIONS:
                r0, r1 = rs[(cond, 0)], rs[(cond, 1)]
                out.append(f"| {cell} | {cond} | {r0['worst_end_mV']:.2f} / {r0['worst_during_mV']:.2f} "
                           f"| {r1['worst_end_mV']:.2f} / {r1['worst_during_mV']:.2f} "
                           f"| {snm_txt(r0['snm'])} / {snm_txt(r1['snm'])} "
                           f"| {'yes' if r0['ok'] and r1['ok'] else '**NO**'} |")
        out += ["", "| cell | x held | keeper on (nA) | stack off (nA) | keeper off (nA) | on/stack | on/(stack+keeper) |",
                "|---|---|---|---|---|---|---|"]
        for cell in CELLS:
            rat = nom["ratios"].get(f"{cell} {corner}")
            for pol, txt in (("xhi", "high"), ("xlo", "low")):
                if rat:
                    q = rat[pol]
                    out.append(f"| {cell} | {txt} | {q['keeper_on_A'] * 1e9:.1f} | {q['stack_off_A'] * 1e9:.3f} "
                               f"| {q['keeper_off_A'] * 1e9:.3f} | {q['ratio_stack']:.0f} | {q['ratio']:.0f} |")
        out.append("")
    if mcs:
        out += ["## Monte Carlo (mismatch)", "",
                "| cell | corner | condition | samples (seeds) | hold | fails | worst end / during (mV) | "
                "keeper/leak min / median | SNM min / median (mV) |", "|---|---|---|---|---|---|---|---|---|"]
        for m in mcs:
            out.append(f"| {m['cell']} | {m['corner']} | {m['cond']} Z={m['value']} | {m['n']} "
                       f"({m['seeds'][0]}-{m['seeds'][1]}) | {m['hold_s'] * 1e3:g} ms | {m['fails']} "
                       f"| {m['worst_end_mV']:.2f} / {m['worst_during_mV']:.2f} (seed {m['worst_seed']}) "
                       f"| {m['ratio_min']:.0f} / {m['ratio_median']:.0f} "
                       f"| {m['snm_min_mV']:.0f} / {m['snm_median_mV']:.0f} |")
        out += ["", "MC: the kit's mos_ss_mismatch section (per-instance agauss on delvto, factuo, "
                "w, l) with `.option seed`; the transient on the extracted netlist, keeper/leak and "
                "SNM on the schematic devices with the same seed (independent draws). The kit has "
                "global statistical models (mos_tt_stat) only at tt, so no global variation at ss.", ""]
    out += ["Run times: " + ", ".join(f"{k} {v:.0f} s" for k, v in secs.items()), "",
            "![worst node distance to rail over the hold](hold.png)", ""]
    return "\n".join(out)


def snm_txt(s: dict) -> str:
    return f"{s['snm_mV']:.0f}" if s["flipped"] else f">{s['snm_mV']:.0f}"


def plot(nom: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4))
    for r in nom["runs"]:
        t, w = r["trace"]["t"], r["trace"]["worst_mV"]
        ax.plot([1e6 * v for v in t], w, lw=0.8,
                color="tab:red" if r["corner"] == "ss150" else "tab:blue", alpha=0.6)
    ax.set_xscale("symlog", linthresh=1e-2)
    ax.set_xlabel("time in hold (us)")
    ax.set_ylabel("worst node distance to its rail (mV)")
    ax.set_title("Hot hold, all cells/conditions (blue ss125, red ss150)")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=72)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m apscan.flow.hold", description=__doc__.split("\n")[0])
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--cells", nargs="+", default=list(CELLS))
    ap.add_argument("--mc", type=int, default=100, help="MC samples per cell at ss150 (0: none)")
    ap.add_argument("--mc-corner", default="ss150")
    ap.add_argument("--jobs", type=int, default=max(1, min(6, (os.cpu_count() or 2) - 1)))
    ap.add_argument("--build", type=Path, default=REPO / "build" / "cells")
    a = ap.parse_args(argv)
    for c in a.corners + [a.mc_corner]:
        kit.corner(c)
    secs = {}
    t = time.time()
    nom = nominal(a.cells, a.corners, a.build, a.jobs)
    secs["nominal"] = time.time() - t
    for cell in a.cells:
        for corner in a.corners:
            write_json(OUT / f"{cell}_{corner}.json",
                       {"runs": [r for r in nom["runs"] if r["cell"] == cell and r["corner"] == corner],
                        "ratio": nom["ratios"][f"{cell} {corner}"]})
    mcs = []
    if a.mc:
        t = time.time()
        for cell in a.cells:
            rs = [r for r in nom["runs"] if r["cell"] == cell and r["corner"] == a.mc_corner]
            if not rs:
                rs = [hold_run(cell, inputs(cell, a.build)[0], a.mc_corner, c, v, OUT / cell / a.mc_corner)
                      for c in CONDITIONS for v in (0, 1)]
            w = max(rs, key=lambda r: r["worst_end_mV"])
            m = monte_carlo(cell, a.mc_corner, w["cond"], w["value"], a.mc, a.build, a.jobs)
            write_json(OUT / f"mc_{cell}_{a.mc_corner}.json", m)
            mcs.append(m)
        secs["monte carlo"] = time.time() - t
    REPORTS.mkdir(exist_ok=True)
    (REPORTS / "hold.md").write_text(report(nom, mcs, a.corners, secs))
    plot(nom, REPORTS / "hold.png")
    bad = [r for r in nom["runs"] if not r["ok"]]
    for r in bad:
        print(f"  FAIL {r['cell']} {r['corner']} {r['cond']} Z={r['value']}: {r['end_mV']}")
    for m in mcs:
        print(f"  MC {m['cell']} {m['cond']} Z={m['value']}: {m['fails']}/{m['n']} fail, "
              f"worst {m['worst_end_mV']:.2f} mV, keeper/leak min {m['ratio_min']:.0f}, "
              f"SNM min {m['snm_min_mV']:.0f} mV")
    print(f"[hold] wrote {REPORTS / 'hold.md'} ({', '.join(f'{k} {v:.0f} s' for k, v in secs.items())})")
    return 1 if bad or any(m["fails"] for m in mcs) else 0


if __name__ == "__main__":
    sys.exit(main())
