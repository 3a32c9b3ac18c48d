"""The platform's power-grid via stacks on every slice's rails, checked with the kit's DRC and LVS.

ORFS's ihp-sg13g2 platform (its pdn.tcl) runs Metal1 followpins on every rail and TopMetal1
stripes across them; pdngen drops a Via1..TopVia1 stack, with pads on Metal2..Metal5, at
every crossing of a stripe with a followpin of its net. `platform_stack` runs plain OpenROAD
once (the platform's tech and stdcell LEF, make_tracks.tcl and pdn.tcl sourced unchanged,
an empty floorplan), writes DEF and reads one crossing back: its shapes per kit layer (the
VIAS section and the placed vias and fill at the crossing) and where the stripes of each
net fall on the site grid of the rows. Cached in <out>/stack.json, keyed by the platform's
files, the OpenROAD version and this module.

Where a stack can land on a slice: rows start at the core's edge and the stripes at the
core's edge + offset + k * pitch, so a stack centre lies at one of a few phases modulo the
site width from a slice's origin (pitch 75.6 um is 157.5 sites: two phases per net, 0.24 um
apart), and at width - phase for a slice the placer may flip left to right (LEF SYMMETRY Y:
every slice without the scan path's stubs at its edges). A slice's width and stubs are read
from its GDS, as built. `positions` lists every such centre from -reach to width + reach
(reach: the stack's longest half-length along the rail plus the kit's widest metal spacing,
Mn.e), each with the net of the stripe there.

`harness` draws copies of the slice side by side in one GDS, the followpins running through
all copies; each copy carries the stacks of some positions (VSS: y = 0 and 7.56; VDD: 3.78),
each with its stripe over the copy. Stacks on one copy are `spacing` apart: farther than
twice the reach plus a stripe and TM1.b, so no rule sees two of them at once and each meets
the slice as it would alone (a clock mux takes four per copy).
`run` puts every harness asked for (and any extra GDS, such as a planted fault alone) on one
sheet (drc.sheet) through one run of the kit's run_drc.py (--no_density, two
threads): its fixed cost, half a minute, is paid once, not per slice. Each harness must have
no marker, and the kit's run_lvs.py on its own GDS must match a netlist of one slice
instance per copy (the stacks touch VDD and VSS only; the slice's pin labels move to the
copies as <pin>_<k>, the netlist's names). Markers are traced back to their harness and
stack (position, rail, rule, the height of the slice's edge they face); LVS shorts are named
from the extracted netlist; `touching` lists where a stack touches the slice's metal.

    python -m apscan.flow.viastack [--out DIR] [--build DIR] [--stack] [cell ...]
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import kit, tools
from .. import template as T
from ..cells import CELLS
from ..layout.geom import nm
from . import abut, drc, lvs

REPO = Path(__file__).resolve().parents[2]
OUT = REPO / "build" / "viastack"
BUILD = REPO / "build" / "cells"
THREADS = 2  # KLayout threads of the kit's DRC (run_drc.py --density_thr sets them for every deck)
# the stack, bottom to top (LEF names, as the kit's layer map names the drawing layers)
STACK_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
                "Metal5", "TopVia1", "TopMetal1")
PAD_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5")  # kit.PDN_STACK_PADS
# an empty design on a floorplan wide enough for two stripes of each net (both phases)
DIE, CORE = (0, 0, 200, 200), (20, 20, 180, 180)
TCL = """\
set p $::env(PLATFORM_DIR)
read_lef $p/lef/sg13g2_tech.lef
read_lef $p/lef/sg13g2_stdcell.lef
read_verilog $::env(VERILOG)
link_design viastack
initialize_floorplan -die_area {%s} -core_area {%s} -site CoreSite
source $p/make_tracks.tcl
source $p/pdn.tcl
pdngen
write_def $::env(DEF)
""" % (" ".join(map(str, DIE)), " ".join(map(str, CORE)))


class ViaStackError(RuntimeError):
    pass


# --- the kit's layer numbers ------------------------------------------------------------------
def kit_layers() -> dict[str, tuple[int, int]]:
    """Drawing layer -> (GDS layer, datatype) of every stack layer, from the kit's layer
    properties (sg13g2.lyp); they must agree with kit.LAYERS where it names them."""
    text = (kit.klayout_tech() / "tech" / "sg13g2.lyp").read_text()
    found = {m.group(1): (int(m.group(2)), int(m.group(3))) for m in
             re.finditer(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)", text)}
    out = {}
    for name in STACK_LAYERS:
        if name not in found:
            raise ViaStackError(f"the kit's sg13g2.lyp has no {name}.drawing")
        if name in kit.LAYERS and kit.LAYERS[name] != found[name]:
            raise ViaStackError(f"{name}: kit.LAYERS says {kit.LAYERS[name]}, the kit's sg13g2.lyp {found[name]}")
        out[name] = found[name]
    return out


# --- the platform's stack, from a DEF -------------------------------------------------------
_VIA = re.compile(r"^\s*-\s+(\S+)(.*?);", re.M | re.S)
_PT = re.compile(r"\(\s*(\S+)\s+(\S+)\s*(?:\S+\s*)?\)")


def _section(text: str, name: str) -> str:
    m = re.search(rf"^{name}\b.*?;(.*?)^END {name}", text, re.S | re.M)
    if not m:
        raise ViaStackError(f"the DEF has no {name} section")
    return m.group(1)


def _via_shapes(body: str, dbu: float) -> list[tuple[str, tuple[float, float, float, float]]]:
    """Shapes (layer, box in um about the via's origin) of one VIAS entry: a via rule's
    cut array (VIARULE ... ROWCOL, ORIGIN, OFFSET) or its RECTs."""
    kw = {m.group(1): m.group(2).split() for m in re.finditer(r"\+\s*(\w+)\s+([^+;]*)", body)}
    if "PATTERN" in kw or "POLYGON" in kw:
        raise ViaStackError("a via with PATTERN or POLYGON in the DEF: not read here")
    if "VIARULE" not in kw:
        rects = re.findall(r"\+\s*RECT\s+(\S+)\s+\(\s*(\S+)\s+(\S+)\s*\)\s*\(\s*(\S+)\s+(\S+)\s*\)", body)
        return [(r[0], tuple(float(v) * dbu for v in r[1:])) for r in rects]
    v = {k: [float(x) * dbu for x in kw[k]] for k in ("CUTSIZE", "CUTSPACING", "ENCLOSURE")}
    bot, cut, top = kw["LAYERS"]
    rows, cols = (int(x) for x in kw.get("ROWCOL", ["1", "1"]))
    (cx, cy), (sx, sy), (bx, by, tx, ty) = v["CUTSIZE"], v["CUTSPACING"], v["ENCLOSURE"]
    ox, oy = (float(x) * dbu for x in kw.get("ORIGIN", ["0", "0"]))
    obx, oby, otx, oty = (float(x) * dbu for x in kw.get("OFFSET", ["0"] * 4))
    w, h = cols * cx + (cols - 1) * sx, rows * cy + (rows - 1) * sy
    out = [(cut, (ox - w / 2 + i * (cx + sx), oy - h / 2 + j * (cy + sy),
                  ox - w / 2 + i * (cx + sx) + cx, oy - h / 2 + j * (cy + sy) + cy))
           for i in range(cols) for j in range(rows)]
    out.append((bot, (ox + obx - w / 2 - bx, oy + oby - h / 2 - by, ox + obx + w / 2 + bx, oy + oby + h / 2 + by)))
    out.append((top, (ox + otx - w / 2 - tx, oy + oty - h / 2 - ty, ox + otx + w / 2 + tx, oy + oty + h / 2 + ty)))
    return out


def _special_routes(text: str, dbu: float):
    """Wires (net, layer, width, shape, (x0, y0, x1, y1)) and vias (net, name, x, y) of the
    SPECIALNETS section, in um."""
    wires, vias = [], []
    for stmt in _section(text, "SPECIALNETS").split(";"):
        m = re.match(r"\s*-\s+(\S+)", stmt)
        if not m:
            continue
        net = m.group(1)
        for seg in re.split(r"\+\s*ROUTED|\bNEW\b", stmt)[1:]:
            head = re.match(r"\s*(\S+)\s+(\S+)(?:\s*\+\s*SHAPE\s+(\S+))?", seg)
            layer, width, shape = head.group(1), float(head.group(2)) * dbu, head.group(3) or ""
            pts, last = [], (0.0, 0.0)
            for px, py in _PT.findall(seg):
                last = (last[0] if px == "*" else float(px) * dbu, last[1] if py == "*" else float(py) * dbu)
                pts.append(last)
            tail = seg[seg.rfind(")") + 1:].split("+")[0].split()
            if len(pts) == 1 and tail:
                vias.append((net, tail[0], *pts[0]))
            elif len(pts) == 2:
                (x0, y0), (x1, y1) = pts
                hw = width / 2
                box = ((min(x0, x1), min(y0, y1) - hw, max(x0, x1), max(y0, y1) + hw) if y0 == y1
                       else (min(x0, x1) - hw, min(y0, y1), max(x0, x1) + hw, max(y0, y1)))
                wires.append((net, layer, width, shape, box))
    return wires, vias


def read_def(path: Path) -> dict:
    """The stack at one followpin/stripe crossing of a pdngen DEF: shapes per layer about
    the crossing's centre (um), the stripe and followpin widths, the site width of the rows
    and the phase of each net's stripes modulo the site width from the rows' start."""
    text = path.read_text()
    m = re.search(r"^UNITS DISTANCE MICRONS (\d+)", text, re.M)
    if not m:
        raise ViaStackError(f"{path}: no UNITS DISTANCE MICRONS")
    dbu = 1.0 / int(m.group(1))
    rows = re.findall(r"^ROW \S+ \S+ (\S+) (\S+) \S+ DO \S+ BY \S+ STEP (\S+) ", text, re.M)
    if not rows or len({(r[0], r[2]) for r in rows}) != 1:
        raise ViaStackError(f"{path}: rows missing, or not all starting at one x with one step")
    row_x0, site = float(rows[0][0]) * dbu, float(rows[0][2]) * dbu
    defs = {mm.group(1): _via_shapes(mm.group(2), dbu) for mm in _VIA.finditer(_section(text, "VIAS"))}
    wires, vias = _special_routes(text, dbu)
    stripes = [(n, b) for n, lay, w, s, b in wires if lay == "TopMetal1" and s == "STRIPE" and b[3] - b[1] > b[2] - b[0]]
    rails = [(n, b) for n, lay, w, s, b in wires if lay == "Metal1" and s == "FOLLOWPIN"]
    if not stripes or not rails:
        raise ViaStackError(f"{path}: no TopMetal1 stripes or no Metal1 followpins")
    # every crossing of a stripe and a followpin of one net: the vias and fill at its centre
    stacks = []
    for net, sb in stripes:
        for rnet, rb in rails:
            if rnet != net or not (rb[0] < sb[0] and sb[2] < rb[2] and sb[1] < rb[1] and rb[3] < sb[3]):
                continue
            x, y = round((sb[0] + sb[2]) / 2, 4), round((rb[1] + rb[3]) / 2, 4)
            names = sorted(v for n, v, vx, vy in vias if n == net and abs(vx - x) < 1e-6 and abs(vy - y) < 1e-6)
            fill = sorted((lay, tuple(round(c - o, 4) for c, o in zip(b, (x, y, x, y)))) for n, lay, w, s, b in wires
                          if n == net and s not in ("STRIPE", "FOLLOWPIN", "RING")
                          and b[0] <= x <= b[2] and b[1] <= y <= b[3])
            stacks.append((net, x, y, tuple(names), tuple(fill)))
    if not stacks:
        raise ViaStackError(f"{path}: no stripe crosses a followpin of its net")
    kinds = {s[3:] for s in stacks}
    if len(kinds) != 1:
        raise ViaStackError(f"{path}: the crossings carry {len(kinds)} different stacks")
    names, fill = kinds.pop()
    unknown = [n for n in names if n not in defs]
    if unknown:
        raise ViaStackError(f"{path}: via {unknown[0]} is not in the VIAS section")
    shapes: dict[str, list[list[float]]] = {}
    for name in names:
        for layer, box in defs[name] + [(lay, b) for lay, b in fill if name == names[-1]]:
            box = [round(c, 4) for c in box]
            if box not in shapes.setdefault(layer, []):  # a pad is both one via's top and the next's bottom
                shapes[layer].append(box)
    missing = [lay for lay in STACK_LAYERS if lay not in shapes]
    if missing:
        raise ViaStackError(f"{path}: the stack at a crossing has nothing on {', '.join(missing)}")
    sx = {round(b[2] - b[0], 4) for _, b in stripes}
    fw = {round(b[3] - b[1], 4) for _, b in rails}
    if len(sx) != 1 or len(fw) != 1:
        raise ViaStackError(f"{path}: stripes or followpins of more than one width")
    phases: dict[str, list[float]] = {}
    for net, b in stripes:
        p = round(((b[0] + b[2]) / 2 - row_x0) % site, 4)
        phases.setdefault(net, [])
        if p not in phases[net]:
            phases[net].append(p)
    return {"shapes": {k: shapes[k] for k in STACK_LAYERS}, "vias": list(names),
            "fill": [[lay, list(b)] for lay, b in fill], "stripe_w": sx.pop(), "followpin_w": fw.pop(),
            "site": site, "phases": {n: sorted(p) for n, p in sorted(phases.items())},
            "stripes": {n: sorted(round((b[0] + b[2]) / 2 - row_x0, 4) for nn, b in stripes if nn == n)
                        for n in sorted({n for n, _ in stripes})},
            "crossings": len(stacks)}


def _fingerprint() -> str:
    h = hashlib.sha256(Path(__file__).read_bytes())  # the Tcl and the reader
    for f in ("lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef", "make_tracks.tcl", "pdn.tcl"):
        path = kit.ORFS_PLATFORM / f
        if not path.is_file():
            raise ViaStackError(f"the platform has no {path}")
        h.update(path.read_bytes())
    h.update(tools.run(["openroad", "-version"]).stdout.encode())
    return h.hexdigest()


def platform_stack(out: Path = OUT) -> dict:
    """The platform's via stack (read_def's dict), from <out>/stack.json when it was made from
    the same platform files and OpenROAD, else from a new OpenROAD run."""
    out = out.resolve()
    cache = out / "stack.json"
    key = _fingerprint()
    if cache.is_file():
        data = json.loads(cache.read_text())
        if data.get("fingerprint") == key:
            return data
    run_dir = out / "pdngen"
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "viastack.tcl").write_text(TCL)
    (run_dir / "viastack.v").write_text("module viastack ();\nendmodule\n")
    def_path = run_dir / "viastack.def"
    def_path.unlink(missing_ok=True)
    print(f"[viastack] pdngen of the platform ({kit.ORFS_PLATFORM / 'pdn.tcl'}) ...", flush=True)
    env = {"PLATFORM_DIR": str(kit.ORFS_PLATFORM), "VERILOG": "viastack.v", "DEF": def_path.name}
    proc = tools.run(["openroad", "-exit", "-no_init", "-no_splash", "viastack.tcl"], cwd=run_dir,
                     log=run_dir / "openroad.log", env_extra=env)
    if proc.returncode != 0 or not def_path.is_file():
        raise ViaStackError(f"OpenROAD stopped (exit {proc.returncode}): see {run_dir / 'openroad.log'}")
    data = read_def(def_path) | {"fingerprint": key}
    tmp = cache.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(tmp, cache)
    return data


def pads(stack: dict) -> dict[str, tuple[float, float]]:
    """Layer -> (length along the rail, height across it) of the stack's shapes on it."""
    out = {}
    for layer, boxes in stack["shapes"].items():
        x0, y0 = min(b[0] for b in boxes), min(b[1] for b in boxes)
        x1, y1 = max(b[2] for b in boxes), max(b[3] for b in boxes)
        out[layer] = (round(x1 - x0, 4), round(y1 - y0, 4))
    return out


