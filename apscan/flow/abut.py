"""Abutment harness: a cell beside itself and beside the tap and fill slices,
mirrored in X and in Y, checked with the kit's DRC and LVS.

Row 0 sits at y = 0 upright; row 1 sits on top of it, mirrored in Y (the
slice's outer VSS rails are shared). A slice with SI/SO is never mirrored in
X next to another scan slice: that would put SO against SO; the template
allows X mirroring only for slices without a scan path. (Here "mirrored in X"
is left to right; the matrices below name orientations as the kit does: MX
upside down, MY left to right, R180 both.)

The matrices (make abut-all, reports/abutment.md; tests/test_abutment.py runs
the CI subset): every slice between two-row stacks of every kit standard cell,
on both sides and both ways round, every slice beside every slice in R0, MX, MY
and R180, and the kit arrays alone as a control, through the kit's run_drc.py
--no_density in a few batched GDS. Each marker is charged to the seam nearest
to it: (slice, kit cell) or (slice, slice).

    python -m apscan.flow.abut <cell> <build>          # one cell (make cell: abut)
    python -m apscan.flow.abut --all [--out DIR] [--build DIR] [--jobs 2] [--batches N]
    python -m apscan.flow.abut --ci [--out DIR] ...    # the CI subset only
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from itertools import combinations_with_replacement
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from .. import kit
from .. import template as T
from ..cells import CELLS
from ..cells import cell as get_cell
from ..cells import spec as cell_spec
from ..kit import rule
from ..layout.geom import nm
from . import drc, lvs

FILLERS = ("apscan_tap", "apscan_fill_1", "apscan_fill_2", "apscan_fill_4")
DEVICE_NEIGHBOUR = "apscan_celem_1"  # puts devices around a tap or fill under test


def neighbours(cell: str) -> tuple[str, ...]:
    return FILLERS if cell not in FILLERS else FILLERS + (DEVICE_NEIGHBOUR,)


def rows_for(cell: str) -> list[list[tuple[str, bool]]]:
    """(slice, mirrored in X) per position, two rows."""
    s = cell_spec(cell)
    scan = s.si_net is not None or s.so_net is not None
    c, cx = (cell, False), (cell, True)
    tap, f1, f2, f4 = ((n, False) for n in FILLERS)
    if cell in FILLERS:  # a slice without devices, between device slices
        d, dx = (DEVICE_NEIGHBOUR, False), (DEVICE_NEIGHBOUR, True)
        return [[d, c, c, d, cx, dx, tap, f1], [c, d, cx, dx, c]]
    if scan:
        return [[c, c, tap, c, f1, c, c, f2, f4], [c, c, f4, c, tap, c]]
    return [[c, c, cx, tap, c, f1, c, cx, f2, f4], [cx, c, tap, c, f4, cx]]


def place(cell: str, gds: dict[str, Path]) -> tuple[kdb.Layout, list[tuple[str, bool, bool, int]]]:
    """Build the harness layout; returns it and (slice, mirror_x, mirror_y, row) per instance."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    for path in gds.values():
        layout.read(str(path))
    top = layout.create_cell(f"abut_{cell}")
    placed = []
    for row, items in enumerate(rows_for(cell)):
        x = 0.0
        for name, mx in items:
            child = layout.cell(name)
            w = cell_spec(name).width
            my = row == 1
            if mx and my:
                tr = kdb.Trans(kdb.Trans.R180, nm(x + w), nm(2 * T.HEIGHT))
            elif mx:
                tr = kdb.Trans(kdb.Trans.M90, nm(x + w), 0)
            elif my:
                tr = kdb.Trans(kdb.Trans.M0, nm(x), nm(2 * T.HEIGHT))
            else:
                tr = kdb.Trans(kdb.Trans.R0, nm(x), 0)
            top.insert(kdb.CellInstArray(child.cell_index(), tr))
            placed.append((name, mx, my, row))
            x += w
    join_vdd(layout, top, [sum(cell_spec(n).width for n, _ in r) for r in rows_for(cell)])
    for net, y in (("VSS", 0.0), ("VDD", T.ROW_H)):
        t = kdb.Text(net, kdb.Trans(nm(T.SITE_W / 2), nm(y)))
        top.shapes(layout.layer(8, 25)).insert(t)
    return layout, placed


def join_vdd(layout: kdb.Layout, top: kdb.Cell, row_widths: list[float]) -> None:
    """Each row has its own NWell and VDD rail (the VSS rails meet through the
    substrate ties); a block joins them in its power grid, the harness with a
    Metal2 strap right of the rows: rails stretched in Metal1, one Via1 each."""
    x = T.snap(max(row_widths) + T.SITE_W)
    ys = [T.ROW_H + row * T.HEIGHT for row in range(len(row_widths))]
    m1, v1, m2 = (layout.layer(*kit_layer) for kit_layer in ((8, 0), (19, 0), (10, 0)))
    h = T.RAIL_W / 2
    for w, y in zip(row_widths, ys):
        top.shapes(m1).insert(kdb.Box(nm(w), nm(y - h), nm(x + h), nm(y + h)))
        top.shapes(v1).insert(kdb.Box(nm(x - T.VIA / 2), nm(y - T.VIA / 2), nm(x + T.VIA / 2), nm(y + T.VIA / 2)))
    top.shapes(m2).insert(kdb.Box(nm(x - 0.2), nm(ys[0] - 0.2), nm(x + 0.2), nm(ys[-1] + 0.2)))


