"""The Liberty's setup and hold (recovery and removal) values against a simulation of their own.

For a constraint of a cell, a corner and a point of the CONSTRAINT_4x4 table, the value is read
from the Liberty under check, and the cell's extracted netlist is simulated with the constrained
pin's edge MARGIN past it: for a setup, MARGIN earlier than the setup before the closing edge;
for a hold, MARGIN later than the hold after it. The cell must then do what its function says
for that order of the two edges (the pin's new value taken for a setup, the old one kept for a
hold), judged the way a timer's user sees it:

- a stretch where the output should hold its level (from the first of the two edges until the
  level should change) stays within LEVEL x VDD of it: no pulse, no droop;
- a stretch the output should enter (its level changes at the edge that starts it) reaches
  within LEVEL x VDD of the new level and ends there: a full pulse.

The bench is this module's own, not the characterizer's: the state is set by the spec's
state-setting steps run as a transient (no DC start held), the edges are linear ramps of the
table's slews, the output carries the function bench's 5 fF, and only the cell's function
(Function.expect) says what the output should do. The ordering of the stretches is taken from
the edges' times, so a negative setup or hold (the pin's edge on the other side of the closing
edge) is simulated as it is.

    python -m apscan.flow.concheck [--corners tt27 ss125] [--cells c ...] [--lib-dir views/lib]
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..cells import CELLS
from ..cells import cell as get_cell
from . import char, libwrite
from .bench import BenchError, ngspice, subckt_ports
from .cell import BUILD, paths
from .function import LOAD
from .liberty import Cell, LibertyError, read_cell, rows

MARGIN = 0.010  # ns past the Liberty's value
LEVEL = 0.10  # x VDD: a held level stays within it, an entered level is reached within it
STEP = 2.0  # ns per state-setting or observe step
SETUP_RAMP = 0.1  # ns, 0-100 % ramp of the state-setting and observe steps
LEAD = 1.0  # ns from the end of the state-setting steps to the earlier of the two edges


class ConCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    """One constraint value to check: cell, corner, the constraint's index in its LibSpec, the
    side (setup: the constraint's own kind; hold: its pair), and the table point (indices into
    char.CON_SLEWS of the constrained and the related pin's slew)."""
    cell: str
    corner: str
    ci: int
    side: str  # "setup" or "hold"
    i: int = 0
    j: int = 0

    @property
    def con(self):
        return get_cell(self.cell).lib.constraints[self.ci]

    @property
    def kind(self) -> str:
        return self.con.kind if self.side == "setup" else char.paired(self.con.kind)

    @property
    def edge(self) -> str:
        """The constrained pin's edge: rise_constraint or fall_constraint."""
        return "rise" if self.con.steps[-1][self.con.pin] == 0 else "fall"

    def label(self) -> str:
        c = self.con
        return (f"{self.cell} {self.corner} {c.pin} {self.edge} {self.kind} {c.related} at slews "
                f"({char.CON_SLEWS[self.i]}, {char.CON_SLEWS[self.j]})")


def liberty_value(lib: Path, p: Point) -> float:
    """The Liberty's value (ns) for the point: pin p.con.pin, related_pin, timing_type, the
    rise_ or fall_constraint table at [i][j]. A missing group or table is an error."""
    c = p.con
    try:
        g = read_cell(lib, p.cell)
    except LibertyError as err:
        raise ConCheckError(f"{lib.name}: {err}") from None
    try:
        timing = Cell(g).timing(c.pin, c.related, timing_type=p.kind)
    except LibertyError as err:
        raise ConCheckError(f"{lib.name} {p.label()}: {err}") from None
    tables = timing.sub(f"{p.edge}_constraint")
    if len(tables) != 1 or "values" not in tables[0].attrs:
        raise ConCheckError(f"{lib.name} {p.label()}: no {p.edge}_constraint table")
    grid = rows(tables[0])
    n = len(char.CON_SLEWS)
    if [len(r) for r in grid] != [n] * n:
        raise ConCheckError(f"{lib.name} {p.label()}: a {[len(r) for r in grid]} table, want {n} x {n}")
    return grid[p.i][p.j]


def expected(p: Point) -> list[int]:
    """The output's level before the two edges, after both (as the side's order says: the pin's
    new value taken for a setup, the old one kept for a hold) and after each observe step."""
    c = p.con
    steps, obs = list(c.steps), list(c.observe)
    s0 = steps[-1]
    pin, rel = {c.pin: 1 - s0[c.pin]}, {c.related: 1 - s0[c.related]}
    order = steps + [{**s0, **(pin if p.side == "setup" else rel)}, {**s0, **pin, **rel}] + obs
    outs = char.expect(p.cell, order)
    levels = [outs[len(steps) - 1].get(c.out)] + [o.get(c.out) for o in outs[len(steps) + 1:]]
    if None in levels:
        raise ConCheckError(f"{p.label()}: the function leaves {c.out} unknown ({levels})")
    return levels


Window = tuple[float, float, float]  # (min, max, end value) of the output over a stretch


def verdict(levels: list[int], start: Window, from_first: Window, from_second: Window, observe: list[Window],
            vdd: float) -> list[str]:
    """Why the run fails (empty: it passes). levels: before the edges, after both, after each
    observe step. The start must be settled. If the level after both edges is the start's,
    the output holds it from the earlier edge on (from_first); if it changes, the output
    reaches the new level after the later edge and ends there (from_second): what it does
    between two close edges is the transition itself. Each observe step holds or enters its
    level the same way."""
    band = LEVEL * vdd
    if len(observe) != len(levels) - 2:
        return [f"{len(observe)} observe stretches measured for {len(levels) - 2} levels"]
    why = []
    if abs(start[2] - levels[0] * vdd) > band:
        why.append(f"start: the output at {start[2]:.3f} V, not settled at {levels[0]}")
    stretches = [("after both edges", from_first if levels[1] == levels[0] else from_second)]
    stretches += [(f"observe step {k}", w) for k, w in enumerate(observe)]
    for k, (name, (lo, hi, end)) in enumerate(stretches, 1):
        want = levels[k]
        if want == levels[k - 1]:
            if (want == 0 and hi > band) or (want == 1 and lo < vdd - band):
                why.append(f"{name}: should hold {want}, went to {hi if want == 0 else lo:.3f} V")
        else:
            reached = hi > vdd - band if want else lo < band
            if not (reached and abs(end - want * vdd) <= band):
                why.append(f"{name}: should go to {want}, reached {hi if want else lo:.3f} V, ended at {end:.3f} V")
    return why


def deck(p: Point, value: float, netlist: Path) -> tuple[str, int, float]:
    """The bench: (netlist text, number of observe steps, vdd). The pin's 50 % point is
    value + MARGIN before (setup) or after (hold) the related edge's 50 % point."""
    c = p.con
    section, vdd, temp = kit.corner(p.corner)
    steps, obs = list(c.steps), list(c.observe)
    s0 = steps[-1]
    rc, rr = char.ramp(char.CON_SLEWS[p.i]), char.ramp(char.CON_SLEWS[p.j])  # ns, 0-100 %
    offset = value + MARGIN
    t_set = len(steps) * STEP
    # the related edge's 50 % point: both ramps start LEAD or more after the state-setting steps
    tc = t_set + LEAD + max(rr / 2, rc / 2 + (offset if p.side == "setup" else -offset))
    tp = tc - offset if p.side == "setup" else tc + offset
    first, second = sorted((tc, tp))
    to = max(tc + rr / 2, tp + rc / 2) + STEP  # the observe steps
    t_end = to + len(obs) * STEP + (0 if obs else STEP)
    src = {}
    for q in s0:
        pts, level = [f"0 {steps[0][q] * vdd:g}"], steps[0][q]
        for k, st in enumerate(steps[1:], 1):
            if st[q] != level:
                pts += [f"{k * STEP:.6f}n {level * vdd:g}", f"{k * STEP + SETUP_RAMP:.6f}n {st[q] * vdd:g}"]
                level = st[q]
        for t, ramp_ns, name in sorted(((tc, rr, c.related), (tp, rc, c.pin))):
            if q == name:
                pts += [f"{t - ramp_ns / 2:.6f}n {level * vdd:g}", f"{t + ramp_ns / 2:.6f}n {(1 - level) * vdd:g}"]
                level = 1 - level
        for k, st in enumerate(obs):
            if st[q] != level:
                t = to + k * STEP
                pts += [f"{t:.6f}n {level * vdd:g}", f"{t + SETUP_RAMP:.6f}n {st[q] * vdd:g}"]
                level = st[q]
        src[q] = " ".join(pts)
    out = char.net(c.out)
    nxt = to if obs else t_end  # the end of the stretch after both edges

    def window(tag: str, a: float, b: float) -> list[str]:
        b = max(b, a + 0.002)
        return [f"meas tran {tag}lo min v({out}) from={a:.6f}n to={b:.6f}n",
                f"meas tran {tag}hi max v({out}) from={a:.6f}n to={b:.6f}n",
                f"meas tran {tag}end find v({out}) at={b - 0.001:.6f}n"]
    meas = window("st", t_set + LEAD / 2, first - 0.05) + window("fa", first, nxt) + window("sb", second, nxt)
    for k in range(len(obs)):
        meas += window(f"ob{k}", to + k * STEP, to + (k + 1) * STEP)
    ports = subckt_ports(netlist, p.cell)
    lines = [f"* concheck {p.label()} at {value:.6g} ns + {MARGIN} ns", f".lib cornerMOSlv.lib {section}",
             f".include {netlist.resolve()}", f".temp {temp}", char.OPTIONS, f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"XDUT {' '.join(q if q in ('VDD', 'VSS') else char.net(q) for q in ports)} {p.cell}",
             f"C{out} {out} 0 {LOAD:g}",
             *(f"V{char.net(q)} {char.net(q)} 0 PWL({pts})" for q, pts in src.items()),
             f".tran 1p {t_end:.6f}n 0 20p", ".control", "set noaskquit", "run", *meas, ".endc", ".end"]
    return "\n".join(lines) + "\n", len(obs), vdd


def check(p: Point, lib: Path, netlist: Path, work: Path) -> dict:
    """Simulate the point at the Liberty's value + MARGIN: {point, value, ok, why, levels}."""
    value = liberty_value(lib, p)
    text, n_obs, vdd = deck(p, value, netlist)
    levels = expected(p)
    name = f"{p.cell}_{p.corner}_c{p.ci}_{p.side}_{p.i}{p.j}"
    work.mkdir(parents=True, exist_ok=True)
    res = {"point": p, "value": value, "levels": levels}
    try:
        got = char.values(ngspice(text, work, name))
    except BenchError as err:
        return res | {"ok": False, "why": [f"ngspice: {err}"]}
    tags = ["st", "fa", "sb"] + [f"ob{k}" for k in range(n_obs)]
    missing = [f"{t}{q}" for t in tags for q in ("lo", "hi", "end") if f"{t}{q}" not in got]
    if missing:
        return res | {"ok": False, "why": [f"no measure {', '.join(missing)} in {work / name}.log"]}
    w = {t: (got[f"{t}lo"], got[f"{t}hi"], got[f"{t}end"]) for t in tags}
    why = verdict(levels, w["st"], w["fa"], w["sb"], [w[f"ob{k}"] for k in range(n_obs)], vdd)
    return res | {"ok": not why, "why": why, "windows": w}


def points(cells=None, corners=kit.CI_CORNERS, table=((0, 0),)) -> list[Point]:
    """Every constraint of every cell (or of `cells`), both sides, at each corner and table point."""
    cells = [c for c in (cells or CELLS) if get_cell(c).lib and get_cell(c).lib.constraints]
    return [Point(c, k, ci, side, i, j) for c in cells for k in corners
            for ci in range(len(get_cell(c).lib.constraints)) for side in ("setup", "hold") for i, j in table]


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m apscan.flow.concheck")
    ap.add_argument("--corners", nargs="*", default=list(kit.CI_CORNERS))
    ap.add_argument("--cells", nargs="*", default=None)
    ap.add_argument("--lib-dir", type=Path, default=libwrite.LIB_DIR)
    a = ap.parse_args(argv)
    bad = 0
    todo = points(a.cells, a.corners)
    for k, p in enumerate(todo, 1):
        lib = libwrite.path(p.corner, a.lib_dir)
        r = check(p, lib, paths(p.cell, BUILD)["pex"], BUILD.parent / "concheck")
        bad += not r["ok"]
        print(f"[{k}/{len(todo)}] {p.label()}: {r['value']:.4f} ns + {MARGIN}: "
              + ("ok" if r["ok"] else "FAIL " + "; ".join(r["why"])), flush=True)
    print(f"concheck: {len(todo) - bad} of {len(todo)} points hold")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
