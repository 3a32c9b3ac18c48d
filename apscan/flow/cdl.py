"""CDL netlists of the cells from their xschem schematics (xschem/<cell>.sch).

xschem runs in batch in lvs mode (lvs_netlist=1, top_subckt=1), so the kit's
device symbols print their lvs_format (`M<name> d g s b sg13_lv_nmos w= l= ...`)
and the cell becomes one .subckt whose port order is that of xschem/<cell>.sym.

    python -m apscan.flow.cdl <cell> [<out.cdl>]
"""
from __future__ import annotations

import os
import re
import sys
import tempfile
from pathlib import Path

from .. import kit, tools

REPO = Path(__file__).resolve().parents[2]
XSCHEM_DIR = REPO / "xschem"
MODELS = (kit.NMOS, kit.PMOS)
SUPPLIES = ["VDD", "VSS"]  # the last two ports of every cell
# SPICE scale suffixes -> factor to um
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


class CdlError(RuntimeError):
    pass


def xschem_cmd(sch: Path, out_dir: Path, name: str) -> list[str]:
    """The batch command: -n netlist, -s spice, -q quit, -x no X display, -l log."""
    return ["xschem", "--preinit", "set lvs_netlist 1; set top_subckt 1",
            "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEM_DIR / "xschemrc"),
            "-o", str(out_dir), "-N", name, "-l", str(out_dir / "xschem.log"), str(sch)]


def _lines(text: str) -> list[str]:
    """Netlist lines with '+' continuations joined, comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    return [ln.strip() for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]


def _um(value: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([munp]?)", value.strip().lower())
    if not m:
        raise CdlError(f"cannot read size {value!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def check(cdl: Path, cell: str) -> None:
    """Raise unless cdl holds .subckt <cell> (..., VDD, VSS) and only sg13_lv M-lines."""
    lines = _lines(cdl.read_text())
    head = [ln.split() for ln in lines if ln.lower().startswith(".subckt")]
    if not head or head[0][1] != cell:
        raise CdlError(f"{cell}: no .subckt {cell} in {cdl}")
    if head[0][-2:] != SUPPLIES:
        raise CdlError(f"{cell}: ports {head[0][2:]} must end with VDD VSS (order of {cell}.sym)")
    for ln in lines:
        word = ln.split()
        if ln.startswith("."):
            continue
        if ln[0] not in "mM" or len(word) < 6 or word[5] not in MODELS:
            raise CdlError(f"{cell}: unexpected line in {cdl} (only {'/'.join(MODELS)} M-lines): {ln}")
        # every net is labelled in our schematics; netN means an unconnected pin
        if any(re.fullmatch(r"net\d+", n) for n in word[1:5]):
            raise CdlError(f"{cell}: unlabelled net in {cdl}: {ln}")


def netlist(cell: str, out: Path | None = None) -> Path:
    """Netlist xschem/<cell>.sch to out (default build/cells/<cell>/<cell>.cdl)."""
    sch = XSCHEM_DIR / f"{cell}.sch"
    if not sch.is_file():
        raise CdlError(f"{cell}: no schematic {sch}")
    out = Path(out) if out else REPO / "build" / "cells" / cell / f"{cell}.cdl"
    out.parent.mkdir(parents=True, exist_ok=True)
    # xschem creates ~/.xschem at start-up and fails when a parallel run made it first
    (tools.TOOL_HOME / ".xschem").mkdir(parents=True, exist_ok=True)
    # xschem writes into a private temp dir beside out; only a checked file is renamed
    with tempfile.TemporaryDirectory(dir=out.parent, prefix=f".{cell}.") as tmp:
        tmp_cdl = Path(tmp) / f"{cell}.cdl"
        run = tools.run(xschem_cmd(sch, Path(tmp), tmp_cdl.name), cwd=REPO)
        log_file = Path(tmp) / "xschem.log"
        log = run.stdout + run.stderr + (log_file.read_text() if log_file.is_file() else "")
        if run.returncode != 0 or not tmp_cdl.is_file():
            raise CdlError(f"{cell}: xschem failed (exit {run.returncode}):\n{log[-2000:]}")
        # xschem exits 0 on a missing symbol; its log says so
        bad = [ln for ln in log.splitlines() if re.search(r"error|symbol not found", ln, re.I)]
        if bad:
            raise CdlError(f"{cell}: xschem reported errors:\n" + "\n".join(dict.fromkeys(bad)))
        check(tmp_cdl, cell)
        os.replace(tmp_cdl, out)
    return out


def devices(cdl: Path) -> list[dict]:
    """MOS devices of a CDL: name (schematic instance name), model, nets d g s b, w and l in um."""
    found = []
    for ln in _lines(Path(cdl).read_text()):
        word = ln.split()
        if ln[0] not in "mM":
            continue
        params = dict(p.lower().split("=", 1) for p in word[6:] if "=" in p)
        found.append(dict(
            name=word[0][1:],  # drop the SPICE element letter: MMN1 -> MN1
            model=word[5],
            nets=dict(zip("dgsb", word[1:5])),
            w=_um(params["w"]), l=_um(params["l"]),
            ng=int(params.get("ng", 1)), m=int(params.get("m", 1)),
        ))
    return found


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if not 1 <= len(args) <= 2:
        print("usage: python -m apscan.flow.cdl <cell> [<out.cdl>]", file=sys.stderr)
        return 2
    try:
        path = netlist(args[0], Path(args[1]) if len(args) > 1 else None)
    except (CdlError, kit.KitError, tools.ToolError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
