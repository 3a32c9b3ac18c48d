"""The Liberty's delay, transition, internal power, pin capacitance and leakage entries against
simulations of their own (the setup, hold and pulse-width entries: apscan.flow.concheck).

For a cell, a corner and the Liberty file under check, every arc of the cell's LibSpec (its
`when` and bus pins included) runs as one transient of its own vectors at each point of POINTS
(a slew index of the input edges and a load index of the arc's output), on this module's deck:
the edges are linear ramps of the table's slew at the starts of STEP-long steps, the state is
set by the vectors themselves (no DC start held), and the output's level at the end of every
step must be what the cell's function says. At each lone edge of the arc's pin it measures:

- an output edge: the delay (50 % to 50 %) and the output's 20-80 % transition, against the
  arc's cell_<edge> and <edge>_transition at that point; the internal energy (the two rails'
  charge over the step with the static current taken out, averaged, times VDD, less the load's
  C VDD^2 / 2) against the arc's internal_power <edge>_power there;
- an output edge of a combinational arc: the pair of edges against the arc's timing_sense
  (positive_unate: the same direction, negative_unate: the other one);
- every such edge (the LibSpec's lone edges of the pin that move the output, and the first one of
  each direction that leaves it: the edges the Liberty's figures are defined on): the pin's capacitance (its source's charge over the step / VDD). At the
  Liberty's bench slew (char.SLEWS[1]) the mean over the pin's edges of one direction is
  compared with <edge>_capacitance; at every point, the least and the greatest over the pin's
  edges with the ends of <edge>_capacitance_range; and `capacitance` with the mean of the two;
- an edge that leaves the output: the input pin's energy, the first such edge of each
  direction in the LibSpec's arc order, against the pin's internal_power <edge>_power at that
  slew.

Leakage: the LibSpec's leakage vectors as a transient with each state held LEAK_HOLD ns, the
mean supply current of its last LEAK_QUIET ns times VDD against the leakage_power of the group
whose `when` names that state, and cell_leakage_power against the mean of those.

Each comparison passes within TOLERANCE (relative, absolute) of the Liberty's figure; the
tolerances are our specification's (docs/views.md) and the tests pin them by number.

    python -m apscan.flow.entrycheck [--corners tt27 ss125] [--cells c ...] [--lib-dir views/lib]
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..cells import CELLS
from ..cells import cell as get_cell
from . import char, libwrite
from .bench import BenchError, ngspice, subckt_ports
from .cell import BUILD, paths
from .liberty import Group, LibertyError, pins, read_cell, rows

# (slew index, load index) into char.SLEWS / char.LOADS: the Liberty's bench slew (its pin
# capacitance's) at the smallest load, and 0.6408 ns at 0.18 pF (the slowest slew made the
# transients twice as long; a capacitance range's ends over every slew are made again by
# apscan.flow.regen.pin_caps)
POINTS = ((1, 0), (4, 5))
# the points simulated at a corner: both at tt27, the first at any other (CI's hour on 2 cores)
CORNER_POINTS = {"tt27": POINTS}
STEP = 6.0  # ns per step after its edge's ramp
# ngspice's largest time step in an arc's transient: 100 ps gave the delays, capacitances and
# energies of 20 ps within 0.05 % and the transitions within 1.3 % in 0.4 x the time
# (apscan_scelem_after_1, three arcs, tt27)
TMAX = "100p"
QUIET = 0.5  # ns: the static current's window before an edge and before a step's end
# (relative, absolute) per entry kind: the figure passes within rel x |Liberty| + abs
TOLERANCE = {
    "delay": (0.10, 0.002),  # ns
    "transition": (0.10, 0.002),  # ns
    "energy": (0.25, 0.0002),  # pJ
    "capacitance": (0.05, 0.00001),  # pF
    "leakage": (0.20, 1.0),  # pW
    "sense": (0.0, 0.0),  # 1: the simulated pair of edges is one the arc's timing_sense allows, 0: it is not
}
# ns each leakage state is held, and the end of it over which the supply current is averaged: a
# node left floating between two off devices reaches its leakage level only after microseconds
# (apscan_celem_1 at tt27 read 972 pW after 50 ns in a state whose DC point draws 134 pW)
LEAK_HOLD = 5000.0
LEAK_QUIET = 500.0
OPTIONS = ".option klu reltol=1e-4"


class EntryCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Finding:
    """One comparison: what, where, the simulated and the Liberty's figure, and the verdict."""
    cell: str
    corner: str
    entry: str  # e.g. "Z<-A cell_rise", "pin A rise_capacitance_range (least)"
    point: str  # e.g. "slew 0.0966 load 0.001"
    simulated: float
    liberty: float
    kind: str  # a TOLERANCE key

    @property
    def ok(self) -> bool:
        return within(self.simulated, self.liberty, self.kind)

    def line(self) -> str:
        if self.kind == "sense":
            return f"{self.cell} {self.corner} {self.entry}: simulated {self.point}" + ("" if self.ok else ", not allowed")
        return (f"{self.cell} {self.corner} {self.entry} at {self.point}: simulated {self.simulated:.6g}, "
                f"Liberty {self.liberty:.6g}" + ("" if self.ok else f" (past {TOLERANCE[self.kind]})"))