def subckt_pins(cdl_text: str, name: str) -> list[str]:
    for line in cdl_text.replace("\n+", " ").splitlines():
        parts = line.split()
        if len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1] == name:
            return parts[2:]
    raise ValueError(f"no .subckt {name} in the CDL")


def harness_cdl(cell: str, placed, cdls: dict[str, Path]) -> str:
    """Top netlist: every pin on its own net, except SO->SI between abutted scan slices."""
    texts = {n: p.read_text() for n, p in cdls.items()}
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        while parent.get(a, a) != a:
            a = parent[a]
        return a

    def net(k: int, pin: str) -> str:
        return pin if pin in ("VDD", "VSS") else f"{pin}_{k}"

    prev = None
    for k, (name, mx, my, row) in enumerate(placed):
        s = cell_spec(name)
        if prev is not None and prev[1] == row and prev[2].so_net and s.si_net and not mx:
            parent[find(net(k, s.si_net))] = find(net(prev[0], prev[2].so_net))
        prev = (k, row, s)
    lines = [texts[n] for n in sorted(texts)]
    lines.append(f".SUBCKT abut_{cell} VDD VSS")
    for k, (name, *_rest) in enumerate(placed):
        pins = subckt_pins(texts[name], name)
        lines.append(f"X{k} " + " ".join(find(net(k, p)) for p in pins) + f" {name}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def harness(cell: str, gds: dict[str, Path], cdls: dict[str, Path], out: Path) -> tuple[Path, Path, str]:
    """The harness of cell as <out>/abut_<cell>.gds and .cdl: (GDS, CDL, top cell)."""
    out.mkdir(parents=True, exist_ok=True)
    layout, placed = place(cell, gds)
    top = f"abut_{cell}"
    path = out / f"{top}.gds"
    layout.write(str(path))
    cdl = out / f"{top}.cdl"
    cdl.write_text(harness_cdl(cell, placed, cdls))
    return path, cdl, top


def run(cell: str, gds: dict[str, Path], cdls: dict[str, Path], out: Path) -> tuple[int, bool, str]:
    """The harness through the kit's DRC and LVS: (markers, LVS match, LVS's word)."""
    path, cdl, top = harness(cell, gds, cdls, out)
    counts = drc.run(path, top, out / "drc")
    ok, why = lvs.run(path, cdl, top, out / "lvs")
    return sum(counts.values()), ok, why


# --- the matrices: every slice beside every kit cell and every slice (make abut-all) ----------
# Orientations by the kit's names: MX mirrors about the x axis (upside down), MY about the
# y axis (left to right), R180 both. A block is two rows sharing the VSS rail at y = HEIGHT:
# row 0 upright (R0, MY where an item is flipped left to right), row 1 on top of it upside
# down (MX, R180). A kit cell stands in a row as its two-row stack: the cell in R0 at y = 0
# and in MX on top, VSS at 0 and HEIGHT and one VDD at ROW_H, a slice's rails; the stack
# upside down is the same stack, so both rows hold the same kit geometry.

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "cells"
OUT = REPO / "build" / "abut"
REPORT = REPO / "reports" / "abutment.md"
KIT_GDS = ("gds", "sg13g2_stdcell.gds")  # under kit.stdcell()
KIT_PREFIX = "sg13g2_"
STACK = "abut_stack_"  # a kit cell's two-row stack
# Blocks that must not interact stand this far apart: more than the kit's widest spacing
# between shapes the cells draw (NW.b1, 1.8 um between two NWells) plus both cells' NWell
# overhangs past their outlines (the kit's cells: up to 0.30 um). Each block has its own
# NWells and ties, so no tie of one block serves another (LU.a grows ties inside NWell only).
GAP = 3.0
KIT_CHUNK = 21  # kit cells per strip: a slice meets 84 kit cells in four strips
ORIENTS = ("R0", "MY", "MX", "R180")  # by (row, flipped left to right)


class AbutError(RuntimeError):
    pass


Item = tuple[str, bool]  # (cell, flipped left to right)
Entry = tuple[str, str, str]  # (matrix, row key, column key)


@dataclass
class Block:
    """Two rows of items from the left (row 1 drawn upside down on row 0); every seam
    between two items is charged to one matrix entry."""
    name: str
    rows: tuple[list[Item], list[Item]]
    entries: tuple[list[Entry], list[Entry]]  # per row, one per seam (items - 1)

    def pairs(self) -> set[Entry]:
        return {e for row in self.entries for e in row}


def kit_strip(s: str, kits: list[str]) -> Block:
    """Slice s among kit stacks: S~ K S K~ S~ per kit cell (~: flipped left to right). Each kit
    cell K meets the slice four ways: S.left/K.left, K.right/S.left, S.right/K.right,
    K.left/S.right; a scan slice flipped beside kit cells only, never beside a scan slice."""
    items = [(s, True)]
    for k in kits:
        items += [(k, False), (s, False), (k, True), (s, True)]
    entries = [("kit", s, kits[i // 4]) for i in range(len(items) - 1)]
    return Block(f"abut_kit_{s}_{kits[0]}", (items, list(items)), (entries, list(entries)))


def control_strip(kits: list[str]) -> Block:
    """The kit strips with the slice taken out: K K~ per kit cell, kit cells beside kit cells
    only. Clean, it makes every marker of the kit matrix one of a seam with a slice."""
    items = [(k, f) for k in kits for f in (False, True)]
    entries = [("control", kits[(i + 1) // 2], "") for i in range(len(items) - 1)]
    return Block(f"abut_control_{kits[0]}", (items, list(items)), (entries, list(entries)))


def slice_pair(a: str, b: str, scan: dict[str, bool]) -> Block:
    """Slices a and b in R0, MY (row 0) and MX, R180 (row 1): A B A~ B~ A under B A B~ A~ B,
    every edge of one against every edge of the other, a over b and b over a. Two scan
    slices are never flipped left to right next to each other (docs/template.md, Scan
    path): A B A under B A B, the scan path's own seams."""
    f = not (scan[a] and scan[b])
    r0 = [(a, False), (b, False)] + ([(a, True), (b, True)] if f else []) + [(a, False)]
    r1 = [(b, False), (a, False)] + ([(b, True), (a, True)] if f else []) + [(b, False)]
    e = ("slice", a, b)
    return Block(f"abut_slice_{a}_{b}", (r0, r1), ([e] * (len(r0) - 1), [e] * (len(r1) - 1)))


def check_scan_rule(block: Block, scan: dict[str, bool]) -> None:
    for row in block.rows:
        for (a, fa), (b, fb) in zip(row, row[1:]):
            if scan.get(a) and scan.get(b) and (fa or fb):
                raise AbutError(f"{block.name}: scan slices {a} and {b} side by side, one flipped")


# --- cells, from their GDS --------------------------------------------------------------------
def slice_gds(names: list[str], build: Path) -> dict[str, Path]:
    """name -> GDS of each slice in build; an unknown cell or a missing GDS stops with one line."""
    out = {}
    for n in names:
        get_cell(n)  # unknown cell: TemplateError naming the cells
        path = build / n / f"{n}.gds"
        if not path.is_file():
            raise AbutError(f"no GDS of {n}: {path} is missing (make cells, or make cell CELL={n})")
        out[n] = path
    return out


def load(gds: dict[str, Path]) -> kdb.Layout:
    """One layout with the kit's standard cells and the given slices (name -> GDS, the cell
    of that name in it)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.read(str(kit.stdcell(*KIT_GDS)))
    for name, path in gds.items():
        if layout.cell(name) is not None:
            raise AbutError(f"{name}: a cell of that name is already loaded")
        if drc.copy_in(layout, path, name) is None:
            raise AbutError(f"{path} has no cell {name}")
    return layout


def kit_cells(layout: kdb.Layout) -> list[str]:
    return sorted(c.name for c in layout.top_cells() if c.name.startswith(KIT_PREFIX))


def outline(layout: kdb.Layout, name: str) -> kdb.DBox:
    """A cell's outline (prBoundary.boundary), checked against its row height: a slice's
    HEIGHT, a kit cell's ROW_H."""
    cell = layout.cell(name)
    box = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["prBoundary.boundary"]))).bbox()
    want = T.ROW_H if name.startswith(KIT_PREFIX) else T.HEIGHT
    dbox = box.to_dtype(layout.dbu)
    if box.empty() or abs(dbox.left) > 1e-6 or abs(dbox.bottom) > 1e-6 or abs(dbox.height() - want) > 1e-6:
        raise AbutError(f"{name}: outline {dbox} on prBoundary.boundary is not (0, 0) .. (w, {want:g})")
    return dbox


def is_scan(layout: kdb.Layout, name: str) -> bool:
    """A scan slice as drawn: Metal2 pins at both edges on the scan track (SI at x = 0, SO at
    x = width), what apscan.cells.spec(name).si_net / so_net put there (and the LEF's
    SYMMETRY X says). Read from the GDS, so that a copy under test is judged as drawn."""
    cell, w = layout.cell(name), nm(outline(layout, name).width())
    y = nm(T.track_y(T.SCAN_TRACK))
    pins = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["Metal2.pin"]))).merged()
    edges = {x for p in pins.each() if p.bbox().bottom < y < p.bbox().top for x in (p.bbox().left, p.bbox().right)}
    return {0, w} <= edges


def trans(orient: str, x: float, y: float, w: float, h: float) -> kdb.Trans:
    """A cell whose outline is (0, 0) .. (w, h) placed on (x, y) .. (x + w, y + h)."""
    return {"R0": kdb.Trans(kdb.Trans.R0, nm(x), nm(y)), "MX": kdb.Trans(kdb.Trans.M0, nm(x), nm(y + h)),
            "MY": kdb.Trans(kdb.Trans.M90, nm(x + w), nm(y)),
            "R180": kdb.Trans(kdb.Trans.R180, nm(x + w), nm(y + h))}[orient]


def stack(layout: kdb.Layout, name: str) -> kdb.Cell:
    """A kit cell's two-row stack: R0 at y = 0, MX on top (VDD shared at ROW_H)."""
    found = layout.cell(STACK + name)
    if found is not None:
        return found
    w, ci = outline(layout, name).width(), layout.cell(name).cell_index()
    cell = layout.create_cell(STACK + name)
    cell.insert(kdb.CellInstArray(ci, trans("R0", 0, 0, w, T.ROW_H)))
    cell.insert(kdb.CellInstArray(ci, trans("MX", 0, T.ROW_H, w, T.ROW_H)))
    return cell


@dataclass
class Placed:
    """A block in its batch: where it is, and every seam (row, x) with its matrix entry."""
    block: str
    box: tuple[float, float, float, float]  # x0, y0, x1, y1 of its outline in the batch
    seams: list[tuple[int, float, Entry]]


def draw(layout: kdb.Layout, top: kdb.Cell, block: Block, y0: float) -> Placed:
    cell = layout.create_cell(block.name)
    seams, width = [], 0.0
    for row, (items, entries) in enumerate(zip(block.rows, block.entries)):
        x = 0.0
        for k, (name, flip) in enumerate(items):
            w = outline(layout, name).width()
            child = stack(layout, name) if name.startswith(KIT_PREFIX) else layout.cell(name)
            at = trans(ORIENTS[2 * row + flip], x, row * T.HEIGHT, w, T.HEIGHT)
            cell.insert(kdb.CellInstArray(child.cell_index(), at))
            x += w
            if k < len(entries):
                seams.append((row, x, entries[k]))
        width = max(width, x)
    cell.flatten(-1, False)  # the kit's deep-mode deck runs a flat block in half the time
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(0, nm(y0))))
    return Placed(block.name, (0.0, y0, width, y0 + 2 * T.HEIGHT), seams)


