"""Liberty characterization of Apscan cells: ngspice on the extracted netlists.

Why our own (the known defects of the two open characterizers, weighed):
1. CharLib: sequential cells were long unusable (its issue #12 / PR #13: flops not exported, power
   dropped as inaccurate), setup/hold by ping-pong bisection (#61), one slew axis shared with constraints (#28),
   AC pin capacitance missing 2*pi until PR #117; it models Boolean cells and flops, not a C-element's hold.
2. lctime (LibreCell) derives the function from the transistor netlist and knows combinational cells, latches
   and flip-flops (as we understand it; not run here): a keeper-based C-element is neither, no statetable out.
3. Neither lets the spec choose the vector history before an edge, which our arcs need (Table 2 hold codes).
4. Ours: arcs, constraints and pulses are vector sequences in the cell's LibSpec, every step's output level
   is checked, one ngspice run per (arc, slew) loops the 7 loads with `alter`, bisections run inside ngspice.

Conventions (the kit's Liberty): 7x7 NLDM on the kit's slew (20-80 %) and load indices;
delay 50 %-50 %; an input edge is a linear ramp of 0-100 % time slew/0.6; pin
capacitance C = Q / VDD with Q the input source's charge over the edge;
internal energy per output edge = VDD (Q_VDD + Q_VSS) / 2 - C_load VDD^2 / 2
(rail charges with the static current taken out; averaging the two rails makes
the rise and fall shares positive and their sum the true supply energy over a
cycle, of which the STA adds C VDD^2 / 2 per toggle as switching power); input
edges that leave the output still give passive (input-pin) energy, measured at
the smallest load on the whole vectors (the output does not move). Every output
edge is measured alone from the settled state (the DC point, held by .ic to the state
a run of the vectors before it leaves): a node left floating between two off
devices keeps its charge in a transient but is at its leakage level after a long
idle time, which moves some delays by up to 9 % (the slower: the settled state). Setup / hold / recovery /
removal: bisection on the offset between the two 50 % points, pass = the output
ends where the cell's function puts it, on the kit's CONSTRAINT_4x4 indices.
Minimum pulse width: bisection for the narrowest pulse that leaves the output
switched (or, `through`, that reaches the output past 80 % / 20 %), as its 50 %-50 % width.
Bisections stop at 2 ps + 0.25 % of the ramps involved.

    python -m apscan.flow.char [-j 8] [--cells c ...] [--corners tt27 ...]

writes build/char/<corner>/<cell>.json and views/lib/apscan_<corner name>.lib.
"""
from __future__ import annotations

import argparse
import functools
import importlib.metadata
import json
import os
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .. import kit, tools
from ..cells import CELLS
from ..cells import cell as get_cell
from . import arcs, stamp
from .bench import RAW_FORMAT, BenchError, ngspice, node_state, rail_nodes, read_raw, subckt_ports
from .cell import BUILD, paths

REPO = Path(__file__).resolve().parents[2]
OUT = REPO / "build" / "char"
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)  # ns, 20-80 %: the kit's index_1
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)  # pF: the kit's index_2
MPW_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)  # ns: the kit's mpw_CONSTRAINT_4x4 index
CON_SLEWS = MPW_SLEWS  # ns: the kit's CONSTRAINT_4x4 index (constrained x related pin)
CORNERS = ("tt27", "ss125", "ss150", "ffm40", "ssm40")
SETUP_SLEW = SLEWS[1]  # ns, the ramp of the state-setting (unmeasured) steps
SETUP_T = 3.0  # ns after a state-setting edge
WARM_T = 0.5  # ns of the DC start before the first edge
SETTLE_T = 6.0  # ns after a measured edge (and after the last step); every step end is checked settled
SETTLED = 0.02  # an output must end every step within 2 % of VDD of its rail
TSTEP = 0.2e-9  # s, the largest time step; trtol/reltol below refine the edges
# s, the largest time step of a run that judges an output's extreme (a constraint's glitch or
# droop, a pulse's height): with TSTEP's 0.2 ns the solver stepped over a droop that 20 ps
# steps show (an LSSD hold at 2.5 ns slews read 0.98 V where the droop reaches 0.94 V)
EXTREME_TSTEP = 20e-12
OPTIONS = ".option klu trtol=1 reltol=1e-4"
# the runs that integrate a current to a charge (pin capacitance, energy): ngspice's charge
# tolerance (chgtol, default 1e-14 C = 10 fC) set to a tenth of the least charge we measure
# (about 1.6 fC: 1.5 fF at 1.08 V). At the default the time step did not follow the input
# charge: one edge of apscan_lssd_2's pin C read 5.31 fF at the fastest slew and 5.51-5.58 at
# the others, and 5.07 on a second extraction of the same layout; at 1e-16 the seven slews and
# both extractions agree within 0.3 % (measured with the arc run below, tt27)
CHARGE_OPTIONS = ".option chgtol=1e-16"
QUIET = 0.5  # ns window before an edge / before a step end for the static current
TOL_ABS, TOL_REL = 0.002, 0.0025  # ns; bisection stop: TOL_ABS + TOL_REL x the ramps
PASS_HI, PASS_LO = 0.8, 0.2  # bisection pass levels (x VDD)


class CharError(RuntimeError):
    pass


def net(pin: str) -> str:
    """A node name without brackets (ngspice reads v(sc[2]) as an index)."""
    return re.sub(r"\W", "_", pin).lower()


def corner_name(corner: str) -> str:
    """tt27 -> tt_1p20V_27C, ffm40 -> ff_1p32V_m40C (the kit's file naming)."""
    section, vdd, temp = kit.corner(corner)
    t = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{section[4:]}_{vdd:.2f}V_{t}C".replace(".", "p")


def ramp(slew_ns: float) -> float:
    """0-100 % time of a linear ramp with this 20-80 % slew."""
    return slew_ns / 0.6


def expect(cell: str, steps) -> list[dict[str, int]]:
    return get_cell(cell).function.expect(list(steps))


# --- vector sequences -> PWL sources ----------------------------------------------------------

@dataclass
class Event:
    step: int
    pin: str
    in_edge: str  # rise / fall
    out_edge: str | None  # None: the output stays (passive)


def events(cell: str, arc) -> list[Event]:
    """The related pin's lone edges in the arc's vectors where the output is known before
    and after; the output edges must be those of the arc's kind (one rise and one fall)."""
    steps, outs = list(arc.steps), expect(cell, arc.steps)
    found = []
    for k in range(1, len(steps)):
        moved = [p for p in steps[k] if steps[k][p] != steps[k - 1][p]]
        o0, o1 = outs[k - 1].get(arc.out), outs[k].get(arc.out)
        if moved != [arc.related] or o0 is None or o1 is None:
            continue
        found.append(Event(k, arc.related, "rise" if steps[k][arc.related] else "fall",
                           None if o0 == o1 else ("rise" if o1 else "fall")))
    edges = sorted(e.out_edge for e in found if e.out_edge)
    need = list(arc.out_edges())
    if edges != need:
        raise CharError(f"{cell} arc {arc.related}->{arc.out} ({arc.kind}): output edges {edges}, need {need}")
    if arc.kind == "passive" and not found:
        raise CharError(f"{cell} passive arc {arc.related}: no lone edge of {arc.related}")
    return found


def measured(evs: list[Event]) -> list[Event]:
    """Every output edge and the first passive edge of each direction (the input-pin
    energy); the other lone edges of the pin only set the state up."""
    seen: set[str] = set()
    out = []
    for e in evs:
        if e.out_edge or e.in_edge not in seen:
            out.append(e)
            seen |= set() if e.out_edge else {e.in_edge}
    return out


