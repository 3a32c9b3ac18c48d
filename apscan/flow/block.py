"""The demonstrator block (issue 6): eight scan C-element slices in one scan path,
a clock mux and a clock gate, placed by this script, powered and routed by
OpenROAD, signed off with the kit's DRC and LVS, extracted and simulated.

    python -m apscan.flow.block [--corners tt27 ss125] [--cells DIR] [--out DIR] [--no-build] [--report]

Steps (outputs in build/block/, or --out):
  1. LEF of the slices used (apscan.flow.lef, from the cells' GDS in --cells)
  2. placement: rows of slices on the 0.48 grid, row 1 mirrored in Y on row 0 (place.tcl)
  3. OpenROAD (block/route.tcl): rows, tracks, power grid, pins, routing, TopMetal fill -> DEF
  4. DEF -> GDS with KLayout and ORFS's def2stream.py, merged with our cells' GDS; Metal1-5
     fill (metal_fill, by the kit's filler rules); the kit's filler (Activ, GatPoly, TopMetal)
  5. CDL from the Verilog netlist and the cells' CDL; the kit's DRC (density on) and LVS
  6. kpex (CC) of the final GDS, flat; ngspice: the scan shift (Fig. 14, eight stages) with the
     SI -> SO flush delay, and the clock mux switching to the test clock under the gate
Facts go to <out>/block.json; --report writes reports/block.md and its PNG. How and
why: docs/block.md.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import kit, tools
from .. import template as T
from ..cells import scelem
from ..cells import spec as cell_spec
from . import drc, lvs, pex
from .bench import RAW_FORMAT, Arc, Bench, BenchError, ngspice, read_raw, subckt_ports
from .cell import BUILD
from .cell import paths as cell_paths

REPO = Path(__file__).resolve().parents[2]
SRC = REPO / "block"
VERILOG = SRC / "apscan_block.v"
ROUTE_TCL = SRC / "route.tcl"
OUT = REPO / "build" / "block"
REPORT = REPO / "reports" / "block.md"
TOP = "apscan_block"
TAP = "apscan_tap"
FILLS = ("apscan_fill_4", "apscan_fill_2", "apscan_fill_1")
POWER = ("VDD", "VSS")
FLOW_HOME, PLATFORM = kit.FLOW_HOME, kit.ORFS_PLATFORM


class BlockError(RuntimeError):
    pass


# --- the netlist -----------------------------------------------------------------------
@dataclass
class Inst:
    master: str
    name: str
    conns: dict[str, str]  # formal pin (bit) -> net (bit)


@dataclass
class Netlist:
    top: str
    ports: list[tuple[str, str]]  # (bit name, direction), in declaration order
    insts: list[Inst]


def _bits(name: str, rng: tuple[int, int] | None) -> list[str]:
    if rng is None:
        return [name]
    msb, lsb = rng
    step = -1 if msb >= lsb else 1
    return [f"{name}[{i}]" for i in range(msb, lsb + step, step)]


def parse_verilog(path: Path, pins_of) -> Netlist:
    """A structural netlist: one module, scalar and vector ports and wires,
    instances with named connections (a bit, a whole vector or a scalar).
    pins_of(master) gives the master's pin bits (CDL order) to expand buses."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    m = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not m:
        raise BlockError(f"{path}: no module")
    top, header, body = m.groups()
    vectors: dict[str, tuple[int, int] | None] = {}
    ports = []
    decl = re.compile(r"\b(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)")
    for d, msb, lsb, name in decl.findall(header):
        rng = (int(msb), int(lsb)) if msb else None
        vectors[name] = rng
        ports += [(b, d) for b in _bits(name, rng)]
    for msb, lsb, names in re.findall(r"\bwire\s+(?:\[(\d+):(\d+)\]\s*)?([\w\s,]+);", body):
        for name in names.replace(",", " ").split():
            vectors[name] = (int(msb), int(lsb)) if msb else None

    def actual(expr: str) -> list[str]:
        expr = expr.strip()
        if re.fullmatch(r"\w+\[\d+\]", expr):
            return [expr]
        if expr in vectors:
            return _bits(expr, vectors[expr])
        raise BlockError(f"{path}: undeclared net {expr!r}")

    insts = []
    for master, name, conns in re.findall(r"\b(\w+)\s+(\w+)\s*\(\s*(\..*?)\)\s*;", body, re.S):
        formal = pins_of(master)
        got: dict[str, str] = {}
        for pin, expr in re.findall(r"\.([\w\\\[\]]+)\s*\(([^()]*)\)", conns):
            bits = [b for b in formal if b == pin or b.startswith(pin + "[")]
            nets = actual(expr)
            if not bits or len(bits) != len(nets):
                raise BlockError(f"{path}: {name}.{pin} ({len(bits)} bits) <- {expr} ({len(nets)} bits)")
            bits.sort(key=lambda b: -int(b[b.index("[") + 1:-1]) if "[" in b else 0)
            got.update(zip(bits, nets))
        missing = [b for b in formal if b not in got and b not in POWER]
        if missing:
            raise BlockError(f"{path}: {name} ({master}) leaves {', '.join(missing)} open")
        insts.append(Inst(master, name, got))
    return Netlist(top, ports, insts)


def cdl_pins(cdl: Path, cell: str) -> list[str]:
    return subckt_ports(cdl, cell)


def write_cdl(net: Netlist, cells_dir: Path, out: Path, verilog: Path = VERILOG) -> Path:
    """The block's CDL: the cells' subcircuits (from their CDL) and the top,
    written from the Verilog netlist; taps and fills have no devices and no
    place in the netlist (the kit's LVS drops empty layout cells)."""
    masters = sorted({i.master for i in net.insts})
    parts = [f"* {net.top}: written by apscan.flow.block from {verilog.name}\n"]
    for m in masters:
        parts.append(cell_paths(m, cells_dir)["cdl"].read_text())
    ports = [p for p, _ in net.ports] + list(POWER)
    lines = [f".SUBCKT {net.top} " + " ".join(ports)]
    for i in net.insts:
        pins = cdl_pins(cell_paths(i.master, cells_dir)["cdl"], i.master)
        nets = [p if p in POWER else i.conns[p] for p in pins]
        lines.append(f"X{i.name} " + " ".join(nets) + f" {i.master}")
    lines.append(".ENDS")
    out.write_text("\n".join(parts) + "\n" + "\n".join(lines) + "\n")
    return out


# --- placement ------------------------------------------------------------------------
@dataclass
class Place:
    name: str
    master: str
    x: float
    row: int

    @property
    def orient(self) -> str:  # DEF names: R0 upright; MX mirrored in Y (flipped about the x axis)
        return "R0" if self.row % 2 == 0 else "MX"


def scan_order(net: Netlist) -> list[Inst]:
    """The scan slices from the block's SI to its SO, following SI <- Z."""
    scan = {i.name: i for i in net.insts if "SI" in i.conns}
    order, want = [], "SI"
    while True:
        nxt = [i for i in scan.values() if i.conns["SI"] == want and i not in order]
        if not nxt:
            break
        order.append(nxt[0])
        want = nxt[0].conns[cell_spec(nxt[0].master).so_net]
    if len(order) != len(scan) or want != "SO":
        raise BlockError("the scan slices do not form one path SI -> ... -> SO")
    return order