def write_batch(blocks: list[Block], gds: dict[str, Path], path: Path, top_name: str) -> list[Placed]:
    """Every block of a batch in one GDS, stacked GAP apart; written to .part, then renamed."""
    layout = load(gds)
    scan = {n: is_scan(layout, n) for n in gds}
    top = layout.create_cell(top_name)
    placed, y = [], 0.0
    for b in blocks:
        check_scan_rule(b, scan)
        placed.append(draw(layout, top, b, y))
        y = T.snap(y + 2 * T.HEIGHT + GAP)
    while len(layout.top_cells()) > 1:  # the cells the flat blocks no longer use
        for cell in layout.top_cells():
            if cell.cell_index() != top.cell_index():
                layout.prune_cell(cell.cell_index(), -1)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.stem + ".part.gds")
    layout.write(str(tmp))
    tmp.replace(path)
    return placed


# --- markers, back to their seams -------------------------------------------------------------
def charge(run_dir: Path, placed: list[Placed]) -> dict[Entry, dict[str, int]]:
    """Markers per matrix entry and rule: each marker of the kit's reports, in the top cell's
    coordinates, goes to the block it lies in and there to the nearest seam of its row.
    One outside every block is charged to ("outside", "", "") - blocks that interacted."""
    out: dict[Entry, dict[str, int]] = {}
    for path in sorted(run_dir.glob("*.lyrdb")):
        db = rdb.ReportDatabase("")
        db.load(str(path))
        for item in db.each_item():
            name = db.category_by_id(item.category_id()).name().strip("'")
            boxes = [b for b in (drc.value_box(v) for v in item.each_value()) if b is not None]
            for t in drc.to_top(db, item.cell_id()):
                box = boxes[0].transformed(t) if boxes else None
                entry = ("outside", "", "") if box is None else _entry(placed, box.center())
                by_rule = out.setdefault(entry, {})
                by_rule[name] = by_rule.get(name, 0) + 1
    return out


