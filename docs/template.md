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
- **NWell** is one band from y = 1.75 to 5.81 around the centre rail: the band of the
  kit's cells in a two-row stack (`kit.KIT_NWELL_Y`, read off all 84 kit cells by a test),
  so that at a seam with any kit cell the two wells are one band and the kit's NMOS keep
  NW.d to ours. Like the kit's, it overhangs the left and right edges by NW.e = 0.24 so
  the ntap strip ends keep their enclosure. Both PMOS rows face the centre rail.
- **Taps**, drawn as plain geometry (not the kit's ntap1/ptap1 PCells, whose TEXT
  markers would extract as resistors): a full-width Activ strip 0.30 high under every
  rail - ptap (in pSD, 0.36 high, overhang pSD.c1 = 0.03) under both VSS rails, ntap
  under VDD - with contacts at x = 0.24 + 0.48 k, the half-site grid the kit's cells
  use. Strips of two slices merge when they abut, and contacts of two different
  slices on a shared rail are always 0.48 apart. The ntap strip opens around every
  poly bridge (below). Every slice has both taps. One site of ptap pSD (0.54 x 0.36)
  is under pSD.k (0.25 um2; the kit's own sg13g2_fill_1 shows that marker alone):
  apscan_fill_1's runs 0.11 past its edges instead of 0.03, never taller, since pSD
  above the kit's ptap band would come within pSD.d of a kit neighbour's NMOS
  diffusion (some start 0.11 um from their edge). apscan_tap adds strapped tap islands in its device rows;
  their pSD stays pSD.d = 0.18 inside the slice's edges.

## Device rows (lower half; the upper half is the mirror about y = 3.78)
| edge | y (um) | derived from |
|---|---|---|
| NMOS Activ bottom | 0.48 | ptap pSD edge 0.18 + pSD.j 0.30 |
| NMOS Activ top (max) | 1.44 | NWell edge - NW.d 0.31; Wn max 0.96 |
| poly pads | 1.68 (track 4) | pad contact 0.16 above the NMOS row, 0.30 below the PMOS row (Cnt.e = 0.14) |
| NWell edge | 1.75 | the kit's cells' |
| PMOS Activ bottom (min) | 2.06 | NWell edge + NW.c 0.31 |
| PMOS Activ top | 3.30 | pSD top 3.60 - pSD.i 0.30; Wp max 1.24 |
| pSD band | 1.76 - 3.60 | PMOS Activ - pSD.i; ntap strip - pSD.d1 (the kit's band too) |

NMOS grow up from the VSS side, PMOS grow down from the VDD side, so devices of
different widths share one strip with a step at the column boundary.

**Columns.** Every gate and every diffusion contact sits on a device column at
x = 0.48 (k + 1): one site in from each edge. 0.48 is the pitch at which a
0.21 um Metal1 strap on a contact column keeps M1.b = 0.18 to a 0.30 um poly pad
on the next gate column, so every column can carry Metal1 over its full height,
and it keeps Cnt.f (contact to gate) with room to spare. A slice with n columns
is n + 1 sites wide. Each gate has one 0.30 x 0.30 poly pad (Cont, Metal1) on the
pad track of its half: the NMOS and PMOS gates of one column are one poly line.

## Beside any kit cell
At its left and right edges a slice meets a kit cell as a kit cell would: the same
NWell band and overhang, pSD of its own no further out than the kit's (the ptap band
0.03 past the edge; the PMOS band ends at the edge), Activ at least 0.33 um in from the
edge (device strips end ACT_END past the first and last column), poly and Metal1 at
least 0.33 um in. `make abut-all` places every slice between two-row stacks of every
kit cell, on both sides and mirrored, and beside every slice in R0, MX, MY and R180,
through the kit's run_drc.py; [reports/abutment.md](../reports/abutment.md) has the
matrix and says which subset CI runs.

## Rails and the power grid
A block's power grid (the platform's pdn.tcl, unchanged) lays Metal1 followpins on
every rail and TopMetal1 stripes across them, and drops a Via1..TopVia1 stack at each
crossing. Its pads, centred on the rail (`kit.PDN_STACK_PADS`, read back from a pdngen
run by tests/test_via_stack.py): Metal2 1.84 x 0.29, Metal3 1.93 x 0.20, Metal4 1.84 x
0.29, Metal5 up to 1.93 x 0.62. A stripe may cross a slice at any x, so every rail of
every slice keeps its own metal clear of them everywhere:
- **Metal2** stays Mn.b from the Metal2 pad: off the rail tracks and the tracks beside
  them (0, 1, 8, 9, 10, 17, 18; `template.M2_CLOSED`). A pin or wire on track 2 keeps
  0.38 um to the pad.
- **Metal3** runs along tracks 1, 8, 10 and 17 (`template.M3_RUN_ONLY`: its 0.105 half
  width keeps Mn.b = 0.21 to the Metal3 pad, 5 nm to spare) but never ends, turns or
  lands a via there; never on 0, 9, 18 (`M3_CLOSED`). The SC lanes run tracks 11 to 16.
