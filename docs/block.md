# The demonstrator block `apscan_block`

Eight scan C-element slices in one scan path, a glitch-free clock mux and a clock
gate, tiled from the Apscan slices and powered and routed by OpenROAD: the test of
whether the slices abut and route in a real block. Measured numbers:
[reports/block.md](../reports/block.md).

    make block                               # route, sign off, extract, simulate at tt27, report
    make block BLOCK_CORNERS="tt27 ss125"    # the simulation at ss125 too
    pytest tests/test_block.py               # DRC, LVS (and a miswire LVS must catch), shift at tt27

Sources: `block/apscan_block.v` (the netlist), `block/route.tcl` (OpenROAD),
`apscan/flow/block.py` (everything else). Outputs in `build/block/`: the final
`apscan_block.gds`, the `apscan_block.cdl` it is compared with, `apscan_block.def`,
`apscan_block_routed.gds` (before the kit's filler), `drc/`, `lvs/`, `pex/`, `sim/`,
`block.json` (every number of the report).

## What drives what

| pin | direction | drives / comes from |
|---|---|---|
| SI | in | stage 1's SI (Metal2 on track 2 at the left edge, where stage 1's SI stub is) |
| SO | out | stage 8's Z, its SO stub on track 2 at the right edge (Metal3 pin over the tap slices) |
| L1SC[2:0] | in | SC[2:0] of the odd stages 1, 3, 5, 7 |
| L2SC[2:0] | in | SC[2:0] of the even stages 2, 4, 6, 8 |
| A[8:1], B[8:1] | in | the functional inputs of each stage |
| Z[7:1] | out | stage k's Z (also stage k+1's SI, by abutment) |
| CLK | in | the mux's CLK0: the system clock |
| TCLK | in | the mux's CLK1: the test clock |
| TM | in | test mode: the mux's select S (0: CLK, 1: TCLK) and the clock gate's TE |
| EN | in | the clock gate's enable E |
| GCLK | out | the gated clock: CLK or TCLK (by TM) while EN = 1 or TM = 1, low otherwise |
| VDD, VSS | power | Metal1 rails, Metal2 straps over the two tap slices at the right edge |

The scan path is the paper's B-scan path: two SC groups, odd and even stages, so a
shift is L1 load, hold, L2 load, hold (one SC bit changes at a time, Algorithm 1),
and a bit moves two stages per cycle. The C-elements have no clock; the clock
slices make the block's clock for the logic around it (the scan-control sequencer):
the mux `cmux` picks CLK or TCLK on TM without a runt pulse, and the gate `icg`
(E = EN, TE = TM) passes the muxed clock `mclk` to GCLK.

## Placement (apscan.flow.block.floorplan)

Two rows of slices, each 7.56 um high (two CoreSite rows), on the 0.48 um grid:

- row 0 (upright): stage 1 ... stage 8 abutted in scan order from x = 0, SI on the
  left edge, so each SO stub meets the next SI; then two apscan_tap slices.
- row 1 (mirrored in Y, sharing the VSS rail at y = 7.56): cmux, icg, then fill
  slices (largest first) to the taps, and two taps above row 0's.

The order follows the netlist (the scan path is traced SI <- Z), so a netlist
whose scan slices do not form one path SI -> ... -> SO stops with a message.

## Power and routing (block/route.tcl)

OpenROAD reads the kit's tech LEF, the kit's stdcell LEF (for the CoreSite only)
and our LEF (apscan.flow.lef, from the built GDS). The slices are row cells (CLASS CORE
on their own site, ApscanSite) and the block's rows are the kit's CoreSite rows only,
so pdngen draws Metal1 followpin rails that coincide with the slices' own rails and one VDD and one VSS Metal2 strap
over the tap slices. Tracks on every routing layer: x pitch 0.48, y pitch 0.42,
offset 0 (the slices' pin grid). SI and SO are placed on the scan track; every other
pin is put on the top and bottom edges by place_pins, on Metal4, 0.72 um long (Mn.d
alone). The rows fill the die, so such a pin reaches into the slices, and place_pins does not
look at a cell's Metal4: `block.pin_keepout` excludes the stretches of an edge where a
slice's Metal4 (LEF pin or OBS) comes within 0.72 + 0.21 um (Mn.b) of it (in this block, the
clock mux's Metal4 under the top edge). Global and detailed route on
Metal2-Metal5, then ORFS's `density_fill` for TopMetal1-2 only (a run-time copy of
the platform's fill.json with its TopMetal rules, `build/block/fill_topmetal.json`).
DEF -> GDS with ORFS's def2stream.py and our cells' GDS.

## Fill and density

The final GDS is signed off with the kit's `run_drc.py` with its defaults: main and
extra decks, **density on**, nothing switched off. The density deck computes its
global rules over the block's extent, as if the block were the chip (no cell draws
prBoundary.drawing, 189/0, which the deck would take for the chip: the slices' outlines
are on 189/4 like the kit's, and so is the DEF's die area), so the block is filled to
meet them by itself. Three fills, in this order:

