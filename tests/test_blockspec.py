"""The block's timing specification (block/spec.yaml, apscan/flow/blockspec.py).

- The flow's SDC written from the spec, OpenROAD's rewrite of it (the committed case
  tests/cases/block_sdc/ and a fresh one) hold every value of the spec.
- A value 0.01 off either way is caught, each with its own message: a clock period, an IO
  delay, max_transition (in the SDC), a derate early and late (in an STA script); so are a
  clock on the wrong port, tt27's and ss125's kit Liberty swapped, a missing loop break.
  The same value written another way passes.
- OpenSTA runs on the unrouted block at tt27 in both modes and reports its numbers; the
  spec's loop breaks leave no combinational loop.
- A malformed spec stops with one line: an unknown corner or key, a missing key, a clock on
  no port of the block, a waveform past its period (at its limits it passes).
"""
from __future__ import annotations

import copy
import time
from pathlib import Path

import pytest
import yaml

from apscan.flow import blockspec as bs

CASE = Path(__file__).parent / "cases" / "block_sdc" / "apscan_block_openroad.sdc"


@pytest.fixture(scope="module")
def spec():
    return bs.load()


@pytest.fixture(scope="module")
def ports_():
    return bs.ports()


@pytest.fixture(scope="module")
def sdc(spec, ports_, tmp_path_factory):
    return bs.write_sdc(spec, ports_, tmp_path_factory.mktemp("sdc") / "apscan_block.sdc")


@pytest.fixture(scope="module")
def scripts(spec, tmp_path_factory):
    """Every corner's and mode's sign-off script, reading one SPEF (written, not run)."""
    out = tmp_path_factory.mktemp("sta")
    return {(c, m): bs.sta_script(spec, c, m, bs.VERILOG, out / "6_final.spef", out).read_text()
            for c in spec["corners"] for m in spec["modes"]}


def test_ports_of_the_block_header_and_of_a_flow_netlist(ports_, tmp_path):
    """Vectors expand to bits, msb first; a netlist declaring its ports in the body (as
    OpenROAD writes 6_final.v) gives the same ports."""
    assert len(ports_) == 51
    assert [b for b, d in ports_ if b.startswith("A[")] == [f"A[{k}]" for k in range(8, 0, -1)]
    assert {d for b, d in ports_ if b in ("RING", "GCLK", "Q[0]")} == {"output"}
    body = tmp_path / "flow.v"
    body.write_text("module apscan_block (A, SO);\n input [2:1] A;\n output SO;\n wire x;\nendmodule\n")
    assert bs.ports(body) == [("A[2]", "input"), ("A[1]", "input"), ("SO", "output")]


def test_flow_sdc_holds_the_spec(spec, ports_, sdc):
    text = sdc.read_text()
    assert bs.check_sdc(spec, text, ports_) == []
    # ORFS takes ABC's clock period from the first -period: the first mode's reference clock
    first = next(ln for ln in text.splitlines() if "-period" in ln)
    assert first.startswith("create_clock -name CLK -period 20 ")


def test_openroad_rewrite_holds_the_spec(spec, ports_):
    """The committed case: the flow's SDC as OpenROAD's write_sdc gives it back."""
    assert bs.check_sdc(spec, CASE.read_text(), ports_) == []


def test_fresh_openroad_rewrite_holds_the_spec(spec, ports_, sdc, tmp_path):
    t = time.time()
    back = bs.rewrite_sdc(spec, sdc, tmp_path)
    assert time.time() - t < 10, "the rewrite is meant to be quick"
    assert bs.check_sdc(spec, back.read_text(), ports_) == []


