"""The slice template: the single source of every slice number.

A slice is two kit rows back to back: the lower half is a normal row (VSS at
y=0, VDD at the centre), the upper half is the same row mirrored about the
centre rail. All numbers are in um and are derived from the kit's rules
(apscan.kit.rule, DRM names) or from the kit's stdcell site. docs/template.md
explains them with a drawing.

Coordinates: x grows to the right from the slice's left edge; y from its
lower edge. Device *columns* sit on the site grid, x = (k + 1) * SITE_W;
routing *tracks* are horizontal lines y = t * TRACK, t = 0 .. N_TRACKS.
"""
from __future__ import annotations

from .kit import KIT_NWELL_Y, PDN_STACK_PADS, PLATFORM_M2_X_PITCH, VIA2_M2_LANDING, rule

GRID = 0.005  # manufacturing grid


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 4)


# --- outline -----------------------------------------------------------------
SITE_W = 0.48  # the kit's CoreSite width; slice widths are multiples of it
TRACK = 0.42  # horizontal track pitch (kit Metal1/Metal3 pitch)
N_TRACKS = 18
HEIGHT = snap(N_TRACKS * TRACK)  # 7.56 = two kit rows of 3.78
ROW_H = HEIGHT / 2

# --- rails (Metal1) ----------------------------------------------------------
RAIL_W = 0.44  # as the kit's cells
RAILS = {"VSS": (0.0, HEIGHT), "VDD": (ROW_H,)}  # rail centre lines
RAIL_TRACKS = {"VSS": (0, N_TRACKS), "VDD": (N_TRACKS // 2,)}

# --- taps under the rails ----------------------------------------------------
# Full-width Activ strips under each rail (they merge with a neighbour's),
# contacts on the half-site grid x = 0.24 + 0.48 k, like the kit's cells. The
# ntap strip under VDD opens where a poly bridge crosses it (BRIDGE_GAP).
TAP_HALF = snap(rule("Cnt.a") / 2 + rule("Cnt.c"))  # 0.15: Activ half height
PTAP_PSD_HALF = snap(TAP_HALF + rule("pSD.c1"))  # 0.18: pSD around the ptap
TAP_CONT_X0 = SITE_W / 2
NW_TAP_EXT = rule("NW.e")  # NWell past the ntap strip ends (0.24), as the kit's cells

# --- device rows (lower half; the upper half is mirrored) -----------------------
PAD_TRACK = 4  # gate contacts (poly pads) sit on this track in the gap
Y_PAD = snap(PAD_TRACK * TRACK)  # 1.68
Y_N_BOT = snap(PTAP_PSD_HALF + rule("pSD.j"))  # 0.48: NMOS Activ bottom
# The NWell edge is the kit's cells' (1.75 above VSS), so that at a seam with any kit
# cell both wells are one band and the kit's NMOS keep NW.d to ours
Y_NWELL = KIT_NWELL_Y
Y_N_TOP = snap(Y_NWELL - rule("NW.d"))  # 1.44: highest NMOS Activ edge
Y_P_BOT = snap(Y_NWELL + rule("NW.c"))  # 2.06: lowest PMOS Activ edge
Y_NTAP_BOT = snap(ROW_H - TAP_HALF)  # 3.63
Y_PSD_TOP = snap(Y_NTAP_BOT - rule("pSD.d1"))  # 3.60
Y_P_TOP = snap(Y_PSD_TOP - rule("pSD.i"))  # 3.30: highest PMOS Activ edge
Y_PSD_BOT = snap(Y_P_BOT - rule("pSD.i"))  # 1.76
WN_MAX = snap(Y_N_TOP - Y_N_BOT)  # 0.96
WP_MAX = snap(Y_P_TOP - Y_P_BOT)  # 1.24

# --- device columns ------------------------------------------------------------
COL_PITCH = SITE_W  # gate-to-contact pitch: leaves room for a Metal1 strap
GATE_L = rule("Gat.a")  # 0.13 drawn length
GATE_ENDCAP = rule("Gat.c")
CONT = rule("Cnt.a")
CONT_SPACE = rule("Cnt.b")
CONT_IN_ACTIV = rule("Cnt.c")
CONT_IN_POLY = rule("Cnt.d")
PAD = snap(CONT + 2 * CONT_IN_POLY)  # 0.30 poly pad around a gate contact
ACT_END = snap(CONT / 2 + CONT_IN_ACTIV)  # Activ end past a contact column centre
MIN_CONT_W = snap(CONT + 2 * CONT_IN_ACTIV)  # 0.30 Activ under a contact column


def col_x(k: int) -> float:
    """Centre of device column k (k = 0 is one site in from the left edge)."""
    return snap((k + 1) * COL_PITCH)


def width_for(ncols: int) -> float:
    return snap((ncols + 1) * COL_PITCH)


def track_y(t: int) -> float:
    return snap(t * TRACK)


def mirror_y(y: float) -> float:
    """Lower-half coordinate to upper-half coordinate."""
    return snap(HEIGHT - y)


# --- routing grid: Metal1 vertical, Metal2 horizontal, Metal3 vertical ------------
WIRE = {"Metal1": 0.21, "Metal2": 0.20, "Metal3": 0.21, "Metal4": 0.20}  # wire widths on the grid (M3 0.21: a two-node jumper meets Mn.d)
VIA = rule("V1.a")  # 0.19, Via1 and Via2 alike
# endcap enclosure of a via (M1.c1/V1.c1; M2.c1 and M3.c1 are 0.05 too, kept as Vn.c1 in the json)
VIA_ENDCAP = {"Metal1": rule("V1.c1"), "Metal2": rule("Vn.c1"), "Metal3": rule("Vn.c1"), "Metal4": rule("Vn.c1")}
SPACE = {"Metal1": rule("M1.b"), "Metal2": rule("Mn.b"), "Metal3": rule("Mn.b"), "Metal4": rule("Mn.b")}
MIN_AREA = {"Metal1": rule("M1.d"), "Metal2": rule("Mn.d"), "Metal3": rule("Mn.d"), "Metal4": rule("Mn.d")}

# --- poly bridges across the centre rail -----------------------------------------------
# No metal of a slice crosses the VDD rail (its via stack may sit anywhere on it): a net
# of both halves crosses on GatPoly, a vertical line on a device column from the lower
# half's pad track to the upper half's (Y_PAD to mirror_y(Y_PAD)), through the PMOS rows
# where the column has no diffusion (or the net's own gate) and through a gap in the
# ntap strip: Gat.d to its Activ on both sides, and no tap contact closer than that.
BRIDGE_GAP = snap(GATE_L / 2 + rule("Gat.d"))  # 0.135: ntap Activ ends this far from the line

# --- pins and the row site (the LEF: apscan/flow/lef.py) --------------------------------
# A Metal2 signal pin is as tall as the kit's Via2 landing (0.21: a Via2 from a router's
# Metal3 never overhangs it; a 0.20 wire beside it on the next track keeps Mn.b) and long
# enough that a vertical platform Metal2 track crosses it, with a whole landing, wherever
# the slice is placed on the 0.48 site grid.
PIN_W = VIA2_M2_LANDING[1]
PIN_MIN_LEN = snap(PLATFORM_M2_X_PITCH + VIA2_M2_LANDING[0])  # 0.71
SITE = "ApscanSite"  # one kit site wide, one slice (two kit rows) high: LEF SITE, ORFS ADDITIONAL_SITES

# --- the power grid's via stacks on the rails -----------------------------------------
# A block's power grid drops a via stack on every rail wherever a stripe crosses it,
# and a stripe may cross a slice anywhere: no Metal2 or Metal3 of a slice comes within
# Mn.b of the stack's pads (kit.PDN_STACK_PADS) at any x. On each track, by how far a
# shape there reaches across it: a Metal2 wire or pin (PIN_W / 2), a Metal3 wire along
# the track (its half width), a Metal3 node where a wire ends or turns (NODE_HALF: via
# and endcap). Metal2 stays off the rails and the tracks beside them (0, 1, 8, 9, 10,
# 17, 18); Metal3 runs along the tracks beside the rails but never ends or turns there.
# No slice draws Metal4 or Metal5.
NODE_HALF = 0.145


def rail_keep(layer: str) -> float:
    """How far a slice's own `layer` stays from a rail's centre line: Mn.b past the via
    stack's pad."""
    return PDN_STACK_PADS[layer][1] / 2 + rule("Mn.b")


def rail_clear(layer: str, t: int, reach: float) -> bool:
    """A shape of `layer` reaching `reach` either side of track t keeps rail_keep from
    every rail."""
    return all(abs(t * TRACK - r) - reach >= rail_keep(layer) - 1e-9 for ys in RAILS.values() for r in ys)


TRACKS = range(N_TRACKS + 1)
M2_CLOSED = frozenset(t for t in TRACKS if not rail_clear("Metal2", t, PIN_W / 2))
M3_CLOSED = frozenset(t for t in TRACKS if not rail_clear("Metal3", t, WIRE["Metal3"] / 2))
M3_RUN_ONLY = frozenset(t for t in TRACKS if not rail_clear("Metal3", t, NODE_HALF)) - M3_CLOSED

# --- scan path and scan control ------------------------------------------------
SCAN_TRACK = 2  # SI enters at x=0 and SO leaves at x=width on this Metal2 track
SC_LANE_PITCH = 2 * SITE_W  # 0.96: every other Metal4 track, one free between
SC_LANES = {"SC[2]": 0, "SC[1]": 2, "SC[0]": 4}  # device columns of the Metal3 lanes
# upper half, clear of the via stacks on the centre and top rails (tracks 11 to 16)
_LANE_OPEN = [t for t in range(N_TRACKS // 2, N_TRACKS) if t not in M3_CLOSED | M3_RUN_ONLY]
SC_LANE_TRACKS = (min(_LANE_OPEN), max(_LANE_OPEN))

# --- generator input checks ---------------------------------------------------------
DRIVES = (1, 2)


class TemplateError(ValueError):
    """A generator was asked for something off the template."""


def check_width(width: float) -> float:
    n = width / SITE_W
    if abs(n - round(n)) > 1e-6 or round(n) < 1:
        raise TemplateError(f"slice width {width} um is not a positive multiple of {SITE_W} um")
    return snap(width)


def check_drive(drive: int) -> int:
    if drive not in DRIVES:
        raise TemplateError(f"unknown drive {drive!r}; the library has drives {DRIVES}")
    return drive


def check_track(name: str, track: int, allowed) -> int:
    if track not in allowed:
        raise TemplateError(f"pin {name} on track {track} is off its track(s) {sorted(allowed)}")
    return track