def check_pads(measured: dict[str, tuple[float, float]], claimed: dict[str, tuple[float, float]]) -> list[str]:
    """Where a claimed pad size (kit.PDN_STACK_PADS) is not the measured one, to 1 nm."""
    bad = [f"{layer}: claimed {tuple(claimed[layer])}, the platform's stack {measured.get(layer)}"
           for layer in claimed if measured.get(layer) is None
           or any(abs(a - b) > 5e-4 for a, b in zip(claimed[layer], measured[layer]))]
    bad += [f"{layer}: a pad of the platform's stack not in the claim" for layer in PAD_LAYERS if layer not in claimed]
    return bad


def keepout(stack: dict, layer: str) -> float:
    """Closest a signal wire's edge (narrower than Mn.e_w) may come to a rail's centre line
    where a stripe crosses: half the stack's pad on the layer plus the kit's Mn.b."""
    return T.snap(pads(stack)[layer][1] / 2 + kit.rule("Mn.b"))


def reach(stack: dict) -> float:
    """Farthest a stack centre may lie outside a slice and still come within the kit's
    widest metal spacing (Mn.e) of it."""
    return T.snap(max(pads(stack)[lay][0] for lay in STACK_LAYERS) / 2 + kit.rule("Mn.e"))


def outline(layout: kdb.Layout, cell: kdb.Cell) -> kdb.DBox:
    box = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["prBoundary.boundary"]))).bbox()
    if box.empty():
        raise ViaStackError(f"{cell.name}: no outline on prBoundary.boundary {kit.LAYERS['prBoundary.boundary']}")
    return box.to_dtype(layout.dbu)


