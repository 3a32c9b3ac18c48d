# Demonstrator block `apscan_block`

Written by `python -m apscan.flow.block --report` (`make block`) from build/block/block.json; how it is built: [docs/block.md](../docs/block.md).

| | |
|---|---|
| size | 124.80 x 15.12 um = 1887.0 um2 |
| slices with devices | 1146.7 um2: utilisation 60.8 % (taps and fill 740.3 um2) |
| routed wire length | 825 um (Metal2 55, Metal3 67, Metal4 152, Metal5 550) |
| OpenROAD run time | 37 s (floorplan, power grid, pins, global and detailed route, TopMetal fill); detailed-route violations 0 |
| DRC (kit, main + extra decks, density on) | 0 violations |
| DRC global density markers (see docs/block.md) | AFil.g 31.0 % (min 35 %), GFil.g 5.5 % (min 15 %) |
| density after fill (kit deck's table: value [min, max]) | Activ 31.0 % [35, 55], GatPoly 5.5 % [15, -], Metal1 41.0 % [35, 60], Metal2 40.2 % [35, 60], Metal3 39.2 % [35, 60], Metal4 40.0 % [35, 60], Metal5 38.8 % [35, 60], TopMetal1 38.5 % [25, 70], TopMetal2 46.2 % [25, 70] |
| Metal1-5 fill (metal_fill: keep from the wires / street / pieces -> drawn + fill; the most the kit's fill rules allow) | Metal1 0.63 / 0.60 um / 34 -> 23.7 + 18.6 % (max 45.7 %), Metal2 1.26 / 0.60 um / 34 -> 16.2 + 25.3 % (max 47.2 %), Metal3 0.63 / 0.60 um / 36 -> 7.7 + 32.9 % (max 42.1 %), Metal4 1.68 / 0.60 um / 45 -> 2.0 + 39.3 % (max 63.8 %), Metal5 1.68 / 0.60 um / 41 -> 5.9 + 34.2 % (max 63.6 %) |
| room for Activ / GatPoly fill (kit rules; see docs/block.md) | Activ: 0.00 um2 (free of every keep-out 0.00 um2), so at most 31.98 % < 35 % (AFil.g; 56.9 um2 short), GatPoly: 0.00 um2 (free of every keep-out 0.00 um2), so at most 5.65 % < 15 % (GFil.g; 176.5 um2 short) |
| fill shapes added, ORFS (TopMetal) + metal_fill + kit filler | Activ 0 + 0 + 0, GatPoly 0 + 0 + 0, Metal1 0 + 34 + 0, Metal2 0 + 34 + 0, Metal3 0 + 36 + 0, Metal4 0 + 45 + 0, Metal5 0 + 41 + 0, TopMetal1 15 + 0 + 0, TopMetal2 18 + 0 + 0 |
| LVS (kit) against build/block/apscan_block.cdl | match (14 circuit(s) match) |
| run time (wall clock) | 74 s to a signed-off GDS (LEF, OpenROAD, GDS, fill, DRC and LVS side by side); kpex 537 s (beside DRC and LVS) |

## After layout (kpex CC of the final GDS, flat, fill included; ngspice)

| corner | scan shift (eight stages, 0 1 0) | SI -> SO through eight stages (both groups loading), rise / fall | clock mux + gate |
|---|---|---|---|
| tt27 | pass (40 steps of 3 ns, 253 s) | 3724.9 / 5896.1 ps | pass: shortest pulse high 1.983 ns, low 1.978 ns (limit 1.75 ns) |
| ss125 | pass (40 steps of 3 ns, 186 s) | 6071.7 / 9458.0 ps | pass: shortest pulse high 1.962 ns, low 1.966 ns (limit 1.75 ns) |

![scan shift](block_shift.png)