def timeline(steps, measured: set[int], slew_ns: float, last_hold: float = SETTLE_T):
    """(edge start, ramp, step end) in ns per step; step 0 is the DC start (settled: it
    lasts WARM_T, the window of the static current before the first edge)."""
    out, t = [], 0.0
    for k in range(len(steps)):
        rp = ramp(slew_ns if k in measured else SETUP_SLEW)
        hold = SETTLE_T if k in measured else last_hold if k == len(steps) - 1 else SETUP_T if k else WARM_T
        start = t if k else 0.0
        end = start + (rp if k else 0.0) + hold
        out.append((start, rp, end))
        t = end
    return out


def pwl_points(pin: str, steps, tl, vdd: float) -> list[str]:
    level = steps[0][pin]
    pts = [f"0 {level * vdd:g}"]
    for k in range(1, len(steps)):
        new = steps[k][pin]
        if new != level:
            start, rp, _ = tl[k]
            pts += [f"{start:.5f}n {level * vdd:g}", f"{start + rp:.5f}n {new * vdd:g}"]
            level = new
    return pts


def pwl(pin: str, steps, tl, vdd: float) -> str:
    return " ".join(pwl_points(pin, steps, tl, vdd))


def header(cell: str, netlist: Path, corner: str, loads: dict[str, float],
           nodes: dict[str, float] | None = None, hold: str = ".ic") -> list[str]:
    """Supplies, the cell, output loads; `nodes` (from warm_nodes) hold the DC start (.ic:
    a .nodeset is only a hint, which ngspice's gmin stepping drops when the plain DC point
    does not converge; lssd_1 at ssm40 then started in the wrong state). A DC `op` ignores
    .ic: leak_op passes hold=".nodeset" and checks the outputs it lands on."""
    section, vdd, temp = kit.corner(corner)
    ports = subckt_ports(netlist, cell)
    return [f"* apscan char {cell} {corner}", f".lib cornerMOSlv.lib {section}", f".include {netlist.resolve()}", f".temp {temp}", OPTIONS,
            f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
            f"XDUT {' '.join(p if p in ('VDD', 'VSS') else net(p) for p in ports)} {cell}",
            *(f"C{net(p)} {net(p)} 0 {c:g}p" for p, c in loads.items()),
            *(f"{hold} v(xdut.{n})={v:.4f}" for n, v in (nodes or {}).items())]


def warm_nodes(cell: str, corner: str, steps: list, out: str, netlist: Path, workdir: Path,
               name: str) -> dict[str, float]:
    """Run the state-setting `steps` once and return the cell's nodes at the end (RC
    sub-nodes left out): a deck whose DC start is held to them and whose inputs sit at
    steps[-1] starts in that state (static CMOS: the DC point is the settled state) and
    needs no prelude in every run of a bisection. `out` must end at its expected level
    (the deck that uses the nodes checks it again at its start)."""
    _, vdd, _ = kit.corner(corner)
    tl = timeline(steps, set(), SETUP_SLEW, last_hold=SETUP_T)
    t_end = tl[-1][2]
    lines = header(cell, netlist, corner, {out: LOADS[0]})
    lines += [f"V{net(p)} {net(p)} 0 PWL({pwl(p, steps, tl, vdd)})" for p in steps[0]]
    lines += [".control", "set noaskquit", f"tran {TSTEP:g} {t_end:.5f}n {t_end - 0.1:.5f}n {TSTEP:g}",
              RAW_FORMAT, f"write {name}.raw", ".endc", ".end"]
    ngspice("\n".join(lines) + "\n", workdir, name)
    data = read_raw(workdir / f"{name}.raw")
    (workdir / f"{name}.raw").unlink()
    want = expect(cell, steps)[-1].get(out)
    got = data[f"v({net(out)})"][-1]
    if want is None or abs(got - want * vdd) > SETTLED * vdd:
        raise CharError(f"{cell} {corner}: {out}={got:.3f} V after the state-setting steps, want {want} "
                        f"({workdir}/{name}.log)")
    return {n: v for n, v in rail_nodes(node_state(data, data["time"][-1]), vdd).items() if "." not in n}


def rail_nodes(nodes: dict[str, float], vdd: float) -> dict[str, float]:
    """The nodes within 5 % of a rail, at that rail. A floating stack node at some level in
    between can stop the DC point converging from a nodeset, and ngspice's gmin stepping
    then drops every nodeset (a held state comes out wrong)."""
    return {n: round(v / vdd) * vdd for n, v in nodes.items() if min(abs(v), abs(v - vdd)) < 0.05 * vdd}