def slice_facts(layout: kdb.Layout, cell: kdb.Cell) -> tuple[float, bool]:
    """(width, flippable) of a drawn slice: its outline's width, and whether the placer may
    mirror it left to right - not a slice with the scan path's Metal2 stubs at both edges on
    template.SCAN_TRACK (SI in, SO out: its LEF says SYMMETRY X, apscan.flow.lef)."""
    box = outline(layout, cell)
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6 or abs(box.height() - T.HEIGHT) > 1e-6:
        raise ViaStackError(f"{cell.name}: outline {box} is not a slice (0, 0) .. (w, {T.HEIGHT})")
    y = T.track_y(T.SCAN_TRACK)
    pins = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["Metal2.pin"]))).merged()
    edges = {x for p in pins.each() for x in (p.bbox().left, p.bbox().right)
             if p.bbox().bottom < nm(y) < p.bbox().top}
    return box.width(), not {0, nm(box.width())} <= edges


def positions(width: float, flips: bool, stack: dict) -> list[tuple[float, str]]:
    """(stack centre from the slice's origin, net of the stripe) of every place a stripe of
    the platform can cross a slice width wide (mirrored too if flips), from -reach to
    width + reach."""
    w, site, r = width, stack["site"], reach(stack)
    out = set()
    for net, phases in stack["phases"].items():
        for p in phases:
            for q in ({p, round((-p) % site, 4)} if flips else {p}):
                k0, k1 = math.ceil((-r - q) / site - 1e-9), math.floor((w + r - q) / site + 1e-9)
                out.update((T.snap(q + k * site), net) for k in range(k0, k1 + 1))
    return sorted(out)


