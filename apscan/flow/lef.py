"""LEF of the library from the cells' GDS: slices as row cells (CLASS CORE) on the
library's own site, one kit site wide and one slice (two kit rows) high.

SIZE from the outline (prBoundary.boundary); pins from the pin layers (Metal1/2/3 .pin)
named by the label inside each shape, or by the label of the net a shape connects to
inside the slice (a pin net may have several Metal2 runs, one labelled: one PORT each);
A signal pin's ports are its pin shapes and its net's
Metal3/Metal4 wires; OBS = every other Metal1-4 shape. Antenna data from the drawn layout: ANTENNAGATEAREA is
the gate area (GatPoly over Activ) and ANTENNADIFFAREA the source/drain area (Activ
outside GatPoly) on each signal pin's net, wherever the net has them. Power rails are
USE POWER / GROUND, SHAPE ABUTMENT. A Metal2 pin narrower than the template's PIN_W or
shorter than PIN_MIN_LEN stops the LEF (docs/template.md, "Pins").

    python -m apscan.flow.lef [out.lef]
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

from .. import kit
from .. import template as T
from ..cells import CELLS
from .cell import BUILD, paths

REPO = Path(__file__).resolve().parents[2]
OUT = REPO / "views" / "lef" / "apscan.lef"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")  # OBS: every shape of these that is no pin
PIN_METALS = METALS[:3]  # pins: rails (Metal1), signal pins (Metal2), SC lanes (Metal3)
POWER = {"VDD": "POWER", "VSS": "GROUND"}


def _um(v: int, dbu: float) -> str:
    return f"{v * dbu:.3f}".rstrip("0").rstrip(".")


def shapes(region: kdb.Region, dbu: float) -> list[str]:
    """LEF geometry lines for a region: RECT for boxes, POLYGON otherwise."""
    out = []
    for poly in region.merged().each():
        if poly.is_box():
            b = poly.bbox()
            out.append(f"RECT {_um(b.left, dbu)} {_um(b.bottom, dbu)} {_um(b.right, dbu)} {_um(b.top, dbu)} ;")
        else:
            pts = " ".join(f"{_um(p.x, dbu)} {_um(p.y, dbu)}" for p in poly.each_point_hull())
            out.append(f"POLYGON {pts} ;")
    return out


# conductors a pin net can run on inside a slice, bottom up, with the cuts joining them;
# Activ is split by the gates (a transistor's source and drain are two nets): its parts
# outside GatPoly ("SD") hang on Cont, its parts under GatPoly ("Gate") on the poly
STACK = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")


def connectivity(layout: kdb.Layout, cell: kdb.Cell) -> kdb.LayoutToNetlist:
    """The cell's nets over the poly-contact-metal stack with its diffusion and gates (flat)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    regs = {}
    for name in STACK + ("Activ",):
        li = layout.find_layer(*kit.LAYERS[name])
        regs[name] = l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)
    sd, gate = regs["Activ"] - regs["GatPoly"], regs["Activ"] & regs["GatPoly"]
    l2n.register(sd, "SD")
    l2n.register(gate, "Gate")
    for name in STACK:
        l2n.connect(regs[name])
    for lo, cut, hi in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        l2n.connect(regs[lo], regs[cut])
        l2n.connect(regs[cut], regs[hi])
    l2n.connect(sd)
    l2n.connect(sd, regs["Cont"])
    l2n.connect(gate)
    l2n.connect(gate, regs["GatPoly"])
    l2n.extract_netlist()
    return l2n


def pins_of(layout: kdb.Layout, cell: kdb.Cell,
            l2n: kdb.LayoutToNetlist | None = None) -> dict[str, list[tuple[str, kdb.Region]]]:
    """Pin name -> [(metal, region)] for every pin shape. A shape is named by the
    label inside it or, unlabelled (a net's other Metal2 runs, joined to the
    labelled one below Metal2), by the label of the net it connects to."""
    l2n = l2n or connectivity(layout, cell)
    shapes_found: list[tuple[str, kdb.Polygon, set[str], int | None]] = []
    net_names: dict[int, set[str]] = {}  # net (cluster id) -> labels on its pin shapes
    for metal in PIN_METALS:
        pin_li = layout.find_layer(*kit.LAYERS[f"{metal}.pin"])
        txt_li = layout.find_layer(*kit.LAYERS[f"{metal}.text"])
        if pin_li is None:
            continue
        labels = [(s.text.string, s.text.trans.disp) for s in cell.shapes(txt_li).each()
                  if s.is_text()] if txt_li is not None else []
        for poly in kdb.Region(cell.begin_shapes_rec(pin_li)).merged().each():
            names = {n for n, p in labels if poly.inside(kdb.Point(p.x, p.y))}
            found = _net(l2n, metal, poly)
            net = None if found is None else found.cluster_id
            if names and net is not None:
                net_names.setdefault(net, set()).update(names)
            shapes_found.append((metal, poly, names, net))
    out: dict[str, list[tuple[str, kdb.Region]]] = {}
    for metal, poly, names, net in shapes_found:
        names = names or net_names.get(net, set())
        if len(names) != 1:
            raise ValueError(f"{cell.name}: {metal} pin shape at {poly.bbox()} has labels "
                             f"{names or 'none'} (on it or on its net)")
        out.setdefault(next(iter(names)), []).append((metal, kdb.Region(poly)))
    return out


