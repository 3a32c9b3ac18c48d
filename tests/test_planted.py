"""Planted faults: each is a patch applied to a copy of the sources (tests/planted.py), and
the check that owns the fault must fail in that copy, for the fault's own reason.

The list is fixed: every fault below runs in every CI run. The patches we wrote are in
tests/cases/faults/, those taken from the tracker's case folders in tests/fixtures/faults/; each patch's first
line says it is a deliberate test bug.
"""
from __future__ import annotations

import re
import sys

import pytest

import planted
from planted import CASES, FIXTURES, Fault, Pytest, Steps

LVS = ("gds", "cdl", "lvs")  # LVS alone: the cell drawn and netlisted as the copy has them, then LVS
DRC = ("gds", "drc")  # the kit's DRC alone
# the function test on the extracted netlist (an unmatched layout is never simulated), at tt27
FUNCTION = ("gds", "cdl", "lvs", "pex", "sim")


def lvs_fault(fid: str, patch, cell: str, expect: str, what: str) -> Fault:
    return Fault(fid, patch, Steps(cell, LVS, rf"LVS {cell}: .*{expect}"), what)


def drc_fault(fid: str, patch, cell: str, rule: str, what: str) -> Fault:
    return Fault(fid, patch, Steps(cell, DRC, rf"DRC {cell}: .*{re.escape(rule)} x"), what)


def pytest_fault(fid: str, patch, what: str, *tests: str) -> Fault:
    """A fault caught by the tests named (pytest node ids), each of which must fail in the copy."""
    return Fault(fid, patch, Pytest(tests), what)


def function_fault(fid: str, patch, cell: str, check: str, what: str) -> Fault:
    return Fault(fid, patch, Steps(cell, FUNCTION, rf"SIM {cell} tt27 {check}: step", corners=("tt27",)), what)


