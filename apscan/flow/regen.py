"""Re-make the Liberty files from this build and compare them with the committed ones.

CI checks the committed Liberty's stamps (apscan.flow.stamp: what each cell was made from, and
that the text is what `make lib` wrote); this re-makes the files themselves, every cell at every
corner (`make check-lib`, about an hour on eight cores; tests/test_liberty.py's slow test), into
build/check-lib/, and compares them with views/lib line by line: the same words, every number
within the spread two characterizations of the same layout show (TOLERANCE), the constraints
within their bisection's stop.

    python -m apscan.flow.regen [-j N] [--corners tt27 ...] [--out build/check-lib]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from ..cells import CELLS
from ..cells import cell as get_cell
from . import char, libwrite
from .liberty import LibertyError, pins, read_cell
from .views import REPO

OUT = REPO / "build" / "check-lib"
NUMBER = re.compile(r"-?\d+\.?\d*(?:e[-+]?\d+)?")


def remake(corners, workers: int, out: Path = OUT, log=print) -> dict[str, Path]:
    """Characterize every cell at the corners into out/char and write out/<lib>."""
    char.characterize(list(CELLS), corners, workers, out=out / "char", log=log)
    return {c: libwrite.write(c, list(CELLS), out_dir=out, char_dir=out / "char") for c in corners}


# How far a number made again may be from the committed one: 1 % of the larger of the two plus
# a fixed amount in the Liberty's units (0.5 ps for times), the field's check of a committed
# Liberty; a quantity not listed must be equal. klayout-pex numbers nets in another order from
# run to run, so two extractions of one GDS may be different netlists; measured with the
# characterizer's charge tolerance set (char.CHARGE_OPTIONS): tt27 and ss125 characterized again
# from a second extraction of every cell (1221 lines of apscan_lssd_2's netlist differ) came
# within 0.36 % of the committed files (a capacitance range's end), energies within 0.28 %,
# delays and transitions within 0.001 %, leakage within 1e-5 %, constraints and pulse widths
# equal. A constraint may still differ by its two searches' stops (below).
TOLERANCE = {
    "cell_rise": (0.01, 5e-4), "cell_fall": (0.01, 5e-4),
    "rise_transition": (0.01, 5e-4), "fall_transition": (0.01, 5e-4),
    "rise_power": (0.01, 1e-6), "fall_power": (0.01, 1e-6),
    "capacitance": (0.01, 1e-6), "rise_capacitance": (0.01, 1e-6), "fall_capacitance": (0.01, 1e-6),
    "rise_capacitance_range": (0.01, 1e-6), "fall_capacitance_range": (0.01, 1e-6),
    "value": (0.01, 1e-3), "cell_leakage_power": (0.01, 1e-3),
}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
          "rise_constraint", "fall_constraint")


def _quantity(line: str, table: str | None) -> str:
    """What the numbers of a line are: the table it is in, or the attribute it sets."""
    s = line.strip()
    if table and (s.startswith('"') or s.startswith("values")):
        return table
    return re.split(r"[ :(]", s, maxsplit=1)[0]


def _limit(quantity: str, a: float, b: float, row: int, col: int) -> float:
    """The largest difference allowed between a and b."""
    if quantity in ("rise_constraint", "fall_constraint"):
        # a bisection's stop at that point (index_1 and index_2 both CON_SLEWS; a pulse width
        # table has one row), twice over: two searches may stop either side of it
        i, j = min(row, len(char.CON_SLEWS) - 1), min(col, len(char.CON_SLEWS) - 1)
        return 2 * char.tol(char.ramp(char.CON_SLEWS[i]) + char.ramp(char.CON_SLEWS[j]))
    rel, absolute = TOLERANCE.get(quantity, (0.0, 0.0))
    return rel * max(abs(a), abs(b)) + absolute


def differences_within(committed: Path, made: Path) -> list[str]:
    """Every number of `made` against `committed`, line by line: the lines' words must be the
    same (the digest line aside), each number within its quantity's tolerance."""
    a, b = committed.read_text().splitlines(), made.read_text().splitlines()
    if len(a) != len(b):
        return [f"{committed.name}: {len(a)} lines, made now {len(b)}"]
    bad, table, row = [], None, -1
    for k, (x, y) in enumerate(zip(a, b), 1):
        s = x.strip()
        if s.startswith("/* apscan digest"):
            continue
        head = next((t for t in TABLES if s.startswith(t + " (")), None)
        if head:
            table, row = head, -1
        elif s.startswith("}"):
            table = None
        if table and s.startswith('"'):
            row += 1
        if x == y:
            continue
        xs, ys = NUMBER.findall(x), NUMBER.findall(y)
        if NUMBER.sub("#", x) != NUMBER.sub("#", y) or len(xs) != len(ys):
            bad.append(f"{committed.name} line {k}: {s!r}, made now {y.strip()!r}")
            continue
        q = _quantity(x, table)
        for col, (p, r) in enumerate(zip(map(float, xs), map(float, ys))):
            lim = _limit(q, p, r, row, col)
            if abs(p - r) > lim:
                bad.append(f"{committed.name} line {k} ({q}): {p:g}, made now {r:g} (more than {lim:.3g} apart)")
    return bad


