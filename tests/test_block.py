"""The demonstrator block (issue 12; docs/block.md): every Apscan cell and drive among kit
cells (block/apscan_block.v), placed, powered, routed and filled by the platform's ORFS flow
with the one include a user's design takes (block/config.mk, views/orfs/apscan.mk).

On the merged GDS the kit's run_drc.py --no_density shows no marker and run_lvs.py
--run_mode=deep matches the routed netlist (and catches a miswired one); density is measured
and reported, never judged; OpenSTA at tt27 and ss125 in both modes, on the flow's netlist and
parasitics, meets setup and hold under the written specification (block/spec.yaml), which the
flow's SDC and the STA scripts are compared with; the scan shift (0 1 0 through eight stages)
and the clock muxes run on the LVS-extracted block at tt27. One ORFS run per session; ss125
after layout is `make block`."""
from __future__ import annotations

import copy
import re

import pytest

from apscan import kit
from apscan.cells import CELLS
from apscan.flow import block, blockspec, lvs


@pytest.fixture(scope="module")
def built(build, work):
    out = work / "block"
    return out, block.build(build, out, jobs=1)


@pytest.fixture(scope="module")
def spec():
    return blockspec.load()


def test_block_uses_every_cell(built):
    """Every cell of the library is in the routed netlist, placed by OpenROAD (the DEF has no
    FIXED or COVER instance of ours: the floorplan writes no coordinates), the power grid from
    the platform's pdn.tcl."""
    out, f = built
    assert f["missing_cells"] == [], f["missing_cells"]
    assert set(CELLS) <= set(f["masters"])
    final = block.final_dir(out / "orfs")
    defs = (final / "6_final.def").read_text()
    comps = re.findall(r"^\s*- (\S+) (apscan_\w+) \+ (\w+)", defs, re.M)
    assert len(comps) == sum(v for k, v in f["masters"].items() if k.startswith("apscan_"))
    assert {status for _, _, status in comps} == {"PLACED"}, comps
    assert block.flow_var(out, "PDN_TCL") == str(kit.ORFS_PLATFORM / "pdn.tcl")
    pdn = (out / "orfs" / "logs" / "ihp-sg13g2" / block.TOP / "base" / "2_4_floorplan_pdn.log").read_text()
    assert "Inserting grid: grid" in pdn  # the platform's grid, named by its pdn.tcl


def test_block_flow_clean(built):
    """The flow's own verdicts (placement, routing, antenna, pin access, the final power grid),
    every slice's rails on the followpins, no scan slices abutting unjoined."""
    _, f = built
    assert f["problems"] == [], f["problems"]
    assert f["slices"] == sum(v for k, v in f["masters"].items() if k.startswith("apscan_"))


def test_block_drc_no_marker_classified(built, figure):
    """The kit's DRC (--no_density, nothing else off) on the merged GDS: no marker at all, none
    set aside. Density is the deck's own table, every layer it measures, reported as is."""
    _, f = built
    figure("block/kit_drc_markers", sum(f["kit_drc"].values()), "markers")
    assert f["kit_drc"] == {}, f["kit_drc"]
    layers = f["density"]["layers"]
    main = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
    assert set(main) <= set(layers), layers
    assert all(0 < layers[k][0] < 100 for k in main), layers


def test_block_lvs_match(built):
    _, f = built
    assert f["lvs"]["match"], f["lvs"]["why"]


def test_block_lvs_catches_a_miswire(built, build):
    """Stage 3 on the even SC group: a wiring error the layout does not have."""
    out, _ = built
    net = block.routed_netlist(block.final_dir(out / "orfs") / "6_final.odb", out)
    odd, even = (next(i for i in net.insts if i.name == s) for s in ("stage3", "stage2"))
    odd.conns.update({f"SC[{k}]": even.conns[f"SC[{k}]"] for k in range(3)})
    cdl = block.write_cdl(net, build, out / "miswired.cdl")
    ok, why = lvs.run(out / f"{block.TOP}.gds", cdl, block.TOP, out / "lvs_miswired", deep=True)
    assert not ok, "LVS matched a miswired netlist"


@pytest.mark.parametrize("mode", ["functional", "test"])
@pytest.mark.parametrize("corner", ["tt27", "ss125"])
def test_block_sta(built, figure, corner, mode):
    """OpenSTA on 6_final.v with 6_final.spef: setup and hold met, no design-rule violation,
    every net annotated, no timing loop but the spec's breaks."""
    _, f = built
    s = f["sta"][f"{corner} {mode}"]
    figure(f"block/sta/{corner}/{mode}/setup_wns_ns", s["setup_wns_ns"], "ns")
    figure(f"block/sta/{corner}/{mode}/hold_wns_ns", s["hold_wns_ns"], "ns")
    assert s["unannotated_nets"] == 0 and s["partially_annotated_nets"] == 0, s
    assert s["loops_unbroken"] == 0, s["loop_cuts_not_in_spec"]
    assert s["setup_wns_ns"] is not None and s["setup_wns_ns"] >= 0, s["violating_endpoints"]
    assert s["hold_wns_ns"] is not None and s["hold_wns_ns"] >= 0, s["violating_endpoints"]
    assert s["met"], s