def rewrite(old: str, new: str) -> str:
    text = CASE.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.mark.parametrize("old,new,msg", [
    ("-name SB_F -period 20.0000", "-name SB_F -period 20.0100", "clock SB_F period: 20.01, spec 20"),
    ("-name SB_F -period 20.0000", "-name SB_F -period 19.9900", "clock SB_F period: 19.99, spec 20"),
    ("set_input_delay 4.0000 -clock [get_clocks {CLK}] -add_delay [get_ports {A[1]}]",
     "set_input_delay 4.0100 -clock [get_clocks {CLK}] -add_delay [get_ports {A[1]}]",
     "input delay A[1] CLK: 4.01, spec 4"),
    ("set_input_delay 4.0000 -clock [get_clocks {CLK}] -add_delay [get_ports {A[1]}]",
     "set_input_delay 3.9900 -clock [get_clocks {CLK}] -add_delay [get_ports {A[1]}]",
     "input delay A[1] CLK: 3.99, spec 4"),
    ("set_max_transition 1.0000", "set_max_transition 1.0100", "max_transition: 1.01, spec 1"),
    ("set_max_transition 1.0000", "set_max_transition 0.9900", "max_transition: 0.99, spec 1"),
    ("-waveform {12.0000 17.0000} [get_ports {SB}]", "-waveform {12.0000 17.0000} [get_ports {SA}]",
     "clock SB_F port: SA, spec SB"),
])
def test_sdc_value_just_past_is_caught(spec, ports_, old, new, msg):
    assert bs.check_sdc(spec, rewrite(old, new), ports_) == [msg]


@pytest.mark.parametrize("old,new", [
    ("-name SB_F -period 20.0000", "-name SB_F -period 2e1"),
    ("set_input_delay 4.0000 -clock [get_clocks {CLK}] -add_delay [get_ports {A[1]}]",
     "set_input_delay 4.000000 -clock CLK -add_delay [get_ports A\\[1\\]]"),
    ("set_max_transition 1.0000", "set_max_transition 1"),
])
def test_sdc_same_value_written_otherwise_passes(spec, ports_, old, new):
    assert bs.check_sdc(spec, rewrite(old, new), ports_) == []


@pytest.mark.parametrize("step", [0.01, -0.01])
def test_written_sdc_of_a_period_just_past_is_caught(spec, ports_, tmp_path, step):
    """write_sdc from a spec whose CLK is 0.01 ns off, checked against the spec."""
    bad = copy.deepcopy(spec)
    bad["modes"]["functional"]["clocks"]["CLK"]["period"] += step
    got = bs.check_sdc(spec, bs.write_sdc(bad, ports_, tmp_path / "bad.sdc").read_text(), ports_)
    assert f"clock CLK period: {20 + step:g}, spec 20" in got


def test_sta_scripts_hold_the_spec(spec, scripts):
    assert bs.check_sta_setup(spec, scripts) == []


def with_script(scripts, key, old, new):
    assert scripts[key].count(old) == 1, old
    return {**scripts, key: scripts[key].replace(old, new)}


@pytest.mark.parametrize("old,new,msg", [
    ("-early 0.95 -cell_delay", "-early 0.96 -cell_delay", "derate early cell_delay: 0.96, spec 0.95"),
    ("-early 0.95 -cell_delay", "-early 0.94 -cell_delay", "derate early cell_delay: 0.94, spec 0.95"),
    ("-late 1.05 -net_delay", "-late 1.06 -net_delay", "derate late net_delay: 1.06, spec 1.05"),
    ("-late 1.05 -net_delay", "-late 1.04 -net_delay", "derate late net_delay: 1.04, spec 1.05"),
    ("set_disable_timing -from B -to Z [get_cells {ring1}]\n", "",
     "loop break ring1 B -> Z: missing (spec disabled)"),
    ("set_case_analysis 0 [get_ports {TM}]", "set_case_analysis 1 [get_ports {TM}]", "case TM: 1, spec 0"),
])
def test_sta_setup_just_past_is_caught(spec, scripts, old, new, msg):
    bad = with_script(scripts, ("tt27", "functional"), old, new)
    assert bs.check_sta_setup(spec, bad) == [f"tt27 functional: {msg}"]