# --- the harness: a copy of the slice per position -------------------------------------------
@dataclass
class Result:
    cell: str
    positions: int = 0
    copies: int = 0  # copies of the slice the positions' stacks sit on
    drc: dict[str, int] = field(default_factory=dict)  # rule -> markers
    where: dict[str, list[str]] = field(default_factory=dict)  # rule -> "rail y, x from..to" of its markers
    touching: dict[str, list[str]] = field(default_factory=dict)  # layer -> where a stack touches the slice's shapes
    lvs_ok: bool | None = None  # None: the slice has no devices (the kit's LVS drops such circuits)
    lvs: str = ""
    shorts: list[str] = field(default_factory=list)  # nets the layout joins (LVS's extracted netlist)
    seconds: float = 0.0  # this harness: drawn, markers read, LVS (the sheet's DRC is one run for all)

    @property
    def markers(self) -> int:
        return sum(self.drc.values())

    @property
    def ok(self) -> bool:
        return self.markers == 0 and self.lvs_ok is not False

    def line(self) -> str:
        lv = ("n/a (no devices)" if self.lvs_ok is None else "match" if self.lvs_ok else
              f"MISMATCH ({self.lvs}{'; shorts ' + ', '.join(self.shorts) if self.shorts else ''})")
        rules = ", ".join(f"{k} x{n}" for k, n in sorted(self.drc.items()))
        rules = f" ({rules})" if rules else ""
        return (f"{self.cell}: {self.positions} positions on {self.copies} copies, DRC {self.markers} marker(s)"
                f"{rules}, LVS {lv}, {self.seconds:.0f} s")


