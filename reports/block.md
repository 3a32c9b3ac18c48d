# Demonstrator block `apscan_block`

Written by `python -m apscan.flow.block --report` (`make block`) from build/block/block.json; how it is built: [docs/block.md](../docs/block.md).

| | |
|---|---|
| die / core area | 11161.9 um2 / 4768.2 um2 |
| cells | 348 instances, 98 of them not the platform's fill or decap cells (2578.3 um2): core utilisation 54.1 % |
| Apscan cells by master | apscan_celem_1 x3, apscan_clkmux2_1 x1, apscan_clkmux2_2 x1, apscan_dlatrn_1 x1, apscan_dlatrn_2 x1, apscan_fill_1 x1, apscan_fill_2 x1, apscan_fill_4 x1, apscan_icgte_1 x1, apscan_icgte_2 x1, apscan_lssd_1 x1, apscan_lssd_2 x1, apscan_scelem_after_1 x4, apscan_scelem_before_1 x4, apscan_tap x1 |
| kit cells by master | sg13g2_and2_1 x1, sg13g2_buf_1 x52, sg13g2_buf_4 x16, sg13g2_decap_4 x32, sg13g2_decap_8 x138, sg13g2_dfrbpq_1 x1, sg13g2_fill_1 x47, sg13g2_fill_2 x33, sg13g2_inv_1 x3, sg13g2_nand2_1 x1, sg13g2_xor2_1 x1 |
| library cells not in the block | none |
| routed wire length | 2944 um (Metal2 943, Metal3 1475, Metal4 492, Metal5 34) |
| the flow's own verdicts | clean (23 slices on their followpins) |
| DRC (kit run_drc.py --no_density, merged GDS) | 0 markers |
| LVS (kit run_lvs.py --run_mode=deep) against build/block/apscan_block.cdl | match (285 circuit(s) match) |

## Density (the kit's density deck alone, as measured; not a pass mark)

| layer | density % | min % | max % | marker |
|---|---|---|---|---|
| Activ | 17.0 | 35 | 55 | below min |
| GatPoly | 10.2 | 15 | - | below min |
| Metal1 | 17.5 | 35 | 60 | below min |
| Metal2 | 9.6 | 35 | 60 | below min |
| Metal3 | 8.9 | 35 | 60 | below min |
| Metal4 | 11.6 | 35 | 60 | below min |
| Metal5 | 18.7 | 35 | 60 | below min |
| TopMetal1 | 32.0 | 25 | 70 |  |
| TopMetal2 | 32.5 | 25 | 70 |  |
| LBE | 0.0 | - | 20 |  |

Density deck markers: AFil.g x1, GFil.g x1, M1.j x1, M2.j x1, M3.j x1, M4.j x1, M5.j x1.

## Static timing (OpenSTA, the flow's 6_final.v and 6_final.spef; block/spec.yaml)

| corner | mode | setup WNS ns | hold WNS ns | violating endpoints setup / hold | slew / cap / fanout violations | unannotated nets | unconstrained endpoints |
|---|---|---|---|---|---|---|---|
| tt27 | functional | 0.000 | 0.150 | 0 / 0 | 0 / 0 / 0 | 0 | 2 |
| tt27 | test | 0.000 | 0.150 | 0 / 0 | 0 / 0 / 0 | 0 | 0 |
| ss125 | functional | 0.000 | 0.280 | 0 / 0 | 0 / 0 / 0 | 0 | 2 |
| ss125 | test | 0.000 | 0.280 | 0 / 0 | 0 / 0 / 0 | 0 | 0 |

A setup slack of 0.000 is OpenSTA's for a latch that borrows: the D inputs of lat0 and lat1 arrive while GCLK holds them open, and the time they borrow is charged to the path after them, which meets. Unconstrained endpoints are the LSSD pair's I pins in the functional mode, which holds their scan clock SA at 0. CTS's dummy loads (clkload*) drive no net, so the SPEF has none for them: they are set apart from the unannotated count.

## Run time (wall clock, s)

| step | s |
|---|---|
| orfs synth | 8 |
| orfs floorplan | 13 |
| orfs place | 16 |
| orfs cts | 11 |
| orfs route | 86 |
| orfs finish | 17 |
| orfs kit drc | 63 |
| lvs | 11 |
| density | 11 |
| sta | 1 |

## After layout (the kit LVS's extracted netlist of the merged GDS; ngspice)

| corner | scan shift (eight stages, 0 1 0) | SI -> SO through eight stages (both groups loading), rise / fall | clock muxes + gates |
|---|---|---|---|
| tt27 | pass (40 steps of 3 ns, 144 s) | 3172.2 / 4784.1 ps | pass: shortest pulse high 1.935 ns, low 2.034 ns (limit 1.75 ns) |
| ss125 | pass (40 steps of 3 ns, 168 s) | 5073.5 / 7597.3 ps | pass: shortest pulse high 1.888 ns, low 2.065 ns (limit 1.75 ns) |

![scan shift](block_shift.png)
