# Latch and clock slices

Four families, each at drive 1 and 2, generated like every Apscan slice (transistor
lists per half in `apscan/cells/latch.py` and `apscan/cells/clock.py`, placement and
routing by `placed_slice`), schematics in `xschem/apscan_<family>_<drive>.sch`.
Measured numbers beside the kit's: [reports/latch_clock.md](../reports/latch_clock.md).

## Rules every cell follows

- **Static storage only.** Every storage node sits in a loop of an inverter and a
  *clocked* feedback inverter that is switched off while the node is written: a
  write never fights a keeper (no ratioed write, so it captures at ss 1.08 V -40 C),
  and the node is driven, not floating, whenever it holds (so it holds at ss 150 C
  for as long as the clocks stop). The slow test (`tests/test_latch_clock.py`) holds
  every storage node at both values for 1 ms at ss150 on the extracted netlist: each node
  must sit within 10 % of VDD of its rail at the start of the hold and at its end.
- **Inputs only on gates, outputs from their own inverter.** No pin drives a
  diffusion (no transmission-gate inputs), and no storage loop is closed through
  an output pin, so a load or noise on an output cannot disturb the stored value.
- **Clocked inverter** (`latch.cinv`): data device at the rail, clock device at the
  output (the internal node is discharged through the data device, the output sees
  one clock device's diffusion).
- **Drive 2** doubles the output inverter only: two parallel devices of the kit
  inv_1 size (N 0.74 / P 1.12 um) on each side, drawn as separate devices in the
  layout and the schematic. Nothing else changes, so input capacitance is the same
  as drive 1 except where a pin's Miller share grows (measured in the report).

## Sizes (L = 0.13 um everywhere)

| devices | N / P (um) | why |
|---|---|---|
| clock and input inverters (cn, an, bn, gn, db, ckn, ckd) | 0.52 / 0.78 | each drives 2-4 gates inside the slice; P/N 1.5 balances rise and fall at about the kit's P/N mobility ratio; smaller than inv_1 to keep the pin capacitance low |
| write clocked inverters (two in series) | 0.74 / 1.12 | a series pair acts as half width: about an inv_1 of 0.37 / 0.56 driving the storage node (loop inverter, output inverter, feedback diffusion): fast write, kit latches use 0.64-0.74 / 1.0 |
| feedback clocked inverters and loop inverters | 0.42 / 0.64 | only have to beat leakage and keep the node at the rail; 0.42 is the kit latches' loop width; small so they load the storage node little. The LSSD L1 feedback is three high (off while C or A is 1) at the same width: a keeper, not a driver |
| dlatrn loop NAND (qi, RN -> qb) | 0.74 series / 0.78 parallel | drives the output inverter and the feedback; the series NMOS pair at 0.74 is half width like a write stack; the RN PMOS sets qb quickly for reset |
| icgte clocked NOR (E, TE) | 0.52 parallel / 1.24 series | three PMOS in series (E, TE, clock): the row's maximum width for them |
| icgte gate NAND (CLK, en) | 0.74 series / 0.78 parallel | the clock path: drives the output inverter |
| clkmux2 master clocked NOR | 0.52 / 1.24 | as the icgte latch; the enables are not timing-critical |
| clkmux2 slave write | 0.52 / 0.78 | drives only the loop inverter, the AOI and the other path's NOR |
| clkmux2 AOI22 | 0.74 / 1.12 | two in series on both sides; drives the output inverter |
| output inverters | 0.74 / 1.12 per finger, 1 or 2 fingers | the kit's inv_1 sizes: drive 1 equals a kit _1 output, drive 2 twice its current |

## apscan_lssd (D, C, I, A, B -> L1, L2; 36 / 40 devices)

L1's storage node l1n (= not L1) has two write ports, D on C and I on A (each a
clocked inverter), and a three-high clocked feedback from m1 = not l1n that only
conducts while C = A = 0. L2's storage node l2n is written from the L1 *output*
while B = 1 and held by its own loop otherwise. Lower half: the C and A inverters
and L1's loop; upper half: the B inverter, L1's output and L2. Clocking rules in
[lssd.md](lssd.md).

## apscan_dlatrn (D, G, RN -> Q; 18 / 20 devices)

The kit's dlhrq topology with one clock inverter (the kit buffers GATE twice):
db = not D; a clocked inverter writes qi = D while G = 1 (N on G, P on gn);
qb = NAND(qi, RN); a clocked feedback qb -> qi holds while G = 0; Q = not qb. The
reset sits inside the loop: RN = 0 forces qb = 1 whatever G does, and while G = 0
the feedback turns that into qi = 0, so the latch *stores* the cleared state
(RN released into a hold keeps Q = 0: in the function vectors).

## apscan_icgte (CLK, E, TE -> GCLK; 22 / 24 devices)

GCLK = CLK and en, en = E or TE taken by a latch that is transparent while CLK = 0.
Two clock phases from two inverters: ckn = not CLK, ckd = not ckn. The latch is a
clocked NOR writing enb = not (E | TE) with its NMOS clock device on ckn and its
PMOS clock device on ckd, so it opens one and two inverter delays after CLK falls
(en can only change when CLK is already low: no glitch on GCLK) and closes one
and two inverter delays after CLK rises (the hold time of E). Loop inverter
enb -> en, feedback en -> enb on while CLK = 1. The gate is NAND(CLK, en) and an
output inverter: CLK reaches GCLK through two stages (as the kit's slgcp).

## apscan_clkmux2 (CLK0, CLK1, S -> CLKO; 64 / 66 devices)

The synchronised two-path clock mux: CLKO = CLK0 en0 + CLK1 en1 (AOI22 and an
output inverter), en0 = not S and not en1 taken on CLK0's falling edge, en1 = S and
not en0 taken on CLK1's falling edge. Each enable is a falling-edge flip-flop:
master = clocked NOR of (S, en1) resp. (sn, en0), open while its clock is 1; slave
= clocked inverter, open while its clock is 0; both with clocked feedback. From
ckn and ckd of each clock: master N on ckd, P on ckn; slave N on ckn, P on ckd.
So after a clock rises the slave has closed (ckn falls) before the master's new
value can reach it (master's P opens on ckn, then the NOR and the loop inverter;
its N opens on ckd), and after a clock falls the slave's pull-up opens only on
ckd (two inverter delays): an enable rises only when its clock is already low
at the AOI, and falls only after its clock has begun to fall.

Why no runt: a path's enable changes only in its clock's low phase, so its AND
term never cuts a pulse; en1 can rise only on a CLK1 fall that comes after en0
has dropped (on a CLK0 fall), so CLKO is low from that CLK0 fall to the next
CLK1 rise, at least half a CLK1 period. The sweep in `apscan/flow/glitch.py`
checks it on the extracted netlist.

Limits: the flops have no reset; after power-up the enables settle within two
falling edges of each clock (both clocks must run). S is sampled by a single
flip-flop per path: an S edge right at a clock's falling edge can leave that flop
metastable for a while, which the slave's low phase (half a period) has to
absorb; for S truly asynchronous to both clocks at high frequency, synchronise S
first (or add a second flop per path: a larger cell).

## Checks

DRC, LVS, abutment with the tap and fills, the function on the extracted netlist
at tt27 and ss125: `tests/test_cells.py` (every registered cell). All five corners:
`make corners`. Slow (`pytest -m slow tests/test_latch_clock.py`): function at ssm40
and ss150, 1 ms retention of every storage node at ss150 (both values; the test
also checks that the opposite levels fail), and the mux glitch sweep (24 S
positions, both directions, tt27). The report's sweep: 32 positions at tt27 and ss125.
