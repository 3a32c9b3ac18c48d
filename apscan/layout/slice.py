"""Draw a slice from its column description.

A slice has two halves (0 = lower, 1 = upper, mirrored). Each half has an
NMOS row next to its outer VSS rail and a PMOS row next to the centre VDD
rail. A row is a list of tokens, one per device column:

    "c:NET"        diffusion contact column on NET (a Metal1 strap)
    "g:NET:W"      gate column, gate on NET, device width W um
    "d"            diffusion only (a strip stretched to line up with the other row)
    "."            no diffusion in this column

Consecutive non-"." tokens form one Activ strip, which must start and end
with a contact column and hold a gate between any two of its contacts.
Adjacent gates share an uncontacted diffusion node. In a column, the NMOS and
PMOS gates of one half must be on the same net (one poly line, one pad).
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass, field
from typing import Callable

from .. import template as T
from ..kit import NMOS, PMOS, L_MIN, W_MIN
from .geom import Canvas

POWER = {"n": "VSS", "p": "VDD"}


@dataclass(frozen=True)
class Token:
    kind: str  # 'c', 'g' or '.'
    net: str = ""
    w: float = 0.0


def parse_token(tok: str, where: str) -> Token:
    if tok in (".", "d"):
        return Token(tok)
    parts = tok.split(":")
    if parts[0] == "c" and len(parts) == 2 and parts[1]:
        return Token("c", parts[1])
    if parts[0] == "g" and len(parts) == 3 and parts[1]:
        w = float(parts[2])
        if w < W_MIN - 1e-9 or abs(T.snap(w) - w) > 1e-9:
            raise T.TemplateError(f"{where}: device width {w} um is below {W_MIN} or off the 5 nm grid")
        return Token("g", parts[1], w)
    raise T.TemplateError(f"{where}: bad token {tok!r} (want c:NET, g:NET:W, d or .)")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    w: float


@dataclass
class SliceSpec:
    """Everything the generator needs to draw one slice."""

    name: str
    ncols: int
    rows: dict[tuple[int, str], list[str]]  # (half, 'n'|'p') -> tokens
    pins: dict[str, str]  # signal pin -> direction (input/output)
    si_net: str | None = None  # net entering at the left edge on SCAN_TRACK
    so_net: str | None = None  # net leaving at the right edge on SCAN_TRACK
    lanes: dict[str, str] = field(default_factory=dict)  # SC lane name -> net
    psd_bands: bool = True  # False where a slice puts ntap islands in the PMOS rows
    metal4: bool = False  # the router may use Metal4 (only where Metal2/Metal3 cannot do)
    extra: Callable[["Canvas", "SliceSpec"], None] | None = None  # cell-specific shapes

    @property
    def width(self) -> float:
        return T.width_for(self.ncols)


def widen(spec: SliceSpec, col: int) -> SliceSpec:
    """The same slice with an empty column inserted before `col`: a strip running
    through it is stretched with a "d" column, anything else gets a ".".
    Used where the router found the slice too crowded."""
    rows = {}
    for key, toks in spec.rows.items():
        left = toks[col - 1] if col > 0 else "."
        right = toks[col] if col < len(toks) else "."
        through = left != "." and right != "."  # one strip runs on through the new column
        rows[key] = toks[:col] + ["d" if through else "."] + toks[col:]
    return dataclasses.replace(spec, ncols=spec.ncols + 1, rows=rows)


class Slice:
    """Parsed slice: rows, derived devices, and the drawn base geometry."""

    def __init__(self, spec: SliceSpec):
        self.spec = spec
        self.rows: dict[tuple[int, str], list[Token]] = {}
        for half in (0, 1):
            for kind in ("n", "p"):
                toks = spec.rows.get((half, kind), ["."] * spec.ncols)
                if len(toks) != spec.ncols:
                    raise T.TemplateError(
                        f"{spec.name}: row {kind}{half} has {len(toks)} tokens, want {spec.ncols}")
                self.rows[(half, kind)] = [
                    parse_token(t, f"{spec.name} row {kind}{half} col {i}") for i, t in enumerate(toks)]
        self.check_rows()
        self.devices = self.derive_devices()
        # Metal1 already on the grid lines: column -> list of (y0, y1, net)
        self.m1_fixed: dict[int, list[tuple[float, float, str]]] = {c: [] for c in range(spec.ncols)}
        self.terminals: dict[str, list[set[tuple[int, int, int]]]] = {}

    # --- checks ---------------------------------------------------------------------
    def check_rows(self) -> None:
        name = self.spec.name
        for (half, kind), toks in self.rows.items():
            wmax = T.WN_MAX if kind == "n" else T.WP_MAX
            for strip in self.strips(toks):
                first, last = toks[strip[0]], toks[strip[-1]]
                if first.kind != "c" or last.kind != "c":
                    raise T.TemplateError(f"{name} row {kind}{half}: strip at col {strip[0]} must start and end with a contact")
                kinds = [toks[i].kind for i in strip if toks[i].kind != "d"]
                for k, (a, b) in enumerate(zip(kinds, kinds[1:])):
                    if a == "c" and b == "c":
                        raise T.TemplateError(f"{name} row {kind}{half}: two contacts without a gate between, strip at col {strip[0]}")
            for i, t in enumerate(toks):
                if t.kind == "g" and t.w > wmax + 1e-9:
                    raise T.TemplateError(f"{name} row {kind}{half} col {i}: W {t.w} > {wmax} um")
        for half in (0, 1):
            for i in range(self.spec.ncols):
                n, p = self.rows[(half, "n")][i], self.rows[(half, "p")][i]
                if n.kind == "g" and p.kind == "g" and n.net != p.net:
                    raise T.TemplateError(f"{name} half {half} col {i}: NMOS gate {n.net} and PMOS gate {p.net} differ")

    @staticmethod
    def strips(toks: list[Token]) -> list[list[int]]:
        out, cur = [], []
        for i, t in enumerate(toks):
            if t.kind == ".":
                if cur:
                    out.append(cur)
                cur = []
            else:
                cur.append(i)
        if cur:
            out.append(cur)
        return out

    # --- devices -------------------------------------------------------------------------
    def derive_devices(self) -> list[Device]:
        devs = []
        for (half, kind), toks in sorted(self.rows.items()):
            model = NMOS if kind == "n" else PMOS
            for strip in self.strips(toks):
                for i in strip:
                    t = toks[i]
                    if t.kind != "g":
                        continue
                    left = self.node(half, kind, toks, i, -1)
                    right = self.node(half, kind, toks, i, +1)
                    name = f"{kind.upper()}{half}_{i}"
                    devs.append(Device(name, model, left, t.net, right, t.w))
        return devs

    @staticmethod
    def node(half: int, kind: str, toks: list[Token], gate: int, step: int) -> str:
        """Net of the diffusion beside the gate at column `gate`, to the left (-1) or right (+1)."""
        j = gate + step
        while toks[j].kind == "d":
            j += step
        if toks[j].kind == "c":
            return toks[j].net
        return f"n{kind}{half}_{min(j, gate)}"  # uncontacted node between two gates

    def device_lines(self) -> list[str]:
        bulk = {NMOS: "VSS", PMOS: "VDD"}
        return [f"{d.name} {d.d} {d.g} {d.s} {bulk[d.model]} {d.model} w={d.w}u l={L_MIN}u"
                for d in self.devices]

    # --- geometry ------------------------------------------------------------------------------
    def y(self, half: int, y: float) -> float:
        return y if half == 0 else T.mirror_y(y)

    def band(self, kind: str, w: float) -> tuple[float, float]:
        """Activ band of a device of width w in the lower half."""
        if kind == "n":
            return T.Y_N_BOT, T.snap(T.Y_N_BOT + w)
        return T.snap(T.Y_P_TOP - w), T.Y_P_TOP

    def contact_w(self, toks: list[Token], i: int) -> float:
        """Activ width at a contact or diffusion column: its widest neighbouring gate."""
        ws = []
        for step in (-1, 1):
            j = i + step
            while 0 <= j < len(toks) and toks[j].kind == "d":
                j += step
            if 0 <= j < len(toks) and toks[j].kind == "g":
                ws.append(toks[j].w)
        floor = T.MIN_CONT_W if toks[i].kind == "c" else 0.0
        return max([floor] + ws)

    def draw(self, cv: Canvas) -> None:
        self.draw_frame(cv)
        for (half, kind), toks in self.rows.items():
            self.draw_row(cv, half, kind, toks)
        for half in (0, 1):
            self.draw_gates(cv, half)

    def draw_frame(self, cv: Canvas) -> None:
        w, h = self.spec.width, T.HEIGHT
        cv.rect("prBoundary.boundary", 0, 0, w, h)
        hr = T.RAIL_W / 2
        for net, ys in T.RAILS.items():
            for y in ys:
                cv.rect("Metal1", 0, y - hr, w, y + hr)
                cv.rect("Metal1.pin", 0, y - hr, w, y + hr)
                cv.label("Metal1.text", net, w / 2, y)
        # tap strips: ptap under the VSS rails, ntap under the VDD rail
        th = T.TAP_HALF
        for y in T.RAILS["VSS"]:
            cv.rect("Activ", 0, y - th, w, y + th)
            e = T.PTAP_PSD_HALF - th
            cv.rect("pSD", -e, y - T.PTAP_PSD_HALF, w + e, y + T.PTAP_PSD_HALF)
            x = T.TAP_CONT_X0
            while x < w:
                cv.square("Cont", x, y, T.CONT)
                x = T.snap(x + T.SITE_W)
        cv.rect("NWell", -T.NW_TAP_EXT, T.Y_NWELL, w + T.NW_TAP_EXT, T.mirror_y(T.Y_NWELL))
        if self.spec.psd_bands:
            for half in (0, 1):
                cv.rect("pSD", 0, self.y(half, T.Y_PSD_BOT), w, self.y(half, T.Y_PSD_TOP))
        if self.spec.extra:
            self.spec.extra(cv, self.spec)

    def draw_ntap(self, cv: Canvas, bridges) -> None:
        """The ntap strip under VDD, open BRIDGE_GAP either side of every poly bridge;
        a piece of it left without a whole contact enclosure is left out."""
        w, y, th = self.spec.width, T.RAILS["VDD"][0], T.TAP_HALF
        cuts = sorted(T.col_x(c) for c in bridges)
        edges = [0.0] + [v for x in cuts for v in (x - T.BRIDGE_GAP, x + T.BRIDGE_GAP)] + [w]
        need = T.CONT / 2 + T.CONT_IN_ACTIV
        for x0, x1 in zip(edges[::2], edges[1::2]):
            conts, x = [], T.TAP_CONT_X0
            while x < w:
                if x0 + need <= x + 1e-9 and x + need <= x1 + 1e-9:
                    conts.append(x)
                x = T.snap(x + T.SITE_W)
            if not conts:
                continue
            cv.rect("Activ", T.snap(x0), y - th, T.snap(x1), y + th)
            for x in conts:
                cv.square("Cont", x, y, T.CONT)

    def gate_net(self, half: int, col: int) -> str | None:
        n, p = self.rows[(half, "n")][col], self.rows[(half, "p")][col]
        return n.net if n.kind == "g" else (p.net if p.kind == "g" else None)

    def bridge_rules(self) -> dict[int, str | None]:
        """Columns where a poly bridge may cross the centre rail -> the one net it may
        carry (None: any): no diffusion in either PMOS row (or the net's own gate), and
        no gate of another net on the column in either half."""
        out = {}
        for c in range(self.spec.ncols):
            if any(self.rows[(h, "p")][c].kind in ("c", "d") for h in (0, 1)):
                continue
            nets = {self.gate_net(h, c) for h in (0, 1)} - {None}
            if len(nets) <= 1:
                out[c] = next(iter(nets), None)
        return out

    def bridge_slot(self, near: int) -> int:
        """Where to insert a column (widen) that can carry a bridge: both PMOS rows
        would get no diffusion there; the slot nearest column `near`."""
        def open_at(p: int) -> bool:
            for h in (0, 1):
                toks = self.rows[(h, "p")]
                left = toks[p - 1].kind if p > 0 else "."
                right = toks[p].kind if p < len(toks) else "."
                if left != "." and right != ".":
                    return False
            return True
        return min((p for p in range(self.spec.ncols + 1) if open_at(p)), key=lambda p: (abs(p - near), p))

    def draw_bridges(self, cv: Canvas, used: dict[int, str]) -> None:
        """Each bridge: a GatPoly line from pad track to pad track, and a pad (poly,
        contact, Metal1) in a half whose column has no gate of its own."""
        hl = T.GATE_L / 2
        for c in sorted(used):
            x = T.col_x(c)
            cv.rect("GatPoly", x - hl, T.Y_PAD, x + hl, T.mirror_y(T.Y_PAD))
            for half in (0, 1):
                if self.gate_net(half, c) is None:
                    yp = self.y(half, T.Y_PAD)
                    cv.square("GatPoly", x, yp, T.PAD)
                    cv.square("Cont", x, yp, T.CONT)
                    cv.square("Metal1", x, yp, T.PAD)

    def draw_row(self, cv: Canvas, half: int, kind: str, toks: list[Token]) -> None:
        hp = T.COL_PITCH / 2
        for strip in self.strips(toks):
            for i in strip:
                t, x = toks[i], T.col_x(i)
                x0 = x - T.ACT_END if i == strip[0] else x - hp
                x1 = x + T.ACT_END if i == strip[-1] else x + hp
                w = t.w if t.kind == "g" else self.contact_w(toks, i)
                y0, y1 = self.band(kind, w)
                cv.rect("Activ", x0, self.y(half, y0), x1, self.y(half, y1))
                if t.kind == "c":
                    self.draw_contacts(cv, half, kind, i, t.net, y0, y1)

    def draw_contacts(self, cv: Canvas, half: int, kind: str, col: int, net: str,
                      y0: float, y1: float) -> None:
        pitch = T.CONT + T.CONT_SPACE
        n = max(1, int((y1 - y0 - 2 * T.CONT_IN_ACTIV + T.CONT_SPACE) / pitch + 1e-9))
        total = n * T.CONT + (n - 1) * T.CONT_SPACE
        c0 = T.snap(y0 + (y1 - y0 - total) / 2 + T.CONT / 2)
        x = T.col_x(col)
        ys = [T.snap(c0 + k * pitch) for k in range(n)]
        for yc in ys:
            cv.square("Cont", x, self.y(half, yc), T.CONT)
        lo = T.snap(ys[0] - T.CONT / 2 - T.VIA_ENDCAP["Metal1"])
        hi = T.snap(ys[-1] + T.CONT / 2 + T.VIA_ENDCAP["Metal1"])
        short = T.MIN_AREA["Metal1"] / T.WIRE["Metal1"] - (hi - lo)
        if short > 0:  # a one-contact strap alone is under M1.d: grow it, rail side first
            space = T.SPACE["Metal1"]
            rail_lo = T.RAIL_W / 2 + space  # M1.b to the VSS rail
            rail_hi = T.ROW_H - T.RAIL_W / 2 - space  # and to the VDD rail
            pad_lo, pad_hi = T.Y_PAD - T.PAD / 2 - space, T.Y_PAD + T.PAD / 2 + space
            if kind == "n":
                new_lo = max(rail_lo, lo - short - T.GRID)
                lo, hi = T.snap(new_lo), T.snap(min(pad_lo, hi + max(0.0, short + T.GRID - (lo - new_lo))))
            else:
                new_hi = min(rail_hi, hi + short + T.GRID)
                lo, hi = T.snap(max(pad_hi, lo - max(0.0, short + T.GRID - (new_hi - hi)))), T.snap(new_hi)
        if net == POWER[kind]:  # strap into its rail
            if kind == "n":
                lo = 0.0
            else:
                hi = T.ROW_H
        self.add_m1(cv, half, col, lo, hi, net)
        # grid nodes that land on this strap are terminals of its net
        nodes = {(0, col, self.track(half, t)) for t in range(1, T.N_TRACKS // 2)
                 if lo - 0.1 <= T.track_y(t) <= hi + 0.1}
        self.terminals.setdefault(net, []).append(nodes)

    def track(self, half: int, t: int) -> int:
        return t if half == 0 else T.N_TRACKS - t

    def add_m1(self, cv: Canvas, half: int, col: int, lo: float, hi: float, net: str) -> None:
        a, b = sorted((self.y(half, lo), self.y(half, hi)))
        hw = T.WIRE["Metal1"] / 2
        x = T.col_x(col)
        cv.rect("Metal1", x - hw, a, x + hw, b)
        self.m1_fixed[col].append((a, b, net))

    def draw_gates(self, cv: Canvas, half: int) -> None:
        n_toks, p_toks = self.rows[(half, "n")], self.rows[(half, "p")]
        hl = T.GATE_L / 2
        for i in range(self.spec.ncols):
            n, p = n_toks[i], p_toks[i]
            if n.kind != "g" and p.kind != "g":
                continue
            net = n.net if n.kind == "g" else p.net
            x = T.col_x(i)
            lo = T.Y_N_BOT - T.GATE_ENDCAP if n.kind == "g" else T.Y_PAD - T.PAD / 2
            hi = T.Y_P_TOP + T.GATE_ENDCAP if p.kind == "g" else T.Y_PAD + T.PAD / 2
            if n.kind == "g":
                hi = max(hi, self.band("n", n.w)[1] + T.GATE_ENDCAP)
            if p.kind == "g":
                lo = min(lo, self.band("p", p.w)[0] - T.GATE_ENDCAP)
            cv.rect("GatPoly", x - hl, self.y(half, lo), x + hl, self.y(half, hi))
            yp = self.y(half, T.Y_PAD)
            cv.square("GatPoly", x, yp, T.PAD)
            cv.square("Cont", x, yp, T.CONT)
            cv.square("Metal1", x, yp, T.PAD)  # 0.30 x 0.30 meets M1.d
            self.m1_fixed[i].append((yp - T.PAD / 2, yp + T.PAD / 2, net))
            self.terminals.setdefault(net, []).append({(0, i, self.track(half, T.PAD_TRACK))})
