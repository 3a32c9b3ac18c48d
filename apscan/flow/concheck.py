"""The Liberty's setup and hold (recovery and removal) and minimum pulse width values against a
simulation of their own.

For a constraint of a cell, a corner and a point of the CONSTRAINT_4x4 table, the value is read
from the Liberty under check, and the cell's extracted netlist is simulated with the constrained
pin's edge margin() past it (MARGIN, 10 ps, beyond the characterizer's search stop at that point):
for a setup, that much earlier than the setup before the closing edge; for a hold, that much
later than the hold after it. The cell must then do what its function says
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
edge) is simulated as it is. Which table points are checked at which corner: TABLE.

A min_pulse_width value (the pin's min_pulse_width group, rise_constraint for a high pulse and
fall_constraint for a low one, at each slew of its 1 x 4 table) is simulated twice on a bench of
the same kind: the state-setting steps as a transient, then the pin pulses with edges ramping at
the slew's rate and 50 % points the pulse's width apart (a triangle when narrower than a ramp),
the output loaded with the Liberty's min_capacitance. A pulse margin() wider than the value must
do what the function says: switch the output to the level a long pulse leaves (ending within
LEVEL x VDD of it), or, for a pulse through the cell, take the output past THROUGH x VDD (80 %;
a low pulse below 20 %: the width's definition) and back within LEVEL x VDD. A pulse NARROW x the
value must not: the output ends within LEVEL x VDD of where it was and, through the cell, never
gets past THROUGH x VDD. The narrow pulse is what fails a value too large (twice the narrowest
pulse that works, say).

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


def margin(ramps_ns: float) -> float:
    """How far past the Liberty's value (ns) a point is simulated: MARGIN beyond the stop of the
    characterizer's search there (char.tol: 2 ps + 0.25 % of the ramps involved), which is as
    closely as the value is known. At the slowest slews the stop is 12 to 23 ps, and a bench of
    our own put the boundary 10 to 20 ps past a value that was inside its stop (apscan_lssd_1's A
    pulse at 2.5 ns slews, apscan_clkmux2_1's S setup at 2.5 / 0.52 ns): 10 ps alone tested the
    search's resolution there, not the value."""
    return MARGIN + char.tol(ramps_ns)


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
    value + margin(ramps) before (setup) or after (hold) the related edge's 50 % point."""
    c = p.con
    section, vdd, temp = kit.corner(p.corner)
    steps, obs = list(c.steps), list(c.observe)
    s0 = steps[-1]
    rc, rr = char.ramp(char.CON_SLEWS[p.i]), char.ramp(char.CON_SLEWS[p.j])  # ns, 0-100 %
    offset = value + margin(rc + rr)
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
    lines = [f"* concheck {p.label()} at {value:.6g} ns + {margin(rc + rr):.6g} ns", f".lib cornerMOSlv.lib {section}",
             f".include {netlist.resolve()}", f".temp {temp}", char.OPTIONS, f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"XDUT {' '.join(q if q in ('VDD', 'VSS') else char.net(q) for q in ports)} {p.cell}",
             f"C{out} {out} 0 {LOAD:g}",
             *(f"V{char.net(q)} {char.net(q)} 0 PWL({pts})" for q, pts in src.items()),
             f".tran 1p {t_end:.6f}n 0 20p", ".control", "set noaskquit", "run", *meas, ".endc", ".end"]
    return "\n".join(lines) + "\n", len(obs), vdd


def check(p: Point, lib: Path, netlist: Path, work: Path) -> dict:
    """Simulate the point at the Liberty's value + margin(): {point, value, ok, why, levels}."""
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


# --- minimum pulse width -----------------------------------------------------------------------
# docs/views.md (Liberty, minimum pulse width): a pulse margin() wider than the Liberty's value does
# what the function says; one of NARROW x the value does not.
NARROW = 0.7  # x the Liberty's value: a pulse this narrow must leave the output as it was
# x VDD: a pulse through the cell (clock gate, clock mux) is one that takes the output past 80 %
# of VDD (a low pulse: below 20 %), as the Liberty's minimum pulse width is defined (docs/views.md)
THROUGH = 0.80


@dataclass(frozen=True)
class Pulse:
    """One min_pulse_width value to check: cell, corner, the pulse's index in its LibSpec and the
    slew index into char.MPW_SLEWS (the mpw_CONSTRAINT_4x4 table's index_1)."""
    cell: str
    corner: str
    pi: int
    si: int = 0

    @property
    def spec(self):
        return get_cell(self.cell).lib.pulses[self.pi]

    @property
    def edge(self) -> str:
        """rise_constraint (a high pulse: the pin starts low) or fall_constraint (a low pulse)."""
        return "rise" if self.spec.steps[-1][self.spec.pin] == 0 else "fall"

    def label(self) -> str:
        s = self.spec
        return (f"{self.cell} {self.corner} {s.pin} min_pulse_width {'high' if self.edge == 'rise' else 'low'} "
                f"({self.edge}_constraint) at slew {char.MPW_SLEWS[self.si]}")


def pulse_value(lib: Path, p: Pulse) -> float:
    """The Liberty's value (ns) for the pulse: pin's min_pulse_width timing group (related_pin
    the pin itself), its rise_ or fall_constraint table at index si. A missing group or table,
    or a table that is not 1 x len(char.MPW_SLEWS) on that index, is an error."""
    pin = p.spec.pin
    try:
        g = read_cell(lib, p.cell)
        timing = Cell(g).timing(pin, pin, timing_type="min_pulse_width")
    except LibertyError as err:
        raise ConCheckError(f"{lib.name} {p.label()}: {err}") from None
    tables = timing.sub(f"{p.edge}_constraint")
    if len(tables) != 1 or "values" not in tables[0].attrs:
        raise ConCheckError(f"{lib.name} {p.label()}: no {p.edge}_constraint table")
    grid = rows(tables[0])
    n = len(char.MPW_SLEWS)
    if [len(r) for r in grid] != [n]:
        raise ConCheckError(f"{lib.name} {p.label()}: a {len(grid)} x {len(grid[0]) if grid else 0} "
                            f"table, want 1 x {n}")
    index = [float(x) for x in ",".join(tables[0].attrs.get("index_1", [])).split(",") if x.strip()]
    if len(index) != n or any(abs(a - b) > 1e-6 * b for a, b in zip(index, char.MPW_SLEWS)):
        raise ConCheckError(f"{lib.name} {p.label()}: index_1 {index}, want {list(char.MPW_SLEWS)}")
    return grid[0][p.si]


def pulse_levels(p: Pulse) -> tuple[int, int]:
    """(the output's level before the pulse, the level a long pulse takes it to): for a pulse
    through (the output follows the pulse), the level during it, and it must return after; for
    a pulse that switches the output, the level it leaves, which must differ from before."""
    s = p.spec
    steps = list(s.steps)
    s0 = steps[-1]
    outs = char.expect(p.cell, steps + [{**s0, s.pin: 1 - s0[s.pin]}, s0])
    o0, o_in, o1 = (outs[k].get(s.out) for k in (-3, -2, -1))
    if None in (o0, o_in, o1) or (o_in == o0 if s.through else o1 == o0) or (s.through and o1 != o0):
        raise ConCheckError(f"{p.label()}: the function gives {s.out} = {o0}, {o_in}, {o1} before, during and "
                            f"after a long pulse: no {'pulse through' if s.through else 'switch'}")
    return o0, (o_in if s.through else o1)


def pulse_verdict(through: bool, o0: int, far: int, start: Window, during: Window, vdd: float,
                  wide: bool) -> list[str]:
    """Why the pulse run fails (empty: it passes). start: the output before the pulse; during:
    from the pulse's start to the end of the run (min, max, end value). The start must be
    settled at o0 within LEVEL x VDD. A wide pulse (margin() past the value) through the cell
    takes the output past THROUGH x VDD towards `far` (past 80 %, or below 20 %) and it ends
    back within LEVEL x VDD of o0; a wide pulse that switches the output leaves it within
    LEVEL x VDD of `far`. A narrow pulse (NARROW x the value) leaves the output within LEVEL x VDD
    of o0 at the end, and one through the cell does not take it past THROUGH x VDD on the way."""
    band = LEVEL * vdd
    lo, hi, end = during
    why = []
    if abs(start[2] - o0 * vdd) > band:
        why.append(f"start: the output at {start[2]:.3f} V, not settled at {o0}")
    reached = hi > THROUGH * vdd if far else lo < (1 - THROUGH) * vdd  # the width's definition
    peak = hi if far else lo
    if wide:
        if through and not reached:
            why.append(f"the pulse should pass to {far}: the output reached {peak:.3f} V")
        back = o0 if through else far
        if abs(end - back * vdd) > band:
            why.append(f"the output should end at {back}, ended at {end:.3f} V")
    else:
        if through and reached:
            why.append(f"a pulse {NARROW} x as wide should not pass to {far}: the output reached {peak:.3f} V")
        if abs(end - o0 * vdd) > band:
            why.append(f"a pulse {NARROW} x as wide should leave the output at {o0}: it ended at {end:.3f} V")
    return why


def pulse_deck(p: Pulse, width: float, netlist: Path) -> tuple[str, float]:
    """The bench for one pulse of 50 %-50 % width `width` (ns): (netlist text, vdd). The
    spec's state-setting steps run as a transient, then LEAD later the pin pulses with edges
    ramping at the table slew's rate (char.ramp: 0-100 %); a pulse narrower than a ramp is a
    triangle whose 50 % points are `width` apart. The output carries char.LOADS[0], the load
    the value is characterized at (the Liberty's min_capacitance); it is watched for STEP
    after the pulse."""
    s = p.spec
    section, vdd, temp = kit.corner(p.corner)
    steps = list(s.steps)
    rp = char.ramp(char.MPW_SLEWS[p.si])  # ns, 0-100 %
    w = max(width, 0.0)
    t_set = len(steps) * STEP
    tp = t_set + LEAD  # the pulse's start (its first edge at 0 %)
    lo_v, hi_v = steps[-1][s.pin] * vdd, (1 - steps[-1][s.pin]) * vdd
    if w >= rp:
        pulse = [(tp, lo_v), (tp + rp, hi_v), (tp + w, hi_v), (tp + w + rp, lo_v)]
    else:  # the ramps meet at (w + rp) / 2: their 50 % points are w apart
        x = (w + rp) / 2
        pulse = [(tp, lo_v), (tp + x, lo_v + (hi_v - lo_v) * x / rp), (tp + 2 * x, lo_v)]
    t_end = pulse[-1][0] + STEP
    src = {}
    for q in steps[-1]:
        pts, level = [f"0 {steps[0][q] * vdd:g}"], steps[0][q]
        for k, st in enumerate(steps[1:], 1):
            if st[q] != level:
                pts += [f"{k * STEP:.6f}n {level * vdd:g}", f"{k * STEP + SETUP_RAMP:.6f}n {st[q] * vdd:g}"]
                level = st[q]
        if q == s.pin:
            pts += [f"{t:.6f}n {v:.9g}" for t, v in pulse]
        src[q] = " ".join(pts)
    out = char.net(s.out)

    def window(tag: str, a: float, b: float) -> list[str]:
        return [f"meas tran {tag}lo min v({out}) from={a:.6f}n to={b:.6f}n",
                f"meas tran {tag}hi max v({out}) from={a:.6f}n to={b:.6f}n",
                f"meas tran {tag}end find v({out}) at={b - 0.001:.6f}n"]
    meas = window("st", t_set + LEAD / 2, tp - 0.05) + window("pu", tp, t_end)
    ports = subckt_ports(netlist, p.cell)
    lines = [f"* concheck {p.label()}: a pulse of {width:.6g} ns", f".lib cornerMOSlv.lib {section}",
             f".include {netlist.resolve()}", f".temp {temp}", char.OPTIONS, f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"XDUT {' '.join(q if q in ('VDD', 'VSS') else char.net(q) for q in ports)} {p.cell}",
             f"C{out} {out} 0 {char.LOADS[0]:g}p",
             *(f"V{char.net(q)} {char.net(q)} 0 PWL({pts})" for q, pts in src.items()),
             f".tran 1p {t_end:.6f}n 0 20p", ".control", "set noaskquit", "run", *meas, ".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def pulse_run(p: Pulse, width: float, netlist: Path, work: Path, name: str) -> tuple[dict[str, Window], float]:
    """Simulate one pulse: ({"st": window before, "pu": window from the pulse on}, vdd)."""
    text, vdd = pulse_deck(p, width, netlist)
    work.mkdir(parents=True, exist_ok=True)
    got = char.values(ngspice(text, work, name))
    missing = [f"{t}{q}" for t in ("st", "pu") for q in ("lo", "hi", "end") if f"{t}{q}" not in got]
    if missing:
        raise BenchError(f"no measure {', '.join(missing)} in {work / name}.log")
    return {t: (got[f"{t}lo"], got[f"{t}hi"], got[f"{t}end"]) for t in ("st", "pu")}, vdd


def check_pulse(p: Pulse, lib: Path, netlist: Path, work: Path) -> dict:
    """Simulate the pulse margin() wider than the Liberty's value and NARROW x as wide:
    {point, value, ok, why, levels}; why names the side (wide, narrow) of each failure."""
    value = pulse_value(lib, p)
    o0, far = pulse_levels(p)
    res = {"point": p, "value": value, "levels": (o0, far)}
    if value <= 0:
        return res | {"ok": False, "why": [f"the value {value:g} ns is not a pulse"]}
    why, windows = [], {}
    wide = value + margin(char.ramp(char.MPW_SLEWS[p.si]))
    for side, width in (("wide", wide), ("narrow", NARROW * value)):
        name = f"{p.cell}_{p.corner}_p{p.pi}_{p.si}_{side}"
        try:
            w, vdd = pulse_run(p, width, netlist, work, name)
        except BenchError as err:
            why.append(f"{side} ({width:.4f} ns): ngspice: {err}")
            continue
        windows[side] = w
        why += [f"{side} ({width:.4f} ns): {x}" for x in
                pulse_verdict(p.spec.through, o0, far, w["st"], w["pu"], vdd, side == "wide")]
    return res | {"ok": not why, "why": why, "windows": windows}


def pulse_points(cells=None, corners=kit.CI_CORNERS, slews=tuple(range(len(char.MPW_SLEWS)))) -> list[Pulse]:
    """Every min_pulse_width of every cell (or of `cells`) at each corner and slew index."""
    cells = [c for c in (cells or CELLS) if get_cell(c).lib and get_cell(c).lib.pulses]
    return [Pulse(c, k, pi, si) for c in cells for k in corners for pi in range(len(get_cell(c).lib.pulses))
            for si in slews]


# The table points checked per corner (indices into char.CON_SLEWS: constrained, related pin):
# every point of the 4 x 4 tables at tt27; the diagonal (both pins at the same slew: the
# fastest, the two inner and the slowest) at any other corner. docs/views.md gives the cost.
DIAGONAL = tuple((i, i) for i in range(len(char.CON_SLEWS)))
# the diagonal and the two inner points off it: each pin at either inner slew with the other at
# either (every point of the tables at tt27 took 616 CPU s of a 2-core CI's hour)
INNER = DIAGONAL + ((1, 2), (2, 1))
TABLE = {"tt27": INNER}


def points(cells=None, corners=kit.CI_CORNERS, table=None) -> list[Point]:
    """Every constraint of every cell (or of `cells`), both sides, at each corner and table point
    (`table`; none given: TABLE's points for the corner, DIAGONAL for a corner it lacks)."""
    cells = [c for c in (cells or CELLS) if get_cell(c).lib and get_cell(c).lib.constraints]
    return [Point(c, k, ci, side, i, j) for c in cells for k in corners
            for ci in range(len(get_cell(c).lib.constraints)) for side in ("setup", "hold")
            for i, j in (table if table is not None else TABLE.get(k, DIAGONAL))]


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m apscan.flow.concheck")
    ap.add_argument("--corners", nargs="*", default=list(kit.CI_CORNERS))
    ap.add_argument("--cells", nargs="*", default=None)
    ap.add_argument("--lib-dir", type=Path, default=libwrite.LIB_DIR)
    a = ap.parse_args(argv)
    todo = points(a.cells, a.corners) + pulse_points(a.cells, a.corners)
    try:  # every value read first: a garbled Liberty stops before any simulation
        for p in todo:
            lib = libwrite.path(p.corner, a.lib_dir)
            (liberty_value if isinstance(p, Point) else pulse_value)(lib, p)
    except ConCheckError as err:
        print(f"concheck: {err}", file=sys.stderr)
        return 2
    bad = 0
    for k, p in enumerate(todo, 1):
        lib = libwrite.path(p.corner, a.lib_dir)
        run = check if isinstance(p, Point) else check_pulse
        r = run(p, lib, paths(p.cell, BUILD)["pex"], BUILD.parent / "concheck")
        bad += not r["ok"]
        side = f"+ {MARGIN} + stop" if isinstance(p, Point) else f"+ {MARGIN} + stop and x {NARROW}"
        print(f"[{k}/{len(todo)}] {p.label()}: {r['value']:.4f} ns {side}: "
              + ("ok" if r["ok"] else "FAIL " + "; ".join(r["why"])), flush=True)
    print(f"concheck: {len(todo) - bad} of {len(todo)} values hold")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
