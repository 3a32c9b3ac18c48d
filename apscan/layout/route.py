"""A small grid router for the inside of a slice.

Grid: device columns c (x = col_x(c)) by tracks t (y = t * TRACK).
Metal1 runs vertically along a column, Metal2 horizontally along a track,
Metal3 both ways, and in a slice that allows it (SliceSpec.metal4) Metal4
horizontally where Metal2 and Metal3 are full (it costs more: a block router
reaches a pin from above on Metal4, and a slice's own Metal4 is in its way);
Via1..Via3 join them at a grid node. No metal crosses the
centre rail (T.M2_CLOSED, T.M3_CLOSED: the power grid's via stacks may sit
anywhere on a rail; Metal3 only runs along the tracks beside the rails,
T.M3_RUN_ONLY): a net of both halves crosses on a poly
bridge (layer PO, one node per column on the rail track) from the lower half's
pad track to the upper half's, on a column whose diffusion and gates allow it
(Grid.bridges).
Every wire is drawn around grid nodes with fixed half-lengths, so a node is
legal for a net when its extent keeps the layer's spacing to every other
net's shape on the same line (neighbouring lines are always far enough:
0.48 um between columns, 0.42 um between tracks).
"""
from __future__ import annotations

import heapq
from collections import Counter
from dataclasses import dataclass, field

from .. import template as T
from .geom import Canvas

M1, M2, M3, M4, PO = 0, 1, 2, 3, 4
LAYER = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", PO: "GatPoly"}
VERTICAL = {M1: True, M2: False, M3: True, M4: False, PO: True}  # the line a fixed shape is checked on
MOVES = {M1: ((0, 1),), M2: ((1, 0),), M3: ((0, 1), (1, 0)), M4: ((1, 0),), PO: ()}  # (dc, dt) steps
CUT = {M1: "Via1", M2: "Via2", M3: "Via3"}  # the cut from a layer to the one above
BRIDGE_TRACK = T.N_TRACKS // 2  # a bridge node sits on the centre rail's track
BRIDGE_ENDS = (T.PAD_TRACK, T.N_TRACKS - T.PAD_TRACK)  # the pad tracks it joins
BRIDGE_COST = 4.0  # a long poly line: the router takes one only where a net needs it
# half-length of a node's wire along its line: via + endcap, and for Metal2 the
# length a lone via landing needs for Mn.d (0.72 x 0.20 = 0.144 um2)
EXT = {M1: 0.145, M2: 0.36, M3: 0.145, M4: 0.36}
DRAW_EXT = {M1: 0.145, M2: 0.145, M3: 0.145, M4: 0.145}
STEP_COST = {M1: 1.0, M2: 1.0, M3: 1.5, M4: 2.0, PO: 0.0}
VIA_COST = 2.0
PRES_GROWTH = 1.6  # PathFinder: present-congestion price growth per iteration
ITERATIONS = 40  # PathFinder rounds before the slice is called too crowded

Node = tuple[int, int, int]  # (layer, column, track)


class RouteError(RuntimeError):
    def __init__(self, msg: str, hot: list[int] | None = None, bridge_at: int | None = None):
        super().__init__(msg)
        self.hot = hot or []  # columns where nets still collide
        self.bridge_at = bridge_at  # a column near which one more poly bridge is wanted


@dataclass
class Net:
    name: str
    terminals: list[set[Node]]
    needs_m2: bool = False  # a pin: must own a Metal2 shape for the block router


@dataclass
class Routing:
    nodes: dict[str, set[Node]] = field(default_factory=dict)
    vias: dict[str, set[Node]] = field(default_factory=dict)  # (via-layer-below, c, t)