def values(stdout: str) -> dict[str, float]:
    return {k.lower(): float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", stdout, re.M)}


def bisect_lines(lo: str, hi: str, tol_s: float, update: list[str], tran: str, meas: str, passes: str,
                 clean: str = "1") -> list[str]:
    """ngspice control: halve [lo, hi] (s; numbers or $variables) down to tol_s for the
    smallest x whose run passes. `update` sets the sources for x (the vector xm) with
    `alter @v[pwl]`, which needs no new parse of the circuit. Leaves lo, hi, whether a
    pass and a fail were seen and whether the run at lo ended cleanly at the other level."""
    return [f"set lo = {lo}", f"set hi = {hi}", "set seenpass = 0", "set seenfail = 0",
            "set loclean = 0", "let gap = $hi - $lo", f"while gap > {tol_s:.4e}", "  let xm = ($lo + $hi) / 2",
            '  set xs = "$&xm"', *(f"  {u}" for u in update), f"  {tran}", f"  {meas}", f"  if {passes}",
            "    set hi = $xs", "    set seenpass = 1", "  else", "    set lo = $xs", "    set seenfail = 1",
            "    set loclean = 0", f"    if {clean}", "      set loclean = 1", "    end", "  end",
            "  destroy all", "  let gap = $hi - $lo", "end"]


def search_lines(tag: str, full: tuple[float, float], guess: tuple[str, str] | None, tol_s: float,
                 update: list[str], tran: str, meas: str, passes: str, clean: str = "1") -> list[str]:
    """A bisection over `full` (lo, hi in s) to tol_s; with a `guess` (ngspice expressions
    of earlier results for a narrow bracket) that first, and the full range only if the
    bracket's runs did not show both a pass and a fail. The result is kept as $res_<tag>
    (the smallest pass) and printed as BISECT <tag> lo hi pass fail clean."""
    run = lambda lo, hi: bisect_lines(lo, hi, tol_s, update, tran, meas, passes, clean)  # noqa: E731
    if guess is None:
        lines = run(f"{full[0]:.6e}", f"{full[1]:.6e}")
    else:
        lines = [f"let glo = {guess[0]}", f"let ghi = {guess[1]}", 'set glos = "$&glo"', 'set ghis = "$&ghi"',
                 *run("$glos", "$ghis"), "set full = 0", "if $seenpass = 0", "  set full = 1", "end",
                 "if $seenfail = 0", "  set full = 1", "end", "if $full = 1",
                 *(f"  {ln}" for ln in run(f"{full[0]:.6e}", f"{full[1]:.6e}")), "end"]
    return lines + [f"set res_{tag} = $hi", f'echo "BISECT {tag} $lo $hi $seenpass $seenfail $loclean"']


def _pts(pts: list[tuple[float | str, float]]) -> str:
    """PWL points for `alter @v[pwl] = [...]`: times in s (numbers or $&vector), volts."""
    return " ".join(f"{t if isinstance(t, str) else f'{t:.6e}'} {v:g}" for t, v in pts)


def bisect_results(stdout: str, where: str) -> dict[str, tuple[float, float, bool]]:
    """tag -> (lo, hi, the run at lo ended cleanly) in s; hi is the smallest passing value.
    Both ends of the search must have been seen."""
    out = {}
    for tag, lo, hi, p, f, c in re.findall(r"^BISECT (\S+) (\S+) (\S+) (\d) (\d) (\d)", stdout, re.M):
        if p != "1":
            raise CharError(f"{where} {tag}: fails over the whole search range")
        if f != "1":
            raise CharError(f"{where} {tag}: passes over the whole search range")
        out[tag] = (float(lo), float(hi), c == "1")
    return out


# --- one (arc, slew): 7 loads in one or two ngspice runs ------------------------------------

def arc_lines(corner: str, arc, steps, outs, evs, slews, loads) -> tuple[list[str], list]:
    """Control lines: per slew the sources (alter @v[pwl]), per load the tran and its
    measures (names end in _<load>_<slew>); returns (lines, timelines per slew)."""
    _, vdd, _ = kit.corner(corner)
    half, lo, hi = vdd / 2, PASS_LO * vdd, PASS_HI * vdd
    out, cl = net(arc.out), f"c{net(arc.out)}"
    lines, tls = [], []
    for si, slew in enumerate(slews):
        tl = timeline(steps, {e.step for e in evs}, slew)
        tls.append(tl)
        lines += [f"alter @v{net(p)}[pwl] = [ {pwl(p, steps, tl, vdd)} ]" for p in steps[0]]
        for j, load in enumerate(loads):
            lines += [f"alter {cl} = {load:g}p", f"tran {TSTEP:g} {tl[-1][2]:.5f}n"]
            lines += [f"meas tran lv{k}_{j}_{si} find v({out}) at={end - 0.05:.5f}n"
                      for k, (_, _, end) in enumerate(tl) if arc.out in outs[k]]
            for e in evs:
                t0, _, t1 = tl[e.step]
                src, m = f"v{net(e.pin)}", f"{e.step}_{j}_{si}"
                lines += [f"meas tran qin{m} integ i({src}) from={t0:.5f}n to={t1:.5f}n",
                          f"meas tran qdd{m} integ i(vvdd) from={t0:.5f}n to={t1:.5f}n",
                          f"meas tran qss{m} integ i(vvss) from={t0:.5f}n to={t1:.5f}n",
                          f"meas tran idd0{m} avg i(vvdd) from={t0 - QUIET:.5f}n to={t0:.5f}n",
                          f"meas tran iss0{m} avg i(vvss) from={t0 - QUIET:.5f}n to={t0:.5f}n",
                          f"meas tran idd1{m} avg i(vvdd) from={t1 - QUIET:.5f}n to={t1:.5f}n",
                          f"meas tran iss1{m} avg i(vvss) from={t1 - QUIET:.5f}n to={t1:.5f}n"]
                if e.out_edge:
                    oe = e.out_edge
                    v1, v2 = (lo, hi) if oe == "rise" else (hi, lo)
                    lines += [f"meas tran d{m} trig v({net(e.pin)}) val={half} {e.in_edge}=1 td={t0:.5f}n "
                              f"targ v({out}) val={half} {oe}=1 td={t0:.5f}n",
                              f"meas tran s{m} trig v({out}) val={v1} {oe}=1 td={t0:.5f}n "
                              f"targ v({out}) val={v2} {oe}=1 td={t0:.5f}n"]
            lines.append("destroy all")
    return lines, tls


def arc_run(cell: str, corner: str, arc, steps, evs, slews, loads, netlist: Path,
            workdir: Path, name: str) -> dict:
    """One ngspice run over every slew and load: every step's level checked; per event,
    load and slew: delay, slew (ns), energy (pJ), input charge as capacitance (pF). The
    steps before the one ahead of the first event run once (warm_nodes) and the deck
    starts in their end state."""
    _, vdd, _ = kit.corner(corner)
    k1, nodes = min(e.step for e in evs) - 1, None
    outs = expect(cell, steps)
    if k1 >= 1:
        nodes = warm_nodes(cell, corner, steps[:k1 + 1], arc.out, netlist, workdir, name + "_warm")
        steps, outs = steps[k1:], outs[k1:]
        evs = [Event(e.step - k1, e.pin, e.in_edge, e.out_edge) for e in evs]
    lines, tls = arc_lines(corner, arc, steps, outs, evs, slews, loads)
    deck = header(cell, netlist, corner, {arc.out: loads[0]}, nodes=nodes) + [CHARGE_OPTIONS]
    deck += [f"V{net(p)} {net(p)} 0 PWL({pwl(p, steps, tls[0], vdd)})" for p in steps[0]]
    deck += [".control", "set noaskquit", *lines, ".endc", ".end"]
    got = values(ngspice("\n".join(deck) + "\n", workdir, name))

    def g(key: str) -> float:
        if key not in got:
            raise CharError(f"{cell} {corner} arc {arc.related}: no {key} in {workdir}/{name}.log")
        return got[key]

    res = {}
    for si, (slew, tl) in enumerate(zip(slews, tls)):
        for j, load in enumerate(loads):
            for k in range(len(tl)):
                want = outs[k].get(arc.out)
                if want is not None and abs(g(f"lv{k}_{j}_{si}") - want * vdd) > SETTLED * vdd:
                    raise CharError(f"{cell} {corner} arc {arc.related} slew {slew} load {load}: "
                                    f"{arc.out}={g(f'lv{k}_{j}_{si}'):.3f} V at the end of step {k}, want {want} "
                                    f"({workdir}/{name}.log)")
        for e in evs:
            t0, _, t1 = tl[e.step]
            dt = (t1 - t0) * 1e-9
            for j, load in enumerate(loads):
                m = f"{e.step}_{j}_{si}"
                qdd = -(g(f"qdd{m}") - dt * (g(f"idd0{m}") + g(f"idd1{m}")) / 2)
                qss = g(f"qss{m}") - dt * (g(f"iss0{m}") + g(f"iss1{m}")) / 2
                e_int = vdd * (qdd + qss) / 2 - (load * 1e-12 * vdd ** 2 / 2 if e.out_edge else 0.0)
                r = {"energy": e_int * 1e12, "cap": abs(g(f"qin{m}")) / vdd * 1e12}
                if e.out_edge:
                    r |= {"delay": g(f"d{m}") * 1e9, "slew": g(f"s{m}") * 1e9}
                res[(e.step + max(k1, 0), j, si)] = r
    return res


def run_arc(cell: str, corner: str, ai: int, netlist: str, workdir: str, slews=SLEWS, loads=LOADS) -> list[dict]:
    """Per slew: delay, slew (ns), energy (pJ) per load for each output edge; input
    capacitance (pF) per input edge; passive (input-pin) energy per input edge where the
    output stays. Each output edge runs alone, at every load, from the settled state the
    vectors before it leave (warm_nodes: the DC point of that state); the whole vectors
    run once at the smallest load for the input-pin energy and capacitance. Each run goes
    over every slew."""
    arc = get_cell(cell).lib.arcs[ai]
    steps, evs = list(arc.steps), measured(events(cell, arc))
    wd, name = Path(workdir), f"{cell}_{corner}_a{ai}"
    whole = arc_run(cell, corner, arc, steps, evs, slews, loads[:1], Path(netlist), wd, name)
    edges = {}
    for e in (e for e in evs if e.out_edge):
        edges[e.step] = arc_run(cell, corner, arc, steps[:e.step + 1], [e], slews, loads, Path(netlist), wd,
                                f"{name}_e{e.step}")
    out = []
    for si in range(len(slews)):
        res = {"edges": {}, "passive": {}, "cap": {}}
        for e in evs:
            res["cap"].setdefault(e.in_edge, []).append(whole[(e.step, 0, si)]["cap"])
            if e.out_edge:
                per = [edges[e.step][(e.step, j, si)] for j in range(len(loads))]
                res["edges"][e.out_edge] = {q: [r[q] for r in per] for q in ("delay", "slew", "energy")}
            else:
                res["passive"].setdefault(e.in_edge, whole[(e.step, 0, si)]["energy"])  # the first such toggle
        out.append(res)
    return out


# --- constraints: bisection on the offset of two edges ---------------------------------------

PAIRED = {"setup": "hold", "recovery": "removal"}  # the other side of one search


def paired(kind: str) -> str:
    """setup_falling -> hold_falling, recovery_rising -> removal_rising."""
    head, _, edge = kind.partition("_")
    if head not in PAIRED or edge not in ("rising", "falling"):
        raise CharError(f"constraint kind {kind!r}: use setup_<edge> or recovery_<edge> (the pair comes with it)")
    return f"{PAIRED[head]}_{edge}"


def constraint_seq(cell: str, con) -> tuple[list[dict], list[dict], int, int]:
    """(start steps, observe steps, the level `out` ends at with `pin` first, with `related` first)."""
    paired(con.kind)
    steps = list(con.steps)
    s0 = steps[-1]
    new = {**s0, con.pin: 1 - s0[con.pin], con.related: 1 - s0[con.related]}
    obs = list(con.observe)
    lead = expect(cell, steps + [{**s0, con.pin: new[con.pin]}, new] + obs)[-1].get(con.out)
    lag = expect(cell, steps + [{**s0, con.related: new[con.related]}, new] + obs)[-1].get(con.out)
    if lead is None or lag is None or lead == lag:
        raise CharError(f"{cell} constraint {con.pin}/{con.related} {con.kind}: {con.out} ends at {lead} "
                        f"({con.pin} first) and {lag} ({con.related} first); they must be known and differ")
    return steps, obs, lead, lag


def tol(ramps_ns: float) -> float:
    """Bisection stop (ns) for edges whose ramps add up to ramps_ns."""
    return TOL_ABS + TOL_REL * ramps_ns


def between(a: str, b: str, margin: float) -> tuple[str, str]:
    """ngspice expressions for a bracket spanning a and b (expressions, s) plus a margin."""
    return f"min({a}, {b}) - {margin:.4e}", f"max({a}, {b}) + {margin:.4e}"


def con_guess(tag: str, i: int, j: int, rc: list[float], rr: list[float]) -> tuple[str, str] | None:
    """A narrow bracket for table point (constrained i, related j) of search `tag` from the
    points before it (row by row): the plane through three neighbours, or the span between
    a neighbour and the straight line through two; a step from one neighbour gets 0.4 x the
    ramp change either way. None for the first point (the full range)."""
    r = lambda a, b: f"$res_{tag}{a}_{b}"  # noqa: E731
    t = tol(rc[i] + rr[j]) * 1e-9
    if i == 0 and j == 0:
        return None
    if i >= 1 and j >= 1:
        lo, hi = between(f"{r(i, j - 1)} + {r(i - 1, j)} - {r(i - 1, j - 1)}", r(i, j - 1), 0.02e-9 + 3 * t)
    elif i + j == 1:  # one neighbour, the first step along either axis
        d = 0.4 * (rc[i] - rc[0] if i else rr[j] - rr[0]) * 1e-9 + 0.05e-9
        lo, hi = f"{r(0, 0)} - {d:.4e}", f"{r(0, 0)} + {d:.4e}"
    elif j == 0:  # along the first row: between the last point and the line through two
        f = (rc[i] - rc[i - 1]) / (rc[i - 1] - rc[i - 2])
        lo, hi = between(r(i - 1, 0), f"{r(i - 1, 0)} + {f:.6g} * ({r(i - 1, 0)} - {r(i - 2, 0)})", 0.02e-9 + 2 * t)
    else:  # i == 0, j >= 2
        f = (rr[j] - rr[j - 1]) / (rr[j - 1] - rr[j - 2])
        lo, hi = between(r(0, j - 1), f"{r(0, j - 1)} + {f:.6g} * ({r(0, j - 1)} - {r(0, j - 2)})", 0.02e-9 + 2 * t)
    return lo, hi


# The criteria a constraint's search applies to every run (our specification's, spec row
# check.clock_gate_constraints): the output follows the trajectory the cell's function gives
# for that order of the two edges, every transition no more than PUSH_OUT later than in a run
# with the edges far apart, and nowhere more than GLITCH of VDD off the level it should hold.
PUSH_OUT = 0.10  # a transition's 50 % and 90 % points at most 10 % later than the reference's
GLITCH = 0.10  # x VDD: how far the output may stray from a level it holds (no pulse, no droop)


@dataclass(frozen=True)
class Phase:
    """One stretch of a constraint run: the edge that starts it (`start`, `pin`, `related`
    or `obs<k>`, an observe step) and the level the output settles to after that edge."""
    edge: str
    level: int


def trajectory(cell: str, con, first: str) -> list[Phase]:
    """The output's levels when `first` ('pin' or 'related') moves first, then the other, then
    the observe steps; every level must be known."""
    steps, obs = list(con.steps), list(con.observe)
    s0 = steps[-1]
    pin, rel = {con.pin: 1 - s0[con.pin]}, {con.related: 1 - s0[con.related]}
    one = {**s0, **(pin if first == "pin" else rel)}
    outs = expect(cell, steps + [one, {**s0, **pin, **rel}] + obs)[len(steps) - 1:]
    edges = ["start", first, "related" if first == "pin" else "pin"] + [f"obs{k}" for k in range(len(obs))]
    levels = [o.get(con.out) for o in outs]
    if None in levels:
        raise CharError(f"{cell} constraint {con.pin}/{con.related}: {con.out} unknown in the {first}-first run "
                        f"({levels})")
    return [Phase(e, v) for e, v in zip(edges, levels)]


def transitions(phases: list[Phase]) -> list[int]:
    """Indices of the phases whose edge moves the output."""
    return [k for k in range(1, len(phases)) if phases[k].level != phases[k - 1].level]


@dataclass(frozen=True)
class ConTimes:
    """The times (s) of one table point's run: the DC start ends at t0, the related edge's
    50 % point is tc, the pin's edge is `offset` from it (before it in a setup search, after it
    in a hold search: tc -+ x), the observe steps start at `to`, the run ends at t_end."""
    t0: float
    tc: float
    to: float
    t_end: float
    h: float  # the search range is [-h, h]
    obs: tuple[float, ...]  # each observe step's 50 % point

    def at(self, edge: str, pin_t: str) -> str:
        """An edge's 50 % point as an ngspice expression (pin_t: the pin's)."""
        if edge == "start":
            return f"{self.t0:.6e}"
        if edge == "related":
            return f"{self.tc:.6e}"
        if edge == "pin":
            return pin_t
        return f"{self.obs[int(edge[3:])]:.6e}"


def criterion_lines(phases: list[Phase], times: ConTimes, pin_t: str, ref: dict[int, tuple[float, float]],
                    out: str, vdd: float, tag: str) -> list[str]:
    """ngspice control lines that leave `ok_<tag>` 1 when the run follows `phases`: each
    transition k past 50 % of the swing by its edge + (1 + PUSH_OUT) x the reference's 50 %
    delay ref[k][0], and from its edge + (1 + PUSH_OUT) x the reference's 90 % delay ref[k][1]
    until the next transition's edge (or the end) within GLITCH x VDD of its level; before the
    first transition the start level held the same way. A window the edges leave empty or
    turned round fails the run."""
    half, band = vdd / 2, GLITCH * vdd
    ok, last = f"ok_{tag}", f"{times.t_end - 1e-12:.6e}"
    lines = [f"let {ok} = 1"]
    trans = transitions(phases)
    # stretches where a level is held: (its phase, from), each until the next transition's edge
    stays = [(0, times.at("start", pin_t))]
    for n, k in enumerate(trans):
        d50, d90 = ref[k]
        edge = times.at(phases[k].edge, pin_t)
        lines += [f"let dl_{tag}{n} = min({edge} + {(1 + PUSH_OUT) * d50:.6e}, {last})",
                  f"meas tran vd_{tag}{n} find v({out}) at=$&dl_{tag}{n}",
                  f"if vd_{tag}{n} {'<' if phases[k].level else '>'} {half:g}", f"  let {ok} = 0", "end"]
        stays.append((k, f"{edge} + {(1 + PUSH_OUT) * d90:.6e}"))
    ends = [times.at(phases[k].edge, pin_t) for k in trans] + [last]
    for n, ((k, begin), end) in enumerate(zip(stays, ends)):
        kind, cmp, bound = ("min", "<", vdd - band) if phases[k].level else ("max", ">", band)
        lines += [f"let wa_{tag}{n} = {begin}", f"let wb_{tag}{n} = min({end}, {last})",
                  f"if wb_{tag}{n} > wa_{tag}{n} + 1e-12",
                  f"  meas tran vw_{tag}{n} {kind} v({out}) from=$&wa_{tag}{n} to=$&wb_{tag}{n}",
                  f"  if vw_{tag}{n} {cmp} {bound:g}", f"    let {ok} = 0", "  end",
                  "else", f"  let {ok} = 0", "end"]
    return lines


def _ref_lines(phases: list[Phase], times: ConTimes, pin_t: str, out: str, vdd: float, tag: str) -> list[str]:
    """Measures of the reference run: each transition's 50 % and 90 % (10 % falling) points
    after its edge, printed as r50_<tag>_<k> / r90_<tag>_<k>."""
    lines = []
    for k in transitions(phases):
        edge = times.at(phases[k].edge, pin_t)
        rise = phases[k].level == 1
        d = "rise" if rise else "fall"
        lines += [f"let te = {edge}",
                  f"meas tran t50_{tag}_{k} when v({out})={vdd / 2:g} {d}=1 td=$&te",
                  f"meas tran t90_{tag}_{k} when v({out})={(0.9 if rise else 0.1) * vdd:g} {d}=1 td=$&te",
                  f"let r50_{tag}_{k} = t50_{tag}_{k} - te", f"let r90_{tag}_{k} = t90_{tag}_{k} - te",
                  f"print r50_{tag}_{k}", f"print r90_{tag}_{k}"]
    return lines


def _pin_update(pin: str, tc: float, rc: float, v0: float, v1: float, tail: str, sign: str,
                x: str = "xm") -> list[str]:
    """The constrained pin's source: its ramp centred on tc -+ x (before the closing edge in a
    setup search, after it in a hold search), then the observe steps' edges (tail)."""
    return [f"let ta = {tc - rc / 2:.6e} {sign} {x}", f"let tb = {tc + rc / 2:.6e} {sign} {x}",
            f"alter @v{pin}[pwl] = [ 0 {v0:g} $&ta {v0:g} $&tb {v1:g} {tail} ]"]


SEARCHES = {"s": "pin", "h": "related"}  # the setup (recovery) search: pin first; the hold (removal): related first


def run_constraint(cell: str, corner: str, ci: int, netlist: str, workdir: str) -> dict:
    """The CONSTRAINT_4x4 tables ([constrained slew][related slew], ns) of one constraint and
    its pair, from the state the spec's steps leave (warm_nodes). Per table point two
    searches: the setup (recovery) is the smallest lead of `pin`'s edge before the closing
    edge for which the run follows the pin-first trajectory, the hold (removal) the smallest
    lag after it for which it follows the related-first one (criterion_lines: each transition
    at most PUSH_OUT later than with the edges far apart, no level left by more than GLITCH x
    VDD). A first ngspice run takes each search's reference at the far end of its range (the
    pin 1 ns plus the ramps away), the second runs the bisections; each point after the first
    searches a bracket guessed from its neighbours first (con_guess)."""
    con = get_cell(cell).lib.constraints[ci]
    _, vdd, _ = kit.corner(corner)
    steps, obs, _, _ = constraint_seq(cell, con)
    phases = {t: trajectory(cell, con, first) for t, first in SEARCHES.items()}
    s0 = steps[-1]
    name = f"{cell}_{corner}_c{ci}"
    where = f"{cell} {corner} {con.pin}/{con.related} {con.kind} ({workdir}/{name}.log)"
    nodes = warm_nodes(cell, corner, steps, con.out, Path(netlist), Path(workdir), name + "_warm")
    deck = header(cell, Path(netlist), corner, {con.out: LOADS[0]}, nodes=nodes)
    deck += [f"V{net(p)} {net(p)} 0 PWL(0 {s0[p] * vdd:g})" for p in s0]
    step_t = (ramp(SETUP_SLEW) + SETUP_T) * 1e-9
    t0 = WARM_T * 1e-9
    out = net(con.out)
    rcs = rrs = [ramp(x) for x in CON_SLEWS]  # ns
    n = len(CON_SLEWS)
    points = []
    for j, rr_ns in enumerate(rrs):
        for i, rc_ns in enumerate(rcs):
            rc, rr = rc_ns * 1e-9, rr_ns * 1e-9
            h = 1e-9 + (rc + rr) / 2
            tc = t0 + 0.3e-9 + h + rc / 2 + rr / 2  # the closing edge's 50 % point
            to = tc + h + rc / 2 + rr / 2 + 1e-9  # the observe steps
            t_end = to + len(obs) * step_t + (0 if obs else SETUP_T * 1e-9)
            times = ConTimes(t0, tc, to, t_end, h,
                             tuple(to + k * step_t + ramp(SETUP_SLEW) * 0.5e-9 for k in range(len(obs))))
            fixed = []
            for p in s0:  # every source but the constrained pin's: fixed for this point
                if p == con.pin:
                    continue
                pts, level = [(0.0, s0[p] * vdd)], s0[p]
                if p == con.related:
                    pts += [(tc - rr / 2, level * vdd), (tc + rr / 2, (1 - level) * vdd)]
                    level = 1 - level
                for k, st in enumerate(obs):
                    if st[p] != level:
                        pts += [(to + k * step_t, level * vdd),
                                (to + k * step_t + ramp(SETUP_SLEW) * 1e-9, st[p] * vdd)]
                        level = st[p]
                fixed.append(f"alter @v{net(p)}[pwl] = [ {_pts(pts)} ]")
            v0, v1 = s0[con.pin] * vdd, (1 - s0[con.pin]) * vdd
            tail, level = [], 1 - s0[con.pin]
            for k, st in enumerate(obs):
                if st[con.pin] != level:
                    tail += [(to + k * step_t, level * vdd),
                             (to + k * step_t + ramp(SETUP_SLEW) * 1e-9, st[con.pin] * vdd)]
                    level = st[con.pin]
            update = functools.partial(_pin_update, net(con.pin), tc, rc, v0, v1, _pts(tail))
            points.append((i, j, rc_ns, rr_ns, times, fixed, update))
    # 1. the references: each search's trajectory with the pin at the far end of its range
    ref_deck = deck + [".control", "set noaskquit", f"tran {TSTEP:g} {t0:.6e}",
                       f"meas tran vpre find v({out}) at={t0 - 0.05e-9:.6e}", "destroy all"]
    for i, j, _, _, times, fixed, update in points:
        for t, sign in (("s", "-"), ("h", "+")):
            pin_t = f"({times.tc:.6e} {sign} {times.h:.6e})"
            ref_deck += fixed + update(sign, f"{times.h:.6e}") + [f"tran {EXTREME_TSTEP:g} {times.t_end:.6e}"]
            ref_deck += _ref_lines(phases[t], times, pin_t, out, vdd, f"{t}{i}_{j}") + ["destroy all"]
    ref_deck += [".endc", ".end"]
    got = values(ngspice("\n".join(ref_deck) + "\n", Path(workdir), name + "_ref"))
    start = expect(cell, steps)[-1][con.out]
    pre_v = got.get("vpre")
    if pre_v is None or abs(pre_v - start * vdd) > SETTLED * vdd:
        raise CharError(f"{where}: {con.out}={pre_v} at the start, want {start}")
    refs = {}
    for i, j, *_ in points:
        for t in SEARCHES:
            for k in transitions(phases[t]):
                pair = tuple(got.get(f"r{q}_{t}{i}_{j}_{k}") for q in (50, 90))
                if None in pair or min(pair) <= 0 or pair[1] < pair[0]:
                    raise CharError(f"{where}: the reference run of the {SEARCHES[t]}-first trajectory at point "
                                    f"({i}, {j}) did not show {con.out} moving after the {phases[t][k].edge} edge "
                                    f"(50 % / 90 % delays {pair}; {workdir}/{name}_ref.log)")
                refs[(t, i, j, k)] = pair
    # 2. the searches: setup and hold at every point
    lines = deck + [".control", "set noaskquit"]
    for i, j, rc_ns, rr_ns, times, fixed, update in points:
        lines += fixed
        for t, sign in (("s", "-"), ("h", "+")):
            pin_t = f"({times.tc:.6e} {sign} xm)"
            ref = {k: refs[(t, i, j, k)] for k in transitions(phases[t])}
            crit = criterion_lines(phases[t], times, pin_t, ref, out, vdd, t)
            lines += search_lines(f"{t}{i}_{j}", (-times.h, times.h), con_guess(t, i, j, rcs, rrs),
                                  tol(rc_ns + rr_ns) * 1e-9, update(sign), f"tran {EXTREME_TSTEP:g} {times.t_end:.6e}",
                                  "\n  ".join(crit), f"ok_{t} > 0.5")
    lines += [".endc", ".end"]
    found = bisect_results(ngspice("\n".join(lines) + "\n", Path(workdir), name), where)
    return {con.kind: [[found[f"s{i}_{j}"][1] * 1e9 for j in range(n)] for i in range(n)],
            paired(con.kind): [[found[f"h{i}_{j}"][1] * 1e9 for j in range(n)] for i in range(n)]}


def at_level(bit: int, vdd: float) -> str:
    """ngspice condition: vz is past 80 % (bit 1) or below 20 % (bit 0) of VDD."""
    return f"vz > {PASS_HI * vdd:g}" if bit else f"vz < {PASS_LO * vdd:g}"


# --- minimum pulse width: bisection inside one ngspice run ------------------------------

def run_pulse(cell: str, corner: str, pi: int, netlist: str, workdir: str) -> list[float]:
    """Narrowest pulse that leaves the output switched (or passes through it), as its
    50 %-50 % width (ns), at each MPW slew, in one ngspice run from the state the spec's
    steps leave. The pulse ramps at the slew's rate for min(w, ramp) and back: w is the
    time from the start of one edge to the start of the other; below a full ramp it is a
    triangle whose 50 % crossings are 2 w - ramp apart. After the first slew each search
    tries a bracket from the slews before first (between the last width and the line
    through the last two, or 0.5 x the ramp change above the first)."""
    pulse = get_cell(cell).lib.pulses[pi]
    _, vdd, _ = kit.corner(corner)
    steps = list(pulse.steps)
    before = steps[-1][pulse.pin]
    long_pulse = steps + [{**steps[-1], pulse.pin: 1 - before}, steps[-1]]
    outs = expect(cell, long_pulse)
    o0, o_in, o1 = (outs[k].get(pulse.out) for k in (-3, -2, -1))
    if pulse.through:
        if o0 is None or o_in is None or o0 == o_in or o1 != o0:
            raise CharError(f"{cell} pulse on {pulse.pin}: {pulse.out} is {o0}, {o_in}, {o1}; "
                            "a pulse through needs it to follow the pulse")
    elif o0 is None or o1 is None or o0 == o1:
        raise CharError(f"{cell} pulse on {pulse.pin}: {pulse.out} is {o0} before, {o1} after")
    name = f"{cell}_{corner}_p{pi}"
    nodes = warm_nodes(cell, corner, steps, pulse.out, Path(netlist), Path(workdir), name + "_warm")
    tp = WARM_T * 1e-9  # the pulse's start
    lines = header(cell, Path(netlist), corner, {pulse.out: LOADS[0]}, nodes=nodes)
    s0 = steps[-1]
    lines += [f"V{net(p)} {net(p)} 0 PWL(0 {s0[p] * vdd:g})" for p in s0]
    lo_v, hi_v = before * vdd, (1 - before) * vdd
    out = net(pulse.out)
    lines += [".control", "set noaskquit", f"tran {TSTEP:g} {tp:.6e}",
              f"meas tran vpre find v({out}) at={tp - 0.05e-9:.6e}", "destroy all"]
    rps = [ramp(x) for x in MPW_SLEWS]  # ns
    for si, rp_ns in enumerate(rps):
        rp = rp_ns * 1e-9
        wmax = rp + 2e-9
        t_end = tp + wmax + rp + SETUP_T * 1e-9
        # w: from the start of one edge to the start of the other; below a ramp, a triangle
        update = [f"if xm < {rp:.6e}", f"  let t1 = {tp:.6e} + xm",
                  f"  let lv = {lo_v:g} + {hi_v - lo_v:g} * xm / {rp:.6e}", "  let t2 = t1 + 1e-15",
                  "  let t3 = t2 + xm", "else", f"  let t1 = {tp + rp:.6e}", f"  let lv = {hi_v:g}",
                  f"  let t2 = {tp:.6e} + xm + 1e-15", f"  let t3 = t2 + {rp:.6e}", "end",
                  f"alter @v{net(pulse.pin)}[pwl] = [ 0 {lo_v:g} {tp:.6e} {lo_v:g} $&t1 $&lv $&t2 $&lv $&t3 {lo_v:g} ]"]
        if pulse.through:
            meas = f"meas tran vz {'max' if o_in else 'min'} v({out}) from={tp:.6e} to={t_end:.6e}"
            want = o_in
        else:
            meas = f"meas tran vz find v({out}) at={t_end - 0.05e-9:.6e}"
            want = o1
        t = tol(rp_ns) * 1e-9
        guess = None
        if si == 1:
            d = 0.5 * (rp_ns - rps[0]) * 1e-9 + 0.05e-9
            guess = ("$res_w0 - 2e-11", f"$res_w0 + {d:.4e}")
        elif si >= 2:
            f = (rp_ns - rps[si - 1]) / (rps[si - 1] - rps[si - 2])
            guess = between(f"$res_w{si - 1}", f"$res_w{si - 1} + {f:.6g} * ($res_w{si - 1} - $res_w{si - 2})",
                            0.02e-9 + 2 * t)
        lines += search_lines(f"w{si}", (0.0, wmax), guess, t, update, f"tran {EXTREME_TSTEP:g} {t_end:.6e}", meas,
                              at_level(want, vdd))
    lines += [".endc", ".end"]
    stdout = ngspice("\n".join(lines) + "\n", Path(workdir), name)
    where = f"{cell} {corner} pulse {pulse.pin} ({workdir}/{name}.log)"
    pre_v = values(stdout).get("vpre")
    if pre_v is None or abs(pre_v - o0 * vdd) > SETTLED * vdd:
        raise CharError(f"{where}: {pulse.out}={pre_v} before the pulse, want {o0}")
    got = bisect_results(stdout, where)
    widths = []
    for si, rp_ns in enumerate(rps):
        w = got[f"w{si}"][1] * 1e9
        widths.append(w if w >= rp_ns else 2 * w - rp_ns)  # the 50 %-50 % width (a narrow pulse is a triangle)
    return widths


# --- leakage per state ----------------------------------------------------------------------

def leakage_states(cell: str) -> tuple[list[dict], list[dict], list[int]]:
    """Distinct (inputs, outputs) states of the spec's leakage vectors with every output
    known, and their first step index."""
    steps = list(get_cell(cell).lib.leakage)
    names = get_cell(cell).function.outputs
    outs = expect(cell, steps)
    seen, states, ostates, at = set(), [], [], []
    for k, (s, o) in enumerate(zip(steps, outs)):
        key = (tuple(sorted(s.items())), tuple(sorted(o.items())))
        if key not in seen and set(o) == set(names):
            seen.add(key)
            states.append(s)
            ostates.append(o)
            at.append(k)
    return states, ostates, at


def run_leakage(cell: str, corner: str, netlist: str, workdir: str) -> list[dict]:
    """Supply current (A) per state, from a DC point nodeset to the state a transient left."""
    steps = list(get_cell(cell).lib.leakage)
    _, vdd, _ = kit.corner(corner)
    states, outs, at = leakage_states(cell)
    tl = timeline(steps, set(), SETUP_SLEW)
    lines = header(cell, Path(netlist), corner, {p: LOADS[0] for p in get_cell(cell).function.outputs})
    lines.append(".options interp")
    lines += [f"V{net(p)} {net(p)} 0 PWL({pwl(p, steps, tl, vdd)})" for p in steps[0]]
    raw = f"{cell}_{corner}_leak.raw"
    lines += [f".tran 0.1n {tl[-1][2]:.5f}n", ".control", "set noaskquit", "run",
              RAW_FORMAT, f"write {raw}", ".endc", ".end"]
    wd = Path(workdir)
    ngspice("\n".join(lines) + "\n", wd, f"{cell}_{corner}_leaktran")
    data = read_raw(wd / raw)
    nodes = [rail_nodes(node_state(data, (tl[k][2] - 0.1) * 1e-9), vdd) for k in at]
    times = data["time"]
    for k, (s, o) in enumerate(zip(at, outs)):  # the transient must sit in the state it is nodeset to
        t = (tl[s][2] - 0.1) * 1e-9
        i = min(range(len(times)), key=lambda n: abs(times[n] - t))
        for p, bit in o.items():
            v = data[f"v({net(p)})"][i]
            if abs(v - bit * vdd) > SETTLED * vdd:
                raise CharError(f"{cell} {corner}: leakage state {k} has {p}={v}, want {bit}")
    (wd / raw).unlink()
    currents = [leak_op(cell, corner, s, o, {n: v for n, v in ns.items() if "." not in n}, Path(netlist), wd,
                        f"{cell}_{corner}_leak{k}") for k, (s, o, ns) in enumerate(zip(states, outs, nodes))]
    return [{"inputs": s, "outputs": o, "current": i} for s, o, i in zip(states, outs, currents)]


def leak_op(cell: str, corner: str, inputs: dict, outs: dict, nodes: dict, netlist: Path, workdir: Path,
            name: str) -> float:
    """Static supply current (A) of one state: a DC point with the inputs at their levels,
    nodeset to the state's nodes; every output must sit at its level."""
    _, vdd, _ = kit.corner(corner)
    lines = header(cell, netlist, corner, {}, nodes=rail_nodes(nodes, vdd), hold=".nodeset")
    lines += [f".nodeset v({net(p)})={v * vdd:g}" for p, v in outs.items()]
    lines += [f"V{net(p)} {net(p)} 0 {v * vdd:g}" for p, v in inputs.items()]
    lines += [".control", "set noaskquit", "op", "print i(vvdd)",
              *(f"print v({net(p)})" for p in outs), ".endc", ".end"]
    got = {k.lower(): float(v) for k, v in
           re.findall(r"^(\S+) = ([-+0-9.eE]+)", ngspice("\n".join(lines) + "\n", workdir, name), re.M)}
    for p, bit in outs.items():
        v = got.get(f"v({net(p)})")
        if v is None or abs(v - bit * vdd) > SETTLED * vdd:
            raise CharError(f"{cell} {corner}: DC state {inputs} did not hold {p}={bit} ({workdir}/{name}.log)")
    if "i(vvdd)" not in got:
        raise CharError(f"{cell} {corner}: no supply current for {inputs} ({workdir}/{name}.log)")
    return -got["i(vvdd)"]


# --- jobs and the library ---------------------------------------------------------------------

def gds_area(cell: str, build: Path = BUILD) -> float:
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(paths(cell, build)["gds"]))
    box = kdb.Region(layout.cell(cell).begin_shapes_rec(layout.find_layer(*kit.LAYERS["prBoundary.boundary"]))).bbox()
    return box.width() * layout.dbu * box.height() * layout.dbu