def _entry(placed: list[Placed], p: kdb.DPoint) -> Entry:
    for b in placed:
        x0, y0, x1, y1 = b.box
        if x0 - GAP / 2 < p.x < x1 + GAP / 2 and y0 - GAP / 2 < p.y < y1 + GAP / 2:
            row = 0 if p.y < y0 + T.HEIGHT else 1
            return min((s for s in b.seams if s[0] == row), key=lambda s: abs(s[1] - p.x))[2]
    return ("outside", "", "")


# --- batches, run -------------------------------------------------------------------------------
@dataclass
class Batch:
    name: str
    what: str  # one line for the progress and the report
    blocks: list[Block]


def plan(slices: list[str], kits: list[str], pairs: list[tuple[str, str]], scan: dict[str, bool],
         n_kit_batches: int, control: bool = True) -> list[Batch]:
    """The kit matrix (slices x kits) in n_kit_batches batches of whole slices, dealt round
    the batches in library order; the slice matrix (pairs) and the kit-only control of the
    kits one batch each."""
    chunks = [kits[i:i + KIT_CHUNK] for i in range(0, len(kits), KIT_CHUNK)]
    groups: list[list[str]] = [[] for _ in range(max(1, min(n_kit_batches, len(slices))))]
    for s in slices:
        groups[min(range(len(groups)), key=lambda g: len(groups[g]))].append(s)
    out = [Batch(f"kit{i + 1}", f"kit matrix: {', '.join(g)} x {len(kits)} kit cells",
                 [kit_strip(s, c) for s in g for c in chunks]) for i, g in enumerate(groups) if g]
    if pairs:
        out.append(Batch("slices", f"slice matrix: {len(pairs)} pairs of {len({x for p in pairs for x in p})} slices",
                         [slice_pair(a, b, scan) for a, b in pairs]))
    if kits and control:
        out.append(Batch("control", f"kit-only control: {len(kits)} kit cells", [control_strip(c) for c in chunks]))
    return out