class Grid:
    def __init__(self, ncols: int, bridges: dict[int, str | None] | None = None, top: int = M3):
        self.ncols = ncols
        self.top = top  # the highest metal the slice routes on (M3, or M4)
        # column -> the one net a poly bridge there may carry (None: any net)
        self.bridges = bridges or {}
        self.lines: dict[tuple[int, int], list[tuple[float, float, str]]] = {}
        self._legal: dict[tuple[Node, str], bool] = {}  # fixed shapes only: valid once they are in

    def pos(self, node: Node) -> float:
        """Coordinate of a node along its line."""
        layer, c, t = node
        return T.track_y(t) if VERTICAL[layer] else T.col_x(c)

    def line(self, node: Node) -> tuple[int, int]:
        layer, c, t = node
        return (layer, c) if VERTICAL[layer] else (layer, t)

    def add(self, layer: int, idx: int, lo: float, hi: float, net: str) -> None:
        self.lines.setdefault((layer, idx), []).append((lo, hi, net))
        self._legal.clear()

    def add_node(self, node: Node, net: str) -> None:
        p = self.pos(node)
        self.add(*self.line(node), p - EXT[node[0]], p + EXT[node[0]], net)

    def fit_bridge_pads(self) -> None:
        """A bridge ends in a pad (0.30 Metal1) on each half's pad track: where a fixed
        Metal1 shape of a net comes within M1.b of either pad, only that net may take the
        bridge; of two such nets, neither."""
        space = T.SPACE["Metal1"]
        for c, allowed in list(self.bridges.items()):
            owners = {allowed} - {None}
            for y in (T.Y_PAD, T.mirror_y(T.Y_PAD)):
                lo, hi = y - T.PAD / 2 - space, y + T.PAD / 2 + space
                owners |= {net for a, b, net in self.lines.get((M1, c), ()) if a < hi - 1e-9 and b > lo + 1e-9}
            if len(owners) > 1:
                del self.bridges[c]
            else:
                self.bridges[c] = next(iter(owners), None)
        self._legal.clear()

    def exists(self, node: Node) -> bool:
        layer, c, t = node
        if layer == PO:
            return t == BRIDGE_TRACK and c in self.bridges
        if layer > self.top or not (0 <= c < self.ncols and 1 <= t < T.N_TRACKS):
            return False
        return not ((layer in (M2, M4) and t in T.M2_CLOSED) or (layer == M3 and t in T.M3_CLOSED))

    def legal(self, node: Node, net: str) -> bool:
        key = (node, net)
        hit = self._legal.get(key)
        if hit is None:
            hit = self._legal[key] = self._legal_now(node, net)
        return hit

    def _legal_now(self, node: Node, net: str) -> bool:
        if not self.exists(node):
            return False
        if node[0] == PO:
            return self.bridges[node[1]] in (None, net)
        p, e = self.pos(node), EXT[node[0]]
        lo, hi = p - e, p + e
        space = T.SPACE[LAYER[node[0]]]
        for a, b, other in self.lines.get(self.line(node), ()):
            if other != net and lo - space < b - 1e-9 and a + 1e-9 < hi + space:
                return False
        return True

    def neighbours(self, node: Node):
        layer, c, t = node
        if layer == PO:
            for end in BRIDGE_ENDS:
                yield (M1, c, end), BRIDGE_COST / 2
            return
        for dc, dt in MOVES[layer]:
            yield (layer, c - dc, t - dt), STEP_COST[layer]
            yield (layer, c + dc, t + dt), STEP_COST[layer]
        if layer > M1:
            yield (layer - 1, c, t), VIA_COST
        if layer < self.top:
            yield (layer + 1, c, t), VIA_COST
        if layer == M1 and t in BRIDGE_ENDS and c in self.bridges:
            yield (PO, c, BRIDGE_TRACK), BRIDGE_COST / 2


