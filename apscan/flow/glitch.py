"""Glitch sweep of the clock mux: does CLKO ever carry a runt pulse when S changes?

CLK0 (period 10 ns) and CLK1 (13.7 ns, unrelated) run free on the extracted
netlist; S is held for SETTLE (the enables settle from whatever the DC point gave
them), then changes once, at one of N positions spread over one period of the
slower clock (so over every phase of both clocks), in both directions. CLKO is
checked from CHECK0 to the end (every pulse, high and low):
  - no runt: once CLKO leaves one logic band (20 % / 80 % of VDD) it must reach
    the other before it comes back;
  - every pulse between 50 % crossings lasts at least the shorter half period
    minus MARGIN;
  - CLKO follows the old clock before the S edge and the new clock at the end
    (its last rising edges are one period of the new clock apart).

    python -m apscan.flow.glitch [cell ...] [--corners tt27 ss125] [--n 32] [--jobs 6]
writes build/glitch/<cell>_<corner>.json.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit
from .bench import RAW_FORMAT, read_raw
from .timing import RAMP, deck, ngspice

REPO = Path(__file__).resolve().parents[2]
OUT = REPO / "build" / "glitch"
REPORT = REPO / "reports" / "clkmux_glitch.md"
PERIODS = (10e-9, 13.7e-9)  # CLK0, CLK1
SETTLE = 5 * max(PERIODS)  # S constant before its edge
CHECK0 = 2 * max(PERIODS)  # CLKO checked from here on (the enables have settled)
AFTER = 6 * max(PERIODS)  # run on after the last S position
MARGIN = 0.25e-9  # pulse-width margin: 5 % of the shorter half period
CELLS = ("apscan_clkmux2_1", "apscan_clkmux2_2")


def clock(period: float, tstop: float) -> tuple[int, list[tuple[float, int]]]:
    """50 % duty clock from 0, first rising edge at a quarter period."""
    edges, t, lvl = [], period / 4, 1
    while t < tstop:
        edges.append((t, lvl))
        t, lvl = t + period / 2, 1 - lvl
    return 0, edges


def crossings(t: list[float], v: list[float], level: float) -> list[tuple[float, int]]:
    """(time, 1 rising / 0 falling) where v crosses level, linearly interpolated."""
    out = []
    for i in range(1, len(v)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0) != (b < 0):
            out.append((t[i - 1] + (t[i] - t[i - 1]) * a / (a - b), int(b >= 0)))
    return out


def runts(t: list[float], v: list[float], vdd: float) -> list[float]:
    """Times where v left a logic band and came back to it without reaching the other."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    band = 0 if v[0] < lo else 1 if v[0] > hi else None
    left_at, out = None, []
    for ti, vi in zip(t, v):
        now = 0 if vi < lo else 1 if vi > hi else None
        if now is None:
            left_at = left_at if left_at is not None else ti
            continue
        if band is not None and now == band and left_at is not None:
            out.append(left_at)
        band, left_at = now, None
    return out


def analyse(t: list[float], v: list[float], vdd: float, t_s: float, old: float, new: float) -> dict:
    keep = [i for i, ti in enumerate(t) if ti >= CHECK0]
    t, v = [t[i] for i in keep], [v[i] for i in keep]
    xs = crossings(t, v, vdd / 2)
    widths = [(b[0] - a[0], a[1]) for a, b in zip(xs, xs[1:])]  # (width, 1 = high pulse)
    rises = [x for x, e in xs if e]
    before = [b - a for a, b in zip(rises, rises[1:]) if b < t_s]
    after = [b - a for a, b in zip(rises[-4:], rises[-3:])]
    follows = lambda ps, p: bool(ps) and all(abs(x - p) < 0.05 * p for x in ps)  # noqa: E731
    w_min = min((w for w, _ in widths), default=None)
    limit = min(PERIODS) / 2 - MARGIN
    r = runts(t, v, vdd)
    # a run without a high (low) pulse has 0 as its shortest one, as the block's clock check
    # reports it, so the sweep's least over the runs is the same in any order
    return {"runts": r, "min_high_ns": 1e9 * min((w for w, h in widths if h), default=0.0),
            "min_low_ns": 1e9 * min((w for w, h in widths if not h), default=0.0),
            "old_clock": follows(before[-3:], old), "new_clock": follows(after, new),
            "ok": not r and w_min is not None and w_min >= limit and follows(before[-3:], old)
            and follows(after, new)}