- **Metal1-5: `apscan.flow.block.metal_fill`**, our own generator (klayout.db) that
  draws Metal*:filler (datatype 22) by the kit's filler rules, the stricter value
  where the kit's tech json and its deck differ: every piece fits in 5 x 5 um
  (M*Fil.a2), is at least 2.0 um wide (MFil.a1 in the json; the deck checks 1.0),
  keeps 0.6 um from other fill (MFil.b; deck 0.42), at least 0.42 um from every
  drawn shape and pin of its layer (M*Fil.c), 1.0 um from TRANS, stays out of the
  layer's nofill, slit and NoMetFiller, and 0.42 um inside the die area (so a
  neighbour's metal at its own edge is never nearer than M*Fil.c). The pieces are
  the free area cut by a grid of 5 um squares (streets between them) and opened by
  the minimum width; a piece that still has a neck or a gap below the rules is
  dropped. Per layer the generator tries keep distances of 1, 1.5, 2, 3, 4 and 6 x
  0.42 um, streets of 1, 1.4 and 2.1 x 0.6 um and four grid phases, and takes the
  widest keep distance (least coupling to the signals) whose density (drawn +
  fill) lands in 40-50 %, nearest 45 %: 5 points over the 35 % minimum (M*.j), 10
  under the 60 % maximum (M*.k) and the 75 % local maximum (M*Fil.k). The report
  gives each layer's choice and density.
- **TopMetal1-2**: ORFS's `density_fill` in OpenROAD (above); the block draws no
  TopMetal, and the platform's 10 x 5 um pieces at 3 um spacing give about 40 %
  and 48 % (TM1.c / TM2.c: 25-70 %).