PORTS = "ports in the schematic's .SUBCKT line"
MISMATCH = "mismatch in"
FAULTS = [
    # LVS alone fails two ports swapped in the .SUBCKT line (the kit's compare pairs pins by
    # name) and one device's W or L 1 nm off (the kit's deck sets no MOS tolerance), both ways
    lvs_fault("lvs_ports_dlatrn_1", FIXTURES / "ports_swapped.patch", "apscan_dlatrn_1", PORTS, "G before D"),
    lvs_fault("lvs_ports_celem_1", CASES / "lvs_ports_celem_1.patch", "apscan_celem_1", PORTS, "B before A"),
    lvs_fault("lvs_ports_scelem_before_1", CASES / "lvs_ports_scelem_before_1.patch", "apscan_scelem_before_1",
              PORTS, "SC[2] before SI"),
    lvs_fault("lvs_ports_icgte_2", CASES / "lvs_ports_icgte_2.patch", "apscan_icgte_2", PORTS, "TE before E"),
    lvs_fault("lvs_ports_clkmux2_1", CASES / "lvs_ports_clkmux2_1.patch", "apscan_clkmux2_1", PORTS,
              "CLK1 before CLK0"),
    lvs_fault("lvs_ports_lssd_1", CASES / "lvs_ports_lssd_1.patch", "apscan_lssd_1", PORTS, "L2 before L1"),
    lvs_fault("lvs_w_up_icgte_1", FIXTURES / "width_past_tolerance.patch", "apscan_icgte_1", MISMATCH,
              "MNCKN W +5 nm"),
    lvs_fault("lvs_w_up_celem_1", CASES / "lvs_w_up_celem_1.patch", "apscan_celem_1", MISMATCH, "MP1 W +1 nm"),
    lvs_fault("lvs_w_down_dlatrn_2", CASES / "lvs_w_down_dlatrn_2.patch", "apscan_dlatrn_2", MISMATCH,
              "MPGN W -1 nm"),
    lvs_fault("lvs_l_up_scelem_after_1", CASES / "lvs_l_up_scelem_after_1.patch", "apscan_scelem_after_1", MISMATCH,
              "MNI0 L +1 nm"),
    lvs_fault("lvs_l_down_clkmux2_2", CASES / "lvs_l_down_clkmux2_2.patch", "apscan_clkmux2_2", MISMATCH,
              "MPMB0 L -1 nm"),
    lvs_fault("lvs_l_up_lssd_2", CASES / "lvs_l_up_lssd_2.patch", "apscan_lssd_2", MISMATCH, "MNAN L +1 nm"),
    # the edge of the kit's own compare (README: W_TOLERANCE below): 2 pm on a 1.24 um W, 1 pm on 0.52 um
    lvs_fault("lvs_w_2pm_celem_1", CASES / "lvs_w_2pm_celem_1.patch", "apscan_celem_1", MISMATCH,
              "MP1 W 1.240002u against 1.24 um drawn"),
    lvs_fault("lvs_w_1pm_icgte_1", CASES / "lvs_w_1pm_icgte_1.patch", "apscan_icgte_1", MISMATCH,
              "MNCKN W 0.520001u against 0.52 um drawn"),
    # the damaged copies our specification names (spec rows fault.*), each caught by the check
    # that owns it: a spacing 5 nm below its rule by the kit's DRC, the only contact of a node
    # removed by LVS, two inputs of an asymmetric cell swapped, SC[0]/SC[2] swapped and A/SI
    # exchanged by the function test on the extracted netlist (layout and schematic damaged
    # alike, so that LVS matches)
    drc_fault("drc_cnt_space", CASES / "drc_cnt_space.patch", "apscan_celem_1", "Cnt.b",
              "contact spacing 0.175 um (Cnt.b 0.18)"),
    drc_fault("drc_bridge_gap", CASES / "drc_bridge_gap.patch", "apscan_celem_1", "Gat.d",
              "ntap Activ 0.065 um from a poly bridge (Gat.d 0.07)"),
    lvs_fault("lvs_contact_removed", CASES / "lvs_contact_removed.patch", "apscan_celem_1", MISMATCH,
              "the keeper NMOS drain's only contact left out"),
    function_fault("function_inputs_swapped_dlatrn_1", CASES / "function_inputs_swapped_dlatrn_1.patch",
                   "apscan_dlatrn_1", "function", "D and G exchanged inside the latch"),
    function_fault("function_sc_bits_swapped", FIXTURES / "sc_bits_swapped.patch", "apscan_scelem_after_1",
                   "table2", "SC[0] and SC[2] swapped: 001 acts as 100"),
    function_fault("function_a_si_swapped", CASES / "function_a_si_swapped.patch", "apscan_scelem_after_1",
                   "function", "A and SI exchanged"),
    # a committed view damaged: the check that compares it with what the build makes must fail
    pytest_fault("view_lef_pin_moved", FIXTURES / "lef_pin_moved.patch",
                 "apscan_celem_1's pin A port 0.84 um off its Metal2",
                 "tests/test_views.py::test_views_regenerate_equal_lef"),
    # the tracker's liberty_delay_halved.patch (tests/fixtures/faults) was written on the Liberty
    # that `make lib` has since made again; the same value halved on the current file:
    pytest_fault("view_liberty_delay_halved", CASES / "liberty_delay_halved_remade.patch",
                 "one cell_fall value of apscan_celem_1 at tt27 halved",
                 "tests/test_liberty.py::test_liberty_text_is_what_make_lib_wrote[tt27]"),
    # a gate weakened: the test that pins it (tests/test_gates*.py) must fail in the copy
    pytest_fault("gate_hold_min_for_max", FIXTURES / "hold_min_for_max.patch",
                 "the hold verdict takes the best node",
                 "tests/test_gates.py::test_hold_verdict_takes_the_worst_node[x,xb,Z]"),
    pytest_fault("gate_logic_levels_loosened", FIXTURES / "logic_levels_loosened.patch",
                 "the logic levels at 50 % VDD",
                 "tests/test_gates.py::test_logic_levels_just_inside_and_past[1.2]",
                 "tests/test_gates.py::test_function_test_fails_a_level_just_past[0.7999-True]"),
    pytest_fault("gate_sim_ratio_stack_min_for_max", CASES / "gate_sim_ratio_stack_min_for_max.patch",
                 "the keeper ratio bench takes the better stack order",
                 "tests/test_gates_sim.py::test_ratio_bench_takes_the_worse_stack_order[0]",
                 "tests/test_gates_sim.py::test_ratio_bench_takes_the_worse_stack_order[1]"),
    pytest_fault("gate_sim_leak_dc_loosened", CASES / "gate_sim_leak_dc_loosened.patch",
                 "a leakage DC state accepted 30 % of VDD off its rail",
                 "tests/test_gates_sim.py::test_leak_op_dc_state_within_20_percent[Q-1--1e-06-False-tt27]",
                 "tests/test_gates_sim.py::test_leak_op_dc_state_within_20_percent[QN-0-1e-06-False-ss125]"),
    pytest_fault("gate_phys_viastack_reach_min", CASES / "gate_phys_viastack_reach_min.patch",
                 "the via stack's reach from its shortest pad",
                 "tests/test_gates_phys.py::test_viastack_reach_takes_the_longest_pad[Metal1]",
                 "tests/test_gates_phys.py::test_viastack_reach_takes_the_longest_pad[TopMetal1]"),
    pytest_fault("gate_phys_clock_period_loosened", CASES / "gate_phys_clock_period_loosened.patch",
                 "the block's gated clock period within 10 %",
                 "tests/test_gates_phys.py::test_block_clock_period_within_five_percent[longer-past]",
                 "tests/test_gates_phys.py::test_block_clock_period_within_five_percent[shorter-past]"),
    pytest_fault("gate_lib_sta_arrival_min_for_max", CASES / "gate_lib_sta_arrival_min_for_max.patch",
                 "the STA check's expected arrival the smaller of rise and fall",
                 "tests/test_gates_lib.py::test_sta_arrival_is_the_larger_of_rise_and_fall[fall_larger]",
                 "tests/test_gates_lib.py::test_sta_arrival_is_the_larger_of_rise_and_fall[rise_larger]"),
    pytest_fault("gate_lib_spot_tolerance_loosened", CASES / "gate_lib_spot_tolerance_loosened.patch",
                 "the spot check at 6 %",
                 "tests/test_gates_lib.py::test_spot_check_tolerance_just_inside_and_past[past-above-delay-rise0]",
                 "tests/test_gates_lib.py::test_spot_check_tolerance_just_inside_and_past[past-below-slew-fall1]"),
    pytest_fault("gate_concheck_band_loosened", FIXTURES / "concheck_band_loosened.patch",
                 "the setup/hold checker's band at 40 % of VDD",
                 "tests/test_liberty.py::test_constraint_verdict_just_inside_and_past[1.2]",
                 "tests/test_liberty.py::test_constraint_verdict_just_inside_and_past[1.08]"),
    pytest_fault("gate_concheck_margin_loosened", CASES / "gate_concheck_margin_loosened.patch",
                 "the setup/hold checker's bench 1 ps past the Liberty's value",
                 "tests/test_liberty.py::test_constraint_bench_is_10_ps_past_the_value[icg-setup-0.05]",
                 "tests/test_liberty.py::test_constraint_bench_is_10_ps_past_the_value[latch-removal-0.05]"),
    pytest_fault("gate_char_push_out_loosened", CASES / "gate_char_push_out_loosened.patch",
                 "the characterizer's setup/hold push-out at 50 %",
                 "tests/test_gates_char.py::test_a_transition_may_be_late_by_its_push_out[1e-12-False]",
                 "tests/test_gates_char.py::test_a_falling_transition_may_be_late_by_its_push_out[1e-12-False]",
                 "tests/test_gates_char.py::test_a_transition_reaches_90_percent_by_its_push_out[rise-1e-12-False]",
                 "tests/test_gates_char.py::test_a_transition_reaches_90_percent_by_its_push_out[fall-1e-12-False]"),
    pytest_fault("gate_char_glitch_loosened", CASES / "gate_char_glitch_loosened.patch",
                 "the characterizer's setup/hold band at 40 % of VDD",
                 "tests/test_gates_char.py::test_a_held_level_may_stray_its_glitch_band[0.001-False]",
                 "tests/test_gates_char.py::test_a_held_1_may_droop_its_glitch_band[-0.001-False]",
                 "tests/test_gates_char.py::test_an_entered_level_may_droop_its_glitch_band[-0.001-False]",
                 "tests/test_gates_char.py::test_an_entered_0_may_bump_its_glitch_band[0.001-False]"),
    pytest_fault("gate_regen_limit_min", FIXTURES / "regen_limit_min.patch",
                 "the regenerated-Liberty comparison's tolerance from the smaller of the two numbers",
                 "tests/test_liberty.py::test_regen_tolerance_is_relative_to_the_larger_number"
                 "[rise_capacitance_range-made-again-larger]",
                 "tests/test_liberty.py::test_regen_tolerance_is_relative_to_the_larger_number"
                 "[rise_capacitance_range-committed-larger]"),
    pytest_fault("gate_lib_concheck_bench_lead_min", CASES / "gate_lib_concheck_bench_lead_min.patch",
                 "the setup/hold checker's bench places its edges from the smaller ramp term",
                 "tests/test_liberty.py::test_constraint_bench_ramps_start_after_the_lead_and_end_before_the_stretch_does"
                 "[pin-ramp-longer-setup]",
                 "tests/test_liberty.py::test_constraint_bench_ramps_start_after_the_lead_and_end_before_the_stretch_does"
                 "[related-ramp-longer-hold]"),
    pytest_fault("gate_char_arc_first_event_max", CASES / "gate_char_arc_first_event_max.patch",
                 "the arc run starts a step before the latest event, not the earliest",
                 "tests/test_gates_char.py::test_arc_run_starts_a_step_before_the_earliest_event[3-5]",
                 "tests/test_gates_char.py::test_arc_run_starts_a_step_before_the_earliest_event[5-3]"),
    pytest_fault("gate_sim_glitch_span_faster_clock", CASES / "gate_sim_glitch_span_faster_clock.patch",
                 "the glitch sweep's S positions over the faster clock's period",
                 "tests/test_gates_sim.py::test_glitch_runs_over_the_slower_clocks_period[CLK1-slower]",
                 "tests/test_gates_sim.py::test_glitch_runs_over_the_slower_clocks_period[CLK0-slower]"),
]
BY_ID = {f.id: f for f in FAULTS}

