# Demonstrator block `apscan_block`

Written by `python -m apscan.flow.block --report` (`make block`) from build/block/block.json; how it is built: [docs/block.md](../docs/block.md).

| | |
|---|---|
| size | 140.16 x 15.12 um = 2119.2 um2 |
| slices with devices | 1284.6 um2: utilisation 60.6 % (taps and fill 834.6 um2) |
| routed wire length | 712 um (Metal2 9, Metal3 438, Metal4 103, Metal5 160) |
| OpenROAD run time | 80 s (floorplan, power grid, pins, global and detailed route, TopMetal fill); detailed-route violations 0 |
| DRC (kit, main + extra decks, density on) | 0 violations |
| DRC global density markers (see docs/block.md) | AFil.g 27.8 % (min 35 %), GFil.g 6.8 % (min 15 %) |
| density after fill (kit deck's table: value [min, max]) | Activ 27.8 % [35, 55], GatPoly 6.8 % [15, -], Metal1 40.7 % [35, 60], Metal2 40.8 % [35, 60], Metal3 40.6 % [35, 60], Metal4 43.8 % [35, 60], Metal5 44.0 % [35, 60], TopMetal1 38.8 % [25, 70], TopMetal2 50.3 % [25, 70] |
| Metal1-5 fill (metal_fill: keep from the wires / street / pieces -> drawn + fill; the most the kit's fill rules allow) | Metal1 0.63 / 0.60 um / 39 -> 23.4 + 18.6 % (max 45.4 %), Metal2 0.84 / 0.60 um / 38 -> 12.8 + 29.3 % (max 44.5 %), Metal3 0.42 / 0.60 um / 45 -> 8.7 + 33.3 % (max 42.0 %), Metal4 1.68 / 0.60 um / 52 -> 1.7 + 43.6 % (max 66.6 %), Metal5 2.52 / 1.26 um / 57 -> 1.5 + 43.9 % (max 70.3 %) |
| room for Activ / GatPoly fill (kit rules; see docs/block.md) | Activ: 0.00 um2 (free of every keep-out 0.00 um2), so at most 28.67 % < 35 % (AFil.g; 134.1 um2 short), GatPoly: 0.00 um2 (free of every keep-out 0.00 um2), so at most 7.06 % < 15 % (GFil.g; 168.4 um2 short) |
| fill shapes added, ORFS (TopMetal) + metal_fill + kit filler | Activ 0 + 0 + 0, GatPoly 0 + 0 + 0, Metal1 0 + 39 + 0, Metal2 0 + 38 + 0, Metal3 0 + 45 + 0, Metal4 0 + 52 + 0, Metal5 0 + 57 + 0, TopMetal1 17 + 0 + 0, TopMetal2 22 + 0 + 0 |
| LVS (kit) against build/block/apscan_block.cdl | match (14 circuit(s) match) |
| run time (wall clock) | 117 s to a signed-off GDS (LEF, OpenROAD, GDS, fill, DRC and LVS side by side); kpex 543 s (beside DRC and LVS) |

## After layout (kpex CC of the final GDS, flat, fill included; ngspice)

| corner | scan shift (eight stages, 0 1 0) | SI -> SO through eight stages (both groups loading), rise / fall | clock mux + gate |
|---|---|---|---|
| tt27 | pass (40 steps of 3 ns, 244 s) | 3745.9 / 6332.4 ps | pass: shortest pulse high 1.985 ns, low 1.968 ns (limit 1.75 ns) |
| ss125 | pass (40 steps of 3 ns, 260 s) | 6113.1 / 10127.2 ps | pass: shortest pulse high 1.967 ns, low 1.947 ns (limit 1.75 ns) |

![scan shift](block_shift.png)