def with_upper_metal(l2n: kdb.LayoutToNetlist,
                     pins: dict[str, list[tuple[str, kdb.Region]]]) -> dict[str, list[tuple[str, kdb.Region]]]:
    """A signal pin's ports and the rest of its net's metal above Metal2 (UPPER): where the
    slice router ran a pin net on Metal3 over its Metal2 pin, a block router reaches the net
    there (from Metal4, or along Metal3) instead of meeting an obstruction over the pin."""
    out = {}
    for pin, shapes in pins.items():
        out[pin] = list(shapes)
        if pin in POWER:
            continue
        metal, reg = shapes[0]
        net = _net(l2n, metal, next(iter(reg.each())))
        if net is None:
            continue
        for upper in UPPER:
            have = kdb.Region()
            for m, r in shapes:
                if m == upper:
                    have += r
            more = l2n.shapes_of_net(net, l2n.layer_by_name(upper), True).merged() - have
            if not more.is_empty():
                out[pin].append((upper, more))
    return out


UPPER = ("Metal3", "Metal4")


def _net(l2n: kdb.LayoutToNetlist, metal: str, poly: kdb.Polygon) -> kdb.Net | None:
    """The metal net under a pin shape (None if there is no metal)."""
    for part in kdb.Region(poly).decompose_trapezoids_to_region().each():
        net = l2n.probe_net(l2n.layer_by_name(metal), part.bbox().center())
        if net is not None:
            return net
    return None


def antenna(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, tuple[float, float]]:
    """Signal pin -> (gate area, diffusion area) in um2 of its net, from the drawn layout."""
    l2n = connectivity(layout, cell)
    return antenna_areas(l2n, pins_of(layout, cell, l2n), layout.dbu)


def antenna_areas(l2n: kdb.LayoutToNetlist, pins: dict[str, list[tuple[str, kdb.Region]]],
                  dbu: float) -> dict[str, tuple[float, float]]:
    um2 = dbu ** 2
    out = {}
    for pin, shapes in pins.items():
        if pin in POWER:
            continue
        metal, reg = shapes[0]
        net = _net(l2n, metal, next(iter(reg.each())))
        if net is None:
            out[pin] = (0.0, 0.0)
            continue
        area = lambda name: l2n.shapes_of_net(net, l2n.layer_by_name(name), True).merged().area() * um2  # noqa: E731
        out[pin] = (round(area("Gate"), 4), round(area("SD"), 4))
    return out


def check_pins(name: str, pins: dict[str, list[tuple[str, kdb.Region]]], dbu: float) -> None:
    """Every Metal2 signal pin takes a Via2 landing and crosses a platform Metal2 track."""
    for pin, shapes in pins.items():
        for metal, reg in shapes:
            if metal != "Metal2":
                continue
            for poly in reg.each():
                b = poly.bbox()
                tall, long = min(b.width(), b.height()) * dbu, max(b.width(), b.height()) * dbu
                if tall < T.PIN_W - 1e-6 or long < T.PIN_MIN_LEN - 1e-6:
                    raise ValueError(f"{name}: Metal2 pin {pin} at {b} is {long:.3f} x {tall:.3f} um; "
                                     f"pins are at least {T.PIN_MIN_LEN} x {T.PIN_W} um")


def site() -> list[str]:
    """The library's site: rows of it start at a VSS rail (the kit's R0 rows)."""
    return [f"SITE {T.SITE}", "  CLASS CORE ;", "  SYMMETRY X Y ;",
            f"  SIZE {T.SITE_W:g} BY {T.HEIGHT:g} ;", f"END {T.SITE}", ""]