def fill_row(x0: float, x1: float, row: int, tag: str) -> list[Place]:
    out, x, k = [], x0, 0
    while x1 - x > 1e-6:
        for f in FILLS:
            w = cell_spec(f).width
            if w <= x1 - x + 1e-6:
                out.append(Place(f"fill_{tag}_{k}", f, T.snap(x), row))
                x, k = x + w, k + 1
                break
        else:
            raise BlockError(f"row {row}: {x1 - x:.3f} um left that no fill slice fits")
    return out


def floorplan(net: Netlist) -> tuple[list[Place], float, float, dict[str, float]]:
    """Row 0: the scan slices abutted in scan order (SI at the left edge), then two
    taps. Row 1 (mirrored in Y, sharing the VSS rail at 7.56): the other slices,
    fill, and two taps under row 0's. The taps carry the VDD and VSS straps."""
    order = scan_order(net)
    others = [i for i in net.insts if i not in order]
    wt = cell_spec(TAP).width
    places, x = [], 0.0
    for i in order:
        places.append(Place(i.name, i.master, T.snap(x), 0))
        x += cell_spec(i.master).width
    x_tap = T.snap(x)
    x = 0.0
    for i in others:
        places.append(Place(i.name, i.master, T.snap(x), 1))
        x += cell_spec(i.master).width
    if x > x_tap + 1e-6:
        raise BlockError(f"row 1 ({x:.2f} um) is longer than the scan row ({x_tap:.2f} um)")
    places += fill_row(x, x_tap, 1, "1")
    for row in (0, 1):
        places += [Place(f"tap_{row}_vdd", TAP, x_tap, row), Place(f"tap_{row}_vss", TAP, T.snap(x_tap + wt), row)]
    width, height = T.snap(x_tap + 2 * wt), T.snap(2 * T.HEIGHT)
    col = T.col_x(0)  # the tap's Metal1 strap column
    straps = {"VDD_X": T.snap(x_tap + col), "VSS_X": T.snap(x_tap + wt + col), "STRAP_W": T.RAIL_W}
    return places, width, height, straps


def place_tcl(places: list[Place], out: Path) -> Path:
    lines = ["# written by apscan.flow.block: every slice on the 0.48 grid, FIRM",
             "set block [ord::get_db_block]", "set db [ord::get_db]",
             "proc put {name master x y orient} {",
             "  global block db",
             "  set inst [$block findInst $name]",
             "  if {$inst == \"NULL\"} { set inst [odb::dbInst_create $block [$db findMaster $master] $name] }",
             "  $inst setOrient $orient",
             "  $inst setLocation $x $y",
             "  $inst setPlacementStatus FIRM",
             "}"]
    dbu = 1000
    for p in places:
        lines.append(f"put {p.name} {p.master} {round(p.x * dbu)} {round(p.row * T.HEIGHT * dbu)} {p.orient}")
    out.write_text("\n".join(lines) + "\n")
    return out


# Pins on the top and bottom edges: Metal4, 0.20 wide, long enough alone for Mn.d (0.72)
PIN_W = T.WIRE["Metal4"]
PIN_LEN = T.snap(T.MIN_AREA["Metal4"] / PIN_W)


def pin_keepout(places: list[Place], macros: dict[str, dict], height: float) -> list[str]:
    """place_pins -exclude intervals (um): the stretches of the top and bottom edges where a
    slice's Metal4 (pin or obstruction, from its LEF) lies within a pin's length plus Mn.b
    of the edge, widened by half a pin and Mn.b on each side. The rows fill the die, so an
    edge pin reaches into the slices; place_pins does not look at a cell's Metal4."""
    space = T.SPACE["Metal4"]
    band, reach = PIN_LEN + space, PIN_W / 2 + space
    spans: dict[str, list[list[float]]] = {"bottom": [], "top": []}
    for p in places:
        m = macros[p.master]
        shapes = [s for pin in m["pins"].values() for s in pin.get("Metal4", [])] + m["obs"].get("Metal4", [])
        for pts in shapes:
            ys = [p.row * T.HEIGHT + (y if p.orient == "R0" else T.HEIGHT - y) for _, y in pts]
            xs = [p.x + x for x, _ in pts]
            for edge, near in (("bottom", min(ys) < band - 1e-6), ("top", max(ys) > height - band + 1e-6)):
                if near:
                    spans[edge].append([T.snap(min(xs) - reach), T.snap(max(xs) + reach)])
    out = []
    for edge, ivs in spans.items():
        merged: list[list[float]] = []
        for a, b in sorted(ivs):
            if merged and a <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        out += [f"{edge}:{a:g}-{b:g}" for a, b in merged]
    return out


# --- views and tools ----------------------------------------------------------------------
def write_lef(masters: list[str], cells_dir: Path, out: Path) -> Path:
    """apscan.flow.lef for the slices used, read from cells_dir."""
    from . import lef
    return lef.write(out, masters, cells_dir)


def tech_lef() -> Path:
    return kit.stdcell("lef", "sg13g2_tech.lef")


def run(cmd: list[str], log: Path, env: dict | None = None, cwd: Path | None = None) -> float:
    """Run a tool (tools.run, with `env` added to the tool environment) into `log`; seconds."""
    t = time.time()
    with open(log, "w") as f:
        proc = tools.run(cmd, env_extra=env, cwd=cwd, stdout=f)
    if proc.returncode != 0:
        raise BlockError(f"{cmd[0]} failed (exit {proc.returncode}), see {log}")
    return time.time() - t


TOP_METALS = ("TopMetal1", "TopMetal2")


def topmetal_fill_json(out: Path) -> Path:
    """A run-time copy of the ORFS platform's fill.json with its TopMetal1-2 rules
    only (density_fill in route.tcl): Metal1-5 are filled by metal_fill, closer
    to the kit's limits than the platform's 2 x 5 um pieces at 1.0 um from the
    wires allow. The platform's file is read, never changed."""
    rules = json.loads((PLATFORM / "fill.json").read_text())
    rules["layers"] = {k: v for k, v in rules["layers"].items() if k in TOP_METALS}
    if set(rules["layers"]) != set(TOP_METALS):
        raise BlockError(f"{PLATFORM / 'fill.json'}: no rules for {', '.join(TOP_METALS)}")
    dst = out / "fill_topmetal.json"
    dst.write_text(json.dumps(rules, indent=1) + "\n")
    return dst


def route(place: Path, lef_path: Path, width: float, height: float, straps: dict, out: Path,
          verilog: Path = VERILOG, pin_exclude: list[str] = ()) -> dict:
    env = {"PIN_LEN": f"{PIN_LEN:.3f}", "PIN_EXCLUDE": " ".join(pin_exclude),"TECH_LEF": str(tech_lef()), "SITE_LEF": str(kit.stdcell("lef", "sg13g2_stdcell.lef")),
           "APSCAN_LEF": str(lef_path), "VERILOG": str(verilog), "TOP": TOP,
           "DIE_W": f"{width:.3f}", "DIE_H": f"{height:.3f}", "PLACE_TCL": str(place),
           "SI_Y": f"{T.track_y(2):.3f}", "FILL_JSON": str(topmetal_fill_json(out)),
           "OUT_DEF": str(out / f"{TOP}.def"), "DRC_RPT": str(out / "route_drc.rpt"),
           **{k: f"{v:.3f}" for k, v in straps.items()}}
    log = out / "openroad.log"
    seconds = run(["openroad", "-exit", "-no_init", str(ROUTE_TCL)], log, env, out)
    text = log.read_text()
    rpt = out / "route_drc.rpt"
    violations = rpt.read_text().count("violation type") if rpt.exists() else None
    wl = re.findall(r"^Total wire length = ([\d.]+) um", text, re.M)
    layers = dict(re.findall(r"^Total wire length on LAYER (\w+) = ([\d.]+) um", text, re.M))
    if violations is None or not wl:
        raise BlockError(f"OpenROAD finished without a routing report, see {log}")
    return {"openroad_s": round(seconds, 1), "route_violations": violations, "wirelength_um": float(wl[-1]),
            "wirelength_by_layer_um": {k: float(v) for k, v in layers.items() if float(v)}}


