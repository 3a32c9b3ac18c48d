"""Timing arcs derived from a cell's function, against the arcs its Liberty holds.

From the cell's function alone (Function.expect: the scan C-elements' is the paper's Table 2
followed by the C-element of Table 1) every settled state the cell can reach is found by a
breadth-first walk over one-input changes from every start vector (vectors the function refuses, such as the LSSD
pair's two write clocks together, left out); a state is its last input
vector, its outputs and what the outputs do under every sequence of up to DEPTH further
one-input changes (so two input histories that leave the same stored value are one state,
and two that differ in a value not yet visible are two). Every one-input change from a
settled state that moves an output is an Event: the pin, its edge, the output, its edge, and
the other inputs' levels.

A Liberty delay arc (a timing group on an output that is not a constraint) covers an event
when its related_pin is the event's pin, it has the table of the output's edge (cell_rise or
cell_fall), its timing_type and timing_sense allow that input edge to give that output edge,
and its `when` holds for the other inputs. `missing` lists the events no arc covers (a timer
would see no path there); `unfired` lists each arc's output edge that no event fires (an
arc that describes nothing the cell does).

    python -m apscan.flow.arcs [--lib views/lib/apscan_tt_1p20V_27C.lib | --spec] [cells ...]
"""
from __future__ import annotations

import argparse
import functools
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..cells import CELLS
from ..cells import cell as get_cell
from .liberty import LibertyError, pins, read_cell

DEPTH = 3  # one-input changes ahead that tell two states apart
MAX_STEPS = 24  # the longest input history the walk follows
DELAY_TYPES = {"combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge",
               "clear", "preset", "three_state_enable", "three_state_disable"}


class ArcError(RuntimeError):
    pass


@dataclass(frozen=True)
class Event:
    pin: str
    pin_edge: str  # rise / fall
    out: str
    out_edge: str
    side: tuple[tuple[str, int], ...]  # the other inputs' levels

    def text(self) -> str:
        side = " ".join(f"{p}={v}" for p, v in self.side)
        return f"{self.pin} {self.pin_edge} -> {self.out} {self.out_edge} with {side}"


@dataclass(frozen=True)
class LibArc:
    related: str
    out: str
    kind: str  # timing_type
    sense: str
    when: str | None
    edges: tuple[str, ...]  # output edges with a table: rise (cell_rise), fall (cell_fall)

    def text(self) -> str:
        return f"{self.related} -> {self.out} ({self.kind}, {self.sense}" + (f", when {self.when})" if self.when else ")")


# --- the cell's function ---------------------------------------------------------------------
def _moves(vec: dict[str, int], inputs: list[str], allowed) -> list[dict[str, int]]:
    return [m for m in ({**vec, p: 1 - vec[p]} for p in inputs) if allowed(m)]


@functools.cache
def events(name: str, depth: int = DEPTH, max_steps: int = MAX_STEPS) -> tuple[Event, ...]:
    """Every one-input change from a reachable settled state that moves an output (once per
    process: the walk takes seconds for a scan C-element)."""
    f = get_cell(name).function
    if f is None:
        return []
    inputs, outputs, expect = list(f.inputs), list(f.outputs), f.expect

    def outs(seq):
        return expect(list(seq))

    def allowed(vec: dict[str, int]) -> bool:
        """A vector the function accepts (the LSSD pair's refuses its two write clocks at 1)."""
        try:
            outs([vec])
        except ValueError:
            return False
        return True

    def continuations(last: dict[str, int]) -> list[list[dict[str, int]]]:
        """Every sequence of up to `depth` one-input changes from `last` (the empty one first)."""
        out, layer = [[]], [[]]
        for _ in range(depth):
            layer = [c + [m] for c in layer for m in _moves(c[-1] if c else last, inputs, allowed)]
            out += layer
        return out

    def signature(seq) -> tuple:
        sig = [tuple(tuple(sorted(x.items())) for x in outs(seq + c)[len(seq) - 1:]) for c in continuations(seq[-1])]
        return tuple(sorted(seq[-1].items())), tuple(sig)

    seen: dict[tuple, list] = {}
    frontier = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        seq = [dict(zip(inputs, bits))]
        if not allowed(seq[0]):
            continue
        key = signature(seq)
        if key not in seen:
            seen[key] = seq
            frontier.append(seq)
    while frontier:
        nxt = []
        for seq in frontier:
            if len(seq) >= max_steps:
                raise ArcError(f"{name}: the state walk did not close within {max_steps} steps")
            for m in _moves(seq[-1], inputs, allowed):
                new = seq + [m]
                key = signature(new)
                if key not in seen:
                    seen[key] = new
                    nxt.append(new)
        frontier = nxt
    found = set()
    for seq in seen.values():
        before = outs(seq)[-1]
        if set(before) != set(outputs):
            continue  # not settled: an output still unknown
        for m in _moves(seq[-1], inputs, allowed):
            p = next(q for q in inputs if m[q] != seq[-1][q])
            after = outs(seq + [m])[-1]
            for o in outputs:
                if o in after and after[o] != before[o]:
                    found.add(Event(p, "rise" if m[p] else "fall", o, "rise" if after[o] else "fall",
                                    tuple((q, seq[-1][q]) for q in inputs if q != p)))
    return tuple(sorted(found, key=lambda e: (e.pin, e.pin_edge, e.out, e.out_edge, e.side)))