# --- the pin capacitances made again on this build (CI) ------------------------------------------
# A committed pin capacitance figure (capacitance, rise_ and fall_capacitance, the two ends of each
# range) lies within 1 % of the one this build makes again; the characterizer's own measurement
# (its arc runs at the smallest load over every slew, the edges it measures) takes seconds a cell.
CAP_TOL = 0.01


# the slews (indices into char.SLEWS) made again: the fastest, the bench slew (the value's) and
# the slowest; with the charge tolerance set a pin's capacitance moves less than 0.5 % over the
# slews in between (apscan_lssd_2, apscan_scelem_after_1 at tt27), which the range's ends take
CAP_SLEWS = (0, 1, 6)


def pin_caps(cell: str, corner: str, netlist: Path, work: Path) -> dict:
    """The cell's pin capacitances as `make lib` measures them (char.arc_run of every arc's
    measured edges at char.LOADS[0] over the CAP_SLEWS, assembled by char.pin_caps): pin -> rise /
    fall -> value (pF, at the bench slew) and range."""
    caps: dict[str, dict[str, list]] = {}
    slews = [char.SLEWS[i] for i in CAP_SLEWS]
    for ai, arc in enumerate(get_cell(cell).lib.arcs):
        evs = char.measured(char.events(cell, arc))
        whole = char.arc_run(cell, corner, arc, list(arc.steps), evs, slews, char.LOADS[:1], netlist, work,
                             f"{cell}_{corner}_cap{ai}")
        c = caps.setdefault(arc.related, {"rise": [], "fall": []})
        for e in evs:
            c[e.in_edge] += [(si, whole[(e.step, 0, k)]["cap"]) for k, si in enumerate(CAP_SLEWS)]
    return char.pin_caps(caps)


def cap_differences(cell: str, lib: Path, made: dict) -> list[str]:
    """Every pin capacitance figure of the cell in `lib` against `made` (pin_caps): more than
    CAP_TOL of the larger apart, or missing, is a finding."""
    try:
        g = read_cell(lib, cell)
    except LibertyError as err:
        return [f"{lib.name}: {err}"]
    groups = {p.args[0]: p for p in pins(g)}
    bad = []
    for pin, edges in sorted(made.items()):
        pg = groups.get(pin)
        if pg is None:
            bad.append(f"{lib.name} {cell}: no pin {pin}")
            continue
        figures = [("capacitance", (edges["rise"]["value"] + edges["fall"]["value"]) / 2, "attr", 0)]
        for edge in ("rise", "fall"):
            figures += [(f"{edge}_capacitance", edges[edge]["value"], "attr", 0),
                        (f"{edge}_capacitance_range", edges[edge]["range"][0], "least", 0),
                        (f"{edge}_capacitance_range", edges[edge]["range"][1], "greatest", 1)]
        for key, value, which, k in figures:
            raw = pg.attrs.get(key)
            try:
                nums = [float(x) for x in (raw if isinstance(raw, list) else [raw])]
            except (TypeError, ValueError):
                bad.append(f"{lib.name} {cell} pin {pin}: {key} is {raw!r}, not a number")
                continue
            if len(nums) != (2 if which != "attr" else 1):
                bad.append(f"{lib.name} {cell} pin {pin}: {key} has {len(nums)} numbers")
                continue
            committed = nums[k]
            if abs(committed - value) > CAP_TOL * max(abs(committed), abs(value)):
                name = key if which == "attr" else f"{key} ({which})"
                bad.append(f"{lib.name} {cell} pin {pin} {name}: committed {committed:.6g} pF, made again "
                           f"{value:.6g} ({abs(committed - value) / max(abs(committed), abs(value)) * 100:.2f} % apart)")
    return bad


def compare(made: dict[str, Path]) -> list[str]:
    bad = []
    for corner, path in made.items():
        bad += differences_within(libwrite.path(corner), path)
    return bad


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m apscan.flow.regen")
    ap.add_argument("-j", type=int, default=8)
    ap.add_argument("--corners", nargs="*", default=list(char.CORNERS))
    ap.add_argument("--out", type=Path, default=OUT)
    a = ap.parse_args(argv)
    try:
        bad = compare(remake(a.corners, a.j, a.out))
    except char.CharError as err:
        print(f"[regen] FAILED: {err}", file=sys.stderr)
        return 1
    for b in bad:
        print(b)
    print(f"[regen] the committed Liberty {'is' if not bad else 'is NOT'} the one this build makes, to "
          f"the spread of two characterizations ({', '.join(a.corners)})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