def klayout_lyt(lef_path: Path, out: Path) -> Path:
    lyt = out / "klayout.lyt"
    run([sys.executable, str(FLOW_HOME / "util" / "generate_klayout_tech.py"),
         "--template", str(PLATFORM / "sg13g2.lyt"), "--output", str(lyt),
         "--lef-files", str(tech_lef()), str(lef_path), "--reference-dir", str(out),
         "--map-files", str(PLATFORM / "sg13g2.map")], out / "klayout_tech.log")
    return lyt


def def2gds(defp: Path, lyt: Path, gds_in: list[Path], gds: Path, out: Path) -> Path:
    run(["klayout", "-zz", "-rd", f"design_name={TOP}", "-rd", f"in_def={defp}",
         "-rd", "in_files=" + " ".join(str(g) for g in gds_in), "-rd", "seal_file=",
         "-rd", f"out_file={gds}", "-rd", f"tech_file={lyt}", "-rd", f"layer_map={PLATFORM / 'sg13g2.map'}",
         "-r", str(FLOW_HOME / "util" / "def2stream.py")], out / "def2stream.log")
    return gds


EDGE_SEAL = (39, 0)  # the kit filler fills EdgeSeal.holes: inside the chip's seal ring


def kit_fill(src: Path, gds: Path, out: Path) -> Path:
    """The kit's filler (scripts/filler.py) for Activ, GatPoly and TopMetal1-2
    dummies by the kit's own rules (Metal1-5 are filled by metal_fill, whose
    fill the kit's metal filler could only space out further: -rd no_metal). It
    fills the inside of the seal ring, which a block has not: a ring on EdgeSeal
    is drawn around the die area for the filler only and removed from its output."""
    work = out / "fill"
    work.mkdir(exist_ok=True)
    layout = kdb.Layout()
    layout.read(str(src))
    top = layout.cell(TOP)
    box = chip(layout, top).bbox()
    ring = layout.layer(*EDGE_SEAL)
    top.shapes(ring).insert(kdb.Region(box.enlarged(2000, 2000)) - kdb.Region(box))
    layout.write(str(work / "ringed.gds"))
    script = kit.klayout_tech() / "tech" / "scripts" / "filler.py"
    run(["klayout", "-zz", "-r", str(script), "-rd", f"output_file={work / 'filled.gds'}", "-rd", "no_metal",
         str(work / "ringed.gds")], work / "filler.log")
    layout = kdb.Layout()
    layout.read(str(work / "filled.gds"))
    layout.clear_layer(layout.layer(*EDGE_SEAL))
    layout.write(str(gds))
    return gds


FILL_LAYERS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
               "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
FILL, NOFILL, SLIT, PIN = 22, 23, 24, 2  # the kit's datatypes: filler, nofill, slit, pin
TRANS, NO_MET_FILLER = (26, 0), (160, 0)
# Metal fill (metal_fill): pieces of a grid of squares of side MFil.a2 (the largest fill
# the kit allows) with streets of these widths (in MFil.b, the fill space), ...
FILL_STREETS = (1.0, 1.4, 2.1)  # x MFil.b
# ... kept this many times MFil.c from every drawn shape of the layer ...
FILL_KEEP = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0)  # x MFil.c
# ... choosing for each layer the widest keep (least coupling to the signals) whose density
# (drawn + fill) falls in FILL_BAND, nearest its middle: 5 points over the kit's 35 %
# minimum (Mn.j), 10 under its 60 % maximum (Mn.k).
FILL_BAND = (0.40, 0.50)


def _um(x: float) -> int:
    """um -> dbu (1 nm) on the 5 nm grid."""
    return 5 * round(x * 200)


def _region(layout: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int]) -> kdb.Region:
    li = layout.find_layer(*ld)
    return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)).merged()


def chip(layout: kdb.Layout, top: kdb.Cell) -> kdb.Region:
    """The block's outline: the DEF's DIEAREA, which def2stream draws in the top cell on
    prBoundary.boundary (the platform's sg13g2.map), the purpose the cells' outlines use too."""
    li = layout.find_layer(*kit.LAYERS["prBoundary.boundary"])
    die = kdb.Region() if li is None else kdb.Region(top.shapes(li)).merged()
    if die.count() != 1:
        raise BlockError(f"{top.name}: want one die area on prBoundary.boundary in the top cell, found {die.count()}")
    return die


def fill_pieces(free: kdb.Region, box: kdb.Box, size: int, street: int, phase: tuple[int, int],
                width: int, space: int) -> kdb.Region:
    """free cut by a grid of size x size squares (streets of `street` between them,
    shifted by phase), each cut opened by a width x width square (so no part is
    narrower than width); pieces that still break width or space (a diagonal neck,
    two parts of one cut closer than space) are dropped."""
    pitch = size + street
    cuts = kdb.Region()
    for x in range(box.left - pitch + phase[0], box.right, pitch):
        for y in range(box.bottom - pitch + phase[1], box.top, pitch):
            cuts.insert(kdb.Box(x, y, x + size, y + size))
    half = width // 2
    pieces = (free & cuts).sized(-half).sized(half)
    bad = pieces.width_check(width).edges() + pieces.space_check(space).edges()
    return pieces - pieces.interacting(bad)


def metal_fill(src: Path, dst: Path) -> dict:
    """Metal1-5 fill (datatype 22) drawn into the top cell of src by the kit's
    metal filler rules, the stricter of the kit's two sources where they differ:
    a piece fits in MFil.a2 x MFil.a2 (5 um; M*Fil.a2), is at least MFil.a1 wide
    (2.0 um in the kit's tech json; its deck checks 1.0, M*Fil.a1), keeps MFil.b
    (0.6; deck 0.42, M*Fil.b) from other fill, at least MFil.c (0.42, M*Fil.c)
    from the layer's drawn shapes and pins, MFil.d (1.0) from TRANS, out of the
    layer's nofill, slit and NoMetFiller, and MFil.c inside the die area (so a
    neighbour's metal at its own edge is never nearer). Per layer the keep
    distance and street are chosen by FILL_BAND. Returns the facts per layer."""
    layout = kdb.Layout()
    layout.read(str(src))
    top = layout.cell(TOP)
    die = chip(layout, top)
    box, area = die.bbox(), die.area()
    size, width = _um(kit.rule("MFil.a2")), _um(kit.rule("MFil.a1"))
    space, keep0, trans_keep = _um(kit.rule("MFil.b")), _um(kit.rule("MFil.c")), _um(kit.rule("MFil.d"))
    inner = die.sized(-keep0)
    others = _region(layout, top, TRANS).sized(trans_keep) + _region(layout, top, NO_MET_FILLER)
    facts = {}
    lo, hi = FILL_BAND
    for name in METALS:
        num = FILL_LAYERS[name]
        drawn = (_region(layout, top, (num, 0)) + _region(layout, top, (num, PIN))).merged()
        if not _region(layout, top, (num, FILL)).is_empty():
            raise BlockError(f"{src}: {name} has fill already (metal_fill draws all of it)")
        blocked = others + _region(layout, top, (num, NOFILL)) + _region(layout, top, (num, SLIT))
        cands = []
        for k in FILL_KEEP:
            keep = _um(k * kit.rule("MFil.c"))
            free = inner - drawn.sized(keep) - blocked
            for st in FILL_STREETS:
                street = _um(st * kit.rule("MFil.b"))
                half = (size + street) // 2
                for phase in ((0, 0), (half, 0), (0, half), (half, half)):
                    p = fill_pieces(free, box, size, street, phase, width, space)
                    d = (drawn.area() + p.area()) / area
                    cands.append((d, keep, street, phase, p))
        band = [c for c in cands if lo <= c[0] <= hi]
        if band:
            d, keep, street, phase, pieces = max(band, key=lambda c: (c[1], -abs(c[0] - (lo + hi) / 2)))
        else:  # the most the rules allow under the band's top (no fill if the wires alone are over it)
            d, keep, street, phase, pieces = max((c for c in cands if c[0] <= hi), key=lambda c: c[0],
                                                 default=(drawn.area() / area, keep0, space, (0, 0), kdb.Region()))
        top.shapes(layout.layer(num, FILL)).insert(pieces)
        facts[name] = {"drawn_pct": round(100 * drawn.area() / area, 2), "fill_pct": round(100 * pieces.area() / area, 2),
                       "density_pct": round(100 * d, 2), "keep_um": keep / 1000, "street_um": street / 1000,
                       "pieces": pieces.count(), "max_pct": round(100 * max(c[0] for c in cands), 2)}
    dst.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(dst))
    return facts