def within(simulated: float, liberty: float, kind: str) -> bool:
    rel, absolute = TOLERANCE[kind]
    return abs(simulated - liberty) <= rel * abs(liberty) + absolute


# --- the Liberty side ---------------------------------------------------------------------------
def _when_ok(g: Group, when: str | None) -> bool:
    have = g.attrs.get("when")
    return (have is None and when is None) or (have is not None and when is not None
                                                and have.replace(" ", "") == when.replace(" ", ""))


def _one(found: list[Group], what: str) -> Group:
    if len(found) != 1:
        raise EntryCheckError(f"{what}: {len(found)} groups, need exactly 1")
    return found[0]


def _pin(g: Group, name: str) -> Group:
    return _one([p for p in pins(g) if p.args and p.args[0] == name], f"{g.args[0]} pin {name}")


def _table(g: Group, kind: str, what: str) -> list[list[float]]:
    t = g.sub(kind)
    if len(t) != 1 or "values" not in t[0].attrs:
        raise EntryCheckError(f"{what}: no {kind} table")
    return rows(t[0])


def _at(grid: list[list[float]], si: int, li: int, what: str) -> float:
    try:
        return grid[si][li]
    except IndexError:
        raise EntryCheckError(f"{what}: no value at [{si}][{li}] of a {len(grid)}-row table") from None


def arc_groups(g: Group, arc) -> tuple[Group, Group]:
    """The arc's timing and internal_power groups in the cell group g."""
    out = _pin(g, arc.out)
    what = f"{g.args[0]} {arc.related}->{arc.out} when {arc.when}"
    timing = _one([t for t in out.sub("timing") if t.attrs.get("related_pin") == arc.related
                   and t.attrs.get("timing_type", "combinational") == arc.kind and _when_ok(t, arc.when)],
                  f"{what} timing")
    power = _one([t for t in out.sub("internal_power") if t.attrs.get("related_pin") == arc.related
                  and _when_ok(t, arc.when)], f"{what} internal_power")
    return timing, power


def _attr(g: Group, key: str, what: str) -> list[float]:
    v = g.attrs.get(key)
    if v is None:
        raise EntryCheckError(f"{what}: no {key}")
    try:
        return [float(x) for x in re.split(r"[,\s()\"]+", v if isinstance(v, str) else ",".join(v)) if x]
    except ValueError:
        raise EntryCheckError(f"{what}: {key} is not a number list: {v!r}") from None


def _state(when: str) -> dict[str, int]:
    """A `when` of and-ed literals ("!A&B&Z") as pin -> level."""
    out = {}
    for lit in when.replace(" ", "").split("&"):
        m = re.fullmatch(r"(!?)([\w\[\]]+)", lit)
        if not m:
            raise EntryCheckError(f"leakage when {when!r}: {lit!r} is not a pin or its negation")
        out[m.group(2)] = 0 if m.group(1) else 1
    return out


