# Test cases

Inputs the tests use that we wrote ourselves. Files taken from elsewhere go in
`../fixtures/`.

| file | used by | what |
|---|---|---|
| `spec_small.yaml` | test_spec.py | a small specification: rows met, failed, not run, figures at and just past their limits (max, min, times a kit figure), a stale row marked met |
| `results_small/session.json` | test_spec.py | the results that judge it (fingerprint `case`): outcomes and figures |
| `spec_bad_*.yaml` | test_spec.py | malformed rows (a misspelt key, an unknown kind, no test, a limit without max or min): one-line errors |
| `known_inverter.spice` | test_latch_clock.py | a circuit with a known answer (20 fF input, an inverter driving 200 fF) for the timing helpers |
| `apscan_celem_1_stub.spice` | test_setup.py | a netlist with the cell's ports only, for the bad-input tests that stop before any simulation |
| `orfs_mixed/` (`mixed.v`, `config.mk`, `constraint.sdc`) | test_orfs.py, `make orfs` | a small user design: every slice with a function among kit cells; the rails check places it in plain OpenROAD (apscan/flow/rows.py), and its config.mk (one include of views/orfs/apscan.mk) runs it through the platform's ORFS flow (apscan/flow/orfs.py) |
| `block_sdc/apscan_block_openroad.sdc` | test_blockspec.py | the block's flow SDC (written from block/spec.yaml by apscan.flow.blockspec) as OpenROAD's `write_sdc` gives it back; remade by `python -m apscan.flow.blockspec sdc` (build/blockspec/apscan_block_openroad.sdc) when the spec changes |
| `faults/*.patch` | test_planted.py | planted faults we wrote, each a patch whose first line says it is a deliberate test bug, applied to a copy of the sources: `lvs_ports_*` (two ports swapped in a symbol's pin order), `lvs_w_*` / `lvs_l_*` (one device's W or L 1 nm off in a schematic; `lvs_w_2pm_celem_1` and `lvs_w_1pm_icgte_1` a W 2 pm off a 1.24 um device and 1 pm off a 0.52 um one, the edge of the kit's compare, as README.md states), `liberty_delay_halved_remade` (the issue tracker's one Liberty delay halved, made again on the Liberty `make lib` remade), `lvs_contact_removed` (the only contact of the C-element's keeper NMOS drain left out), `drc_*` (a spacing 5 nm below its rule), `function_*` (two inputs swapped in the generator and the schematic alike), `gate_*` (a gate weakened: a min for a max, a limit loosened; caught by tests/test_gates*.py, the setup/hold checker's by tests/test_liberty.py): among them `gate_char_push_out_loosened` (the characterizer's setup/hold push-out 10 % -> 50 %), `gate_char_glitch_loosened` (its band 10 % -> 40 % of VDD) and `gate_concheck_margin_loosened` (the setup/hold checker's bench 1 ps past the Liberty's value, not 10 ps); a min and a max changing places (issue 55): `gate_lib_concheck_bench_lead_min` (the setup/hold checker's bench places its edges from the smaller ramp term, caught by tests/test_liberty.py), `gate_char_arc_first_event_max` (the characterizer's arc run starts before the latest event, not the earliest; tests/test_gates_char.py), `gate_sim_glitch_span_faster_clock` (the glitch sweep's S positions over the faster clock's period; tests/test_gates_sim.py) |