# What the kit's LVS compare tolerates on a device's W (its deck sets no MOS tolerance; KLayout's
# compare still takes W values about one part in a million apart as equal): each row a schematic W
# on a copy and the kit's verdict. README.md states each row as written here
# (test_readme_states_what_the_runs_show); the mismatch rows are planted faults above.
W_TOLERANCE = [  # (fault id or patch, README's words, verdict)
    (FIXTURES / "celem_mp1_w_1pm.patch", "apscan_celem_1 MP1, drawn W 1.24 um, schematic 1.240001u", "match"),
    ("lvs_w_2pm_celem_1", "apscan_celem_1 MP1, drawn W 1.24 um, schematic 1.240002u", "mismatch"),
    ("lvs_w_1pm_icgte_1", "apscan_icgte_1 MNCKN, drawn W 0.52 um, schematic 0.520001u", "mismatch"),
]


def test_fault_ids_are_unique():
    assert len(BY_ID) == len(FAULTS)


@pytest.mark.parametrize("fault", list(BY_ID))
def test_planted_fault_is_caught(tmp_path, fault):
    f = BY_ID[fault]
    copy = planted.plant(f, tmp_path / "copy")
    caught, out = planted.check(f, copy)
    assert caught, f"{f.id} ({f.what}) was not caught by its check:\n{out[-4000:]}"