def check_spec(cell: str) -> None:
    """Fail early on a bad spec: every arc's events (each measured output edge one that the
    arc, as the Liberty will state it, covers: its when, sense and kind), every constraint's
    end level."""
    lib = get_cell(cell).lib
    for arc in lib.arcs:
        evs = events(cell, arc)
        if arc.kind == "passive":
            continue
        stated = arcs.stated(arc)
        for e in (e for e in evs if e.out_edge):
            side = tuple((p, v) for p, v in arc.steps[e.step].items() if p != arc.related)
            if not arcs.covers(stated, arcs.Event(arc.related, e.in_edge, arc.out, e.out_edge, side)):
                raise CharError(f"{cell} arc {stated.text()}: its vectors measure {e.in_edge} -> {e.out_edge} at "
                                f"step {e.step} with {dict(side)}, which the arc as stated does not cover")
    for con in lib.constraints:
        constraint_seq(cell, con)
    if not leakage_states(cell)[0]:
        raise CharError(f"{cell}: no leakage state with every output known")


def jobs_for(cell: str, corner: str, build: Path, out: Path) -> list[tuple]:
    """(kind, cell, corner, index, runner args) per job: the leakage, each arc (every slew
    and load), each pulse (every slew), each constraint (its two 4x4 tables)."""
    lib = get_cell(cell).lib
    netlist = str(paths(cell, build)["pex"])
    wd = str(out / corner / cell)
    check_spec(cell)
    jobs = [("leak", cell, corner, 0, (cell, corner, netlist, wd))]
    jobs += [("arc", cell, corner, ai, (cell, corner, ai, netlist, wd)) for ai in range(len(lib.arcs))]
    jobs += [("pulse", cell, corner, pi, (cell, corner, pi, netlist, wd)) for pi in range(len(lib.pulses))]
    jobs += [("con", cell, corner, ci, (cell, corner, ci, netlist, wd)) for ci in range(len(lib.constraints))]
    return jobs


