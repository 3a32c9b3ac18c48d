"""LVS with the kit's run_lvs.py against the CDL netlisted from xschem.

run_lvs.py exits 0 on a mismatch, so the verdict is read from the .lvsdb
cross-reference: every circuit pair must have status match ('1' in the short
format), and the log must carry KLayout's "Netlists match".

The kit's compare pairs a cell's pins by name, so a schematic whose .SUBCKT line lists two
ports the other way round matches as well; but every netlist that places the cell by
position (a SPICE deck, the library CDL, a block netlisted from it) then wires them
crossed. With `ports` (a cell's declared order: its SliceSpec.pins, then VDD VSS) the
verdict also requires the schematic's .SUBCKT line to list exactly those, in that order.

The kit's deck sets no tolerance on MOS W and L (it sets one for inductors and diodes only);
KLayout's compare still takes values about one part in a million apart as equal: a schematic
W of 0.520001u against a drawn 0.52 um fails, 1.240001u against 1.24 um matches and 1.240002u
fails (tests/test_planted.py runs these three; it plants 1 nm, the layout's database unit, both
ways, on W and on L).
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


def port_order(cdl: Path, top: str, ports: list[str]) -> str | None:
    """Why the schematic's .SUBCKT line of top is not `ports` in that order (None: it is)."""
    text = Path(cdl).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+([^\n]*)", text, re.I | re.M)
    if not m:
        return f"no .SUBCKT {top} in {cdl}"
    got = [p for p in m.group(1).split() if "=" not in p]
    if got != list(ports):
        return f"ports in the schematic's .SUBCKT line {' '.join(got)}, the cell declares {' '.join(ports)}"
    return None


def run(gds: Path, cdl: Path, top: str, run_dir: Path, deep: bool = False,
        ports: list[str] | None = None) -> tuple[bool, str]:
    """deep: the kit's hierarchical mode (--run_mode=deep), which every cell's LVS step and a
    block of cells use (a block: each cell a subcircuit compared as such; flat mode would merge
    the cells' own pin labels into the top's nets and fail the top-port check on names). Deep
    mode exits 2 on a mismatch, so there only a run that wrote no .lvsdb (named after the GDS:
    top must be its stem) has failed.
    ports: the order the schematic's .SUBCKT line must list (port_order)."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.kit_python(), str(kit.run_lvs_py()), f"--layout={gds.resolve()}",
           f"--netlist={cdl.resolve()}", f"--topcell={top}", f"--run_dir={run_dir.resolve()}"]
    cmd += ["--run_mode=deep"] if deep else []
    proc = tools.run(cmd, log=run_dir / "run_lvs.out")
    if proc.returncode != 0 and not (deep and (run_dir / f"{top}.lvsdb").exists()):
        raise LvsError(f"run_lvs.py failed on {gds} (see {run_dir}/run_lvs.out)")
    ok, why = verdict(run_dir, top)
    wrong = port_order(cdl, top, ports) if ports is not None else None
    if wrong:
        return False, wrong + ("" if ok else f"; {why}")
    return ok, why


def main(argv: list[str]) -> int:
    gds, cdl, top, run_dir = Path(argv[0]), Path(argv[1]), argv[2], Path(argv[3])
    ok, why = run(gds, cdl, top, run_dir)
    print(f"LVS {top}: {'match' if ok else 'MISMATCH'} - {why}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