def one(cell: str, netlist: Path, corner: str, s0: int, t_s: float, workdir: Path) -> dict:
    _, vdd, _ = kit.corner(corner)
    tstop = SETTLE + max(PERIODS) + AFTER
    waves = {"CLK0": clock(PERIODS[0], tstop), "CLK1": clock(PERIODS[1], tstop),
             "S": (s0, [(t_s, 1 - s0)])}
    name = f"{corner}_s{s0}{1 - s0}_{t_s * 1e12:.0f}ps"
    tran = f".tran {RAMP / 20:.3e} {tstop:.5e} 0 {RAMP / 10:.3e}"
    text = deck(cell, netlist, corner, waves, tstop, [RAW_FORMAT, f"write {name}.raw"],
                ["CLKO"], [".save v(CLKO)"], tran)
    ngspice(text, workdir, name)
    raw = read_raw(workdir / f"{name}.raw")
    (workdir / f"{name}.raw").unlink()
    old, new = PERIODS[s0], PERIODS[1 - s0]
    res = analyse(raw["time"], raw["v(clko)"], vdd, t_s, old, new)
    return {"s_edge": f"{s0}->{1 - s0}", "t_s_ns": t_s * 1e9,
            "phase0": (t_s % PERIODS[0]) / PERIODS[0], "phase1": (t_s % PERIODS[1]) / PERIODS[1], **res}


def sweep(cell: str, netlist: Path, corner: str, n: int = 32, jobs: int = 6) -> dict:
    """n S positions over one period of the slower clock, both directions."""
    span = max(PERIODS)
    jobs_ = [(cell, netlist, corner, s0, SETTLE + k * span / n, OUT / cell)
             for s0 in (0, 1) for k in range(n)]
    t = time.time()
    with ThreadPoolExecutor(jobs) as ex:
        runs = list(ex.map(lambda j: one(*j), jobs_))
    bad = [r for r in runs if not r["ok"]]
    return {"cell": cell, "corner": corner, "periods_ns": [p * 1e9 for p in PERIODS],
            "positions": n, "margin_ns": MARGIN * 1e9, "limit_ns": (min(PERIODS) / 2 - MARGIN) * 1e9,
            "runs": runs, "fails": len(bad), "seconds": time.time() - t,
            "min_high_ns": min(r["min_high_ns"] for r in runs),
            "min_low_ns": min(r["min_low_ns"] for r in runs),
            "runt_count": sum(len(r["runts"]) for r in runs)}


def rows() -> list[str]:
    """Markdown table of every sweep in build/glitch."""
    lines = ["| cell | corner | S positions x directions | runs failing | runts | shortest high / low pulse (ns) "
             "| limit (ns) |", "|---|---|---|---|---|---|---|"]
    for p in sorted(OUT.glob("*.json")):
        g = json.loads(p.read_text())
        lines.append(f"| {g['cell']} | {g['corner']} | {g['positions']} x 2 | {g['fails']} | {g['runt_count']} "
                     f"| {g['min_high_ns']:.3f} / {g['min_low_ns']:.3f} | {g['limit_ns']:.2f} |")
    return lines


def section() -> list[str]:
    """What the sweep does and its table (reports/clkmux_glitch.md)."""
    return [f"CLK0 {PERIODS[0] * 1e9:g} ns and CLK1 {PERIODS[1] * 1e9:g} ns run free (unrelated periods); "
            f"S changes once, at each of the positions spread over one {max(PERIODS) * 1e9:g} ns period, "
            "0->1 and 1->0, on the extracted netlist. A run fails on any runt (CLKO leaves a 20 %/80 % band "
            "and returns without reaching the other), any pulse (high or low, 50 % crossings) shorter than "
            f"the shorter half period minus {MARGIN * 1e9:g} ns, or if CLKO does not follow the old clock "
            "before and the new clock after.", "", *rows()]


def report() -> Path:
    """reports/clkmux_glitch.md from the sweeps in build/glitch."""
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(["# Clock mux glitch sweep (python -m apscan.flow.glitch)", "", *section(), ""]))
    return REPORT


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m apscan.flow.glitch", description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*", default=list(CELLS))
    ap.add_argument("--corners", nargs="+", default=list(kit.CI_CORNERS))
    ap.add_argument("--n", type=int, default=32)
    ap.add_argument("--jobs", type=int, default=max(1, min(6, (os.cpu_count() or 2) - 1)))
    a = ap.parse_args(argv)
    bad, k, total = 0, 0, len(a.cells) * len(a.corners)
    for cell in a.cells:
        netlist = REPO / "build" / "cells" / cell / f"{cell}.pex.spice"
        if not netlist.exists():
            print(f"[glitch] {cell}: no extracted netlist {netlist} (make cell CELL={cell})", file=sys.stderr)
            return 2
        for corner in a.corners:
            k += 1
            print(f"[glitch] [{k}/{total}] {cell} {corner}: {2 * a.n} runs on {a.jobs} workers", flush=True)
            r = sweep(cell, netlist, corner, a.n, a.jobs)
            OUT.mkdir(parents=True, exist_ok=True)
            (OUT / f"{cell}_{corner}.json").write_text(json.dumps(r, indent=1))
            bad += r["fails"]
            report()
            print(f"[glitch] {cell} {corner}: {len(r['runs'])} runs, {r['fails']} fail, runts "
                  f"{r['runt_count']}, shortest high {r['min_high_ns']:.3f} ns, low {r['min_low_ns']:.3f} ns "
                  f"(limit {r['limit_ns']:.2f} ns), {r['seconds']:.0f} s", flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