def feol_room(gds: Path) -> dict:
    """Where Activ and GatPoly fill could go in the block, by the kit's filler rules,
    and the most density that room could give. Activ:filler keeps AFil.c1 (0.42)
    from Activ, AFil.c (1.1) from Cont and GatPoly, AFil.d (1.0) from NWell edges on
    both sides (the deck checks space and enclosure) and is at least AFil.a1 (1.0)
    wide; GatPoly:filler keeps GFil.d (1.1) from Activ, GatPoly, Cont, pSD, nSD:block,
    SalBlock, GFil.e (1.1) from NWell (outside it: the deck checks space only) and
    is at least GFil.b (0.7) wide. TRANS (1.0 / 1.1) and PWell:block (AFil.i 1.5)
    too. room_um2 is the area of the places a piece of the minimum width fits: an
    upper bound of the fill (spaces between pieces not even taken off)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(TOP)
    r = lambda ld: _region(layout, top, ld)  # noqa: E731
    die = chip(layout, top)
    area = die.area()
    activ = (r((1, 0)) + r((1, 20))).merged()  # drawn and mask, as the density deck counts
    gp, cont, nwell, psd, nbl = r((5, 0)), r((6, 0)), r((31, 0)), r((14, 0)), r((32, 0))
    nsd_block, salblock, pwb, trans = r((7, 21)), r((28, 0)), r((46, 21)), r(TRANS)
    band = lambda reg, d: reg.sized(d) - reg.sized(-d)  # noqa: E731  both sides of an edge
    out = {}
    keep = (activ.sized(_um(kit.rule("AFil.c1"))) + (cont + gp).sized(_um(kit.rule("AFil.c")))
            + band(nwell + nbl, _um(kit.rule("AFil.d"))) + trans.sized(_um(kit.rule("AFil.e")))
            + band(pwb, _um(kit.rule("AFil.i"))))
    for name, drawn, k, w, rule in (("Activ", activ, keep, kit.rule("AFil.a1"), "AFil.g"),
                                    ("GatPoly", gp, None, kit.rule("GFil.b"), "GFil.g")):
        if k is None:
            k = ((activ + gp + cont + psd + nsd_block + salblock).sized(_um(kit.rule("GFil.d")))
                 + ((nwell + nbl).sized(_um(kit.rule("GFil.e"))) - nwell - nbl)
                 + trans.sized(_um(kit.rule("GFil.f"))))
        free = die - k
        half = _um(w) // 2
        room = free.sized(-half).sized(half)
        out[name] = {"rule": rule, "limit_pct": round(100 * kit.rule(rule), 1),
                     "drawn_pct": round(100 * drawn.area() / area, 2), "free_um2": round(free.area() / 1e6, 3),
                     "room_um2": round(room.area() / 1e6, 3),
                     "max_pct": round(100 * (drawn.area() + room.area()) / area, 2),
                     "short_um2": round((kit.rule(rule) * area - drawn.area()) / 1e6, 1)}
    return out


def fill_shapes(gds: Path) -> dict[str, int]:
    """Layer -> number of dummy (filler datatype 22) shapes in a GDS."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    out = {}
    for name, num in FILL_LAYERS.items():
        li = layout.find_layer(num, 22)
        out[name] = 0 if li is None else kdb.Region(top.begin_shapes_rec(li)).count()
    return out


def lvs_deep(gds: Path, cdl: Path, run_dir: Path) -> tuple[bool, str]:
    """The kit's run_lvs.py in its hierarchical mode (--run_mode=deep), verdict as
    apscan.flow.lvs reads it. Flat mode (the default, which apscan.flow.lvs uses
    for one cell) merges the slices' own pin labels into the top nets (A|A[1]),
    and the kit's strict top-port check then fails on the names, not the circuit;
    deep mode keeps every slice a subcircuit, compared as such."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.kit_python(), str(kit.run_lvs_py()), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}",
           f"--topcell={TOP}", f"--run_dir={run_dir.resolve()}", "--run_mode=deep"]
    proc = tools.run(cmd, log=run_dir / "run_lvs.out")
    if proc.returncode != 0 and not (run_dir / f"{TOP}.lvsdb").exists():
        raise BlockError(f"run_lvs.py failed (see {run_dir}/run_lvs.out)")
    return lvs.verdict(run_dir, TOP)


def classify(run_dir: Path) -> tuple[dict[str, int], dict[str, str]]:
    """Split the DRC markers: (rule -> count of every marker that is not a global
    density marker, rule -> 'ratio % (limit %)' of the global density markers).
    A global density marker is one the kit's density deck writes as 'Global Density
    Violation' over the whole chip box; local windows and all else count as others."""
    import klayout.rdb as rdb
    other: dict[str, int] = {}
    glob: dict[str, str] = {}
    for path in sorted(run_dir.glob("*.lyrdb")):
        db = rdb.ReportDatabase("")
        db.load(str(path))
        for cat in db.each_category():
            for item in db.each_item_per_category(cat.rdb_id()):
                text = " ".join(str(v) for v in item.each_value())
                r = re.search(r"ratio_percent\s*:\s*([\d.]+)", text)
                lim = re.search(r"limit_percent\s*:\s*([\d.]+)\s*\((\w+)\)", text)
                if "Global Density Violation" in text and r and lim:
                    glob[cat.name()] = f"{float(r.group(1)):.1f} % ({lim.group(2)} {float(lim.group(1)):.0f} %)"
                else:
                    other[cat.name()] = other.get(cat.name(), 0) + 1
    return other, glob