def test_sta_setup_same_value_written_otherwise_passes(spec, scripts):
    bad = with_script(scripts, ("tt27", "functional"), "-early 0.95 -cell_delay", "-early 0.950000 -cell_delay")
    assert bs.check_sta_setup(spec, bad) == []


def test_swapped_corner_liberty_is_caught(spec, scripts):
    """tt27's kit Liberty given to ss125 and ss125's to tt27."""
    tt, ss = spec["corners"]["tt27"]["kit_lib"], spec["corners"]["ss125"]["kit_lib"]
    bad = dict(scripts)
    for m in spec["modes"]:
        bad = with_script(bad, ("tt27", m), tt, ss)
        bad = with_script(bad, ("ss125", m), ss, tt)
    assert bs.check_sta_setup(spec, bad) == [
        f"{c} {m}: liberty kit_lib: {got}, spec {want}"
        for c, got, want in (("tt27", ss, tt), ("ss125", tt, ss)) for m in spec["modes"]]


def test_one_rc_corner_reads_one_spef(spec, scripts):
    bad = with_script(scripts, ("ss125", "test"), "6_final.spef", "other.spef")
    got = bs.check_sta_setup(spec, bad)
    assert len(got) == 1 and got[0].startswith("RC corner rcx_patterns.rules model 0: read from 2 SPEF sources")


@pytest.fixture(scope="module")
def unrouted(spec, tmp_path_factory):
    out = tmp_path_factory.mktemp("sta_run")
    return {m: bs.sta(spec, "tt27", m, bs.VERILOG, None, out) for m in spec["modes"]}


@pytest.mark.parametrize("mode", ["functional", "test"])
def test_sta_runs_on_the_unrouted_block(unrouted, mode):
    """The numbers are reported (setup and hold are not asserted here: docs/block.md); the
    loop breaks leave no loop OpenSTA had to cut itself, and nothing is over a limit."""
    r = unrouted[mode]
    for k in ("setup_wns_ns", "hold_wns_ns"):
        assert isinstance(r[k], float), (k, r)
    for k in ("setup_violations", "hold_violations", "unconstrained_endpoints", "loops_found"):
        assert isinstance(r[k], int) and r[k] >= 0, (k, r)
    assert r["loops_unbroken"] == 0, r["loop_cuts_not_in_spec"]
    assert (r["max_slew_violations"], r["max_cap_violations"], r["max_fanout_violations"]) == (0, 0, 0)
    assert r["unannotated_nets"] is None  # no SPEF read
    assert Path(r["log"]).is_file() and Path(r["script"]).is_file()


def test_sta_of_a_missing_loop_break_finds_the_loop(spec, tmp_path):
    bad = copy.deepcopy(spec)
    bad["loop_breaks"] = [b for b in bad["loop_breaks"] if b["inst"] != "ring1"]
    r = bs.sta(bad, "tt27", "functional", bs.VERILOG, None, tmp_path)
    assert r["loops_unbroken"] == 1 and r["loop_cuts_not_in_spec"] == ["ring1 B -> Z"]


# --- a malformed spec: one line ------------------------------------------------------------------
def spec_file(tmp_path, change) -> Path:
    data = yaml.safe_load(bs.SPEC.read_text())
    change(data)
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data, sort_keys=False))
    return p


def sb_f(d):
    return d["modes"]["functional"]["clocks"]["SB_F"]