class Congestion:
    """PathFinder bookkeeping: which nets use a node, and each node's history."""

    def __init__(self, grid: Grid, pins: frozenset[str] = frozenset()):
        self.grid = grid
        self.pins = pins  # nets with a Metal2 pin: no other net's metal right above it
        self.occ: dict[Node, set[str]] = {}
        self.hist: dict[Node, float] = {}
        self.pres = 0.5
        self._near: dict[Node, tuple[Node, ...]] = {}

    def near(self, node: Node):
        """The node and its two neighbours on its line: the spacing zone of a wire there.
        On Metal3 only along the track (two bars on neighbouring tracks keep Mn.b); where
        a Metal3 end or turn comes too close across tracks, conflicts() finds it and the
        node's history price rises."""
        layer, c, t = node
        yield node
        for dc, dt in (((1, 0),) if layer == M3 else MOVES[layer]):
            yield (layer, c - dc, t - dt)
            yield (layer, c + dc, t + dt)

    def others(self, node: Node, net: str) -> int:
        near = self._near.get(node)
        if near is None:
            near = self._near[node] = tuple(self.near(node))
        n = 0
        for m in near:
            s = self.occ.get(m)
            if s:
                n += len(s) - (net in s)
        return n + self.over_pin(node, net)

    def over_pin(self, node: Node, net: str) -> int:
        """Other nets' Metal3 or Metal4 over a pin's Metal2 node or the columns either side
        of it (or a pin's Metal2 node under them): a block router reaches a pin from above,
        with a Via2 whose Metal3 landing and exit need that room."""
        layer, c, t = node
        if layer in (M3, M4):
            return sum(len((self.occ.get((M2, c + d, t)) or set()) & self.pins - {net}) for d in (-1, 0, 1))
        if layer == M2 and net in self.pins:
            return sum(len((self.occ.get((up, c + d, t)) or set()) - {net}) for up in (M3, M4) for d in (-1, 0, 1))
        return 0

    def cost(self, node: Node, net: str, base: float) -> float:
        return base * (1.0 + self.hist.get(node, 0.0)) + self.pres * self.others(node, net)

    def add(self, nodes, net: str) -> None:
        for n in nodes:
            self.occ.setdefault(n, set()).add(net)

    def remove(self, nodes, net: str) -> None:
        for n in nodes:
            self.occ.get(n, set()).discard(net)

    def conflicts(self) -> list[Node]:
        """Nodes whose wires break a spacing rule. Metal1 and Metal2 run one way, so any
        other net on a node or its neighbour along the line is too close. Metal3 is
        judged by what would be drawn (draw_mesh): two bars along neighbouring tracks
        keep Mn.b, a bar's end or turn beside another net's does not; the price of a
        node (others) stays the cautious one, to keep nets apart where they can be."""
        bad = []
        for n, nets in self.occ.items():
            if not nets:
                continue
            if n[0] != M3:
                bad.extend(n for net in nets if self.others(n, net))
            elif len(nets) > 1 or any(self.over_pin(n, net) for net in nets):
                bad.append(n)
        have: dict[str, set[Node]] = {}
        for n, nets in self.occ.items():
            if n[0] == M3:
                for net in nets:
                    have.setdefault(net, set()).add(n)
        space = T.SPACE["Metal3"] - 1e-9
        for n, nets in self.occ.items():
            if n[0] != M3 or len(nets) != 1:
                continue
            net = next(iter(nets))
            _, c, t = n
            pairs = [((M3, c, t + 1), T.TRACK, "up", "down"), ((M3, c + 1, t), T.COL_PITCH, "right", "left")]
            if not self.occ.get((M3, c, t + 1)):  # two lone landings one track apart
                pairs.append(((M3, c, t + 2), 2 * T.TRACK, "up", "down"))
            for m, pitch, mine, theirs in pairs:
                for other in self.occ.get(m, ()):
                    if other != net and pitch - reach(have[net], n, mine) - reach(have[other], m, theirs) < space:
                        bad.extend((n, m))
        return bad


def reach(nodes: set[Node], node: Node, side: str) -> float:
    """How far a net's Metal3 reaches past a node towards one side, as draw_mesh draws
    it: to the neighbour if the net goes on there, else by an endcap (e) where a bar
    along that axis ends, by half a wire width past a bar across it."""
    _, c, t = node
    hw, e = T.WIRE["Metal3"] / 2, DRAW_EXT[M3]
    step = {"up": (0, 1), "down": (0, -1), "right": (1, 0), "left": (-1, 0)}[side]
    if (M3, c + step[0], t + step[1]) in nodes:
        return T.TRACK  # joined: never judged against another net
    back = (M3, c - step[0], t - step[1]) in nodes  # a bar along this axis ends here
    across = any(n in nodes for n in (((M3, c + 1, t), (M3, c - 1, t)) if step[0] == 0
                                      else ((M3, c, t + 1), (M3, c, t - 1))))
    if back:
        return hw if (step[1] and t in T.M3_RUN_ONLY) else e
    if across:
        return hw
    return LONE_M3 if step[1] else hw  # a lone landing: a bar along the column


# half-length of a lone Metal3 landing (Via2 under Via3): 0.72 x 0.21 meets Mn.d
LONE_M3 = EXT[M2]