def spacing(stack: dict) -> float:
    """Closest two stacks on one copy: each one's reach, a stripe and the stripes' TM1.b apart."""
    return T.snap(2 * reach(stack) + stack["stripe_w"] + kit.rule("TM1.b"))


def pack(pos: list[tuple[float, str]], sep: float) -> list[list[tuple[float, str]]]:
    """The positions on as few copies as the spacing allows: each in turn (by x) onto the
    first copy whose last stack is sep or more to its left."""
    copies: list[list[tuple[float, str]]] = []
    for x, net in sorted(pos):
        home = next((c for c in copies if x - c[-1][0] >= sep - 1e-9), None)
        if home is None:
            copies.append(home := [])
        home.append((x, net))
    return copies


def pitch(width: float, stack: dict) -> float:
    """Copy to copy: the stacks of neighbouring copies (stripe included) keep TM1.b."""
    need = width + 2 * reach(stack) + stack["stripe_w"] + kit.rule("TM1.b")
    site = stack["site"]
    return T.snap(math.ceil(need / site - 1e-9) * site)


def _stack_boxes(stack: dict, x: float, net: str) -> list[tuple[str, kdb.Box]]:
    """The stack at every rail of net and the stripe over the copy, centred at x."""
    out = []
    for y in T.RAILS[net]:
        for layer, boxes in stack["shapes"].items():
            out += [(layer, kdb.Box(nm(x + b[0]), nm(y + b[1]), nm(x + b[2]), nm(y + b[3]))) for b in boxes]
    tm1 = stack["shapes"]["TopMetal1"]
    y0 = min(T.RAILS["VSS"] + T.RAILS["VDD"]) + min(b[1] for b in tm1)
    y1 = max(T.RAILS["VSS"] + T.RAILS["VDD"]) + max(b[3] for b in tm1)
    h = stack["stripe_w"] / 2
    out.append(("TopMetal1", kdb.Box(nm(x - h), nm(y0), nm(x + h), nm(y1))))
    return out