@pytest.mark.parametrize("change,msg", [
    (lambda d: d["corners"].update(nokit27=d["corners"].pop("tt27")), "unknown corner 'nokit27'"),
    (lambda d: d["corners"]["tt27"].update(rcx="x"), "corner tt27: unknown key(s) rcx"),
    (lambda d: d["modes"]["test"].update(cases={}), "mode test: unknown key(s) cases"),
    (lambda d: d["modes"]["test"].pop("reference"), "mode test: missing key(s) reference"),
    (lambda d: sb_f(d).update(port="NOPORT"), "mode functional clock SB_F: port 'NOPORT' is not an input"),
    (lambda d: sb_f(d).update(waveform=[12.0, 20.01]), "mode functional clock SB_F: waveform [12, 20.01] is not "
                                                      "within its period 20"),
    (lambda d: sb_f(d).update(waveform=[-0.01, 17.0]), "mode functional clock SB_F: waveform [-0.01, 17] is not "
                                                       "within its period 20"),
    (lambda d: d["corners"]["tt27"].update(kit_lib="sg13g2_stdcell_slow_1p08V_125C.lib"),
     "corner tt27 (1.20 V): kit_lib sg13g2_stdcell_slow_1p08V_125C.lib is not a 1.20 V library"),
    (lambda d: d["corners"]["tt27"]["rc"].update(model=1), "corner tt27: rcx_patterns.rules has no RC model 1"),
    (lambda d: d["loop_breaks"].append({"inst": "ring9", "from": "B", "to": "Z"}), "loop break ring9: no such"),
])
def test_bad_spec_one_line(tmp_path, change, msg):
    with pytest.raises(bs.SpecError) as err:
        bs.load(spec_file(tmp_path, change))
    assert str(err.value).startswith(msg) and "\n" not in str(err.value), str(err.value)


@pytest.mark.parametrize("wave", [[0.0, 17.0], [12.0, 20.0]])
def test_waveform_at_its_limits_passes(tmp_path, wave):
    assert bs.load(spec_file(tmp_path, lambda d: sb_f(d).update(waveform=wave)))


def test_unknown_corner_or_mode_of_a_run(spec, tmp_path):
    for corner, mode, msg in (("nokit27", "test", "unknown corner 'nokit27'"), ("tt27", "scan", "unknown mode 'scan'")):
        with pytest.raises(bs.SpecError, match=msg):
            bs.sta_script(spec, corner, mode, bs.VERILOG, None, tmp_path)


def test_unannotated_drivers_are_read_as_listed():
    text = "Found 2 unannotated drivers.\n clkload0/X\n u1/Y\nFound 0 partially unannotated drivers.\n"
    assert bs.unannotated(text) == ["clkload0/X", "u1/Y"]
    assert bs.unannotated("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n") == []
    with pytest.raises(bs.StaError, match="listed 1 of its 2"):
        bs.unannotated("Found 2 unannotated drivers.\n u1/Y\nFound 0 partially unannotated drivers.\n")


FLOW_LOG = """read_liberty /p/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty /h/views/lib/apscan_tt_1p20V_27C.lib
[INFO RCX-0431] Defined process_corner X with ext_model_index 0
[INFO RCX-0435] Reading extraction model file /p/rcx_patterns.rules ...
"""


@pytest.mark.parametrize("old,new,caught", [
    (None, None, False),
    ("sg13g2_stdcell_typ_1p20V_25C", "sg13g2_stdcell_slow_1p08V_125C", True),
    ("apscan_tt_1p20V_27C", "apscan_ss_1p08V_125C", True),
    ("ext_model_index 0", "ext_model_index 1", True),
    ("rcx_patterns.rules", "IHP_rcx_patterns.rules", True)])
def test_flow_corner_and_rc(spec, old, new, caught):
    """The flow's final-report log against flow_corner: its Liberty pair, its RC rules and model."""
    log = FLOW_LOG if old is None else FLOW_LOG.replace(old, new)
    assert bool(bs.check_flow_setup(spec, log)) == caught, bs.check_flow_setup(spec, log)


