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

from .kit import PLATFORM_M2_X_PITCH, VIA2_M2_LANDING, rule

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
# contacts on the half-site grid x = 0.24 + 0.48 k, like the kit's cells.
TAP_HALF = snap(rule("Cnt.a") / 2 + rule("Cnt.c"))  # 0.15: Activ half height
PTAP_PSD_HALF = snap(TAP_HALF + rule("pSD.c1"))  # 0.18: pSD around the ptap
TAP_CONT_X0 = SITE_W / 2
NW_TAP_EXT = rule("NW.e")  # NWell past the ntap strip ends (0.24)

# --- device rows (lower half; the upper half is mirrored) -----------------------
PAD_TRACK = 4  # gate contacts (poly pads) sit on this track in the gap
Y_PAD = snap(PAD_TRACK * TRACK)  # 1.68
Y_N_BOT = snap(PTAP_PSD_HALF + rule("pSD.j"))  # 0.48: NMOS Activ bottom
Y_NWELL = Y_PAD  # NWell edge runs through the pad track
Y_N_TOP = snap(Y_NWELL - rule("NW.d"))  # 1.37: highest NMOS Activ edge
Y_P_BOT = snap(Y_NWELL + rule("NW.c"))  # 1.99: lowest PMOS Activ edge
Y_NTAP_BOT = snap(ROW_H - TAP_HALF)  # 3.63
Y_PSD_TOP = snap(Y_NTAP_BOT - rule("pSD.d1"))  # 3.60
Y_P_TOP = snap(Y_PSD_TOP - rule("pSD.i"))  # 3.30: highest PMOS Activ edge
Y_PSD_BOT = snap(Y_P_BOT - rule("pSD.i"))  # 1.69
WN_MAX = snap(Y_N_TOP - Y_N_BOT)  # 0.89
WP_MAX = snap(Y_P_TOP - Y_P_BOT)  # 1.31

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
WIRE = {"Metal1": 0.21, "Metal2": 0.20, "Metal3": 0.21}  # wire widths on the grid (M3 0.21: a two-node jumper meets Mn.d)
VIA = rule("V1.a")  # 0.19, Via1 and Via2 alike
# endcap enclosure of a via (M1.c1/V1.c1; M2.c1 and M3.c1 are 0.05 too, kept as Vn.c1 in the json)
VIA_ENDCAP = {"Metal1": rule("V1.c1"), "Metal2": rule("Vn.c1"), "Metal3": rule("Vn.c1")}
SPACE = {"Metal1": rule("M1.b"), "Metal2": rule("Mn.b"), "Metal3": rule("Mn.b")}
MIN_AREA = {"Metal1": rule("M1.d"), "Metal2": rule("Mn.d"), "Metal3": rule("Mn.d")}
# Tracks where no signal Metal2 may run: the rails, where a block's power grid
# drops its via stacks, and the slice edges.
M2_FORBIDDEN = frozenset({0, N_TRACKS // 2, N_TRACKS})

# --- pins and the row site (the LEF: apscan/flow/lef.py) --------------------------------
# A Metal2 signal pin is as tall as the kit's Via2 landing (0.21: a Via2 from a router's
# Metal3 never overhangs it; a 0.20 wire beside it on the next track keeps Mn.b) and long
# enough that a vertical platform Metal2 track crosses it, with a whole landing, wherever
# the slice is placed on the 0.48 site grid.
PIN_W = VIA2_M2_LANDING[1]
PIN_MIN_LEN = snap(PLATFORM_M2_X_PITCH + VIA2_M2_LANDING[0])  # 0.71
SITE = "ApscanSite"  # one kit site wide, one slice (two kit rows) high: LEF SITE, ORFS ADDITIONAL_SITES

# --- scan path and scan control ------------------------------------------------
SCAN_TRACK = 2  # SI enters at x=0 and SO leaves at x=width on this Metal2 track
SC_LANE_PITCH = 2 * SITE_W  # 0.96: every other Metal4 track, one free between
SC_LANES = {"SC[2]": 0, "SC[1]": 2, "SC[0]": 4}  # device columns of the Metal3 lanes
SC_LANE_TRACKS = (N_TRACKS // 2 + 1, N_TRACKS - 1)  # upper half, short of the edge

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
