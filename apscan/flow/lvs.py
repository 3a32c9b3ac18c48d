"""LVS with the kit's run_lvs.py against the CDL netlisted from xschem.

run_lvs.py exits 0 on a mismatch, so the verdict is read from the .lvsdb
cross-reference: every circuit pair must have status match ('1' in the short
format), and the log must carry KLayout's "Netlists match".
"""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

from .. import kit, tools


class LvsError(RuntimeError):
    pass


XREF_CIRCUIT = re.compile(r"^\s*(?:X|circuit)\((\S+) (\S+) (\S+)", re.M)
MATCH = {"1", "match"}


def verdict(run_dir: Path, top: str) -> tuple[bool, str]:
    lvsdb = run_dir / f"{top}.lvsdb"
    if not lvsdb.exists():
        return False, f"no {lvsdb.name}"
    text = lvsdb.read_text()
    xref = text[text.rfind("\nZ(") :] if "\nZ(" in text else text[text.find("xref(") :]
    circuits = XREF_CIRCUIT.findall(xref)
    if not circuits:
        return False, "no circuit cross-reference in the lvsdb"
    bad = [c for c in circuits if c[2].rstrip(")") not in MATCH]
    logs = "".join(p.read_text(errors="replace") for p in run_dir.glob("*.log"))
    if bad:
        return False, "mismatch in " + ", ".join(f"{a}/{b} ({s})" for a, b, s in bad)
    if "Netlists match" not in logs:
        return False, "log does not say the netlists match"
    return True, f"{len(circuits)} circuit(s) match"


def run(gds: Path, cdl: Path, top: str, run_dir: Path, deep: bool = False) -> tuple[bool, str]:
    """deep: the kit's hierarchical mode (--run_mode=deep), for a block of cells: each cell a
    subcircuit compared as such (flat mode would merge the cells' own pin labels into the top's
    nets and fail the top-port check on names). Deep mode exits 2 on a mismatch, so there only
    a run that wrote no .lvsdb (named after the GDS: top must be its stem) has failed."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.kit_python(), str(kit.run_lvs_py()), f"--layout={gds.resolve()}",
           f"--netlist={cdl.resolve()}", f"--topcell={top}", f"--run_dir={run_dir.resolve()}"]
    cmd += ["--run_mode=deep"] if deep else []
    proc = tools.run(cmd, log=run_dir / "run_lvs.out")
    if proc.returncode != 0 and not (deep and (run_dir / f"{top}.lvsdb").exists()):
        raise LvsError(f"run_lvs.py failed on {gds} (see {run_dir}/run_lvs.out)")
    return verdict(run_dir, top)


def main(argv: list[str]) -> int:
    gds, cdl, top, run_dir = Path(argv[0]), Path(argv[1]), argv[2], Path(argv[3])
    ok, why = run(gds, cdl, top, run_dir)
    print(f"LVS {top}: {'match' if ok else 'MISMATCH'} - {why}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