- **Metal4** (the clock muxes only) keeps to the Metal2 tracks (its pad is the Metal2
  pad's size); **no Metal5** in any slice.
- **Nothing crosses the centre rail on metal.** A net of both halves crosses on a
  **poly bridge**: a GatPoly line on a device column from the lower half's pad track
  to the upper half's (y = 1.68 to 5.88), on a column with no diffusion in either PMOS
  row (or only the net's own gate), with a pad (poly, contact, Metal1) in each half
  whose column has no gate of its own. The ntap strip opens `BRIDGE_GAP` = Gat.a/2 +
  Gat.d = 0.135 either side of the line and drops the tap contacts that no longer fit
  (a strip piece left without a contact is left out). Each cross-half net gets its own
  bridge column (a matching of nets to columns); where the placement leaves none, the
  slice gets a column with no PMOS diffusion in either half.

`build.rail_faults` checks every slice's drawing against these bands before its GDS
is written; tests/test_via_stack.py draws the platform's stack at every position on
every rail of every slice through the kit's DRC and LVS.

## Routing inside a slice
Transistors are placed by `apscan/layout/place.py` (Euler trails through the
NMOS and PMOS diffusion graphs, the two rows aligned so a column's NMOS and PMOS
gates share one poly line) and joined by a small router
(`apscan/layout/route.py`, negotiated congestion as in PathFinder) on a grid of
columns x tracks: **Metal1 runs vertically** on the columns (straps over
contacts, pads), **Metal2 horizontally** on the tracks y = 0.42 t, **Metal3
both ways** within a half (extra horizontal capacity), and **poly bridges** across
the centre rail. Only the clock muxes (`SliceSpec.metal4`: 8 nets cross a column of
each half, more than Metal2 and Metal3 take beside the via stacks' keep-outs) also
route **Metal4 horizontally**, at twice the price of a Metal2 step: a block router
reaches a pin from above on its vertical Metal4, and a slice's own Metal4 is in its
way (the mixed ORFS block routed with shorts at a scan slice's pins while the scan
slices used it). Where
the router still finds two nets in one spot, the slice gets one more column
there and is routed again. Every wire is
drawn around grid nodes with via enclosures and endcaps from the rules (V1.c1,
Vn.c1), and a node is only used where it keeps the layer's spacing (M1.b, Mn.b)
to every other net on its line (Metal3, which turns, is judged by the shapes it
draws). Metal2 and Metal3 keep to the tracks of "Rails and the power grid" above,
and Metal2 stops 0.12 um or more inside the left and right edges. A cross-half net
rides a poly bridge (one more node per column, priced like four grid steps).

## Pins
- **Signal pins** are Metal2 shapes (Metal2.pin 10/2, label on Metal2.text 10/25)
  on the 0.42 tracks: exactly the kit's Metal3 track pitch and offset (tech LEF), so a
  router reaches them with Metal3 and one Via2 from above. A pin is **0.21 um tall**
  (`PIN_W`: the Metal2 landing of the platform's Via2_XX/Via2_XY, 0.29 x 0.21, so a Via2
  never overhangs it; a 0.20 wire on the next track still keeps Mn.b = 0.21) and at least
  **0.71 um long** (`PIN_MIN_LEN` = the platform's vertical Metal2 track pitch 0.42 + a
  0.29 landing: a platform Metal2 track crosses every pin with a whole landing wherever the
  slice sits on the 0.48 grid). The LEF refuses a pin short of either. No other net's
  Metal3 or Metal4 runs over a pin's Metal2 node or the columns either side of it (the
  slice router counts it a conflict, `Congestion.over_pin`): a block router reaches a pin
  from above, with a Via2 whose Metal3 landing and exit need that room. The LEF lists a
  pin net's own Metal3/Metal4 wires as ports of the pin too, not as obstructions. (The
  mixed ORFS block routed with shorts at the scan slices' B pins while other nets' metal
  covered or flanked them; with both rules it routes clean.)
- **Scan path.** SI enters on Metal2 **track 2 (y = 0.84)** at x = 0 and SO leaves on
  the same track at x = width: slices abutted left to right form the scan path with
  no routing. A scan slice is not mirrored in X next to another scan slice (that
  would meet SO with SO); mirroring in Y is always allowed.
- **SC[2:0]** are vertical Metal3 lanes (0.21 wide) at fixed columns from the
  left edge: SC[2] at x = 0.48, SC[1] at 1.44, SC[0] at 2.40, a pitch of 0.96 um
  (every other 0.48 Metal4 track). They run over the upper half, track 11 to
  track 16 (y = 4.62 to 6.72 um), clear of the via stacks on the VDD and top VSS
  rails: they stop short of the top edge, so a slice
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
wider than its row, and that our layer map agrees with ihp-gdsfactory's; that the
NWell band is the one all 84 kit cells run past their edges (and a kit cell 0.01 um off
is told apart); the rail tracks against the via stack's pads, 5 nm either side of each
limit; that no slice has metal in a via stack's reach (and 5 nm inside is caught); and
that apscan_celem_1's cross-half net rides its poly bridge with the ntap strip open.
