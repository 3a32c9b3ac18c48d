"""Kit facts for IHP SG13G2: paths, layer map, design rules by DRM name, corners.

Everything the library knows about the process kit lives here; nothing else
hard-codes a kit path, a layer number or a rule value.
"""
from __future__ import annotations

import functools
import json
import os
import re
import threading
from pathlib import Path

PDK = "ihp-sg13g2"


class KitError(RuntimeError):
    """The kit or a tool it needs is missing or wrong."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set (expected the folder holding ihp-sg13g2)")
    path = Path(root) / PDK
    if not path.is_dir():
        raise KitError(f"kit not found: {path} (PDK_ROOT={root})")
    return path


def kit_path(*parts: str) -> Path:
    return pdk_root().joinpath(*parts)


def klayout_tech() -> Path:
    return kit_path("libs.tech", "klayout")


def run_drc_py() -> Path:
    return klayout_tech() / "tech" / "drc" / "run_drc.py"


def run_lvs_py() -> Path:
    return klayout_tech() / "tech" / "lvs" / "run_lvs.py"


def spiceinit() -> Path:
    return kit_path("libs.tech", "ngspice", ".spiceinit")


# appended to the kit's .spiceinit: one thread per ngspice run. ngspice evaluates the OSDI
# models on OpenMP threads (two by default, each busy): they gain nothing on a cell, and
# parallel runs (make -j, pytest workers, characterization jobs) oversubscribe the cores.
# KLU (the kit's .spiceinit offers it, commented out): an RC extraction couples most nets of
# a slice (apscan_clkmux2_1: 4,500 capacitors on 155 nodes), where ngspice's default sparse
# solver spends two thirds of a run factoring; KLU halves the run and gives the same
# measures to the last printed digit (tests/test_bench_proof.py: test_klu_is_the_sparse_solver).
SPICEINIT_EXTRA = "set num_threads=1\noption klu"


def spiceinit_beside(workdir: Path) -> Path:
    """The kit's .spiceinit (plus SPICEINIT_EXTRA) in workdir, where ngspice finds it
    beside a deck. Replaced atomically: parallel runs share folders."""
    text = spiceinit().read_text() + f"\n* apscan (kit.SPICEINIT_EXTRA)\n{SPICEINIT_EXTRA}\n"
    dst = workdir / ".spiceinit"
    if dst.is_file() and dst.read_text() == text:
        return dst
    workdir.mkdir(parents=True, exist_ok=True)
    tmp = workdir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    tmp.write_text(text)
    os.replace(tmp, dst)
    return dst


def stdcell(*parts: str) -> Path:
    return kit_path("libs.ref", "sg13g2_stdcell", *parts)


@functools.cache
def _stdcell_text(kind: str) -> str:
    return stdcell(kind, f"sg13g2_stdcell.{kind}").read_text()


def stdcell_size(cell: str) -> tuple[float, float]:
    """(width, height) in um of a kit standard cell, from the kit's LEF."""
    m = re.search(rf"^MACRO {re.escape(cell)}\n.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+)", _stdcell_text("lef"), re.S | re.M)
    if not m:
        raise KitError(f"no cell {cell!r} in the kit's sg13g2_stdcell.lef")
    return float(m.group(1)), float(m.group(2))


def stdcell_devices(cell: str) -> int:
    """Transistors of a kit standard cell, from the kit's CDL."""
    m = re.search(rf"^\.SUBCKT {re.escape(cell)} .*?^\.ENDS", _stdcell_text("cdl"), re.M | re.S | re.I)
    if not m:
        raise KitError(f"no cell {cell!r} in the kit's sg13g2_stdcell.cdl")
    return sum(1 for ln in m.group(0).splitlines() if ln[:1] in "mM")


def kit_python() -> str:
    """Interpreter that runs the kit's run_drc.py / run_lvs.py (has klayout, docopt)."""
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")


# GDS layer map, kit names (see the kit's layers_def.drc / ihp LayerMapIHP).
LAYERS: dict[str, tuple[int, int]] = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    # the cells' outline on the purpose the kit's own cells use (189/4): the kit's density
    # deck takes prBoundary.drawing (189/0) as the chip's area, which a cell must not claim
    "prBoundary.boundary": (189, 4),
}


@functools.cache
def _tech_json() -> dict:
    path = klayout_tech() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"
    return json.loads(path.read_text())


def rule(name: str) -> float:
    """A design rule value in um by its DRM name, e.g. rule('Cnt.f') or rule('Cnt_f')."""
    key = name.replace(".", "_")
    value = _tech_json()["drc_rules"].get(key)
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KitError(f"unknown design rule {name!r} in the kit's sg13g2_tech_mod.json") from None


# OpenROAD-flow-scripts and its platform for the kit (block, rows and orfs flows)
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
ORFS_PLATFORM = FLOW_HOME / "platforms" / PDK

# OpenROAD-flow-scripts' ihp-sg13g2 platform (checked against its files by tests/test_orfs.py):
# the tech LEF's Via2_XX/Via2_XY put a 0.29 x 0.21 Metal2 landing under the cut, and the
# platform's make_tracks.tcl runs vertical Metal2 tracks every 0.42 um from the die's edge
VIA2_M2_LANDING = (0.29, 0.21)  # along, across a horizontal Metal2 wire
PLATFORM_M2_X_PITCH = 0.42
# the platform's pdn.tcl runs Metal1 followpins 0.44 wide on every rail and TopMetal1 stripes
# 2.2 wide across them; pdngen drops a Via1..TopVia1 stack at every crossing, centred on the
# rail, with pads on Metal2..Metal5 (its via arrays for a 0.44 x 2.2 crossing; on Metal5 a
# 1.93 x 0.62 rectangle: the TopVia1 landing and the fill pdngen adds): layer -> (length
# along the rail, height across it). A slice keeps its own Metal2..Metal5 clear of
# them wherever a stripe crosses (apscan.template.M2_CLOSED, M3_CLOSED); tests/test_via_stack.py
# reads them back from a pdngen run of the platform.
PDN_STACK_PADS = {"Metal2": (1.84, 0.29), "Metal3": (1.93, 0.20), "Metal4": (1.84, 0.29),
                  "Metal5": (1.93, 0.62)}
# The kit's standard cells put their NWell edge 1.75 um above the VSS rail (NMOS Activ at most
# NW.d below it, PMOS Activ at least NW.c above), overhanging the cell's left and right edges
# by NW.e: the band every neighbour of a kit cell meets at the seam (tests/test_template.py
# reads it off every cell of the kit's GDS).
KIT_NWELL_Y = 1.75

# Devices and supply
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
L_MIN = 0.13  # um, lv devices, the only length we draw
W_MIN = rule("Act.a")  # um

# Simulation corners: name -> (model section, VDD, temperature in C)
CORNERS: dict[str, tuple[str, float, float]] = {
    "tt27": ("mos_tt", 1.20, 27.0),
    "tt25": ("mos_tt", 1.20, 25.0),  # the kit typ Liberty (sg13g2_stdcell_typ_1p20V_25C)
    "ss125": ("mos_ss", 1.08, 125.0),
    "ss150": ("mos_ss", 1.08, 150.0),
    "ffm40": ("mos_ff", 1.32, -40.0),
    "ssm40": ("mos_ss", 1.08, -40.0),
}
CI_CORNERS = ("tt27", "ss125")


def corner(name: str) -> tuple[str, float, float]:
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None