def flow_setup(out) -> tuple[str, dict, str]:
    """The SDC the flow ends with (OpenROAD's write_sdc of 6_final), the STA scripts run and
    the log of the flow's final report (its Liberty and its extraction)."""
    final = block.final_dir(out / "orfs")
    scripts = {tuple(p.stem[len("sta_"):].split("_", 1)): p.read_text() for p in sorted((out / "sta").glob("sta_*.tcl"))}
    log = (out / "orfs" / "logs" / "ihp-sg13g2" / block.TOP / "base" / "6_report.log").read_text()
    return (final / "6_final.sdc").read_text(), scripts, log


def test_sdc_matches_spec(built, spec):
    """Every value of the flow's final SDC and of the sign-off STA scripts (corner/RC pairs,
    derates, case analysis, loop breaks) equals block/spec.yaml."""
    out, _ = built
    sdc, scripts, log = flow_setup(out)
    assert set(scripts) == {(c, m) for c in spec["corners"] for m in spec["modes"]}, sorted(scripts)
    assert blockspec.check_sdc(spec, sdc, blockspec.ports()) == []
    assert blockspec.check_sta_setup(spec, scripts) == []
    assert blockspec.check_flow_setup(spec, log) == []


def _period(s, d):
    s["modes"]["functional"]["clocks"]["CLK"]["period"] += d


def _derate(s, d):
    s["corners"]["ss125"]["derate"]["late"] += d


def _swap(s, d):
    c = s["corners"]
    c["tt27"]["kit_lib"], c["ss125"]["kit_lib"] = c["ss125"]["kit_lib"], c["tt27"]["kit_lib"]


def _flow_corner(s, d):
    s["flow_corner"] = "ss125"


@pytest.mark.parametrize("change,d", [(_period, 0.01), (_period, -0.01), (_derate, 0.01), (_derate, -0.01),
                                      (_swap, 0), (_flow_corner, 0)])
def test_sdc_matches_spec_fails_just_past(built, spec, change, d):
    """The flow's own SDC, scripts and corner against a spec one period, one derate (0.01 either
    way), one corner/RC pair or the flow's corner off: caught."""
    out, _ = built
    sdc, scripts, log = flow_setup(out)
    s = copy.deepcopy(spec)
    change(s, d)
    assert (blockspec.check_sdc(s, sdc, blockspec.ports()) + blockspec.check_sta_setup(s, scripts)
            + blockspec.check_flow_setup(s, log))


def test_block_after_layout_tt27(built):
    """The LVS-extracted block at tt27: the scan shift walks a 1 through all eight stages and
    out at SO."""
    out, _ = built
    sh = block.simulate(["tt27"], out, clock=False)["tt27"]["shift"]
    assert not sh["failures"], sh["failures"][:6]
    assert sh["flush_rise_ps"] and sh["flush_fall_ps"], "no SI -> SO edge through the eight stages"


def test_block_clock_muxes_tt27(built):
    """The LVS-extracted block at tt27: GCLK follows CLK, then TCLK, then CLK as TM switches,
    gated by EN, with no runt pulse (`make block` runs it at tt27 and ss125)."""
    out, _ = built
    net = block.routed_netlist(block.final_dir(out / "orfs") / "6_final.odb", out)
    netlist = block.lvs_spice(out)
    ck = block.simulate_clock(net, netlist, block.wrapper(netlist, out / f"{block.TOP}_tb.spice"), "tt27", out)
    assert not ck["failures"], ck["failures"][:6]


@pytest.mark.parametrize("past", [-0.01, 0.01])
def test_block_sta_hold_just_past(built, spec, past):
    """The STA verdict at its limit on the routed block: the hold uncertainty raised to 0.01 ns
    short of the worst hold slack still meets; 0.01 ns past it fails."""
    out, f = built
    s = f["sta"]["tt27 functional"]
    tight = copy.deepcopy(spec)
    tight["clock_uncertainty"]["hold"] = round(tight["clock_uncertainty"]["hold"] + s["hold_wns_ns"] + past, 4)
    final = block.final_dir(out / "orfs")
    r = blockspec.sta(tight, "tt27", "functional", final / "6_final.v", final / "6_final.spef",
                      out / f"sta_hold_{'past' if past > 0 else 'inside'}")
    assert r["met"] == (past < 0), (past, r["hold_wns_ns"], r["violating_endpoints"])
