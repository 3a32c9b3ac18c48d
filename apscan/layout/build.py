"""Slice spec -> GDS: frame and devices, edge pins and lanes, routing, pins."""
from __future__ import annotations

import hashlib
import json
from pathlib import Path

import klayout.db as kdb

from .. import template as T
from . import route as R
from .geom import Canvas, new_layout, nm
from .slice import Slice, SliceSpec, widen

POWER_NETS = ("VDD", "VSS")


def edge_stubs(cv: Canvas, grid: R.Grid, sl: Slice) -> dict[str, list[set[R.Node]]]:
    """SI at the left edge and SO at the right edge, on the scan Metal2 track."""
    spec, terms = sl.spec, {}
    t, y, hw = T.SCAN_TRACK, T.track_y(T.SCAN_TRACK), T.PIN_W / 2
    for net, col, x_edge, pin in ((spec.si_net, 0, 0.0, "SI"),
                                  (spec.so_net, spec.ncols - 1, spec.width, "SO")):
        if net is None:
            continue
        x = T.col_x(col)
        x0, x1 = sorted((x_edge, x + (R.EXT[R.M2] if col == 0 else -R.EXT[R.M2])))
        cv.rect("Metal2", x0, y - hw, x1, y + hw)
        cv.rect("Metal2.pin", x0, y - hw, x1, y + hw)
        cv.label("Metal2.text", pin if pin == "SI" else net, (x0 + x1) / 2, y)
        grid.add(R.M2, t, x0, x1, net)
        terms.setdefault(net, []).append({(R.M2, col, t)})
    return terms


def sc_lanes(cv: Canvas, grid: R.Grid, sl: Slice) -> dict[str, list[set[R.Node]]]:
    terms = {}
    t0, t1 = T.SC_LANE_TRACKS
    y0, y1 = T.track_y(t0) - R.DRAW_EXT[R.M3], T.track_y(t1) + R.DRAW_EXT[R.M3]
    hw = T.WIRE["Metal3"] / 2
    for lane, net in sl.spec.lanes.items():
        if lane not in T.SC_LANES:
            raise T.TemplateError(f"{sl.spec.name}: unknown SC lane {lane!r}; lanes are {list(T.SC_LANES)}")
        col = T.SC_LANES[lane]
        if col >= sl.spec.ncols:
            raise T.TemplateError(f"{sl.spec.name}: lane {lane} at column {col} is outside {sl.spec.ncols} columns")
        x = T.col_x(col)
        for layer in ("Metal3", "Metal3.pin"):
            cv.rect(layer, x - hw, y0, x + hw, y1)
        cv.label("Metal3.text", net, x, (y0 + y1) / 2)
        grid.add(R.M3, col, y0, y1, net)
        terms.setdefault(net, []).append({(R.M3, col, t) for t in range(t0, t1 + 1)})
    return terms


def build(spec: SliceSpec) -> tuple[Canvas, Slice, R.Routing]:
    sl = Slice(spec)
    cv = Canvas(spec.name)
    sl.draw(cv)
    grid = R.Grid(spec.ncols, bridges=sl.bridge_rules(), top=R.M4 if spec.metal4 else R.M3)
    for net, ys in T.RAILS.items():
        for y in ys:
            for c in range(spec.ncols):
                grid.add(R.M1, c, y - T.RAIL_W / 2, y + T.RAIL_W / 2, net)
    for c, items in sl.m1_fixed.items():
        for a, b, net in items:
            grid.add(R.M1, c, a, b, net)
    grid.fit_bridge_pads()
    terms: dict[str, list[set[R.Node]]] = {k: list(v) for k, v in sl.terminals.items()}
    for extra in (edge_stubs(cv, grid, sl), sc_lanes(cv, grid, sl)):
        for net, ts in extra.items():
            terms.setdefault(net, []).extend(ts)
    for pin in spec.pins:
        if pin not in terms:
            raise T.TemplateError(f"{spec.name}: pin {pin} is on no device, edge or lane")
    nets = [R.Net(n, ts, needs_m2=n in spec.pins and n not in spec.lanes.values())
            for n, ts in sorted(terms.items()) if n not in POWER_NETS]
    nets = [n for n in nets if len(n.terminals) > 1 or n.needs_m2]
    nets.sort(key=lambda n: -len(n.terminals))
    check_bridges(sl, grid)
    lanes = set(T.SC_LANES[k] for k in spec.lanes)
    routing = R.route(grid, nets, avoid_pin=lanes)
    R.draw(cv, grid, routing)
    used = R.bridges_used(routing)
    sl.draw_bridges(cv, used)
    sl.draw_ntap(cv, used)
    mark_pins(cv, grid, routing, spec)
    return cv, sl, routing


