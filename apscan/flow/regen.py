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
from . import char, libwrite
from .views import REPO

OUT = REPO / "build" / "check-lib"
NUMBER = re.compile(r"-?\d+\.?\d*(?:e[-+]?\d+)?")


def remake(corners, workers: int, out: Path = OUT, log=print) -> dict[str, Path]:
    """Characterize every cell at the corners into out/char and write out/<lib>."""
    char.characterize(list(CELLS), corners, workers, out=out / "char", log=log)
    return {c: libwrite.write(c, list(CELLS), out_dir=out, char_dir=out / "char") for c in corners}


# How far two characterizations of the same layout may differ: klayout-pex numbers nets in
# another order from run to run and sums some capacitances in another order, so two extractions
# of one GDS are different netlists. Measured between two `make lib` runs of the same sources
# (4122 s and 2932 s, the second on the sources of this module's commit): delays within 1.1e-4,
# transitions within 1.9 % (0.8 ps of a 42 ps one), internal energies within 4 % of the small
# ones, leakage within 3e-5, pin capacitances within 1.3 % and their ranges within 10.6 %; the
# constraints and pulse widths came out equal. The tolerances below sit above those: (relative,
# absolute in the Liberty's units); a quantity not listed must be equal.
TOLERANCE = {
    "cell_rise": (1e-3, 1e-4), "cell_fall": (1e-3, 1e-4),
    "rise_transition": (2e-2, 1e-3), "fall_transition": (2e-2, 1e-3),
    "rise_power": (5e-2, 2e-5), "fall_power": (5e-2, 2e-5),
    "capacitance": (2e-2, 1e-4), "rise_capacitance": (2e-2, 1e-4), "fall_capacitance": (2e-2, 1e-4),
    "rise_capacitance_range": (0.15, 1e-4), "fall_capacitance_range": (0.15, 1e-4),
    "value": (1e-3, 1e-6), "cell_leakage_power": (1e-3, 1e-6),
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