def prepare(batch: Batch, gds: dict[str, Path], out: Path) -> tuple[Path, str, list[Placed]]:
    folder = out / batch.name
    top = f"abut_{batch.name}"
    return folder / f"{top}.gds", top, write_batch(batch.blocks, gds, folder / f"{top}.gds", top)


def _drc(gds: Path, top: str, say: str) -> tuple[dict[str, int], float]:
    print(say, flush=True)
    t0 = time.monotonic()
    counts = drc.run(gds, top, gds.parent / "drc")
    return counts, time.monotonic() - t0


def run_all(batches: list[Batch], gds: dict[str, Path], out: Path, jobs: int = 2) -> list[dict]:
    """Every batch through the kit's run_drc.py (drc.run: --no_density, nothing else), at most
    `jobs` (<= 2) runs at a time: markers per rule and per matrix entry, the DRC's wall time.
    The GDS are written and the reports read here; only the DRC runs in the pool."""
    n, results = len(batches), []
    ready = {}
    for i, b in enumerate(batches, 1):
        print(f"[abut] batch {i}/{n} {b.name}: writing {len(b.blocks)} blocks", flush=True)
        ready[b.name] = prepare(b, gds, out)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        futures = {pool.submit(_drc, *ready[b.name][:2], f"[abut] batch {i}/{n} {b.name}: DRC of the {b.what}"): (i, b)
                   for i, b in enumerate(batches, 1)}
        for fut in as_completed(futures):
            i, b = futures[fut]
            counts, seconds = fut.result()
            path, _, placed = ready[b.name]
            charged = charge(path.parent / "drc", placed)
            per_entry = {e: {} for blk in b.blocks for e in blk.pairs()} | charged
            r = {"name": b.name, "what": b.what, "blocks": len(b.blocks), "seconds": round(seconds, 1),
                 "counts": counts, "entries": [[*e, c] for e, c in sorted(per_entry.items())]}
            _write(path.parent / "result.json", json.dumps(r, indent=1))
            results.append(r)
            total = sum(counts.values())
            rules = ", ".join(f"{k} {v}" for k, v in sorted(counts.items()))
            print(f"[abut] batch {i}/{n} {b.name} done, {n - len(results)} left: {total} marker(s)"
                  f"{' (' + rules + ')' if rules else ''}, DRC {seconds:.0f} s", flush=True)
    order = {b.name: i for i, b in enumerate(batches)}
    return sorted(results, key=lambda r: order[r["name"]])


# --- the matrices and reports/abutment.md --------------------------------------------------------
def entries(results: list[dict]) -> dict[Entry, dict[str, int]]:
    """(matrix, row, column) -> markers per rule, over every batch; {} where clean."""
    out: dict[Entry, dict[str, int]] = {}
    for r in results:
        for kind, row, col, by_rule in r["entries"]:
            acc = out.setdefault((kind, row, col), {})
            for name, n in by_rule.items():
                acc[name] = acc.get(name, 0) + n
    return out


def _cell(by_rule: dict[str, int] | None) -> str:
    if by_rule is None:
        return "-"
    return " ".join(f"{name} {n}" for name, n in sorted(by_rule.items())) or "0"


def _short(name: str) -> str:
    return name.removeprefix(KIT_PREFIX).removeprefix("apscan_")


def _table(rows: list[str], cols: list[str], get) -> list[str]:
    lines = ["| | " + " | ".join(_short(c) for c in cols) + " |", "|---" * (len(cols) + 1) + "|"]
    return lines + [f"| {_short(r)} | " + " | ".join(_cell(get(r, c)) for c in cols) + " |" for r in rows]


def _sum(dicts) -> dict[str, int]:
    out: dict[str, int] = {}
    for d in dicts:
        for k, v in d.items():
            out[k] = out.get(k, 0) + v
    return out


def _names(names, among) -> str:
    return ", ".join(_short(n) for n in among if n in names)