# --- Liberty booleans --------------------------------------------------------------------------
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([!'&*|+^()])|([01]))")


def evaluate(expr: str, levels: dict[str, int]) -> bool:
    """A Liberty boolean (!, ', &, *, |, +, ^, space as and, parentheses, 0, 1) on pin levels."""
    toks, pos, text = [], 0, expr.rstrip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise ArcError(f"cannot read the boolean {expr!r} at {text[pos:]!r}")
        toks.append(m.group(1) or m.group(2) or m.group(3))
        pos = m.end()
    k = 0

    def peek():
        return toks[k] if k < len(toks) else None

    def take():
        nonlocal k
        if k >= len(toks):
            raise ArcError(f"boolean {expr!r} ends early")
        k += 1
        return toks[k - 1]

    def atom() -> bool:
        t = take()
        if t == "!":
            v = not atom()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise ArcError(f"boolean {expr!r}: no closing parenthesis")
        elif t in ("0", "1"):
            v = t == "1"
        elif t in levels:
            v = bool(levels[t])
        else:
            raise ArcError(f"boolean {expr!r}: {t!r} is no input pin")
        while peek() == "'":
            take()
            v = not v
        return v

    def andx() -> bool:
        v = atom()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            v = atom() and v
        return v

    def xorx() -> bool:
        v = andx()
        while peek() == "^":
            take()
            v = v != andx()
        return v

    def orx() -> bool:
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v = xorx() or v
        return v

    v = orx()
    if k != len(toks):
        raise ArcError(f"boolean {expr!r}: {toks[k]!r} left over")
    return v


# --- the Liberty's arcs --------------------------------------------------------------------------
def liberty_arcs(lib: Path, name: str) -> list[LibArc]:
    """The delay arcs of the cell in the Liberty file (constraints and pulse widths left out)."""
    try:
        g = read_cell(lib, name)
    except LibertyError as err:
        raise ArcError(f"{lib.name}: {err}") from None
    found = []
    for pin in pins(g):
        for t in pin.sub("timing"):
            kind = t.attrs.get("timing_type", "combinational")
            if kind not in DELAY_TYPES:
                continue
            if "related_pin" not in t.attrs:
                raise ArcError(f"{lib.name} {name} pin {pin.args[0]}: a timing group without related_pin")
            edges = tuple(e for e in ("rise", "fall") if t.sub(f"cell_{e}"))
            found.append(LibArc(t.attrs["related_pin"], pin.args[0], kind, t.attrs.get("timing_sense", "non_unate"),
                                t.attrs.get("when"), edges))
    return found


def stated(arc) -> LibArc:
    """A LibSpec's TimingArc as the Liberty states it."""
    return LibArc(arc.related, arc.out, arc.kind, arc.sense, arc.when, arc.out_edges())


def spec_arcs(name: str) -> list[LibArc]:
    """The delay arcs the cell's LibSpec lists (what its Liberty will hold)."""
    lib = get_cell(name).lib
    return [stated(a) for a in (lib.arcs if lib else ()) if a.kind != "passive"]


def covers(arc: LibArc, ev: Event) -> bool:
    if arc.related != ev.pin or arc.out != ev.out or ev.out_edge not in arc.edges:
        return False
    if arc.kind == "rising_edge" and ev.pin_edge != "rise":
        return False
    if arc.kind == "falling_edge" and ev.pin_edge != "fall":
        return False
    if arc.kind in ("combinational_rise", "preset") and ev.out_edge != "rise":
        return False
    if arc.kind in ("combinational_fall", "clear") and ev.out_edge != "fall":
        return False
    if arc.sense == "positive_unate" and ev.pin_edge != ev.out_edge:
        return False
    if arc.sense == "negative_unate" and ev.pin_edge == ev.out_edge:
        return False
    return arc.when is None or evaluate(arc.when, dict(ev.side))


def missing(evs, arcs: list[LibArc]) -> list[Event]:
    return [e for e in evs if not any(covers(a, e) for a in arcs)]


def unfired(evs, arcs: list[LibArc]) -> list[tuple[LibArc, str]]:
    """(arc, output edge) pairs no event fires."""
    return [(a, edge) for a in arcs for edge in a.edges
            if not any(covers(a, e) for e in evs if e.out_edge == edge)]


def findings(name: str, lib: Path | None = None) -> list[str]:
    """The events no arc covers and the arc edges no event fires: of the Liberty file `lib`,
    or (None) of the cell's LibSpec."""
    evs = events(name)
    arcs, where = (liberty_arcs(lib, name), f"{lib.name} {name}") if lib else (spec_arcs(name), f"{name} LibSpec")
    bad = [f"{where}: no arc for {e.text()}" for e in missing(evs, arcs)]
    bad += [f"{where}: arc {a.text()} {edge} is fired by no change of one input" for a, edge in unfired(evs, arcs)]
    return bad


def main(argv: list[str]) -> int:
    from . import libwrite
    ap = argparse.ArgumentParser(prog="python -m apscan.flow.arcs")
    ap.add_argument("--lib", type=Path, default=libwrite.path("tt27"))
    ap.add_argument("--spec", action="store_true", help="the LibSpecs' arcs, not a Liberty file's")
    ap.add_argument("cells", nargs="*", default=[c for c in CELLS if get_cell(c).function])
    a = ap.parse_args(argv)
    bad = []
    for c in a.cells:
        n = len(events(c))
        found = findings(c, None if a.spec else a.lib)
        arcs = spec_arcs(c) if a.spec else liberty_arcs(a.lib, c)
        print(f"{c}: {n} output-moving changes, {len(arcs)} arcs, {len(found)} findings")
        bad += found
    for b in bad:
        print("  " + b)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