# --- the spec comparison's tolerance (1e-6) each way, and one SPEF per RC corner -------------
@pytest.mark.parametrize("old,value,key", [
    ("set_clock_uncertainty -setup 0.2500 CLK", 0.25, "uncertainty CLK setup"),
    ("set_clock_uncertainty -hold 0.1000 SA", 0.1, "uncertainty SA hold"),
    ("set_output_delay 4.0000 -clock [get_clocks {CLK}] -add_delay [get_ports {SO}]", 4.0, "output delay SO CLK"),
    ("set_load -pin_load 0.0100 [get_ports {SO}]", 0.01, "load SO"),
    ("set_max_capacitance 0.1500", 0.15, "max_capacitance"),
    ("set_max_fanout 8.0000", 8.0, "max_fanout"),
    ("-waveform {12.0000 17.0000} [get_ports {SB}]", 17.0, "clock SB_F waveform")],
    ids=["uncertainty-setup", "uncertainty-hold", "output-delay", "load", "max_capacitance", "max_fanout", "waveform"])
@pytest.mark.parametrize("delta,caught", [(9e-7, False), (-9e-7, False), (1.1e-6, True), (-1.1e-6, True)],
                         ids=["above-inside", "below-inside", "above-past", "below-past"])
def test_sdc_value_within_the_tolerance(spec, ports_, old, value, key, delta, caught):
    text = CASE.read_text()
    assert text.count(old) == 1, old
    written = f"{value:.4f}"
    assert written in old
    new = old.replace(written, f"{value + delta:.7f}", 1) if key != "clock SB_F waveform" else \
        old.replace("17.0000", f"{17.0 + delta:.7f}")
    got = bs.check_sdc(spec, text.replace(old, new), ports_)
    assert len(got) == (1 if caught else 0), got
    if caught:
        assert got[0].startswith(f"{key}: ")


@pytest.mark.parametrize("slew,caught", [("0.0000", False), ("0.0001", True)])
def test_sdc_driving_cell_input_transition(spec, ports_, slew, caught):
    text = CASE.read_text()
    old = "-input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {EN}]"
    new = f"-input_transition_rise {slew} -input_transition_fall 0.0000 [get_ports {{EN}}]"
    got = bs.check_sdc(spec, text.replace(old, new), ports_)
    assert got == ([f"driving cell EN: sg13g2_buf_2/X input transition {float(slew)} 0.0, spec sg13g2_buf_2/X"]
                   if caught else [])


@pytest.fixture
def unelaborated(monkeypatch):
    """sta_script without yosys: the block's Verilog read as it is (the scripts are written,
    not run)."""
    monkeypatch.setattr(bs, "elaborate", lambda verilog, libs, out: Path(verilog))


def scripts_of(spec: dict, out: Path, spef_of) -> dict:
    return {(c, m): bs.sta_script(spec, c, m, bs.VERILOG, out / spef_of(c), out / "s").read_text()
            for c in spec["corners"] for m in spec["modes"]}


@pytest.mark.parametrize("own_spef,caught", [(True, False), (False, True)])
def test_one_spef_per_rc_corner(spec, unelaborated, tmp_path, own_spef, caught):
    """Two RC corners (ss125 on model 1): each with its own SPEF passes; one SPEF read for
    both is caught."""
    s = copy.deepcopy(spec)
    s["corners"]["ss125"]["rc"]["model"] = 1
    got = bs.check_sta_setup(s, scripts_of(s, tmp_path, lambda c: f"{c}.spef" if own_spef else "6_final.spef"))
    assert got == ([f"SPEF {tmp_path / '6_final.spef'}: read for 2 RC corners"] if caught else []), got


def test_one_script_reads_one_spef(spec, unelaborated, tmp_path):
    scripts = scripts_of(spec, tmp_path, lambda c: "6_final.spef")
    key = ("tt27", "test")
    scripts[key] = scripts[key].replace("read_spef", f"read_spef {tmp_path / 'other.spef'}\nread_spef", 1)
    got = bs.check_sta_setup(spec, scripts)
    assert "tt27 test: reads 2 SPEF files" in got