def macro(name: str, build: Path = BUILD) -> list[str]:
    c = CELLS[name]
    spec = c.spec()
    layout = kdb.Layout()
    layout.read(str(paths(name, build)["gds"]))
    cell = layout.cell(name)
    dbu = layout.dbu
    bnd = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*kit.LAYERS["prBoundary.boundary"]))).bbox()
    scan = spec.si_net is not None or spec.so_net is not None
    # a scan slice is never mirrored left to right: its SI/SO stubs would meet the wrong way
    lines = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_um(bnd.width(), dbu)} BY {_um(bnd.height(), dbu)} ;",
             f"  SYMMETRY {'X' if scan else 'X Y'} ;", f"  SITE {T.SITE} ;"]
    l2n = connectivity(layout, cell)
    pins = pins_of(layout, cell, l2n)
    check_pins(name, pins, dbu)
    areas = antenna_areas(l2n, pins, dbu)
    pins = with_upper_metal(l2n, pins)
    for pin in sorted(pins, key=lambda p: (p in POWER, p)):
        direction = "INOUT" if pin in POWER else spec.pins.get(pin, "input").upper()
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;",
                  f"    USE {POWER.get(pin, 'SIGNAL')} ;"]
        if pin in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        else:
            gate, diff = areas[pin]
            if gate:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"    ANTENNAGATEAREA {gate:.4f} ;"]
            if diff:
                lines.append(f"    ANTENNADIFFAREA {diff:.4f} ;")
        for metal, reg in pins[pin]:
            edge = spec.so_net == pin and metal == "Metal2" and reg.bbox().right == bnd.right
            lines += ["    PORT" + ("  # SO: scan-out at the right edge, the same net" if edge else ""),
                      f"      LAYER {metal} ;", *(f"        {s}" for s in shapes(reg, dbu)), "    END"]
        lines.append(f"  END {pin}")
    lines.append("  OBS")
    for metal in METALS:
        li = layout.find_layer(*kit.LAYERS[metal])
        if li is None:
            continue
        metal_reg = kdb.Region(cell.begin_shapes_rec(li))
        pin_reg = kdb.Region()
        for pin_shapes in pins.values():
            for m, reg in pin_shapes:
                if m == metal:
                    pin_reg += reg
        obs = metal_reg - pin_reg
        if not obs.is_empty():
            lines += [f"    LAYER {metal} ;", *(f"      {s}" for s in shapes(obs, dbu))]
    lines += ["  END", f"END {name}", ""]
    return lines


def read(text: str) -> dict[str, dict]:
    """The macros of a LEF text (ours, or another of the same plain form): name ->
    {class, site, symmetry, size (w, h), pins: {pin: {layer: [shape]}}, obs: {layer: [shape]}},
    a shape being the list of its points in um (a RECT's two corners, a POLYGON's hull)."""
    macros: dict[str, dict] = {}
    cur = where = layer = None
    for line in text.splitlines():
        w = line.split("#")[0].replace(";", " ").split()
        if not w:
            continue
        if w[0] == "MACRO":
            cur = macros[w[1]] = {"pins": {}, "obs": {}}
            where = None
        elif cur is None:
            continue  # the header and the SITE
        elif w[0] in ("CLASS", "SITE", "SYMMETRY") and where is None:
            cur[w[0].lower()] = " ".join(w[1:])
        elif w[0] == "SIZE" and where is None:
            cur["size"] = (float(w[1]), float(w[3]))
        elif w[0] == "PIN":
            where = cur["pins"].setdefault(w[1], {})
        elif w[0] == "OBS":
            where = cur["obs"]
        elif w[0] == "LAYER" and where is not None:
            layer = w[1]
        elif w[0] in ("RECT", "POLYGON") and where is not None:
            v = [float(x) for x in w[1:]]
            where.setdefault(layer, []).append([(v[i], v[i + 1]) for i in range(0, len(v), 2)])
        elif w[0] == "END" and len(w) > 1 and (w[1] in cur["pins"] or w[1] in macros):
            where = None  # END <pin> closes a pin; END <macro> the macro
            if w[1] in macros:
                cur = None
    return macros


def write(out: Path = OUT, cells=None, build: Path = BUILD) -> Path:
    """The LEF of cells (all by default) from their GDS in build (build/cells)."""
    lines = ["# Apscan slices for IHP SG13G2: generated by apscan/flow/lef.py from the GDS",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", "", *site()]
    for name in cells or CELLS:
        lines += macro(name, build)
    lines.append("END LIBRARY")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".part")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(out)
    return out


if __name__ == "__main__":
    print(write(Path(sys.argv[1]) if len(sys.argv) > 1 else OUT))