RUNNERS = {"arc": run_arc, "pulse": run_pulse, "leak": run_leakage, "con": run_constraint}


def _cpu() -> float:
    """CPU seconds of the finished children (ngspice) of this worker."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def _job(kind: str, args: tuple):
    """(result, ngspice CPU seconds): CPU, not wall, so a busy machine does not blur it."""
    c = _cpu()
    return RUNNERS[kind](*args), _cpu() - c


def job_label(job: tuple) -> str:
    kind, cell, corner, i = job[:4]
    lib = get_cell(cell).lib
    if kind == "arc":
        a = lib.arcs[i]
        return f"{a.related}->{a.out}" + (" (input pin)" if a.kind == "passive" else "")
    if kind == "pulse":
        p = lib.pulses[i]
        return f"min pulse {p.pin} {'high' if p.steps[-1][p.pin] == 0 else 'low'}"
    if kind == "con":
        c = lib.constraints[i]
        edge = "rise" if c.steps[-1][c.pin] == 0 else "fall"
        return f"{c.kind}/{paired(c.kind)} {c.pin} {edge} -> {c.related}"
    return "leakage"


def pin_caps(caps: dict) -> dict:
    """pin -> rise/fall: value at the bench slew (SLEWS[1]) and the range over all slews."""
    out = {}
    for pin, c in caps.items():
        pc = {}
        for edge in ("rise", "fall"):
            nominal = [v for si, v in c[edge] if si == 1]
            allv = [v for _, v in c[edge]]
            if not nominal:
                raise CharError(f"pin {pin}: no {edge} edge measured")
            pc[edge] = {"value": sum(nominal) / len(nominal), "range": [min(allv), max(allv)]}
        out[pin] = pc
    return out


def assemble(cell: str, corner: str, results: dict, build: Path) -> dict:
    lib = get_cell(cell).lib
    section, vdd, temp = kit.corner(corner)
    arcs, caps, passive = [], {}, {}
    for ai, arc in enumerate(lib.arcs):
        per = results[("arc", ai)]
        if arc.kind != "passive":
            edges = [e for e in ("rise", "fall") if e in per[0]["edges"]]
            tables = {e: {q: [r["edges"][e][q] for r in per] for q in ("delay", "slew", "energy")} for e in edges}
            arcs.append({"related": arc.related, "out": arc.out, "sense": arc.sense, "kind": arc.kind,
                         "when": arc.when, **tables})
        c = caps.setdefault(arc.related, {"rise": [], "fall": []})
        for edge in ("rise", "fall"):
            c[edge] += [(si, v) for si, r in enumerate(per) for v in r["cap"].get(edge, [])]
            if all(edge in r["passive"] for r in per) and edge not in passive.get(arc.related, {}):
                passive.setdefault(arc.related, {})[edge] = [r["passive"][edge] for r in per]
    mpw = {}
    for pi, p in enumerate(lib.pulses):
        level = p.steps[-1][p.pin]
        mpw.setdefault(p.pin, {})["high" if level == 0 else "low"] = results[("pulse", pi)]
    cons = {}
    for ci, con in enumerate(lib.constraints):
        edge = "rise" if con.steps[-1][con.pin] == 0 else "fall"
        for kind, table in results[("con", ci)].items():  # [constrained][related]
            cons.setdefault(f"{con.pin}|{con.related}|{kind}", {})[edge] = table
    leak = [{"inputs": s["inputs"], "outputs": s["outputs"], "power": s["current"] * vdd}
            for s in results[("leak", 0)]]
    return {"cell": cell, "corner": corner, "vdd": vdd, "temp": temp, "section": section,
            "area": gds_area(cell, build), "netlist": str(paths(cell, build)["pex"]),
            "arcs": arcs, "caps": pin_caps(caps), "passive": passive, "mpw": mpw,
            "constraints": cons, "leakage": leak}


# --- what a characterization is made from (apscan.flow.stamp) --------------------------------
KIT_MODELS = ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_stat.lib")


def code_hash() -> str:
    """The characterizer as it decides the numbers: the code of this module, of the ngspice
    runner, of the Liberty writer and of the extraction step (their syntax trees: comments and
    docstrings left out), klayout-pex's version, the kit's .spiceinit and MOS models (and what
    we add to them), ngspice's version."""
    here = Path(__file__).parent
    models = kit.kit_path("libs.tech", "ngspice", "models")
    osdi = kit.kit_path("libs.tech", "ngspice", "osdi", "psp103.osdi")
    version = tools.run(["ngspice", "-v"]).stdout
    line = next((ln.strip("* ").strip() for ln in version.splitlines() if "ngspice-" in ln), None)
    if line is None:
        raise CharError(f"ngspice -v printed no version: {version[:200]!r}")
    code = "".join(stamp.code_text(here / f) for f in ("char.py", "bench.py", "libwrite.py", "pex.py"))
    kit_files = [models / m for m in KIT_MODELS] + [kit.spiceinit(), osdi]
    kpex = importlib.metadata.version("klayout-pex")
    return stamp.text_hash(code + stamp.files_hash(kit_files) + kit.SPICEINIT_EXTRA + line + kpex)