def report_lines(meta: dict, results: list[dict]) -> list[str]:
    """The report: summary, the kit matrix per slice, per rule and in full (rows: our slices,
    columns: kit cells, 12 to a table), the slice matrix, the control, the runs, the CI subset."""
    e = entries(results)
    slices, kits = meta["slices"], meta["kits"]
    kit_m = {(r, c): v for (k, r, c), v in e.items() if k == "kit"}
    pairs = {(a, b): v for (k, a, b), v in e.items() if k == "slice"}
    sl_m = pairs | {(b, a): v for (a, b), v in pairs.items()}
    control = {r: v for (k, r, _), v in e.items() if k == "control"}
    outside = _sum(v for (k, _, _), v in e.items() if k == "outside")
    counted = sum(sum(r["counts"].values()) for r in results)
    charged = sum(sum(v.values()) for v in e.values())
    n_control = sum(_sum(control.values()).values())
    wall = sum(r["seconds"] for r in results)
    lines = [
        f"# Abutment: every slice beside every kit cell and every slice ({meta['command']})", "",
        f"Generated by apscan/flow/abut.py, run of {meta.get('date', '?')} on the cells in `{meta['build']}` "
        "and the kit's "
        f"`sg13g2_stdcell.gds`. Every array goes through the kit's run_drc.py --no_density "
        "(apscan.flow.drc.run, nothing else off); an entry is markers per rule, 0 where clean, - where "
        "not run. Each marker is charged to the seam nearest to it in its row.", "",
        "**Arrays.** A kit cell stands as its two-row stack (the cell in R0 at y = 0, in MX on top: "
        "VSS at 0 and 7.56, one VDD at 3.78, a slice's rails). Kit matrix: per slice S and kit cell K "
        "the row S~ K S K~ S~ (~: flipped left to right, MY), so that K meets S four ways "
        "(S.left/K.left, K.right/S.left, S.right/K.right, K.left/S.right), under the same row upside "
        "down (MX, R180) sharing the VSS rail at 7.56; scan slices are flipped beside kit cells only. "
        "Slice matrix: per pair A, B the row A B A~ B~ A under B A B~ A~ B (MX, R180); two scan slices "
        "are never flipped next to each other: A B A under B A B. Kit-only control: the kit strips "
        "with the slice taken out (K K~ per kit cell): clean, every kit-matrix marker is a seam's with "
        f"a slice. Each block is flattened; blocks stand {GAP:g} um apart.", "",
        "## Summary", "",
        f"- kit matrix: {sum(not v for v in kit_m.values())} of {len(kit_m)} slice/kit-cell pairs "
        f"clean; markers {_cell(_sum(kit_m.values()))}",
        f"- slice matrix: {sum(not v for v in pairs.values())} of {len(pairs)} pairs clean; "
        f"markers {_cell(_sum(pairs.values()))}",
        f"- kit-only control: {n_control} marker(s) over {len(control)} kit cells",
        f"- markers outside every block: {sum(outside.values())}; charged to a seam: "
        f"{charged - sum(outside.values())} of the {counted} the DRC reports",
        f"- DRC: {len(results)} runs, {wall / 60:.1f} min of DRC in all, at most {meta['jobs']} at a "
        f"time; the whole run {meta['wall_s'] / 60:.1f} min", "",
        "## Kit matrix: per slice", "", "| slice | kit cells with markers | markers |", "|---|---|---|",
    ]
    for s in slices:
        row = [v for (r, _), v in kit_m.items() if r == s]
        lines.append(f"| {s} | {sum(bool(v) for v in row)} of {len(row)} | {_cell(_sum(row)) if row else '-'} |")
    lines += ["", "## Kit matrix: per rule", "", "| rule | markers | slices | kit cells |", "|---|---|---|---|"]
    for name in sorted({r for v in kit_m.values() for r in v}):
        hit = [p for p, v in kit_m.items() if name in v]
        cols = {c for _, c in hit}
        lines.append(f"| {name} | {sum(kit_m[p][name] for p in hit)} | {_names({s for s, _ in hit}, slices)} | "
                     f"{len(cols)}: {_names(cols, kits)} |")
    lines += ["", "## Kit matrix: slice x kit cell", ""]
    for i in range(0, len(kits), 12):
        lines += _table(slices, kits[i:i + 12], lambda r, c: kit_m.get((r, c))) + [""]
    lines += ["## Slice matrix", "", "Row and column: the two slices of a pair (one entry holds both "
              "seams of a pair: the table is symmetric).", ""]
    lines += _table(slices, slices, lambda r, c: sl_m.get((r, c))) + [""]
    bad_c = {c: v for c, v in control.items() if v}
    lines += ["## Kit-only control", "", f"{n_control} marker(s) over {len(control)} kit cells" +
              (": " + "; ".join(f"{_short(c)} {_cell(v)}" for c, v in sorted(bad_c.items())) if bad_c else "."), ""]
    lines += ["## Runs", "", "| batch | what | blocks | DRC wall time (s) | markers |", "|---|---|---|---|---|"]
    lines += [f"| {r['name']} | {r['what']} | {r['blocks']} | {r['seconds']:.0f} | {_cell(r['counts'])} |"
              for r in results]
    return lines + ["", "## What CI runs", "", *meta.get("ci", [])]