def densities(run_dir: Path) -> dict[str, list[float | None]]:
    """Layer -> [density %, min %, max %] from the kit density deck's own table
    (its log), every layer it reports whether or not it has a marker."""
    logs = list(run_dir.glob("*_density.log"))
    if not logs:
        raise BlockError(f"{run_dir}: no density log (was density switched off?)")
    out: dict[str, list[float | None]] = {}
    pat = re.compile(r":\s*(\w+)\s+Density % =\s*([\d.]+)%\s*(?:\[(?:Min = ([\d.]+)%)?,?\s*(?:Max = ([\d.]+)%)?\])?")
    for line in logs[0].read_text().splitlines():
        m = pat.search(line)
        if m:
            out[m.group(1)] = [float(m.group(2))] + [float(g) if g else None for g in m.group(3, 4)]
    return out


# --- build and sign-off ---------------------------------------------------------------------
def say(msg: str) -> None:
    print(f"[block] {msg}", flush=True)


def build(cells_dir: Path = BUILD, out: Path = OUT, extract: bool = True, verilog: Path = VERILOG) -> dict:
    """Everything up to the signed-off GDS and (extract) its extracted netlist;
    returns the facts (also in <out>/block.json)."""
    t0 = time.time()
    cells_dir, out = cells_dir.resolve(), out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    net = parse_verilog(verilog, pins_in(cells_dir))
    for m in {i.master for i in net.insts} | {TAP, *FILLS}:
        need(m, cells_dir)
    places, width, height, straps = floorplan(net)
    masters = sorted({p.master for p in places})
    lef_path = write_lef(masters, cells_dir, out / "apscan.lef")
    place = place_tcl(places, out / "place.tcl")
    facts: dict = {"top": TOP, "width_um": width, "height_um": height, "area_um2": round(width * height, 3)}
    say(f"{len(places)} slices placed, {width:.2f} x {height:.2f} um; OpenROAD: power, pins, route, fill")
    from . import lef
    keepout = pin_keepout(places, lef.read(lef_path.read_text()), height)
    facts.update(route(place, lef_path, width, height, straps, out, verilog, keepout))
    if facts["route_violations"]:
        raise BlockError(f"OpenROAD left {facts['route_violations']} routing violations ({out}/route_drc.rpt)")
    say(f"routed in {facts['openroad_s']:.0f} s; DEF -> GDS, metal fill, kit filler")
    routed = def2gds(out / f"{TOP}.def", klayout_lyt(lef_path, out),
                     [cell_paths(m, cells_dir)["gds"] for m in masters], out / f"{TOP}_routed.gds", out)
    metal = out / "fill" / f"{TOP}_metal.gds"
    facts["metal_fill"] = metal_fill(routed, metal)
    gds = kit_fill(metal, out / f"{TOP}.gds", out)
    orfs, ours, final = fill_shapes(routed), fill_shapes(metal), fill_shapes(gds)
    facts["fill_shapes"] = {k: [orfs[k], ours[k] - orfs[k], final[k] - ours[k]]  # [ORFS, metal_fill, kit]
                            for k in FILL_LAYERS}
    facts["feol_room"] = feol_room(gds)
    cdl = write_cdl(net, cells_dir, out / f"{TOP}.cdl", verilog)
    area = {m: cell_spec(m).width * T.HEIGHT for m in masters}
    logic = sum(area[p.master] for p in places if p.master not in (TAP, *FILLS))
    facts.update({"instances": {p.name: [p.master, p.x, p.row, p.orient] for p in places},
                  "logic_area_um2": round(logic, 3),
                  "utilisation": round(logic / (width * height), 4),
                  "tap_fill_area_um2": round(sum(area[p.master] for p in places) - logic, 3),
                  "straps": straps})
    say("kit DRC and LVS" + (", kpex" if extract else "") + " side by side")
    with ThreadPoolExecutor(3) as pool:
        drc_job = pool.submit(drc.run, gds, TOP, out / "drc", True)
        lvs_job = pool.submit(lvs_deep, gds, cdl, out / "lvs")
        pex_job = pool.submit(extract_timed, out, cells_dir) if extract else None
        counts = drc_job.result()
        ok, why = lvs_job.result()
        facts["signoff_s"] = round(time.time() - t0, 1)
        say(f"DRC {sum(counts.values())} marker(s), LVS {'match' if ok else 'MISMATCH'}")
        pex_s = pex_job.result() if pex_job else None
    other, glob = classify(out / "drc")
    if sum(counts.values()) != sum(other.values()) + len(glob):
        raise BlockError(f"DRC markers do not add up: {counts} vs {other} + {glob}")
    facts["drc"] = {"total": sum(counts.values()), "other": other, "global_density": glob,
                    "density": densities(out / "drc")}
    facts["lvs"] = {"match": ok, "why": why}
    if pex_s is not None:
        facts["pex_s"] = pex_s
    facts["build_s"] = round(time.time() - t0, 1)
    save(facts, out, fresh=True)
    return facts


def need(m: str, cells_dir: Path) -> None:
    for kind in ("gds", "cdl"):
        if not cell_paths(m, cells_dir)[kind].exists():
            raise BlockError(f"{cell_paths(m, cells_dir)[kind]} missing: build {m} first "
                             f"(for s in gds cdl drc lvs; do python -m apscan $s {m}; done)")


def pins_in(cells_dir: Path):
    """A master's pins (CDL order) from its CDL in cells_dir."""
    def pins(m: str) -> list[str]:
        need(m, cells_dir)
        return cdl_pins(cell_paths(m, cells_dir)["cdl"], m)
    return pins


def save(facts: dict, out: Path, fresh: bool = False) -> None:
    path = out / "block.json"
    old = json.loads(path.read_text()) if path.exists() and not fresh else {}
    old.update(facts)
    path.write_text(json.dumps(old, indent=1))


# --- simulation -------------------------------------------------------------------------
N = 8
F, H, L = "000", "001", "011"  # functional, hold, load SI (Table 2)
FLUSH_HOLD = 5  # steps SI holds each level while both groups load: room for eight stages at ss125


# the metal fill is floating islands joined to the nets by capacitors only: a
# 1 TOhm shunt on every node gives them a DC path (no effect on the waveforms)
SHUNT = ".option rshunt=1e12"


def node(bit: str) -> str:
    """A SPICE-safe node name for a port bit: A[3] -> A_3, \\$113 -> n113."""
    return bit.replace("[", "_").replace("]", "").replace("\\$", "n")


def wrapper(netlist: Path, out: Path) -> Path:
    """A subcircuit with SPICE-safe port names around the extracted block."""
    ports = subckt_ports(netlist, TOP)
    text = (f".include {netlist.resolve()}\n.SUBCKT {TOP}_tb {' '.join(node(p) for p in ports)}\n"
            f"X0 {' '.join(node(p) for p in ports)} {TOP}\n.ENDS\n")
    out.write_text(text)
    return out


def stage_nets(net: Netlist) -> list[tuple[Inst, str, str]]:
    """(instance, SC group port, Z net) per stage in scan order."""
    return [(i, i.conns["SC[0]"].split("[")[0], i.conns[cell_spec(i.master).so_net]) for i in scan_order(net)]