def spec_hash(cell: str) -> str:
    """The cell's LibSpec and its function as the characterizer reads them: the spec's text and
    the expected outputs of every vector sequence it simulates (arcs, pulses, both orders of
    every constraint's edges, leakage states)."""
    c = get_cell(cell)
    lib = c.lib
    seqs = [list(a.steps) for a in lib.arcs] + [list(lib.leakage)]
    for p in lib.pulses:
        st = list(p.steps)
        seqs.append(st + [{**st[-1], p.pin: 1 - st[-1][p.pin]}, st[-1]])
    probe = [repr(expect(cell, s)) for s in seqs]
    probe += [repr(trajectory(cell, con, first)) for con in lib.constraints for first in SEARCHES.values()]
    return stamp.text_hash(repr(lib) + repr((c.function.inputs, c.function.outputs)) + "".join(probe))


def made_from(cell: str, build: Path = BUILD) -> dict[str, str]:
    """The hashes of what the cell's characterization is made from: its drawn layout and
    schematic netlist in `build` (what its extracted netlist is made from), its spec and
    function, the characterizer."""
    p = paths(cell, build)
    layout = stamp.text_hash(stamp.layout_hash(p["gds"], cell) + stamp.netlist_hash(p["cdl"]))
    return {"layout": layout, "spec": spec_hash(cell), "characterizer": code_hash()}


