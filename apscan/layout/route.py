"""A small grid router for the inside of a slice.

Grid: device columns c (x = col_x(c)) by tracks t (y = t * TRACK).
Metal1 runs vertically along a column, Metal2 horizontally along a track,
Metal3 both ways (it jumps the centre rail, and adds horizontal capacity
right of the SC lanes); Via1/Via2 join them at a grid node.
Every wire is drawn around grid nodes with fixed half-lengths, so a node is
legal for a net when its extent keeps the layer's spacing to every other
net's shape on the same line (neighbouring lines are always far enough:
0.48 um between columns, 0.42 um between tracks).
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field

from .. import template as T
from .geom import Canvas

M1, M2, M3 = 0, 1, 2
LAYER = {M1: "Metal1", M2: "Metal2", M3: "Metal3"}
VERTICAL = {M1: True, M2: False, M3: True}  # the line a fixed shape is checked on
MOVES = {M1: ((0, 1),), M2: ((1, 0),), M3: ((0, 1), (1, 0))}  # (dc, dt) steps allowed
# half-length of a node's wire along its line: via + endcap, and for Metal2 the
# length a lone via landing needs for M2.d (0.72 x 0.20 = 0.144 um2)
EXT = {M1: 0.145, M2: 0.36, M3: 0.145}
DRAW_EXT = {M1: 0.145, M2: 0.145, M3: 0.145}
STEP_COST = {M1: 1.0, M2: 1.0, M3: 1.5}
VIA_COST = 2.0
PRES_GROWTH = 1.6  # PathFinder: present-congestion price growth per iteration

Node = tuple[int, int, int]  # (layer, column, track)


class RouteError(RuntimeError):
    def __init__(self, msg: str, hot: list[int] | None = None):
        super().__init__(msg)
        self.hot = hot or []  # columns where nets still collide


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
    def __init__(self, ncols: int):
        self.ncols = ncols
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

    def exists(self, node: Node) -> bool:
        layer, c, t = node
        if not (0 <= c < self.ncols and 1 <= t < T.N_TRACKS):
            return False
        return not (layer == M2 and t in T.M2_FORBIDDEN)

    def legal(self, node: Node, net: str) -> bool:
        key = (node, net)
        hit = self._legal.get(key)
        if hit is None:
            hit = self._legal[key] = self._legal_now(node, net)
        return hit

    def _legal_now(self, node: Node, net: str) -> bool:
        if not self.exists(node):
            return False
        p, e = self.pos(node), EXT[node[0]]
        lo, hi = p - e, p + e
        space = T.SPACE[LAYER[node[0]]]
        for a, b, other in self.lines.get(self.line(node), ()):
            if other != net and lo - space < b - 1e-9 and a + 1e-9 < hi + space:
                return False
        return True

    def neighbours(self, node: Node):
        layer, c, t = node
        for dc, dt in MOVES[layer]:
            yield (layer, c - dc, t - dt), STEP_COST[layer]
            yield (layer, c + dc, t + dt), STEP_COST[layer]
        if layer > M1:
            yield (layer - 1, c, t), VIA_COST
        if layer < M3:
            yield (layer + 1, c, t), VIA_COST


class Congestion:
    """PathFinder bookkeeping: which nets use a node, and each node's history."""

    def __init__(self, grid: Grid):
        self.grid = grid
        self.occ: dict[Node, set[str]] = {}
        self.hist: dict[Node, float] = {}
        self.pres = 0.5
        self._near: dict[Node, tuple[Node, ...]] = {}

    def near(self, node: Node):
        """The node and its two neighbours on its line: the spacing zone of a wire there."""
        layer, c, t = node
        yield node
        for dc, dt in MOVES[layer]:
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
        return n

    def cost(self, node: Node, net: str, base: float) -> float:
        return base * (1.0 + self.hist.get(node, 0.0)) + self.pres * self.others(node, net)

    def add(self, nodes, net: str) -> None:
        for n in nodes:
            self.occ.setdefault(n, set()).add(net)

    def remove(self, nodes, net: str) -> None:
        for n in nodes:
            self.occ.get(n, set()).discard(net)

    def conflicts(self) -> list[Node]:
        return [n for n, nets in self.occ.items() for net in nets if self.others(n, net)]


def shortest(grid: Grid, net: str, sources: set[Node], goal, cong: Congestion,
             target: set[Node] | None = None) -> list[Node] | None:
    """A* from a set of nodes to the first node that satisfies goal(); with a
    target set, the distance to its bounding box guides the search."""
    if target:
        c0, c1 = min(n[1] for n in target), max(n[1] for n in target)
        t0, t1 = min(n[2] for n in target), max(n[2] for n in target)

        def h(n: Node) -> float:
            return max(c0 - n[1], 0, n[1] - c1) + max(t0 - n[2], 0, n[2] - t1)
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
            if nd < dist.get(m, 1e18):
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
            raise RouteError(f"net {net.name}: no path to terminal at {sorted(term)[0]}")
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
        if a[0] != b[0]:
            vias.add((min(a[0], b[0]), a[1], a[2]))
    tree.update(path)


def route(grid: Grid, nets: list[Net], avoid_pin: set[int], iterations: int = 40) -> Routing:
    """Negotiated congestion (PathFinder): route every net, let nets share nodes at
    a price, raise the price and the history of shared nodes, repeat until no
    node (or its spacing zone) holds two nets."""
    cong = Congestion(grid)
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
    hot = sorted({n[1] for n in bad})
    raise RouteError(f"routing did not converge in {iterations} iterations ({len(set(bad))} shared nodes)", hot)


def draw(cv: Canvas, grid: Grid, routing: Routing) -> None:
    for net, nodes in routing.nodes.items():
        for run in runs(grid, [n for n in nodes if n[0] != M3]):
            draw_run(cv, grid, run)
        draw_mesh(cv, [n for n in nodes if n[0] == M3])
        for layer, c, t in routing.vias[net]:
            cut = "Via1" if layer == M1 else "Via2"
            cv.square(cut, T.col_x(c), T.track_y(t), T.VIA)


def draw_mesh(cv: Canvas, nodes: list[Node]) -> None:
    """A two-way layer: a bar for every pair of neighbouring nodes of the net."""
    have, hw, e = set(nodes), T.WIRE["Metal3"] / 2, DRAW_EXT[M3]
    for layer, c, t in nodes:
        x, y = T.col_x(c), T.track_y(t)
        if (layer, c + 1, t) in have:
            cv.rect("Metal3", x - e, y - hw, T.col_x(c + 1) + e, y + hw)
        if (layer, c, t + 1) in have:
            cv.rect("Metal3", x - hw, y - e, x + hw, T.track_y(t + 1) + e)
        if not any(n in have for n in ((layer, c + 1, t), (layer, c - 1, t), (layer, c, t + 1), (layer, c, t - 1))):
            cv.rect("Metal3", x - e, y - e, x + e, y + e)


def _adjacent(a: Node, b: Node) -> bool:
    return abs(a[1] - b[1]) + abs(a[2] - b[2]) == 1


def draw_run(cv: Canvas, grid: Grid, run: list[Node], purpose: str = "", width: float | None = None) -> None:
    """A straight run as one rectangle, the layer's wire width unless `width` is given."""
    layer = run[0][0]
    name = LAYER[layer]
    lo, hi = grid.pos(run[0]), grid.pos(run[-1])
    e = DRAW_EXT[layer] if len(run) > 1 or layer != M2 else EXT[M2]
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