def _write(path: Path, text: str) -> Path:
    """Written to <path>.part, then renamed: never a half-written file that looks finished."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".part")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def write_report(meta: dict, results: list[dict], path: Path) -> Path:
    return _write(path, "\n".join(report_lines(meta, results)) + "\n")


# --- the CI subset: every slice against the kit cells that show the kit's every edge -------------
# A seam's rules reach NW.b (0.62 um, NWell space or notch of one net: the widest that acts
# across a seam, where both cells' NWells are on the VDD rail's net; NW.b1 is for NWells of
# two nets) past whatever the neighbour draws beyond its outline, so a kit cell
# meets a slice through its shapes within that reach of its edges. CI keeps every kit cell
# that brings some layer nearer to a seam, at some height, than any other; every distinct
# NWell and pSD (bands that run past the outline and merge with a neighbour's: a notch
# between two cells' bands can come from any of their edges within reach); and every kit
# cell narrower than twice the reach (a slice within reach on both of its sides).
EDGE_RULE = rule("NW.b")
EDGE_BAND = 0.05  # height of one band of the nearest-approach profile
EDGE_LAYERS = ("NWell", "pSD")


def reach(layout: kdb.Layout) -> float:
    """EDGE_RULE plus the farthest any cell in the layout draws past its outline."""
    past = 0.0
    for cell in layout.top_cells():
        o, b = outline(layout, cell.name), cell.dbbox()
        past = max(past, o.left - b.left, b.right - o.right)
    return T.snap(EDGE_RULE + past)


def edge_profile(layout: kdb.Layout, name: str, within: float) -> tuple[dict, set]:
    """A kit cell's edges, both ways round (it stands R0 and MY in the strips): per drawn layer
    and per EDGE_BAND of height, the distance from the nearer edge to the cell's nearest shape
    within `within`; and its NWell and pSD up to `within` inside each edge, exactly."""
    cell, w = layout.cell(name), nm(outline(layout, name).width())
    far, band = nm(within), nm(EDGE_BAND)
    bands = [layout.layer(*kit.LAYERS[k]) for k in EDGE_LAYERS]
    near: dict[tuple[str, int], int] = {}
    shapes_of: set = set()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.datatype != 0 or (info.layer, info.datatype) == kit.LAYERS["prBoundary.boundary"]:
            continue  # drawing layers only: no pins, texts, outline
        layer = f"{info.layer}/{info.datatype}"
        shapes = kdb.Region(cell.begin_shapes_rec(li)).merged()
        for t in (kdb.Trans(), kdb.Trans(kdb.Trans.M90, w, 0)):  # left edge, right edge (mirrored)
            r = shapes.transformed(t)
            if li in bands:
                part = r & kdb.Region(kdb.Box(-10 * far, -10 * far, far, nm(T.HEIGHT) + 10 * far))
                shapes_of.add((layer, tuple(sorted(str(p) for p in part.each()))))
            for p in (r & kdb.Region(kdb.Box(0, -10 * far, far, nm(T.HEIGHT) + 10 * far))).each():
                b = p.bbox()
                for k in range(b.bottom // band, -(-b.top // band)):
                    part = kdb.Region(p) & kdb.Region(kdb.Box(0, k * band, far, (k + 1) * band))
                    if not part.is_empty():
                        d = part.bbox().left
                        near[(layer, k)] = min(near.get((layer, k), d), d)
    return near, shapes_of


def kit_cover(layout: kdb.Layout, kits: list[str]) -> list[str]:
    """The kit cells CI keeps: the fewest (greedy) that together bring every layer as near to
    a seam, in every band of height, as the nearest of all kit cells, show every distinct
    NWell and pSD within reach of an edge, and every kit cell narrower than twice the reach.
    Computed from the GDS (kit cells and the slices beside them in the layout)."""
    within = reach(layout)
    profiles = {k: edge_profile(layout, k, within) for k in kits}
    need: dict[tuple, set[str]] = {}
    for k, (near, shapes_of) in profiles.items():
        for s in shapes_of:
            need.setdefault(("shapes", s), set()).add(k)
        if outline(layout, k).width() < 2 * within:
            need[("narrow", k)] = {k}
    for key in {key for near, _ in profiles.values() for key in near}:
        best = min(near[key] for near, _ in profiles.values() if key in near)
        need[("near", key)] = {k for k, (near, _) in profiles.items() if near.get(key) == best}
    chosen, left = [], set(need)
    while left:
        k = max(kits, key=lambda c: (sum(c in need[e] for e in left), -kits.index(c)))
        chosen.append(k)
        left = {e for e in left if k not in need[e]}
    return sorted(chosen)

FULL_KIT_BATCHES = 6  # batches of the whole kit matrix (make abut-all, make slow)


def full_batches(slices: list[str], kits: list[str], scan: dict[str, bool], n: int = FULL_KIT_BATCHES) -> list[Batch]:
    """The whole matrices: every slice x every kit cell, every pair of slices, the control."""
    return plan(slices, kits, list(combinations_with_replacement(slices, 2)), scan, n)


def ci_batches(slices: list[str], cover: list[str], scan: dict[str, bool]) -> list[Batch]:
    """The CI subset: every slice against the kit_cover cells in two batches (one per CI
    core) and the kit-only control of the cover cells."""
    return plan(slices, cover, [], scan, 2)


def ci_lines(kits: list[str], cover: list[str], within: float, results: list[dict] | None) -> list[str]:
    """The report's word on the CI subset, and, from a full run, what it would have found."""
    lines = [
        f"tests/test_abutment.py runs every slice against {len(cover)} of the {len(kits)} kit cells "
        f"(`abut.kit_cover`: {', '.join(_short(c) for c in cover)}) and the kit-only control of those "
        f"{len(cover)} cells, in the same strips as here (two kit-matrix batches and the control, one "
        "test each: they spread over the xdist workers), and a planted fault: a fill whose NWell edge is "
        "0.01 um below the kit cells' must get NW.d markers, one at their edge none. Slices beside slices "
        "are in CI as each cell's own harness (itself, the tap and the fills: tests/test_cells.py); the "
        "whole slice matrix, like the whole kit matrix, runs in `make slow` (tests/test_abutment.py, "
        "marked slow) and here.", "",
        "Why not the whole matrices: a kit cell costs about the same DRC time beside any slice, and the "
        "kit matrix alone is the kit batches' time under Runs (the slice matrix its own), far more than a "
        "few minutes on two cores. "
        f"Why these kit cells: a seam's rules reach NW.b = {EDGE_RULE:g} um (NWell space of one net, the "
        "widest that acts across a seam: both cells' NWells are on the VDD rail's net) past the neighbour's "
        f"overhang, {within:g} um in all, so a kit cell meets a "
        "slice through its shapes within that reach of its edges. `kit_cover` reads them from the kit's "
        f"GDS, both edges, and keeps the fewest kit cells that together bring every drawn layer as near "
        f"to a seam, in every {EDGE_BAND:g} um band of height, as the nearest of all kit cells (spacing "
        "rules: a slice that keeps them to these keeps them to all), that show every distinct NWell and "
        "pSD within reach (bands that merge across a seam, where a notch can form), and every kit cell "
        f"narrower than {2 * within:g} um (a slice within reach on both sides). make abut-all runs the rest.",
    ]
    if results:
        e = entries(results)
        full = {(r, x) for (k, r, c), v in e.items() if k == "kit" for x in v}
        found = {(r, x) for (k, r, c), v in e.items() if k == "kit" and c in cover for x in v}
        pairs = {(r, c) for (k, r, c), v in e.items() if k == "kit" and v}
        missed = sorted(full - found)
        lines += ["", f"On this build the CI kit cells find {len(found)} of the {len(full)} (slice, rule) "
                  f"faults of the whole kit matrix ({len({p for p in pairs if p[1] in cover})} of its "
                  f"{len(pairs)} failing slice/kit-cell pairs)" +
                  (": every one." if not missed else
                   "; missed: " + ", ".join(f"{_short(s)} {r}" for s, r in missed) + ".")]
    return lines


