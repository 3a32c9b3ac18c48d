# The slice template

Every Apscan cell is a *slice*: a block of fixed height that abuts its
neighbours left and right (rails, wells, taps and the scan path join by
abutment) and stacks with slices above and below. Every number here comes from
one file, [`apscan/template.py`](../apscan/template.py), which derives them from the
kit's design rules by their DRM names (read from the kit's
`sg13g2_tech_mod.json` through [`apscan/kit.py`](../apscan/kit.py)). The plan below is
drawn from those numbers (`python -m apscan.flow.plan`); beside it is a real slice,
apscan_celem_1, rendered from its GDS (`python -m apscan.flow.render`).

![template plan](template_plan.png) ![apscan_celem_1](template.png)

## Outline
| what | value | why |
|---|---|---|
| height | 7.56 um = 18 tracks of 0.42 | two kit rows of 3.78 back to back |
| width | a multiple of 0.48 um | the kit's CoreSite width; generators refuse anything else |
| outline | prBoundary.boundary 189/4, (0,0)-(width,7.56) | the purpose the kit's cells use; the kit's density deck takes prBoundary.drawing (189/0) for a chip's area |
| site | `ApscanSite`, 0.48 x 7.56, CLASS CORE | the LEF's row site (`template.SITE`): one kit site wide, two kit rows high; its rows start at a VSS rail |

## Rails, wells and taps
- **Metal1 rails**, 0.44 wide like the kit's: VSS centred on y = 0 and y = 7.56 (outer), VDD
  centred on y = 3.78 (centre). Pins on Metal1.pin (8/2), labels on Metal1.text (8/25).
- **NWell** is one band from y = 1.68 to 5.88 around the centre rail; it overhangs the
  left and right edges by NW.e = 0.24 so the ntap strip ends keep their enclosure
  (a neighbour's band overlaps it). Both PMOS rows face the centre rail.
- **Taps**, drawn as plain geometry (not the kit's ntap1/ptap1 PCells, whose TEXT
  markers would extract as resistors): a full-width Activ strip 0.30 high under every
  rail - ptap (in pSD, 0.36 high, overhang pSD.c1 = 0.03) under both VSS rails, ntap
  under VDD - with contacts at x = 0.24 + 0.48 k, the half-site grid the kit's cells
  use. Strips of two slices merge when they abut, and contacts of two different
  slices on a shared rail are always 0.48 apart. Every slice, fill included, has
  both taps; apscan_tap adds strapped tap islands in its device rows.

## Device rows (lower half; the upper half is the mirror about y = 3.78)
| edge | y (um) | derived from |
|---|---|---|
| NMOS Activ bottom | 0.48 | ptap pSD edge 0.18 + pSD.j 0.30 |
| NMOS Activ top (max) | 1.37 | NWell edge - NW.d 0.31; Wn max 0.89 |
| poly pads, NWell edge | 1.68 (track 4) | pad contact is Cnt.e = 0.14 from both rows |
| PMOS Activ bottom (min) | 1.99 | NWell edge + NW.c 0.31 |
| PMOS Activ top | 3.30 | pSD top 3.60 - pSD.i 0.30; Wp max 1.31 |
| pSD band | 1.69 - 3.60 | PMOS Activ - pSD.i; ntap strip - pSD.d1 |

NMOS grow up from the VSS side, PMOS grow down from the VDD side, so devices of
different widths share one strip with a step at the column boundary.

**Columns.** Every gate and every diffusion contact sits on a device column at
x = 0.48 (k + 1): one site in from each edge. 0.48 is the pitch at which a
0.21 um Metal1 strap on a contact column keeps M1.b = 0.18 to a 0.30 um poly pad
on the next gate column, so every column can carry Metal1 over its full height,
and it keeps Cnt.f (contact to gate) with room to spare. A slice with n columns
is n + 1 sites wide. Each gate has one 0.30 x 0.30 poly pad (Cont, Metal1) on the
pad track of its half: the NMOS and PMOS gates of one column are one poly line.

## Routing inside a slice
Transistors are placed by `apscan/layout/place.py` (Euler trails through the
NMOS and PMOS diffusion graphs, the two rows aligned so a column's NMOS and PMOS
gates share one poly line) and joined by a small router
(`apscan/layout/route.py`, negotiated congestion as in PathFinder) on a grid of
columns x tracks: **Metal1 runs vertically** on the columns (straps over
contacts, pads), **Metal2 horizontally** on the tracks y = 0.42 t, and **Metal3
both ways** (jumpers across the centre rail, extra horizontal capacity). Where
the router still finds two nets in one spot, the slice gets one more column
there and is routed again. Every wire is
drawn around grid nodes with via enclosures and endcaps from the rules (V1.c1,
Vn.c1), and a node is only used where it keeps the layer's spacing (M1.b, Mn.b)
to every other net on its line. Metal2 never runs on tracks 0, 9 and 18 (the
rails: a block's power grid drops its via stacks there) and stops 0.12 um or more
inside the left and right edges.

## Pins
- **Signal pins** are Metal2 shapes (Metal2.pin 10/2, label on Metal2.text 10/25)
  on the 0.42 tracks: exactly the kit's Metal3 track pitch and offset (tech LEF), so a
  router reaches them with Metal3 and one Via2 from above. A pin is **0.21 um tall**
  (`PIN_W`: the Metal2 landing of the platform's Via2_XX/Via2_XY, 0.29 x 0.21, so a Via2
  never overhangs it; a 0.20 wire on the next track still keeps Mn.b = 0.21) and at least
  **0.71 um long** (`PIN_MIN_LEN` = the platform's vertical Metal2 track pitch 0.42 + a
  0.29 landing: a platform Metal2 track crosses every pin with a whole landing wherever the
  slice sits on the 0.48 grid). The LEF refuses a pin short of either.
- **Scan path.** SI enters on Metal2 **track 2 (y = 0.84)** at x = 0 and SO leaves on
  the same track at x = width: slices abutted left to right form the scan path with
  no routing. A scan slice is not mirrored in X next to another scan slice (that
  would meet SO with SO); mirroring in Y is always allowed.
- **SC[2:0]** are vertical Metal3 lanes (0.21 wide) at fixed columns from the
  left edge: SC[2] at x = 0.48, SC[1] at 1.44, SC[0] at 2.40, a pitch of 0.96 um
  (every other 0.48 Metal4 track). They run over the upper half, track 10 to
  track 17 (y = 4.2 to 7.14 um): they stop short of the top edge, so a slice
  stacked above (maybe of the other SC group) never shorts them, and they leave
  the lower half's Metal3 to the slice router, which needs it there. Metal3 is
  horizontal in the kit's tech LEF: a router reaches a lane with a Metal4 wire
  on the lane's own 0.48 track and a Via3 (preferred), or with a horizontal
  Metal3 wire that ends on it; the free Metal4 track between two lanes keeps
  the Via3 landings apart.
- **SO is the Z net.** A scan slice's SO stub on track 2 at the right edge is
  drawn on Metal2 with a pin shape and carries the label Z: one net, two pin
  shapes. The CDL has the port Z only (SPICE cannot give one net two ports), the
  kit's LVS then sees one net Z with two labels of the same name and matches
  without a waiver; the LEF lists both shapes as ports of pin Z (the right-edge
  one documented as SO). SI is its own net and port.

## Checks on the template
`tests/test_template.py` asserts the derivations above against the kit's rule
values, that every cell is a whole number of sites, that the generators refuse
an off-grid width, an unknown drive or cell, a pin off its track and a device
wider than its row, and that our layer map agrees with ihp-gdsfactory's.
