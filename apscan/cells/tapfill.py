"""Tap and fill slices: rails, wells and taps only.

Every slice already carries an ntap strip under VDD and ptap strips under both
VSS rails. apscan_fill_N (N = 1, 2, 4 sites) is just that frame; apscan_fill_1's
ptap pSD runs further past its edges (pSD_K_EXT) so that alone it meets pSD.k (one
site of the usual 0.54 x 0.36 is under 0.25 um2), no taller than the kit's own
ptap pSD: taller, it would come within pSD.d of a kit neighbour's NMOS diffusion
(some start 0.11 um in from their edge, 0.37 um up).
apscan_tap (2 sites) adds Metal1-strapped tap islands in each device row
(ptap next to VSS, ntap in the NWell next to VDD) for a low-ohmic well and
substrate tie where a block wants one.
"""
from __future__ import annotations

from .. import template as T
from ..kit import rule
from ..layout.geom import Canvas
from ..layout.slice import SliceSpec
from .base import Cell, LibSpec

FILL_SITES = (1, 2, 4)
TAP_SITES = 2


def fill_spec(sites: int) -> SliceSpec:
    if sites not in FILL_SITES:
        raise T.TemplateError(f"unknown fill width {sites} sites; fills are {FILL_SITES}")
    return SliceSpec(name=f"apscan_fill_{sites}", ncols=sites - 1, rows={}, pins={},
                     extra=widen_ptap_psd if sites == 1 else None)


def widen_ptap_psd(cv: Canvas, spec: SliceSpec) -> None:
    """The ptap pSD of a lone one-site fill, wide enough for pSD.k at its usual height."""
    e = T.snap(rule("pSD.k") / (2 * T.PTAP_PSD_HALF) / 2 - spec.width / 2) + T.GRID
    for y in T.RAILS["VSS"]:
        cv.rect("pSD", -e, y - T.PTAP_PSD_HALF, spec.width + e, y + T.PTAP_PSD_HALF)


def tap_spec() -> SliceSpec:
    return SliceSpec(name="apscan_tap", ncols=TAP_SITES - 1, rows={}, pins={},
                     psd_bands=False, extra=draw_tap_islands)


def draw_tap_islands(cv: Canvas, spec: SliceSpec) -> None:
    """A tap island in every device row of every column, strapped to its rail."""
    hw = T.WIRE["Metal1"] / 2
    e = T.PTAP_PSD_HALF - T.TAP_HALF
    # the ptap island's pSD keeps pSD.b to a neighbour's PMOS pSD band, and stays pSD.d
    # inside the slice's edges, whatever N+ diffusion a neighbour has at the seam
    ptap_top = T.snap(T.Y_PSD_BOT - rule("pSD.b") - e)
    inset = rule("pSD.d")
    for col in range(spec.ncols):
        x = T.col_x(col)
        for half in (0, 1):
            y = (lambda v: v) if half == 0 else T.mirror_y
            # ptap next to VSS: Activ in pSD
            cv.rect("Activ", x - T.ACT_END, y(T.Y_N_BOT), x + T.ACT_END, y(ptap_top))
            # its pSD runs into the rail's ptap pSD (no pSD.b gap to it)
            cv.rect("pSD", inset, y(0.0), spec.width - inset, y(ptap_top + e))
            # ntap next to VDD: Activ without pSD inside the NWell
            cv.rect("Activ", x - T.ACT_END, y(T.Y_P_BOT), x + T.ACT_END, y(T.Y_P_TOP))
            for y0, y1, rail in ((T.Y_N_BOT, ptap_top, 0.0), (T.Y_P_BOT, T.Y_P_TOP, T.ROW_H)):
                yc = y0 + T.CONT_IN_ACTIV + T.CONT / 2
                while yc + T.CONT / 2 + T.CONT_IN_ACTIV <= y1 + 1e-9:
                    cv.square("Cont", x, y(yc), T.CONT)
                    yc = T.snap(yc + T.CONT + T.CONT_SPACE)
                cv.rect("Metal1", x - hw, y(rail), x + hw, y(y1 if rail == 0.0 else y0))


# Liberty: physical only (area, pg_pins); never used by synthesis or touched by
# optimisation, like the kit's sg13g2_fill_N. Verilog: an empty module, as the kit's.
TAP_LIB = LibSpec(cell_attrs={"dont_touch": "true", "dont_use": "true"},
                  description="well and substrate tie slice")
FILL_LIB = LibSpec(cell_attrs={"dont_touch": "true", "dont_use": "true", "is_filler_cell": "true"},
                   description="filler slice: rails, NWell, taps")

CELLS = [Cell("apscan_tap", tap_spec, kit_neighbour="sg13g2_fill_2", lib=TAP_LIB)] + [
    Cell(f"apscan_fill_{n}", (lambda n=n: fill_spec(n)), kit_neighbour=f"sg13g2_fill_{n}", lib=FILL_LIB)
    for n in FILL_SITES]
