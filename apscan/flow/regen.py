"""Re-make the Liberty files from this build and compare them with the committed ones.

CI checks the committed Liberty's stamps (apscan.flow.stamp: what each cell was made from, and
that the text is what `make lib` wrote); this re-makes the files themselves, every cell at every
corner (`make check-lib`, about an hour on eight cores; tests/test_liberty.py's slow test), into
build/check-lib/, and compares them with views/lib line by line: equal means the committed
Liberty is the one this commit makes.

    python -m apscan.flow.regen [-j N] [--corners tt27 ...] [--out build/check-lib]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from ..cells import CELLS
from . import char, libwrite
from .views import REPO, differences

OUT = REPO / "build" / "check-lib"
NUMBER = re.compile(r"-?\d+\.?\d*(?:e[-+]?\d+)?")


def remake(corners, workers: int, out: Path = OUT, log=print) -> dict[str, Path]:
    """Characterize every cell at the corners into out/char and write out/<lib>."""
    char.characterize(list(CELLS), corners, workers, out=out / "char", log=log)
    return {c: libwrite.write(c, list(CELLS), out_dir=out, char_dir=out / "char") for c in corners}


def number_changes(committed: Path, made: Path) -> int:
    """How many numbers differ between the two files (lines compared in order)."""
    a, b = committed.read_text().splitlines(), made.read_text().splitlines()
    n = abs(len(a) - len(b))
    for x, y in zip(a, b):
        if x != y:
            n += sum(p != q for p, q in zip(NUMBER.findall(x), NUMBER.findall(y))) or 1
    return n


def compare(made: dict[str, Path]) -> list[str]:
    bad = []
    for corner, path in made.items():
        committed = libwrite.path(corner)
        found = differences(committed, path)
        if found:
            bad.append(found[0] + f"; {number_changes(committed, path)} numbers differ")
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
    print(f"[regen] the committed Liberty {'is' if not bad else 'is NOT'} the one this build makes "
          f"({', '.join(a.corners)})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