# --- the planting itself fails loudly ---------------------------------------------------------
def test_a_patch_without_the_header_is_refused(tmp_path):
    bad = tmp_path / "bad.patch"
    bad.write_text("\n".join((CASES / "lvs_ports_celem_1.patch").read_text().splitlines()[2:]) + "\n")
    with pytest.raises(planted.PlantError, match="first line"):
        planted.plant(Fault("x", bad, BY_ID["lvs_ports_celem_1"].check), tmp_path / "copy")


def test_a_patch_that_does_not_apply_is_refused(tmp_path):
    bad = tmp_path / "bad.patch"
    bad.write_text((CASES / "lvs_ports_celem_1.patch").read_text().replace("{name=Z dir=out}", "{name=Y dir=out}"))
    with pytest.raises(planted.PlantError, match="does not apply"):
        planted.plant(Fault("x", bad, BY_ID["lvs_ports_celem_1"].check), tmp_path / "copy")


def test_a_missing_patch_is_refused(tmp_path):
    with pytest.raises(planted.PlantError, match="no patch"):
        planted.plant(Fault("x", tmp_path / "none.patch", BY_ID["lvs_ports_celem_1"].check), tmp_path / "copy")


def test_a_check_that_fails_for_another_reason_is_not_a_catch(tmp_path):
    """The port-swap copy with the wrong expectation (a W mismatch) is not caught; nor is a
    clean copy, whose LVS passes."""
    f = BY_ID["lvs_ports_celem_1"]
    copy = planted.plant(f, tmp_path / "copy")
    wrong = Fault("x", f.patch, Steps("apscan_celem_1", LVS, rf"LVS apscan_celem_1: {MISMATCH}"))
    assert not planted.check(wrong, copy)[0]
    clean = planted.source_copy(tmp_path / "clean")
    assert not planted.check(f, clean)[0]