# --- the simulation side --------------------------------------------------------------------------
def _deck(cell: str, netlist: Path, corner: str, steps, ramp_ns: float, step_ns: float, loads: dict[str, float],
          meas: list[str], tstep: str, tmax: str) -> str:
    section, vdd, temp = kit.corner(corner)
    ports = subckt_ports(netlist, cell)
    lines = [f"* entrycheck {cell} {corner}", f".lib cornerMOSlv.lib {section}", f".include {netlist.resolve()}",
             f".temp {temp}", OPTIONS, char.CHARGE_OPTIONS, f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"XDUT {' '.join(p if p in ('VDD', 'VSS') else char.net(p) for p in ports)} {cell}"]
    lines += [f"CL{char.net(p)} {char.net(p)} 0 {c:g}p" for p, c in loads.items()]
    for p in steps[0]:
        pts, level = [f"0 {steps[0][p] * vdd:g}"], steps[0][p]
        for k, st in enumerate(steps[1:], 1):
            if st[p] != level:
                t = k * step_ns
                pts += [f"{t:.6f}n {level * vdd:g}", f"{t + ramp_ns:.6f}n {st[p] * vdd:g}"]
                level = st[p]
        lines.append(f"V{char.net(p)} {char.net(p)} 0 PWL({' '.join(pts)})")
    t_end = len(steps) * step_ns
    lines += [f".tran {tstep} {t_end:.6f}n 0 {tmax}", ".control", "set noaskquit", "run", *meas, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _values(text: str) -> dict[str, float]:
    return {k.lower(): float(v) for k, v in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}


def simulate_arc(cell: str, corner: str, ai: int, si: int, li: int, netlist: Path, work: Path) -> list[dict]:
    """One transient of arc ai's vectors at (slew si, load li): per lone edge of its pin, the
    step, pin, edges and measures (delay and transition in ns, energy in pJ, cap in pF)."""
    arc = get_cell(cell).lib.arcs[ai]
    _, vdd, _ = kit.corner(corner)
    steps, outs = list(arc.steps), char.expect(cell, arc.steps)
    evs = char.measured(char.events(cell, arc))  # the edges the Liberty's figures are defined on
    rp = char.ramp(char.SLEWS[si])
    step = rp + STEP
    load = char.LOADS[li] if arc.kind != "passive" else char.LOADS[0]
    out, src = char.net(arc.out), f"v{char.net(arc.related)}"
    meas = []
    for k in range(1, len(steps)):
        meas.append(f"meas tran lv{k} find v({out}) at={(k + 1) * step - 0.01:.6f}n")
    for e in evs:
        t0, t1 = e.step * step, (e.step + 1) * step - 0.01
        m = f"{e.step}"
        meas += [f"meas tran qin{m} integ i({src}) from={t0:.6f}n to={t1:.6f}n",
                 f"meas tran qdd{m} integ i(vvdd) from={t0:.6f}n to={t1:.6f}n",
                 f"meas tran qss{m} integ i(vvss) from={t0:.6f}n to={t1:.6f}n",
                 f"meas tran ida{m} avg i(vvdd) from={t0 - QUIET:.6f}n to={t0:.6f}n",
                 f"meas tran isa{m} avg i(vvss) from={t0 - QUIET:.6f}n to={t0:.6f}n",
                 f"meas tran idb{m} avg i(vvdd) from={t1 - QUIET:.6f}n to={t1:.6f}n",
                 f"meas tran isb{m} avg i(vvss) from={t1 - QUIET:.6f}n to={t1:.6f}n"]
        if e.out_edge:
            lo, hi = 0.2 * vdd, 0.8 * vdd
            a, b = (lo, hi) if e.out_edge == "rise" else (hi, lo)
            meas += [f"meas tran d{m} trig v({char.net(arc.related)}) val={vdd / 2:g} {e.in_edge}=1 td={t0:.6f}n "
                     f"targ v({out}) val={vdd / 2:g} {e.out_edge}=1 td={t0:.6f}n",
                     f"meas tran s{m} trig v({out}) val={a:g} {e.out_edge}=1 td={t0:.6f}n "
                     f"targ v({out}) val={b:g} {e.out_edge}=1 td={t0:.6f}n"]
    name = f"{cell}_{corner}_a{ai}_s{si}_l{li}"
    work.mkdir(parents=True, exist_ok=True)
    text = _deck(cell, netlist, corner, steps, rp, step, {arc.out: load}, meas, "1p", TMAX)
    try:
        got = _values(ngspice(text, work, name))
    except BenchError as err:
        raise EntryCheckError(f"{cell} {corner} arc {arc.related}->{arc.out}: ngspice: {err}") from None

    def g(key: str) -> float:
        if key not in got:
            raise EntryCheckError(f"{cell} {corner} arc {arc.related}->{arc.out}: no {key} in {work / name}.log")
        return got[key]

    for k in range(1, len(steps)):
        want = outs[k].get(arc.out)
        if want is not None and abs(g(f"lv{k}") - want * vdd) > 0.1 * vdd:
            raise EntryCheckError(f"{cell} {corner} arc {arc.related}->{arc.out}: {arc.out}={g(f'lv{k}'):.3f} V "
                                  f"at the end of step {k}, want {want} ({work / name}.log)")
    found = []
    for e in evs:
        m = f"{e.step}"
        dt = (step - 0.01) * 1e-9
        qdd = -(g(f"qdd{m}") - dt * (g(f"ida{m}") + g(f"idb{m}")) / 2)
        qss = g(f"qss{m}") - dt * (g(f"isa{m}") + g(f"isb{m}")) / 2
        energy = vdd * (qdd + qss) / 2 - (load * 1e-12 * vdd ** 2 / 2 if e.out_edge else 0.0)
        r = {"step": e.step, "pin": e.pin, "in_edge": e.in_edge, "out_edge": e.out_edge,
             "energy": energy * 1e12, "cap": abs(g(f"qin{m}")) / vdd * 1e12}
        if e.out_edge:
            r |= {"delay": g(f"d{m}") * 1e9, "transition": g(f"s{m}") * 1e9}
        found.append(r)
    return found


def simulate_leakage(cell: str, corner: str, netlist: Path, work: Path) -> list[dict]:
    """The LibSpec's leakage vectors, each state held LEAK_HOLD ns: per step, the state (inputs
    and the outputs the function gives) and the mean supply power (pW) of its last LEAK_QUIET ns."""
    c = get_cell(cell)
    steps = list(c.lib.leakage)
    outs = char.expect(cell, steps)
    _, vdd, _ = kit.corner(corner)
    step = LEAK_HOLD
    meas = []
    for k in range(len(steps)):
        t1 = (k + 1) * step - 0.01
        meas += [f"meas tran i{k} avg i(vvdd) from={t1 - LEAK_QUIET:.6f}n to={t1:.6f}n"]
        meas += [f"meas tran v{k}_{char.net(p)} find v({char.net(p)}) at={t1:.6f}n" for p in outs[k]]
    name = f"{cell}_{corner}_leak"
    work.mkdir(parents=True, exist_ok=True)
    text = _deck(cell, netlist, corner, steps, char.ramp(char.SLEWS[1]), step,
                 {p: char.LOADS[0] for p in c.function.outputs}, meas, "1n", "5n")
    try:
        got = _values(ngspice(text, work, name))
    except BenchError as err:
        raise EntryCheckError(f"{cell} {corner} leakage: ngspice: {err}") from None
    found = []
    for k, (s, o) in enumerate(zip(steps, outs)):
        if set(o) != set(c.function.outputs) or None in o.values():
            continue
        for p, bit in o.items():
            v = got.get(f"v{k}_{char.net(p)}".lower())
            if v is None or abs(v - bit * vdd) > 0.1 * vdd:
                raise EntryCheckError(f"{cell} {corner} leakage step {k}: {p}={v}, want {bit} ({work / name}.log)")
        if f"i{k}" not in got:
            raise EntryCheckError(f"{cell} {corner} leakage step {k}: no supply current ({work / name}.log)")
        found.append({"state": {**s, **o}, "power": -got[f"i{k}"] * vdd * 1e12})
    return found


# --- the comparison -------------------------------------------------------------------------------
def compare_arcs(cell: str, corner: str, lib: Path, sims: dict[tuple[int, int, int], list[dict]]) -> list[Finding]:
    """Findings of every arc's measures at every point simulated: sims[(ai, si, li)] as
    simulate_arc gives them."""
    try:
        g = read_cell(lib, cell)
    except LibertyError as err:
        raise EntryCheckError(f"{lib.name}: {err}") from None
    arcs = get_cell(cell).lib.arcs
    found: list[Finding] = []
    caps: dict[tuple[str, str], list[tuple[int, float]]] = {}  # (pin, edge) -> (slew index, C)
    passive: dict[tuple[str, str, int], float] = {}
    for (ai, si, li), evs in sorted(sims.items()):
        arc = arcs[ai]
        where = f"slew {char.SLEWS[si]} load {char.LOADS[li]}"
        for e in evs:
            caps.setdefault((e["pin"], e["in_edge"]), []).append((si, e["cap"]))
            if not e["out_edge"]:
                passive.setdefault((e["pin"], e["in_edge"], si), e["energy"])
        if arc.kind == "passive":
            continue
        timing, power = arc_groups(g, arc)
        what = f"{arc.out}<-{arc.related}" + (f" when {arc.when}" if arc.when else "")
        sense = timing.attrs.get("timing_sense")
        for e in (e for e in evs if e["out_edge"]):
            edge = e["out_edge"]
            if arc.kind == "combinational":  # the simulated pair of edges must be one the sense allows
                allowed = {"positive_unate": e["in_edge"] == edge, "negative_unate": e["in_edge"] != edge,
                           "non_unate": True}.get(sense, False)
                found.append(Finding(cell, corner, f"{what} timing_sense {sense}",
                                     f"{arc.related} {e['in_edge']} -> {arc.out} {edge}", float(allowed), 1.0, "sense"))
            for q, kind, group, tkind in (("delay", f"cell_{edge}", timing, "delay"),
                                           ("transition", f"{edge}_transition", timing, "transition"),
                                           ("energy", f"{edge}_power", power, "energy")):
                lib_v = _at(_table(group, kind, f"{cell} {what}"), si, li, f"{cell} {what} {kind}")
                found.append(Finding(cell, corner, f"{what} {kind}", where, e[q], lib_v, tkind))
    for pin_name in sorted({p for p, _ in caps}):
        pg = _pin(g, pin_name)
        what = f"{cell} pin {pin_name}"
        means = {}
        for edge in ("rise", "fall"):
            got = caps.get((pin_name, edge), [])
            if not got:
                continue
            rng = _attr(pg, f"{edge}_capacitance_range", what)
            if len(rng) != 2:
                raise EntryCheckError(f"{what}: {edge}_capacitance_range has {len(rng)} numbers, want 2")
            vals = [c for _, c in got]
            where = "slews " + ", ".join(f"{char.SLEWS[si]}" for si in sorted({si for si, _ in got}))
            found.append(Finding(cell, corner, f"pin {pin_name} {edge}_capacitance_range (least)", where,
                                 min(vals), rng[0], "capacitance"))
            found.append(Finding(cell, corner, f"pin {pin_name} {edge}_capacitance_range (greatest)", where,
                                 max(vals), rng[1], "capacitance"))
            bench = [c for si, c in got if si == 1]  # the Liberty's value: the mean at char.SLEWS[1]
            if bench:
                means[edge] = sum(bench) / len(bench)
                found.append(Finding(cell, corner, f"pin {pin_name} {edge}_capacitance", f"slew {char.SLEWS[1]}",
                                     means[edge], _attr(pg, f"{edge}_capacitance", what)[0], "capacitance"))
        if len(means) == 2:
            found.append(Finding(cell, corner, f"pin {pin_name} capacitance", f"slew {char.SLEWS[1]}",
                                 (means["rise"] + means["fall"]) / 2, _attr(pg, "capacitance", what)[0],
                                 "capacitance"))
        ip = [p for p in pg.sub("internal_power") if "related_pin" not in p.attrs]
        for (p, edge, si), energy in sorted(passive.items()):
            if p != pin_name:
                continue
            grid = _table(_one(ip, f"{what} input-pin internal_power"), f"{edge}_power", what)
            if len(grid) != 1:
                raise EntryCheckError(f"{what} input-pin {edge}_power: {len(grid)} rows, want one over the slews")
            lib_v = _at(grid, 0, si, f"{what} input-pin {edge}_power")
            found.append(Finding(cell, corner, f"pin {pin_name} {edge}_power (input pin)", f"slew {char.SLEWS[si]}",
                                 energy, lib_v, "energy"))
    return found


def compare_leakage(cell: str, corner: str, lib: Path, sims: list[dict]) -> list[Finding]:
    try:
        g = read_cell(lib, cell)
    except LibertyError as err:
        raise EntryCheckError(f"{lib.name}: {err}") from None
    groups = g.sub("leakage_power")
    if not groups or "cell_leakage_power" not in g.attrs:
        raise EntryCheckError(f"{lib.name} {cell}: no leakage_power groups or no cell_leakage_power")
    by_state = []
    for lg in groups:
        if "when" not in lg.attrs or "value" not in lg.attrs:
            raise EntryCheckError(f"{lib.name} {cell}: a leakage_power group without when or value")
        by_state.append((_state(lg.attrs["when"]), _attr(lg, "value", f"{cell} leakage_power")[0], lg.attrs["when"]))
    found, seen = [], []
    for s in sims:
        match = [(v, w) for st, v, w in by_state if all(s["state"].get(p) == b for p, b in st.items())]
        if len(match) != 1:
            raise EntryCheckError(f"{lib.name} {cell}: {len(match)} leakage_power groups name the state {s['state']}")
        v, w = match[0]
        if w in seen:
            continue
        seen.append(w)
        found.append(Finding(cell, corner, f"leakage_power when {w}", "DC", s["power"], v, "leakage"))
    missing = [w for _, _, w in by_state if w not in seen]
    if missing:
        raise EntryCheckError(f"{lib.name} {cell}: leakage states {missing} not simulated (not in the LibSpec's vectors)")
    mean = sum(f.simulated for f in found) / len(found)
    found.append(Finding(cell, corner, "cell_leakage_power", "mean of the states", mean,
                         _attr(g, "cell_leakage_power", cell)[0], "leakage"))
    return found


# --- running it -----------------------------------------------------------------------------------
def cells_checked() -> list[str]:
    return [c for c in CELLS if get_cell(c).lib and get_cell(c).function]


def simulate(cell: str, corner: str, netlist: Path, work: Path, points=None) -> dict:
    """Every arc at every point (none given: the corner's CORNER_POINTS, POINTS[:1] at a corner
    it lacks), and the leakage vectors: what check() compares."""
    arcs = get_cell(cell).lib.arcs
    points = points if points is not None else CORNER_POINTS.get(corner, POINTS[:1])
    sims = {(ai, si, li): simulate_arc(cell, corner, ai, si, li, netlist, work)
            for ai in range(len(arcs)) for si, li in points}
    return {"arcs": sims, "leakage": simulate_leakage(cell, corner, netlist, work)}


def check(cell: str, corner: str, lib: Path, sims: dict) -> list[Finding]:
    return compare_arcs(cell, corner, lib, sims["arcs"]) + compare_leakage(cell, corner, lib, sims["leakage"])


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m apscan.flow.entrycheck")
    ap.add_argument("--corners", nargs="*", default=list(kit.CI_CORNERS))
    ap.add_argument("--cells", nargs="*", default=None)
    ap.add_argument("--lib-dir", type=Path, default=libwrite.LIB_DIR)
    a = ap.parse_args(argv)
    unknown = [c for c in (a.cells or []) if c not in CELLS]
    bad_corner = [k for k in a.corners if k not in char.CORNERS]
    if unknown or bad_corner:
        print(f"entrycheck: unknown cell(s) {unknown} or corner(s) {bad_corner}", file=sys.stderr)
        return 2
    bad = total = 0
    todo = [(c, k) for k in a.corners for c in (a.cells or cells_checked())]
    for n, (c, k) in enumerate(todo, 1):
        netlist = paths(c, BUILD)["pex"]
        if not netlist.exists():
            print(f"entrycheck: no extracted netlist {netlist} (run the pex step)", file=sys.stderr)
            return 2
        try:
            found = check(c, k, libwrite.path(k, a.lib_dir), simulate(c, k, netlist, BUILD.parent / "entrycheck"))
        except EntryCheckError as err:
            print(f"[{n}/{len(todo)}] {c} {k}: FAILED: {err}", flush=True)
            bad += 1
            continue
        worse = [f for f in found if not f.ok]
        total += len(found)
        bad += len(worse)
        print(f"[{n}/{len(todo)}] {c} {k}: {len(found) - len(worse)} of {len(found)} entries agree", flush=True)
        for f in worse:
            print("  " + f.line(), flush=True)
    print(f"entrycheck: {total - bad} of {total} entries agree" if not bad else f"entrycheck: {bad} FAILED")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
