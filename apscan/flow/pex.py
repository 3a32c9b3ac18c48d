"""Parasitic extraction with klayout-pex, 2.5D engine, RC mode (cells) or CC
(capacitances only, for multi-slice assemblies whose RC netlist is too slow to simulate).

The netlist is copied to <out> with its subckt named as the cell; its port
order is read from the .SUBCKT line by the benches, never assumed.

RC netlists are reduced by kpex's TICER pass at its default time constant
(0.1 ps): only resistor nodes whose RC is at most 0.1 ps (far below any edge
we measure) are eliminated. On apscan_scelem_after_1 this changes delays and
slews by < 0.01 % and makes ngspice 7x faster (the wire-resistor nodes, not
the devices, dominated its matrix load and factor time).
"""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

from .. import kit, tools
from .bench import subckt_ports


REDUCE_TAU = "0.1p"  # kpex's default TICER threshold


class PexError(RuntimeError):
    pass


def kpex_exe() -> str:
    local = Path(sys.executable).with_name("kpex")
    return str(local) if local.exists() else "kpex"


def run(gds: Path, cdl: Path, cell: str, out: Path, mode: str = "RC") -> Path:
    work = out.parent / "pex"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cmd = [kpex_exe(), "extract", "--pdk", kit.PDK, "--gds", str(gds.resolve()),
           "--schematic", str(cdl.resolve()), "--cell", cell, "--2.5D", "--mode", mode,
           "--out-dir", str(work.resolve())]
    if mode == "RC":
        cmd += ["--reduce", "ticer", "--reduce-tau", REDUCE_TAU]
    klayout = {"KPEX_KLAYOUT_EXE": os.environ.get("KPEX_KLAYOUT_EXE") or tools.require("klayout")}
    proc = tools.run(cmd, env_extra=klayout, log=work / "kpex.out")
    suffix = "_reduced" if mode == "RC" else ""
    found = sorted(work.glob(f"*/{cell}_k25d_pex_netlist{suffix}.spice"))
    if proc.returncode != 0 or not found:
        raise PexError(f"kpex failed on {cell} (see {work}/kpex.out)")
    subckt_ports(found[0], cell)  # raises if the subckt is not named as the cell
    tmp = out.with_name(out.name + ".part")
    shutil.copy(found[0], tmp)
    os.replace(tmp, out)
    return out


def main(argv: list[str]) -> int:
    gds, cdl, cell, out = Path(argv[0]), Path(argv[1]), argv[2], Path(argv[3])
    run(gds, cdl, cell, out)
    print(f"PEX {cell}: {out} ports {' '.join(subckt_ports(out, cell))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