def shortest(grid: Grid, net: str, sources: set[Node], goal, cong: Congestion,
             target: set[Node] | None = None) -> list[Node] | None:
    """A* from a set of nodes to the first node that satisfies goal(); with a
    target set, the distance to its bounding box guides the search."""
    if target:
        c0, c1 = min(n[1] for n in target), max(n[1] for n in target)
        t0, t1 = min(n[2] for n in target), max(n[2] for n in target)

        span = BRIDGE_ENDS[1] - BRIDGE_ENDS[0]

        def h(n: Node) -> float:  # a lower bound: a bridge spans `span` tracks for BRIDGE_COST
            dt = max(t0 - n[2], 0, n[2] - t1)
            return max(c0 - n[1], 0, n[1] - c1) + min(dt, max(dt - span, 0) + BRIDGE_COST)
    else:
        def h(n: Node) -> float:
            return 0.0
    dist = {n: 0.0 for n in sources}
    prev: dict[Node, Node] = {}
    heap = [(h(n), n) for n in sorted(sources)]
    heapq.heapify(heap)
    done = set()
    while heap:
        _, n = heapq.heappop(heap)
        if n in done:
            continue
        done.add(n)
        d = dist[n]
        if goal(n) and n not in sources:
            path = [n]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            return path[::-1]
        for m, base in grid.neighbours(n):
            if m in done or not grid.legal(m, net):
                continue
            nd = d + cong.cost(m, net, base)
            if nd < dist.get(m, float("inf")):
                dist[m], prev[m] = nd, n
                heapq.heappush(heap, (nd + h(m), m))
    return None


def route_net(grid: Grid, net: Net, avoid_pin: set[int], cong: Congestion) -> tuple[set[Node], set[Node]]:
    """Connect a net's terminals; returns the nodes its wires use, and its vias.

    Every node of a joined terminal is a free source for the next path, but only
    the nodes a path runs through are used (and so priced for other nets): the
    rest of a strap or lane is a fixed shape the grid already keeps others off."""
    terms = [set(n for n in term if grid.legal(n, net.name)) for term in net.terminals]
    for i, term in enumerate(terms):
        if not term:
            raise RouteError(f"net {net.name}: terminal {i} has no legal grid node")
    tree, used, vias = set(terms[0]), set(), set()
    pending = terms[1:]
    while pending:
        pending.sort(key=lambda term: min(abs(a[1] - b[1]) + abs(a[2] - b[2]) for a in term for b in tree))
        term = pending.pop(0)
        if tree & term:
            used |= tree & term
            tree |= term
            continue
        path = shortest(grid, net.name, tree, lambda n, term=term: n in term, cong, term)
        if path is None:
            at = sorted(term)[0]
            raise RouteError(f"net {net.name}: no path to terminal at {at}", hot=[at[1]])
        add_path(path, used, vias)
        tree |= term | set(path)
    if net.needs_m2 and not any(n[0] == M2 for n in used):
        def pin_spot(n: Node) -> bool:
            return n[0] == M2 and n[1] not in avoid_pin
        path = shortest(grid, net.name, tree, pin_spot, cong)
        if path is None:
            raise RouteError(f"net {net.name}: no Metal2 spot for its pin")
        add_path(path, used, vias)
    if not used:  # a lone terminal that needs nothing: keep one node so it is drawn
        used.add(sorted(terms[0])[0])
    return {n for n in used if grid.exists(n)}, vias


def add_path(path: list[Node], tree: set[Node], vias: set[Node]) -> None:
    for a, b in zip(path, path[1:]):
        if a[0] != b[0] and PO not in (a[0], b[0]):
            vias.add((min(a[0], b[0]), a[1], a[2]))
    tree.update(path)