def harness(name: str, gds: Path, cdl: Path, stack: dict, out: Path, top: str, extra=None):
    """Write <out>/<top>.gds and .cdl: copy k of the slice at k * pitch with the stacks of
    its positions (`pack`), its pins' labels <pin>_<k>. extra(layout, slice_cell) may add
    shapes to the slice (a planted fault). Returns (gds, cdl, [(copy origin, [(position,
    net), ...])], copy pitch)."""
    for p in (gds, cdl):
        if not p.is_file():
            raise ViaStackError(f"{name}: {p} is missing (build the cell's gds and cdl first)")
    layers = kit_layers()
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.read(str(gds))
    child = layout.cell(name)
    if child is None:
        raise ViaStackError(f"{gds} has no cell {name}")
    if extra is not None:
        extra(layout, child)
    width, flips = slice_facts(layout, child)
    cell = layout.create_cell(top)
    pos, step = positions(width, flips, stack), pitch(width, stack)
    # the slice's signal labels move to the copies, named as the netlist's nets (<pin>_<k>):
    # the comparison pairs the copies by name, and a short names its nets
    texts = []
    for li in layout.layer_indexes():
        for sh in list(child.shapes(li).each(kdb.Shapes.STexts)):
            if sh.text.string not in T.RAILS:
                texts.append((li, sh.text.dup()))
                child.shapes(li).erase(sh)
    copies = []
    for k, stacks in enumerate(pack(pos, spacing(stack))):
        x0 = k * step
        cell.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(nm(x0), 0)))
        for li, t in texts:
            cell.shapes(li).insert(kdb.Text(f"{t.string}_{k}", kdb.Trans(nm(x0), 0) * t.trans))
        for x, net in stacks:
            for layer, box in _stack_boxes(stack, x0 + x, net):
                cell.shapes(layout.layer(*layers[layer])).insert(box)
        copies.append((x0, stacks))
    # the followpins, through every copy and past the outermost stacks
    r = reach(stack) + stack["stripe_w"]
    m1, h = layout.layer(*layers["Metal1"]), stack["followpin_w"] / 2
    for y in T.RAILS["VSS"] + T.RAILS["VDD"]:
        cell.shapes(m1).insert(kdb.Box(nm(-r), nm(y - h), nm(copies[-1][0] + width + r), nm(y + h)))
    for net, y in (("VSS", T.RAILS["VSS"][0]), ("VDD", T.RAILS["VDD"][0])):
        cell.shapes(layout.layer(*kit.LAYERS["Metal1.text"])).insert(kdb.Text(net, kdb.Trans(nm(-r / 2), nm(y))))
    out.mkdir(parents=True, exist_ok=True)
    gds_out, cdl_out = out / f"{top}.gds", out / f"{top}.cdl"
    layout.write(str(gds_out))
    text = cdl.read_text()
    pins = abut.subckt_pins(text, name)
    lines = [text, f".SUBCKT {top} VDD VSS"]
    lines += [f"X{k} " + " ".join(p if p in ("VDD", "VSS") else f"{p}_{k}" for p in pins) + f" {name}"
              for k in range(len(copies))]
    cdl_out.write_text("\n".join(lines) + "\n.ENDS\n")
    return gds_out, cdl_out, copies, step