def check_bridges(sl: Slice, grid: R.Grid) -> None:
    """Every net of both halves needs a poly bridge of its own; if the columns cannot
    give each one (a matching of nets to columns), RouteError names where one more
    column would give the first net left without."""
    cols = cross_nets(sl)
    for name in unbridged(cols, grid.bridges):
        raise R.RouteError(f"net {name} spans both halves and no column is left for its poly bridge",
                           bridge_at=sl.bridge_slot(cols[name][len(cols[name]) // 2]))


def unbridged(cross: dict[str, list[int]], bridges: dict[int, str | None]) -> list[str]:
    """Nets of `cross` left without a bridge column by a maximum matching (augmenting
    paths) of nets to the columns that may carry them."""
    owner: dict[int, str] = {}

    def take(net: str, seen: set[int]) -> bool:
        for c, allowed in bridges.items():
            if allowed in (None, net) and c not in seen:
                seen.add(c)
                if c not in owner or take(owner[c], seen):
                    owner[c] = net
                    return True
        return False

    return [net for net in sorted(cross, key=lambda n: (sum(a == n for a in bridges.values()), n))
            if not take(net, set())]


def cross_nets(sl: Slice) -> dict[str, list[int]]:
    """Nets with something in both halves (rows, SC lanes above, SI/SO below) -> columns."""
    spec = sl.spec
    where: dict[str, set[int]] = {}
    cols: dict[str, list[int]] = {}
    for (half, _), toks in sl.rows.items():
        for c, tok in enumerate(toks):
            if tok.kind in ("c", "g"):
                where.setdefault(tok.net, set()).add(half)
                cols.setdefault(tok.net, []).append(c)
    for net in spec.lanes.values():
        where.setdefault(net, set()).add(1)
    for net in (spec.si_net, spec.so_net):
        if net:
            where.setdefault(net, set()).add(0)
    return {n: sorted(cols.get(n, [0])) for n, h in where.items() if h == {0, 1} and n not in POWER_NETS}


def routable(spec: SliceSpec, max_widen: int = 8) -> SliceSpec:
    """The spec, widened column by column where the router still finds nets
    colliding, until it routes (or RouteError after max_widen extra columns)."""
    for _ in range(max_widen + 1):
        try:
            build(spec)
            return spec
        except R.RouteError as err:
            last = err
            if err.bridge_at is not None:  # one more column that a poly bridge can cross on
                spec = widen(spec, Slice(spec).bridge_slot(err.bridge_at))
            elif err.hot:  # at the most crowded column
                spec = widen(spec, err.hot[0])
            else:
                raise
    raise R.RouteError(f"{spec.name}: still crowded after {max_widen} extra columns: {last}")


CACHE = Path(__file__).resolve().parents[1] / "cells" / "placements"


def cached_rows(name: str, key: str, search) -> dict[tuple[int, str], list[str]]:
    """Rows found by a slow placement search, kept in apscan/cells/placements/
    (committed, small) under a key made of the search's inputs and the layout
    code: a clean build reuses the search, any change to the devices or to the
    placer/router/template searches again and replaces the file."""
    code = "".join((Path(__file__).parent / f).read_text()
                   for f in ("place.py", "route.py", "slice.py", "build.py"))
    code += (Path(__file__).parents[1] / "template.py").read_text()
    digest = hashlib.sha256((key + code).encode()).hexdigest()[:16]
    path = CACHE / f"{name}-{digest}.json"
    if path.exists():
        return {(int(k[0]), k[2]): v for k, v in json.loads(path.read_text()).items()}
    rows = search()
    CACHE.mkdir(parents=True, exist_ok=True)
    for old in CACHE.glob(f"{name}-*.json"):
        old.unlink()
    tmp = path.with_suffix(".part")
    tmp.write_text(json.dumps({f"{h}:{k}": v for (h, k), v in rows.items()}))
    tmp.replace(path)
    return rows


def placed_slice(name: str, lower: list, upper: list, pins: dict[str, str], si: str | None = None,
                 so: str | None = None, lanes: dict[str, str] | None = None, tries: int = 10,
                 room: int = 12, metal4: bool = False) -> SliceSpec:
    """A slice from two halves of transistors (apscan.layout.place.Mos): placement,
    routing and widening searched once and cached (cached_rows). The narrowest of
    the `tries` best placements (fewest tracks needed, then narrowest) that the
    router completes, with up to `room` columns added, is kept."""
    from .place import density, place_half

    lanes = lanes or {}

    def make(rows) -> SliceSpec:
        return SliceSpec(name=name, ncols=len(next(iter(rows.values()))), rows=rows,
                         pins=dict(pins), si_net=si, so_net=so, lanes=dict(lanes), metal4=metal4)

    def search() -> dict:
        everything, pinset = lower + upper, set(pins)
        lows = place_half(lower, pinset, everything, tries=400, seed=11)[:60]
        ups = place_half(upper, pinset, everything, tries=400, seed=12)[:60]

        def score(pair):
            lo, up = pair
            d_lo, d_up = density(lo, pinset, up), density(up, pinset, lo)
            return max(d_lo[0], d_up[0]), max(len(lo[0]), len(up[0])), d_lo[1] + d_up[1]

        best = None
        min_cols = max(T.SC_LANES[k] for k in lanes) + 1 if lanes else 1
        # the SHORTLIST best pairs by tracks needed, each aligned for its poly bridges, then
        # ranked by tracks, then by columns counting one more per net still without a bridge
        shortlist = []
        for pair in sorted(((lo, up) for lo in lows for up in ups), key=score)[:SHORTLIST]:
            rows, short = aligned(*pair, min_cols, make)
            sc = score(pair)
            shortlist.append(((sc[0], len(rows[(0, "n")]) + short, sc[2]), rows))
        ranked = [rows for _, rows in sorted(shortlist, key=lambda item: item[0])[:tries]]
        for k, rows in enumerate(ranked):
            ncols = len(rows[(0, "n")])
            extra = room if best is None else best.ncols - ncols - 1  # only narrower helps
            if extra < 0:
                continue
            print(f"[place] {name}: placement {k + 1}/{len(ranked)}, {ncols} columns + up to {extra}",
                  flush=True)
            try:
                spec = routable(make(rows), max_widen=extra)
            except R.RouteError:
                continue
            if best is None or spec.ncols < best.ncols:
                best = spec
            if best.ncols == ncols:  # routed without widening: nothing narrower to find
                break
        if best is None:
            raise R.RouteError(f"{name}: none of {len(ranked)} placements routed")
        return best.rows

    key = repr(lower) + repr(upper) + repr(sorted(pins.items())) + repr((si, so, sorted(lanes.items()), metal4))
    return make(cached_rows(name, key, search))


def aligned(lo, up, min_cols: int, make) -> tuple[dict[tuple[int, str], list[str]], int]:
    """The two halves side by side, one of them shifted right by up to MAX_SHIFT empty
    columns: the shift that leaves the fewest columns plus nets without a poly bridge;
    returns the rows and how many nets still lack one."""
    best = None
    for shift in range(-MAX_SHIFT, MAX_SHIFT + 1):
        a, b = max(0, -shift), max(0, shift)  # empty columns left of the lower, the upper half
        lo_n, lo_p = ["."] * a + lo[0], ["."] * a + lo[1]
        up_n, up_p = ["."] * b + up[0], ["."] * b + up[1]
        ncols = max(len(lo_n), len(up_n), min_cols)
        pad = lambda r: r + ["."] * (ncols - len(r))  # noqa: E731
        rows = {(0, "n"): pad(lo_n), (0, "p"): pad(lo_p), (1, "n"): pad(up_n), (1, "p"): pad(up_p)}
        spec = make(rows)
        sl = Slice(spec)
        short = len(unbridged(cross_nets(sl), sl.bridge_rules()))
        if best is None or (ncols + short, abs(shift)) < best[0]:
            best = ((ncols + short, abs(shift)), rows, short)
    return best[1], best[2]


MAX_SHIFT = 4
SHORTLIST = 300  # placement pairs aligned for their bridges before the router tries any


def mark_pins(cv: Canvas, grid: R.Grid, routing: R.Routing, spec: SliceSpec) -> None:
    """Signal pins are the net's Metal2 runs, PIN_W tall (a Via2 landing), on the pin
    purpose too, with one label."""
    for pin in spec.pins:
        if pin in spec.lanes.values() or pin == "SI":
            continue
        m2 = [n for n in routing.nodes.get(pin, ()) if n[0] == R.M2 and grid.exists(n)]
        if not m2:
            raise T.TemplateError(f"{spec.name}: pin {pin} got no Metal2")
        longest = max(R.runs(grid, m2), key=len)
        for run in R.runs(grid, m2):
            for purpose in ("", ".pin"):
                R.draw_run(cv, grid, run, purpose=purpose, width=T.PIN_W)
        _, c, t = longest[len(longest) // 2]
        cv.label("Metal2.text", pin, T.col_x(c), T.track_y(t))


def rail_faults(cv: Canvas, width: float) -> list[str]:
    """Where the slice's own metal would meet a block's power grid: any Metal2, Metal3 or
    Metal4 within Mn.b of the via stack's pad on a rail (the stack may sit at any x),
    and any Metal5 at all."""
    faults = [f"{layer} drawn" for layer in ("Metal5",) if not cv.region(layer).is_empty()]
    for layer in ("Metal2", "Metal3", "Metal4"):
        keep = T.rail_keep(layer)
        for ys in T.RAILS.values():
            for y in ys:
                band = kdb.Region(kdb.Box(nm(-1.0), nm(y - keep), nm(width + 1.0), nm(y + keep)))
                hit = cv.region(layer) & band
                if not hit.is_empty():
                    b = hit.bbox()
                    faults.append(f"{layer} at x {b.left / 1000:.3f}..{b.right / 1000:.3f}, "
                                  f"within {keep:.3f} um of the rail at y = {y}")
    return faults


def write_gds(spec: SliceSpec, path: Path) -> Slice:
    """Write the slice as its own top cell; a half-written file never survives, nor
    one whose metal a block's power grid would short or crowd (rail_faults)."""
    cv, sl, _ = build(spec)
    faults = rail_faults(cv, spec.width)
    if faults:
        raise T.TemplateError(f"{spec.name}: metal under the power grid's via stacks: {faults[0]}")
    layout = new_layout()
    cv.write_into(layout)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.stem + ".part.gds")
    layout.write(str(tmp))
    tmp.replace(path)
    return sl


def load(path: Path) -> kdb.Layout:
    layout = kdb.Layout()
    layout.read(str(path))
    return layout