def shift_program(net: Netlist) -> tuple[list[dict[str, int]], list[str], int]:
    """Fig. 14 on eight stages: functional reset (SC=000, A=B=0), hold, then per SI
    bit L1 load / hold / L2 load / hold (011 <-> 001, one bit at a time) with SI
    = 0 1 0 0 0 0: the stages load 0, then a single 1 walks through all eight and
    out at SO, then 0 again. Then both groups load (the path is transparent) and SI
    rises, then falls, each held for FLUSH_HOLD steps: the SI -> SO flush delay.
    Returns steps, names, the first flush step."""
    groups = sorted({g for _, g, _ in stage_nets(net)})  # L1SC, L2SC
    si_bits = [0, 1] + [0] * (N // 2)
    seq = [(0, F, F), (0, H, H)]
    for b in si_bits:
        seq += [(b, L, H), (b, H, H), (b, H, L), (b, H, H)]
    flush = len(seq)
    seq += [(0, L, H), (0, L, L)] + [(1, L, L)] * FLUSH_HOLD + [(0, L, L)] * FLUSH_HOLD + [(0, L, H), (0, H, H)]
    steps, names = [], []
    for si, c1, c2 in seq:
        st = {p: 0 for p, d in net.ports if d == "input"}  # the clock pins rest at 0
        st["SI"] = si
        for g, code in zip(groups, (c1, c2)):
            for k in range(3):
                st[f"{g}[{k}]"] = int(code[2 - k])
        steps.append(st)
        names.append(f"SI={si} {groups[0]}={c1} {groups[1]}={c2}")
    return steps, names, flush


def shift_expect(net: Netlist, steps: list[dict[str, int]]) -> list[dict[str, int]]:
    stages = stage_nets(net)
    z = {zn: 0 for _, _, zn in stages}
    out = []
    for st in steps:
        new = dict(z)
        prev_z = None
        for inst, g, zn in stages:
            si = st["SI"] if prev_z is None else new[prev_z]  # a loading chain ripples
            one = {f"SC[{k}]": st[f"{g}[{k}]"] for k in range(3)}
            one.update({"A": st[inst.conns["A"]], "B": st[inst.conns["B"]], "SI": si})
            new[zn] = scelem.settle([one], z[zn])[0]["Z"]
            prev_z = zn
        z = new
        out.append(dict(z))
    return out


def level_at(raw: dict[str, list[float]], name: str, t: float) -> float:
    """A saved vector at time t (linear interpolation)."""
    import bisect
    times, v = raw["time"], raw[name]
    j = min(max(bisect.bisect_left(times, t), 1), len(times) - 1)
    t0, t1 = times[j - 1], times[j]
    return v[j - 1] + (v[j] - v[j - 1]) * ((t - t0) / (t1 - t0) if t1 > t0 else 0.0)


def simulate_shift(net: Netlist, tb: Path, corner: str, out: Path) -> dict:
    """The shift on the extracted block. Levels are read from the waveform at 98 %
    of every step that ends a run of equal steps (repeated steps give a slow event
    more time); a level must be below 20 % or above 80 % of VDD and the expected bit."""
    steps, names, flush = shift_program(net)
    expect = shift_expect(net, steps)
    outputs = [zn for _, _, zn in stage_nets(net)]
    period = 3e-9
    _, vdd, _ = kit.corner(corner)
    arcs = [Arc("flush_r", flush + 2, node("SI"), node("SO"), "rise", "rise"),
            Arc("flush_f", flush + 2 + FLUSH_HOLD, node("SI"), node("SO"), "fall", "fall")]
    inputs = list(steps[0])
    saved = inputs + outputs
    bench = Bench(f"{TOP}_tb", tb, [node(p) for p in inputs], [node(p) for p in outputs + ["GCLK"]],
                  [{node(k): v for k, v in st.items()} for st in steps], arcs=arcs, period=period,
                  raw=True, extra=SHUNT + "\n.save " + " ".join(f"v({node(p)})" for p in saved))
    t = time.time()
    res = bench.run(corner, out / "sim")
    seconds = time.time() - t
    raw_path = out / "sim" / f"shift_{corner}.raw"
    (out / "sim" / f"{TOP}_tb_{corner}.raw").replace(raw_path)
    raw = read_raw(raw_path)
    fails = []
    for k, want in enumerate(expect):
        if k + 1 < len(steps) and steps[k + 1] == steps[k]:
            continue
        for pin, bit in want.items():
            v = level_at(raw, f"v({node(pin).lower()})", (k + 0.98) * period)
            got = 1 if v >= 0.8 * vdd else 0 if v <= 0.2 * vdd else None
            if got != bit:
                fails.append(f"step {k} ({names[k]}): {pin}={v:.3f} V, want {bit}")
    so_one = [k for k, w in enumerate(expect[:flush]) if w["SO"] == 1]
    return {"steps": len(steps), "period_ns": period * 1e9, "failures": fails, "sim_s": round(seconds, 1),
            "flush_rise_ps": _ps(res.delay("flush_r")), "flush_fall_ps": _ps(res.delay("flush_f")),
            "so_high_steps": [so_one[0], so_one[-1]] if so_one else None, "raw": str(raw_path)}


def _ps(v: float | None) -> float | None:
    return None if v is None else round(v * 1e12, 1)


# the clock test: CLK and TCLK free-running and unrelated; EN and TM change once or twice
CLK_T, TCLK_T = 4e-9, 5.48e-9
_ns = 1e-9
# EN on while CLK is low, TM 0 -> 1 in the middle of a CLK high phase (the worst case
# for a plain mux), EN off while TM holds the gate open (TE), TM back to 0, EN on
CLOCK_EVENTS = [(12.4 * _ns, "EN", 1), (26.0 * _ns, "TM", 1), (48.4 * _ns, "EN", 0),
                (60.8 * _ns, "TM", 0), (76.4 * _ns, "EN", 1)]
CLOCK_END = 96 * _ns
# (from, to, expected GCLK period): the clock GCLK must follow there (None: stays low)
CLOCK_WINDOWS = [(5 * _ns, 12 * _ns, None), (15 * _ns, 25 * _ns, CLK_T), (40 * _ns, 60 * _ns, TCLK_T),
                 (70 * _ns, 76 * _ns, None), (82 * _ns, CLOCK_END, CLK_T)]
MARGIN = 0.25e-9  # a pulse is full when it lasts at least the shorter half period minus this


def _edges(period: float) -> list[tuple[float, int]]:
    t, lvl, out = period / 4, 1, []
    while t < CLOCK_END:
        out.append((t, lvl))
        t, lvl = t + period / 2, 1 - lvl
    return out


def _pwl(level0: int, edges: list[tuple[float, int]], vdd: float, ramp: float) -> str:
    pts, lvl = [f"0 {level0 * vdd}"], level0
    for t, new in edges:
        if new != lvl:
            pts += [f"{t - ramp / 2:.5e} {lvl * vdd}", f"{t + ramp / 2:.5e} {new * vdd}"]
            lvl = new
    return " ".join(pts)


def crossings(t: list[float], v: list[float], level: float) -> list[tuple[float, int]]:
    out = []
    for i in range(1, len(v)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0) != (b < 0):
            out.append((t[i - 1] + (t[i] - t[i - 1]) * a / (a - b), int(b >= 0)))
    return out


def runts(t: list[float], v: list[float], vdd: float) -> list[float]:
    """Times where v left a logic band (20 % / 80 %) and fell back without reaching the other."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    band, left, out = None, None, []
    for ti, vi in zip(t, v):
        now = 0 if vi < lo else 1 if vi > hi else None
        if now is None:
            left = left if left is not None else ti
            continue
        if band is not None and now == band and left is not None:
            out.append(left)
        band, left = now, None
    return out


def simulate_clock(net: Netlist, netlist: Path, tb: Path, corner: str, out: Path) -> dict:
    """GCLK while the mux switches CLK -> TCLK -> CLK (TM) and EN gates: no runt
    pulse, every pulse full width, the right clock (or none) in every window."""
    section, vdd, temp = kit.corner(corner)
    ramp = Bench(TOP, netlist, [], [], []).ramp()  # the function benches' input ramp
    ports = subckt_ports(netlist, TOP)
    if "TCLK" not in ports:
        raise BlockError(f"{netlist}: no test clock TCLK among the block's ports")
    waves = {"CLK": (0, _edges(CLK_T)), "TCLK": (0, _edges(TCLK_T)),
             "TM": (0, [(t, v) for t, p, v in CLOCK_EVENTS if p == "TM"]),
             "EN": (0, [(t, v) for t, p, v in CLOCK_EVENTS if p == "EN"])}
    quiet = {p: 0 for p, d in net.ports if d == "input" and p not in waves}
    outputs = [p for p, d in net.ports if d == "output"]
    lines = [f"* clock mux and gate of {TOP} at {corner}", f".lib cornerMOSlv.lib {section}",
             f".include {tb.resolve()}", f".temp {temp}", SHUNT, f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"XDUT {' '.join(node(p) for p in ports)} {TOP}_tb"]
    lines += [f"V{node(p)} {node(p)} 0 PWL({_pwl(l0, e, vdd, ramp)})" for p, (l0, e) in waves.items()]
    lines += [f"V{node(p)} {node(p)} 0 0" for p in quiet]
    lines += [f"CL{node(p)} {node(p)} 0 5f" for p in outputs]
    lines += [".save " + " ".join(f"v({p})" for p in [*waves, "GCLK"]), f".tran {ramp / 20:.3e} {CLOCK_END:.4e} 0 {ramp / 8:.3e}",
              ".control", "set noaskquit", "run", RAW_FORMAT, f"write clock_{corner}.raw", ".endc", ".end"]
    sim = out / "sim"
    sim.mkdir(parents=True, exist_ok=True)
    deck = sim / f"clock_{corner}.spice"
    t0 = time.time()
    try:
        ngspice("\n".join(lines) + "\n", sim, f"clock_{corner}")
    except BenchError as err:
        raise BlockError(str(err)) from None
    if not (sim / f"clock_{corner}.raw").exists():
        raise BlockError(f"ngspice wrote no clock_{corner}.raw ({deck})")
    raw = read_raw(sim / f"clock_{corner}.raw")
    t, v = raw["time"], raw["v(gclk)"]
    keep = [k for k, x in enumerate(t) if x >= CLOCK_WINDOWS[0][0]]
    t, v = [t[k] for k in keep], [v[k] for k in keep]
    xs = crossings(t, v, vdd / 2)
    widths = [(b[0] - a[0], a[1]) for a, b in zip(xs, xs[1:])]
    fails = [f"runt at {x * 1e9:.2f} ns" for x in runts(t, v, vdd)]
    limit = min(CLK_T, TCLK_T) / 2 - MARGIN
    fails += [f"{'high' if h else 'low'} pulse of {w * 1e9:.3f} ns" for w, h in widths if w < limit]
    rises = [x for x, e in xs if e]
    for a, b, want in CLOCK_WINDOWS:
        inside = [x for x in rises if a <= x <= b]
        if want is None:
            if inside:
                fails.append(f"GCLK rises in {a * 1e9:.0f}-{b * 1e9:.0f} ns, where it is gated off")
        else:
            periods = [y - x for x, y in zip(inside, inside[1:])]
            if len(periods) < 1 or any(abs(p - want) > 0.05 * want for p in periods):
                fails.append(f"GCLK in {a * 1e9:.0f}-{b * 1e9:.0f} ns does not follow the {want * 1e9:.1f} ns clock")
    return {"failures": fails, "sim_s": round(time.time() - t0, 1), "events_ns": [(x * 1e9, p, b) for x, p, b in CLOCK_EVENTS],
            "min_high_ns": round(min((w for w, h in widths if h), default=0) * 1e9, 3),
            "min_low_ns": round(min((w for w, h in widths if not h), default=0) * 1e9, 3),
            "limit_ns": round(limit * 1e9, 3), "raw": str(sim / f"clock_{corner}.raw")}


def flat_copy(gds: Path, dst: Path) -> Path:
    """The block flattened, with only its own labels: the slices' pin labels would
    name the nets after the slices' pins (A|A[1]) in the flat extraction."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(TOP)
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for li in layout.layer_indexes():
                texts = [sh for sh in cell.shapes(li).each(kdb.Shapes.STexts)]
                for sh in texts:
                    cell.shapes(li).erase(sh)
    top.flatten(-1, True)
    dst.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(dst))
    return dst