def route(grid: Grid, nets: list[Net], avoid_pin: set[int], iterations: int = ITERATIONS) -> Routing:
    """Negotiated congestion (PathFinder): route every net, let nets share nodes at
    a price, raise the price and the history of shared nodes, repeat until no
    node (or its spacing zone) holds two nets."""
    cong = Congestion(grid, frozenset(n.name for n in nets if n.needs_m2))
    result = Routing()
    for it in range(iterations):
        for net in nets:
            if net.name in result.nodes:
                cong.remove(result.nodes[net.name], net.name)
            nodes, vias = route_net(grid, net, avoid_pin, cong)
            result.nodes[net.name], result.vias[net.name] = nodes, vias
            cong.add(nodes, net.name)
        bad = cong.conflicts()
        if not bad:
            return result
        for n in set(bad):
            cong.hist[n] = cong.hist.get(n, 0.0) + 1.0
        cong.pres *= PRES_GROWTH
    # the most crowded columns first: a column widened there helps most
    count = Counter(n[1] for n in bad)
    hot = sorted(count, key=lambda c: (-count[c], c))
    shared = sorted({n[1] for n in bad if n[0] == PO})
    raise RouteError(f"routing did not converge in {iterations} iterations ({len(set(bad))} shared nodes"
                     + (f", poly bridges at columns {shared} wanted by two nets" if shared else "") + ")",
                     hot, bridge_at=shared[len(shared) // 2] if shared else None)


def bridges_used(routing: Routing) -> dict[int, str]:
    """Column -> net of every poly bridge the routing takes."""
    return {n[1]: net for net, nodes in routing.nodes.items() for n in nodes if n[0] == PO}


def draw(cv: Canvas, grid: Grid, routing: Routing) -> None:
    """Metal and vias of the routing (the poly bridges are the slice's: Slice.draw_bridges)."""
    for net, nodes in routing.nodes.items():
        for run in runs(grid, [n for n in nodes if n[0] in (M1, M2, M4)]):
            draw_run(cv, grid, run)
        draw_mesh(cv, [n for n in nodes if n[0] == M3])
        for layer, c, t in routing.vias[net]:
            cv.square(CUT[layer], T.col_x(c), T.track_y(t), T.VIA)


def draw_mesh(cv: Canvas, nodes: list[Node]) -> None:
    """A two-way layer: a bar for every pair of neighbouring nodes of the net. A bar
    ends past a node by the endcap, or by its half width on a track beside a rail
    (T.M3_RUN_ONLY: a wire there turns into a bar along the track, never ends)."""
    have, hw, e = set(nodes), T.WIRE["Metal3"] / 2, DRAW_EXT[M3]
    ext = lambda t: hw if t in T.M3_RUN_ONLY else e  # noqa: E731
    for layer, c, t in nodes:
        x, y = T.col_x(c), T.track_y(t)
        if (layer, c + 1, t) in have:
            cv.rect("Metal3", x - e, y - hw, T.col_x(c + 1) + e, y + hw)
        if (layer, c, t + 1) in have:
            cv.rect("Metal3", x - hw, y - ext(t), x + hw, T.track_y(t + 1) + ext(t + 1))
        if not any(n in have for n in ((layer, c + 1, t), (layer, c - 1, t), (layer, c, t + 1), (layer, c, t - 1))):
            if t in T.M3_RUN_ONLY:
                raise RouteError(f"a lone Metal3 node on track {t}, beside a rail")
            # a landing between Via2 and Via3 alone: a bar along the column, long enough for Mn.d
            cv.rect("Metal3", x - hw, y - LONE_M3, x + hw, y + LONE_M3)


def _adjacent(a: Node, b: Node) -> bool:
    return abs(a[1] - b[1]) + abs(a[2] - b[2]) == 1


def draw_run(cv: Canvas, grid: Grid, run: list[Node], purpose: str = "", width: float | None = None) -> None:
    """A straight run as one rectangle, the layer's wire width unless `width` is given."""
    layer = run[0][0]
    name = LAYER[layer]
    lo, hi = grid.pos(run[0]), grid.pos(run[-1])
    e = DRAW_EXT[layer] if len(run) > 1 or layer not in (M2, M4) else EXT[layer]
    hw = (width or T.WIRE[name]) / 2
    if VERTICAL[layer]:
        x = T.col_x(run[0][1])
        cv.rect(name + purpose, x - hw, lo - e, x + hw, hi + e)
    else:
        y = T.track_y(run[0][2])
        cv.rect(name + purpose, lo - e, y - hw, hi + e, y + hw)


def runs(grid: Grid, nodes) -> list[list[Node]]:
    """Group a net's nodes into straight runs of adjacent nodes on one line."""
    by_line: dict[tuple[int, int], list[Node]] = {}
    for n in nodes:
        if grid.exists(n):
            by_line.setdefault(grid.line(n), []).append(n)
    out = []
    for line_nodes in by_line.values():
        line_nodes.sort(key=grid.pos)
        run = [line_nodes[0]]
        for n in line_nodes[1:]:
            if _adjacent(run[-1], n):
                run.append(n)
            else:
                out.append(run)
                run = [n]
        out.append(run)
    return out