def characterize(cells, corners, workers: int = 8, build: Path = BUILD, out: Path = OUT,
                 log=print) -> dict[tuple[str, str], dict]:
    """Every job of every (cell, corner) in a process pool; JSON per (cell, corner), with
    what it was made from (made_from, taken before the first job)."""
    todo = [c for c in cells if get_cell(c).lib and get_cell(c).function]
    for c in todo:
        if not paths(c, build)["pex"].exists():
            raise CharError(f"{c}: no extracted netlist {paths(c, build)['pex']} (run the pex step)")
    inputs = {c: made_from(c, build) for c in todo}
    jobs = [j for corner in corners for c in todo for j in jobs_for(c, corner, build, out)]
    # long jobs first: bigger netlists, then constraints, arcs, pulses
    order = {"con": 0, "arc": 1, "pulse": 2, "leak": 3}
    jobs.sort(key=lambda j: (-os.path.getsize(j[4][-2]), order[j[0]]))
    results: dict[tuple[str, str], dict] = {}
    t0 = time.time()
    errors, secs = [], {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futs = {pool.submit(_job, j[0], j[4]): j for j in jobs}
        for k, fut in enumerate(as_completed(futs), 1):
            j = futs[fut]
            kind, cell, corner, i = j[:4]
            label, note = job_label(j), ""
            try:
                value, dt = fut.result()
                results.setdefault((cell, corner), {})[(kind, i)] = value
                secs[(cell, corner)] = secs.get((cell, corner), 0.0) + dt
                note = f"{dt:.1f} s cpu"
            except (CharError, BenchError) as err:
                errors.append(f"{cell} {corner} {label}: {err}")
                note = "FAILED"
            log(f"[{k}/{len(jobs)}] {cell} {corner} {label}: {note} (wall {time.time() - t0:.0f} s)", flush=True)
    if errors:
        raise CharError(f"{len(errors)} job(s) failed:\n  " + "\n  ".join(errors))
    done = {}
    for (cell, corner), res in results.items():
        data = assemble(cell, corner, res, build) | {"cpu_seconds": round(secs[(cell, corner)], 1),
                                                      "made_from": inputs[cell]}
        path = out / corner / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(".part")
        tmp.write_text(json.dumps(data, indent=1))
        tmp.replace(path)
        done[(cell, corner)] = data
    log(f"[char] {len(jobs)} jobs, {len(todo)} cells x {len(corners)} corners in {time.time() - t0:.0f} s "
        f"wall on {workers} workers", flush=True)
    return done


def load(cell: str, corner: str, out: Path = OUT) -> dict | None:
    path = out / corner / f"{cell}.json"
    return json.loads(path.read_text()) if path.exists() else None


def main(argv: list[str]) -> int:
    from . import libwrite
    ap = argparse.ArgumentParser(prog="python -m apscan.flow.char")
    ap.add_argument("-j", type=int, default=os.cpu_count() or 8)
    ap.add_argument("--cells", nargs="*", default=list(CELLS))
    ap.add_argument("--corners", nargs="*", default=list(CORNERS))
    ap.add_argument("--lib-dir", type=Path, default=libwrite.LIB_DIR)
    ap.add_argument("--no-lib", action="store_true", help="characterize only, write no Liberty")
    a = ap.parse_args(argv)
    try:
        for c in a.corners:
            kit.corner(c)
        for c in a.cells:
            get_cell(c)
        t0 = time.time()
        characterize(a.cells, a.corners, a.j)
        if not a.no_lib:
            for corner in a.corners:
                print(f"[char] wrote {libwrite.write(corner, list(CELLS), out_dir=a.lib_dir)}", flush=True)
    except (CharError, kit.KitError, ValueError) as err:
        print(f"[char] FAILED: {err}", file=sys.stderr)
        return 1
    print(f"[char] wall time {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