def extract_timed(out: Path = OUT, cells_dir: Path = BUILD) -> float:
    """kpex (2.5D, CC) of the final GDS, flat (the slices' own wires and devices
    with the routing, the fill and their coupling), against the block's CDL; seconds."""
    t = time.time()
    flat = flat_copy(out / f"{TOP}.gds", out / "pex_flat" / f"{TOP}.gds")
    pex.run(flat, out / f"{TOP}.cdl", TOP, out / f"{TOP}.pex.spice", mode="CC")
    return round(time.time() - t, 1)


def lvs_spice(out: Path = OUT) -> Path:
    """The kit LVS's extracted netlist of the block as an ngspice netlist: the
    layout's own devices (W, L, AS/AD, PS/PD as drawn) and connectivity, no wire
    parasitics. The kit's models are subcircuits: M lines become X lines."""
    cir = out / "lvs" / f"{TOP}_extracted.cir"
    if not cir.exists():
        raise BlockError(f"{cir} missing: run the block's LVS first")
    text = re.sub(r"^M", "XM", cir.read_text(), flags=re.M)
    dst = out / f"{TOP}.lvs.spice"
    dst.write_text(text)
    return dst


def simulate(corners: list[str], cells_dir: Path = BUILD, out: Path = OUT, source: str = "pex",
             verilog: Path = VERILOG, clock: bool = True) -> dict:
    """The scan shift (and the clock test) at each corner, side by side. source
    'pex': the kpex netlist (extracted first if missing or older than the GDS);
    'lvs': the kit LVS's device netlist (quick: the CI test)."""
    cells_dir, out = cells_dir.resolve(), out.resolve()
    net = parse_verilog(verilog, pins_in(cells_dir))
    if source == "lvs":
        netlist = lvs_spice(out)
    else:
        netlist = out / f"{TOP}.pex.spice"
        if not netlist.exists() or netlist.stat().st_mtime < (out / f"{TOP}.gds").stat().st_mtime:
            say("extracting the block (kpex)")
            save({"pex_s": extract_timed(out, cells_dir)}, out)
    tb = wrapper(netlist, out / f"{TOP}_tb.spice")
    facts = {}
    for c in corners:
        say(f"simulate {c}: scan shift{' and clock' if clock else ''}, {source} netlist")
        with ThreadPoolExecutor(2) as pool:
            shift = pool.submit(simulate_shift, net, tb, corner=c, out=out)
            clk = pool.submit(simulate_clock, net, netlist, tb, corner=c, out=out) if clock else None
            facts[c] = {"shift": shift.result(), **({"clock": clk.result()} if clk else {})}
    if source == "pex":
        old = json.loads((out / "block.json").read_text()).get("sim", {})
        save({"sim": {**old, **facts}}, out)
    return facts