# --- what the README says of these runs -------------------------------------------------------
def test_lvs_matches_a_width_within_the_kits_tolerance(tmp_path):
    """The kit's compare matches apscan_celem_1 with MP1's schematic W 1 pm off its drawn 1.24 um
    (the issue tracker's case c-readme): every step passes and LVS says match."""
    patch, _, verdict = W_TOLERANCE[0]
    assert verdict == "match"
    copy = planted.plant(Fault("lvs_w_1pm_celem_1", patch, Steps("apscan_celem_1", LVS, "")), tmp_path / "copy")
    log = []
    for step in LVS:
        proc = planted.run(copy, ["-m", "apscan", step, "apscan_celem_1"])
        log.append(proc.stdout + proc.stderr)
        assert proc.returncode == 0, "\n".join(log)
    assert "apscan_celem_1 lvs: match" in log[-1], log[-1]


def readme() -> str:
    return (planted.REPO / "README.md").read_text()


def test_readme_states_what_the_runs_show():
    """README.md's count of planted faults is this list's length, and its statement of the kit's
    W tolerance lists exactly the rows of W_TOLERANCE with their verdicts (each run above)."""
    text = " ".join(readme().split())
    counts = re.findall(r"(\d+) planted faults", text)
    assert counts and all(int(n) == len(FAULTS) for n in counts), (counts, len(FAULTS))
    for what, words, verdict in W_TOLERANCE:
        assert isinstance(what, type(FIXTURES)) or BY_ID[what].check.expect.endswith(MISMATCH)
        assert f"{words}: {verdict}" in text, f"README does not state '{words}: {verdict}'"
    stated = re.findall(r"(apscan_\w+ \w+, drawn W [0-9.]+ um, schematic [0-9.]+u): (match|mismatch)", text)
    assert sorted(stated) == sorted((w, v) for _, w, v in W_TOLERANCE)


def test_readme_check_fails_on_a_wrong_count_and_verdict(monkeypatch):
    """The README as it is passes; one more fault in its count, or the 1 pm row's verdict turned, fails."""
    test_readme_states_what_the_runs_show()
    text = readme()
    n = len(FAULTS)
    monkeypatch.setattr(sys.modules[__name__], "readme", lambda: text.replace(f"{n} planted faults", f"{n + 1} planted faults"))
    with pytest.raises(AssertionError):
        test_readme_states_what_the_runs_show()
    monkeypatch.setattr(sys.modules[__name__], "readme", lambda: text.replace("schematic 1.240001u: match",
                                                                             "schematic 1.240001u: mismatch"))
    with pytest.raises(AssertionError):
        test_readme_states_what_the_runs_show()