def touching(gds: Path, name: str, stack: dict, copies) -> dict[str, list[str]]:
    """Layer -> where a stack touches a shape the slice draws on that layer (Metal2 and up:
    a short to a signal, or a pad merged with the slice's metal): "y=<rail> x=<from>..<to>
    (<positions>)" over the stack centres from the slice's origin."""
    layers = kit_layers()
    layout = kdb.Layout()
    layout.read(str(gds))
    child = layout.cell(name)
    out = {}
    for layer in STACK_LAYERS[2:]:
        li = layout.find_layer(*layers[layer])
        own = kdb.Region(child.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()
        spots: dict[float, list[float]] = {}
        for x, net in sorted({p for _, stacks in copies for p in stacks}):
            st = kdb.Region([b for lay, b in _stack_boxes(stack, x, net) if lay == layer])
            for y in T.RAILS[net]:  # the stack on this rail: its shapes within a stripe's width
                near = kdb.Region(kdb.Box(nm(x - stack["stripe_w"]), nm(y - 1), nm(x + stack["stripe_w"]), nm(y + 1)))
                if not own.is_empty() and not own.interacting(st & near).is_empty():
                    spots.setdefault(y, []).append(x)
        if spots:
            out[layer] = [f"y={y:g} x={min(v):g}..{max(v):g} ({len(v)})" for y, v in sorted(spots.items())]
    return out


def shorts(run_dir: Path) -> list[str]:
    """Nets the layout joins that the netlist keeps apart, from the extracted netlist (KLayout
    names a net with several labels "a|b"): "VDD~Z in 10 copies", the pins without <_k>."""
    found: dict[str, set[str]] = {}
    for cir in run_dir.glob("*_extracted.cir"):
        for name in set(re.findall(r"\S*\|\S*", cir.read_text())):
            parts = name.split("|")
            pins = sorted({p if p in T.RAILS else p.rsplit("_", 1)[0] for p in parts})
            found.setdefault("~".join(pins), set()).update(p.rsplit("_", 1)[-1] for p in parts if p not in T.RAILS)
    return [f"{k} in {len(v)} copies" for k, v in sorted(found.items())]




def markers(items: list[drc.Item], top: str, copies, step: float) -> dict[str, list[str]]:
    """Rule -> where its markers are: "y=<rail> x=<from>..<to> (<n>), against y <...>" over
    the positions (the nearest stack centre's x from its copy's origin), with the heights of
    the edges facing the stack's (the slice's shapes), or "in <cell>" inside a cell."""
    spots: dict[str, dict[str, tuple[list[float], set[str]]]] = {}
    for rule, cell, nums in items:
        if cell != top or len(nums) < 2:
            spots.setdefault(rule, {}).setdefault(f"in {cell or '?'}", ([], set()))
            continue
        x0, stacks = copies[min(max(int(round((nums[0] - copies[0][0]) / step)), 0), len(copies) - 1)]
        x = min((p for p, _ in stacks), key=lambda p: abs(x0 + p - nums[0]))
        rail = min(T.RAILS["VSS"] + T.RAILS["VDD"], key=lambda y: abs(y - nums[1]))
        xs, ys = spots.setdefault(rule, {}).setdefault(f"y={rail:g}", ([], set()))
        xs.append(x)
        if len(nums) == 8:  # an edge pair: the edge farther from the rail is the slice's
            e = max((nums[0:4], nums[4:8]), key=lambda e: abs((e[1] + e[3]) / 2 - rail))
            ys.add(f"{e[1]:g}" if e[1] == e[3] else "a side")
    return {rule: [f"{w} x={min(xs):g}..{max(xs):g} ({len(xs)}), against y {' '.join(sorted(ys))}"
                   if xs else w for w, (xs, ys) in sorted(where.items())]
            for rule, where in sorted(spots.items())}


SHEET = "viastack_sheet"


def run(jobs: list[tuple[str, str, object]], build: Path, stack: dict, out: Path,
        alone: list[tuple[str, Path]] = ()) -> tuple[dict[tuple[str, str], Result], dict[str, dict[str, int]]]:
    """Harnesses of (slice, tag, extra) - tag names a variant, extra plants its fault - and
    the GDS of `alone` ((top, GDS): a slice by itself), on one sheet through the kit's DRC;
    then each harness of a slice with devices through the kit's LVS. Returns the results
    by (slice, tag), and the markers per rule of each part of `alone`."""
    made, parts, built = {}, [], {}
    for name, tag, extra in jobs:
        t1 = time.monotonic()
        top = f"viastack_{name}{'_' + tag if tag else ''}"
        src = (build / name / f"{name}.gds", build / name / f"{name}.cdl")
        made[(name, tag)] = (top, *harness(name, *src, stack, out / top, top, extra))
        parts.append((top, made[(name, tag)][1]))
        built[(name, tag)] = time.monotonic() - t1
    t0 = time.monotonic()
    parts += list(alone)
    n_pos = sum(len(s) for _, (_, _, _, copies, _) in made.items() for _, s in copies)
    print(f"[viastack] sheet: {len(jobs)} harnesses ({n_pos} positions), {len(alone)} alone: DRC ...", flush=True)
    gds = drc.sheet(parts, out / SHEET / f"{SHEET}.gds", SHEET)
    drc.run(gds, SHEET, out / SHEET / "drc", threads=THREADS)
    items = drc.sheet_markers(out / SHEET / "drc", gds, [p for p, _ in parts])
    print(f"[viastack] sheet: DRC {time.monotonic() - t0:.0f} s", flush=True)
    results = {}
    for i, ((name, tag), (top, h_gds, cdl, copies, step)) in enumerate(made.items(), 1):
        t1 = time.monotonic()
        res = Result(name, positions=sum(len(s) for _, s in copies), copies=len(copies))
        mine = items[top]
        res.drc = drc.by_rule(mine)
        res.where = markers(mine, top, copies, step)
        res.touching = touching(h_gds, name, stack, copies)
        if CELLS[name].function is not None:
            print(f"[viastack] {top} ({i}/{len(made)}): DRC {res.markers} marker(s), LVS ...", flush=True)
            res.lvs_ok, res.lvs = lvs.run(h_gds, cdl, top, out / top / "lvs")
            res.shorts = shorts(out / top / "lvs")
        res.seconds = time.monotonic() - t1 + built[(name, tag)]
        done = out / top / "result.json"
        tmp = done.with_suffix(".tmp")
        tmp.write_text(json.dumps(res.__dict__, indent=1) + "\n")
        os.replace(tmp, done)
        print(f"[viastack] {res.line()}", flush=True)
        results[(name, tag)] = res
    return results, {top: drc.by_rule(items[top]) for top, _ in alone}


# --- planted faults (tests/test_via_stack.py) ---------------------------------------------------
def signal_under_rail(net: str = "VDD"):
    """A fault for harness(extra=...): the Metal2 of a signal node nearest below the rail of
    net gets a piece Mn.a wide from inside it to Mn.a past the rail's centre line, clear of
    the slice's other Metal2 by Mn.b: the slice alone stays DRC clean, its nets unchanged. A
    stack's Metal2 pad on that rail shorts it, or comes closer than Mn.b. plant.piece: the
    piece (um)."""
    def plant(layout: kdb.Layout, cell: kdb.Cell) -> None:
        m2 = layout.layer(*kit.LAYERS["Metal2"])
        own = kdb.Region(cell.begin_shapes_rec(m2)).merged()
        y, a, b = T.RAILS[net][0], kit.rule("Mn.a"), kit.rule("Mn.b")
        for host in sorted(own.each(), key=lambda p: -p.bbox().top):
            box = host.bbox()
            if box.top * layout.dbu >= y:
                continue
            others = own - kdb.Region(host)
            for x in range(box.left, box.right - nm(a) + 1, nm(0.005)):
                piece = kdb.Box(x, box.top - nm(a / 2), x + nm(a), nm(y + a))
                foot = kdb.Region(kdb.Box(x, box.top - nm(a / 2), x + nm(a), box.top))
                clear = others.interacting(kdb.Region(piece).sized(nm(b) - 1)).is_empty()
                if clear and (foot - kdb.Region(host)).is_empty():
                    cell.shapes(m2).insert(piece)
                    plant.piece = piece.to_dtype(layout.dbu)
                    return
        raise ViaStackError(f"{cell.name}: no Metal2 below the {net} rail takes a piece to the rail clear of the rest")
    plant.piece = None
    return plant


def wires_at(stack: dict, layer: str, closer: float = 0.0):
    """A fault (closer > 0) or its limit (closer = 0) for harness(extra=...): a wire of the
    template's width on layer across the slice on both sides of every rail, its edge
    keepout(stack, layer) - closer from the rail's centre line."""
    def plant(layout: kdb.Layout, cell: kdb.Cell) -> None:
        li, d, ww = layout.layer(*kit.LAYERS[layer]), keepout(stack, layer) - closer, T.WIRE[layer]
        w = outline(layout, cell).width()
        for y in T.RAILS["VSS"] + T.RAILS["VDD"]:
            if y < T.HEIGHT:
                cell.shapes(li).insert(kdb.Box(0, nm(y + d), nm(w), nm(y + d + ww)))
            if y > 0:
                cell.shapes(li).insert(kdb.Box(0, nm(y - d - ww), nm(w), nm(y - d)))
    return plant


def write_variant(name: str, build: Path, extra, out: Path, top: str) -> Path:
    """The slice with extra(layout, cell) applied, alone: <out>/<top>.gds (top: the slice's name)."""
    layout = kdb.Layout()
    layout.read(str(build / name / f"{name}.gds"))
    extra(layout, layout.cell(name))
    out.mkdir(parents=True, exist_ok=True)
    layout.cell(name).name = top
    path = out / f"{top}.gds"
    layout.write(str(path))
    return path


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="slices to check (default: every cell)")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--build", type=Path, default=BUILD, help="where <cell>/<cell>.gds and .cdl are")
    ap.add_argument("--stack", action="store_true", help="only read and print the platform's stack")
    a = ap.parse_args(argv)
    unknown = [c for c in a.cells if c not in CELLS]
    if unknown:
        raise ViaStackError(f"unknown cell {unknown[0]!r}; cells are: {' '.join(CELLS)}")
    for c in a.cells or CELLS:
        for p in (a.build / c / f"{c}.gds", a.build / c / f"{c}.cdl"):
            if not a.stack and not p.is_file():
                raise ViaStackError(f"{c}: {p} is missing (build the cell's gds and cdl first)")
    summary = a.out / "viastack.json"
    summary.unlink(missing_ok=True)
    stack = platform_stack(a.out)
    print(f"[viastack] the platform's stack: vias {', '.join(stack['vias'])}; pads " +
          ", ".join(f"{k} {v[0]:g} x {v[1]:g}" for k, v in pads(stack).items()) +
          f"; stripes {stack['stripe_w']:g} wide, phases " +
          ", ".join(f"{n} {'/'.join(f'{p:g}' for p in ps)}" for n, ps in stack["phases"].items()))
    bad = check_pads(pads(stack), kit.PDN_STACK_PADS)
    for b in bad:
        print(f"[viastack] kit.PDN_STACK_PADS: {b}")
    if a.stack:
        return 1 if bad else 0
    results = list(run([(c, "", None) for c in (a.cells or CELLS)], a.build, stack, a.out)[0].values())
    tmp = summary.with_suffix(".tmp")
    tmp.write_text(json.dumps([r.__dict__ for r in results], indent=1) + "\n")
    os.replace(tmp, summary)
    failed = [r.cell for r in results if not r.ok] + (["kit.PDN_STACK_PADS"] if bad else [])
    print("[viastack] " + (f"FAILED: {', '.join(failed)}" if failed else "every slice clean"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