# --- report --------------------------------------------------------------------------------
def plot_shift(raw_path: Path, png: Path, net: Netlist, vdd: float) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    raw = read_raw(raw_path)
    t = [x * 1e9 for x in raw["time"]]
    stages = stage_nets(net)
    traces = [("SI", "SI")] + [(f"{g}[1]", g + " load") for g in sorted({g for _, g, _ in stages})]
    traces += [(zn, f"{zn} (stage {k + 1})") for k, (_, _, zn) in enumerate(stages)]
    fig, ax = plt.subplots(figsize=(8, 4.2), dpi=110)
    for k, (pin, label) in enumerate(traces):
        y0 = (len(traces) - 1 - k) * 1.5
        ax.plot(t, [y0 + v / vdd for v in raw[f"v({node(pin).lower()})"]], lw=0.9)
        ax.text(-1, y0 + 0.3, label, ha="right", fontsize=7)
    ax.set_yticks([])
    ax.set_xlabel("time (ns)")
    ax.set_title(f"{TOP}: scan shift through eight stages (extracted, {raw_path.stem.split('_')[-1]})", fontsize=9)
    ax.set_xlim(t[0], t[-1])
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def report(out: Path = OUT, cells_dir: Path = BUILD) -> Path:
    f = json.loads((out / "block.json").read_text())
    net = parse_verilog(VERILOG, pins_in(cells_dir))
    sims = f.get("sim", {})
    png = REPORT.with_name("block_shift.png")
    if "tt27" in sims:
        plot_shift(Path(sims["tt27"]["shift"]["raw"]), png, net, kit.corner("tt27")[1])
    other = f["drc"]["other"]
    dens = f["drc"]["global_density"]
    lines = [f"# Demonstrator block `{TOP}`", "",
             "Written by `python -m apscan.flow.block --report` (`make block`) from "
             "build/block/block.json; how it is built: [docs/block.md](../docs/block.md).", "",
             "| | |", "|---|---|",
             f"| size | {f['width_um']:.2f} x {f['height_um']:.2f} um = {f['area_um2']:.1f} um2 |",
             f"| slices with devices | {f['logic_area_um2']:.1f} um2: utilisation {100 * f['utilisation']:.1f} % "
             f"(taps and fill {f['tap_fill_area_um2']:.1f} um2) |",
             f"| routed wire length | {f['wirelength_um']:.0f} um ("
             + ", ".join(f"{k} {v:.0f}" for k, v in f["wirelength_by_layer_um"].items()) + ") |",
             f"| OpenROAD run time | {f['openroad_s']:.0f} s (floorplan, power grid, pins, global and detailed "
             f"route, TopMetal fill); detailed-route violations {f['route_violations']} |",
             f"| DRC (kit, main + extra decks, density on) | {sum(other.values())} violations"
             + (": " + ", ".join(f"{r} x{n}" for r, n in sorted(other.items())) if other else "") + " |",
             "| DRC global density markers (see docs/block.md) | " + (", ".join(
                 f"{r} {v}" for r, v in sorted(dens.items())) or "none") + " |",
             "| density after fill (kit deck's table: value [min, max]) | " + ", ".join(
                 f"{k} {v:.1f} % [{lo:.0f}, {hi:.0f}]" if hi is not None else f"{k} {v:.1f} % [{lo:.0f}, -]"
                 for k, (v, lo, hi) in f["drc"]["density"].items() if lo is not None) + " |",
             "| Metal1-5 fill (metal_fill: keep from the wires / street / pieces -> drawn + fill; "
             "the most the kit's fill rules allow) | " + ", ".join(
                 f"{k} {m['keep_um']:.2f} / {m['street_um']:.2f} um / {m['pieces']} -> {m['drawn_pct']:.1f} + "
                 f"{m['fill_pct']:.1f} % (max {m['max_pct']:.1f} %)" for k, m in f["metal_fill"].items()) + " |",
             "| room for Activ / GatPoly fill (kit rules; see docs/block.md) | " + ", ".join(
                 f"{k}: {r['room_um2']:.2f} um2 (free of every keep-out {r['free_um2']:.2f} um2), so at most "
                 f"{r['max_pct']:.2f} % < {r['limit_pct']:.0f} % ({r['rule']}; {r['short_um2']:.1f} um2 short)"
                 for k, r in f["feol_room"].items()) + " |",
             "| fill shapes added, ORFS (TopMetal) + metal_fill + kit filler | " + ", ".join(
                 f"{k} {a} + {b} + {c}" for k, (a, b, c) in f["fill_shapes"].items()) + " |",
             f"| LVS (kit) against build/block/{TOP}.cdl | {'match' if f['lvs']['match'] else 'MISMATCH'} "
             f"({f['lvs']['why']}) |",
             f"| run time (wall clock) | {f['signoff_s']:.0f} s to a signed-off GDS (LEF, OpenROAD, GDS, fill, DRC "
             f"and LVS side by side); kpex {f.get('pex_s', 0):.0f} s (beside DRC and LVS) |",
             ""]
    if sims:
        lines += ["## After layout (kpex CC of the final GDS, flat, fill included; ngspice)", "",
                  "| corner | scan shift (eight stages, 0 1 0) | SI -> SO through eight stages "
                  "(both groups loading), rise / fall | clock mux + gate |",
                  "|---|---|---|---|"]
        for c, s in sims.items():
            sh, ck = s["shift"], s["clock"]
            lines.append(f"| {c} | {'pass' if not sh['failures'] else 'FAIL: ' + sh['failures'][0]} "
                         f"({sh['steps']} steps of {sh['period_ns']:.0f} ns, {sh['sim_s']:.0f} s) | "
                         f"{sh['flush_rise_ps']} / {sh['flush_fall_ps']} ps | "
                         f"{'pass' if not ck['failures'] else 'FAIL: ' + ck['failures'][0]}: shortest pulse "
                         f"high {ck['min_high_ns']} ns, low {ck['min_low_ns']} ns (limit {ck['limit_ns']} ns) |")
        lines += ["", "![scan shift](block_shift.png)", ""]
    REPORT.write_text("\n".join(lines) + "\n")
    return REPORT


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m apscan.flow.block", description=__doc__.split("\n")[0])
    ap.add_argument("--corners", nargs="*", default=["tt27"])
    ap.add_argument("--cells", type=Path, default=BUILD)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--no-build", action="store_true", help="reuse the routed, signed-off block in --out")
    ap.add_argument("--report", action="store_true", help="write reports/block.md and block_shift.png")
    a = ap.parse_args(argv)
    bad = 0
    if not a.no_build:
        f = build(a.cells, a.out)
        other = sum(f["drc"]["other"].values())
        print(f"[block] {f['width_um']:.2f} x {f['height_um']:.2f} um, OpenROAD {f['openroad_s']:.0f} s, "
              f"wire {f['wirelength_um']:.0f} um; DRC {other} violation(s) "
              f"(+ global density: {', '.join(f['drc']['global_density']) or 'none'}); "
              f"LVS {'match' if f['lvs']['match'] else 'MISMATCH'} ({f['lvs']['why']})", flush=True)
        bad += bool(other) or not f["lvs"]["match"]
    if a.corners:
        sims = simulate(a.corners, a.cells, a.out)
        for c in a.corners:
            for what in ("shift", "clock"):
                for msg in sims[c][what]["failures"][:10]:
                    print(f"  FAIL {c} {what}: {msg}")
                bad += bool(sims[c][what]["failures"])
            print(f"[block] {c}: shift {'pass' if not sims[c]['shift']['failures'] else 'FAIL'}, flush "
                  f"{sims[c]['shift']['flush_rise_ps']} / {sims[c]['shift']['flush_fall_ps']} ps; clock "
                  f"{'pass' if not sims[c]['clock']['failures'] else 'FAIL'}", flush=True)
    if a.report:
        print(report(a.out, a.cells))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