def matrices(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m apscan.flow.abut", description=__doc__.split("\n")[0])
    which = ap.add_mutually_exclusive_group(required=True)
    which.add_argument("--all", action="store_true", help="every slice x every kit cell, every slice pair, the control")
    which.add_argument("--ci", action="store_true", help="the CI subset (tests/test_abutment.py)")
    ap.add_argument("--cells", nargs="+", default=list(CELLS), help="our slices (default: every cell)")
    ap.add_argument("--kits", nargs="+", help="kit cells of --all (default: every cell of the kit's GDS)")
    ap.add_argument("--build", type=Path, default=BUILD, help="<build>/<cell>/<cell>.gds")
    ap.add_argument("--out", type=Path, default=OUT, help="batches' GDS and DRC runs, abutment.json")
    ap.add_argument("--jobs", type=int, default=2, help="DRC runs at a time (at most 2)")
    ap.add_argument("--batches", type=int, default=FULL_KIT_BATCHES, help="batches of the kit matrix (--all)")
    ap.add_argument("--report", type=Path, help=f"the report (default: {REPORT.relative_to(REPO)} for --all, "
                    "<out>/abutment.md for --ci)")
    a = ap.parse_args(argv)
    try:
        t0, started = time.monotonic(), time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
        gds = slice_gds(a.cells, a.build)
        layout = load(gds)
        scan = {n: is_scan(layout, n) for n in gds}
        kits = all_kits = kit_cells(layout)
        unknown = sorted(set(a.kits or ()) - set(kits))
        if unknown:
            raise AbutError(f"no kit cell {', '.join(unknown)} in the kit's sg13g2_stdcell.gds")
        cover = kit_cover(layout, kits)
        kits = [k for k in kits if k in a.kits] if a.kits else kits
        if a.all:
            batches = full_batches(a.cells, kits, scan, a.batches)
        else:
            batches = ci_batches(a.cells, cover, scan)
        results = run_all(batches, gds, a.out, a.jobs)
    except (AbutError, ValueError, OSError, RuntimeError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    meta = {"command": "make abut-all" if a.all else "python -m apscan.flow.abut --ci", "date": started,
            "build": str(a.build.resolve().relative_to(REPO) if a.build.resolve().is_relative_to(REPO) else a.build),
            "slices": a.cells, "kits": kits if a.all else cover, "scan": scan, "cover": cover, "jobs": min(a.jobs, 2),
            "wall_s": round(time.monotonic() - t0, 1)}
    meta["ci"] = ci_lines(all_kits, cover, reach(layout), results if a.all else None)
    _write(a.out / "abutment.json", json.dumps({"meta": meta, "results": results}, indent=1))
    path = write_report(meta, results, a.report or (REPORT if a.all else a.out / "abutment.md"))
    e = entries(results)
    bad = {k: v for k, v in e.items() if v}
    print(f"[abut] {len(e) - len(bad)} of {len(e)} entries clean; report {path}", flush=True)
    for (kind, row, col), v in sorted(bad.items())[:40]:
        print(f"[abut]   {kind} {row} {col}: {_cell(v)}")
    return 1 if bad else 0


def main(argv: list[str]) -> int:
    if argv[:1] and argv[0].startswith("-"):
        return matrices(argv)
    if len(argv) != 2:
        print(__doc__.split("\n\n")[-1], file=sys.stderr)
        return 2
    cell, build = argv[0], Path(argv[1])
    names = {cell, *neighbours(cell)}
    gds = {n: build / n / f"{n}.gds" for n in names}
    cdls = {n: build / n / f"{n}.cdl" for n in names}
    n_drc, ok, why = run(cell, gds, cdls, build / cell / "abut")
    print(f"ABUT {cell}: DRC {n_drc} violation(s), LVS {'match' if ok else 'MISMATCH'} - {why}")
    return 0 if n_drc == 0 and ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