- **Activ, GatPoly (and TopMetal)**: the **kit's filler** (`libs.tech/klayout/tech/
  scripts/filler.py`, with `-rd no_metal`). It fills inside the chip's seal ring
  (EdgeSeal holes); a block has no seal ring, so an EdgeSeal ring is drawn around
  the die area for its run only and removed from its output. It places no Activ
  or GatPoly fill here, and no rule of the kit allows any, see below.

Why not the kit's or the platform's metal fill: the kit filler's metal squares (3.5
or 4 um, then 1 um) sit on a fixed grid 1.5-2 um apart, and the platform's 2 x 5 um
pieces keep 1.0 um from every wire and 1.2 um from each other, so the strips between
the routes and in the slices stay empty. Measured once on this routed block (its
Metal1-5 fill stripped), the kit's metal filler alone reaches Metal1-5 23.7, 28.7,
11.2, 10.6 and 12.9 %; the platform's fill and the kit's together reached 23.7,
26.8, 23.6, 16.6 and 39.8 %. metal_fill, with pieces up to the kit's 5 um and the
kit's own spacings, could reach the "max" the report gives per layer (about 46, 47,
42, 64 and 64 %) and is held to 40-50 %.

**The only markers left: AFil.g (Activ >= 35 %) and GFil.g (GatPoly >= 15 %).**
`apscan.flow.block.feol_room` measures, on every build, the area of the block where
a piece of Activ or GatPoly fill of the minimum width could go under the kit's
rules, and the report prints it. It is **0.00 um2 for both**, so the block's Activ
stays at its devices and taps (31.98 %, 56.9 um2 short of 35 %) and its GatPoly at
its gates (5.65 %, 176.5 um2 short of 15 %). Why, in the slice template (numbers
from the fill slices' GDS; the logic slices are only more crowded):

- Activ:filler must keep 1.1 um from Cont (AFil.c) and 1.0 um from either side of
  an NWell edge (AFil.d: the deck checks space and enclosure). Every slice has a
  contacted tap row under each of its three rails: Cont at y = -0.08..0.08,
  3.70..3.86 and 7.48..7.64 (x pitch 0.48 um, so the rows are continuous once grown),
  which keep fill out of y < 1.18, 2.60..4.96 and y > 6.38; the NWell band
  (1.68..5.88) keeps it out of 0.68..2.68 and 4.88..6.88. These bands overlap (by
  0.08 um at 2.60..2.68 and 4.88..4.96) and cover the whole 7.56 um slice height:
  measured, the Cont and NWell-edge keep-outs alone leave 0.0 um2 of the 1887.0 um2
  block, before the 0.42 um to Activ (AFil.c1), the 1.1 um to GatPoly and the 1.0 um
  minimum width are even applied.
- GatPoly:filler must keep 1.1 um from Activ, GatPoly, Cont and pSD (GFil.d). pSD
  covers the slice but for gaps of 1.21 um (0.48..1.69 and 5.87..7.08) and 0.36 um
  (3.60..3.96), all narrower than 2 x 1.1 um: the pSD keep-out alone leaves 4.3 um2
  of the block (slivers at its ends), and with the Activ keep-out 0.0 um2.

These two could only be met by changing the block rather than its fill: empty area
added around the slices for fill (which dilutes the block, it does not fill it), or
a slice template with room for fill between its tap rows. Neither is done here: on
a chip the die around the block and its fill set the global averages (AFil.g and
GFil.g are chip rules; the local 800 um window rules, AFil.g2/g3, have no marker).
The test (`tests/test_block.py`) allows exactly AFil.g and GFil.g, and each only
while the measured room shows its limit cannot be reached.

## Sign-off, extraction, simulation

- **DRC**: as above; markers are split into global density markers and all others;
  any other marker fails `make block`, and any marker but AFil.g and GFil.g fails
  the test.
- **LVS**: the kit's `run_lvs.py` in its hierarchical mode (`--run_mode=deep`) against
  `build/block/apscan_block.cdl`, which is written from the Verilog netlist and the
  cells' CDL (xschem). The verdict is read from the `.lvsdb` (the script exits 0 on
  a mismatch). Flat mode would merge the slices' own pin labels into the top nets
  (A|A[1]) and fail the kit's top-port check on names, not on the circuit.
- **Extraction**: kpex 2.5D, capacitances (CC), of the final GDS flattened with only
  the block's own labels: the slices' devices and wires, the routing and the fill
  with all their coupling (about 13 minutes on the shared machine; the Metal1-5 fill
  of metal_fill, 190 pieces, makes it about 10 % slower than the platform's and the
  kit's sparser fill did: 766 s against 699 s, the two GDS extracted side by side).
  The fill is floating metal joined
  to the nets by capacitors only; the decks carry `.option rshunt=1e12` so these
  islands have a DC path.
- **Scan shift** (Fig. 14 on eight stages): SC = 000 with A = B = 0 clears every
  stage, then per SI bit L1 load, hold, L2 load, hold with SI = 0, 1, 0, 0, 0, 0:
  every stage loads 0, then a single 1 walks through all eight and leaves at SO,
  then 0 again. Every stage's Z is checked at the end of every step (below 20 % /
  above 80 % of VDD, against the switch-level model of Table 2). Then both groups
  load at once (the path is transparent) and SI rises and falls: the SI -> SO
  delay through eight stages.
- **Clock**: CLK (4 ns) and TCLK (5.48 ns) free running and unrelated; EN rises,
  TM rises in a CLK high phase (the worst case for a plain mux), EN falls while TM
  holds the gate open, TM falls, EN rises. GCLK must follow the right clock (or
  stay low) in every window and every pulse must last at least the shorter half
  period minus 0.25 ns, with no runt (a pulse that leaves a logic band and comes
  back without reaching the other).
- **The test** (`tests/test_block.py`, in `make test`): builds the block from the
  cells of the test build, asserts DRC (no marker but AFil.g and GFil.g, each with
  no room for its fill) and LVS, asserts that LVS fails against a CDL with stage 3 on the wrong SC
  group, and simulates the shift at tt27 on the kit LVS's device netlist of the
  routed layout (devices as drawn, no wire parasitics: the kpex run is too long for
  CI). `make block` does the parasitic simulation and the clock test.
