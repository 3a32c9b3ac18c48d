"""Scan C-elements (paper Fig. 6a/6b): switch-level check of the xschem CDL.

Exhaustive over (SC2, SC1, SC0, A, B, SI): the SCL gives an = not a, bn = not b
of Table 2 with no X (short) anywhere in SC_INV + CTRL, and Z after settling is
the C-element of (a, b) from either stored state. See docs/scan_logic.md.
"""
from __future__ import annotations

import itertools

import pytest

from apscan import switch
from apscan.flow import cdl

PORTS = ["A", "B", "SI", "SC[2]", "SC[1]", "SC[0]", "Z", "VDD", "VSS"]
# cell -> (expected devices, the paper's count, (x, Z) start values for stored Z=s)
CELLS = {
    "apscan_scelem_after_1": (40, 42, lambda s: {"zc": 1 - s, "x": s, "Z": s}),
    "apscan_scelem_before_1": (42, 44, lambda s: {"x": 1 - s, "Z": s}),
}
SCL_DEVICES = 30  # SC_INV 6 + CTRL 24 (paper: 32)
INPUTS = list(itertools.product((0, 1), repeat=6))  # SC2 SC1 SC0 A B SI


def table2(sc2, sc1, sc0, a, b, si):
    """(a, b) of the paper's Table 2."""
    return {0b000: (a, b), 0b001: (0, 1), 0b010: (1, 0), 0b011: (si, si),
            0b100: (0, 0), 0b101: (0, 1), 0b110: (1, 0), 0b111: (1, 1)}[sc2 << 2 | sc1 << 1 | sc0]


def drive(sc2, sc1, sc0, a, b, si):
    return {"SC[2]": sc2, "SC[1]": sc1, "SC[0]": sc0, "A": a, "B": b, "SI": si}


def scl(devs):
    """SC_INV + CTRL: devices channel-connected (not via VDD/VSS) to an, bn, sc*_n."""
    group, todo = set(), {"an", "bn", "sc2_n", "sc1_n", "sc0_n"}
    seen = set(todo)
    while todo:
        net = todo.pop()
        for i, d in enumerate(devs):
            if net in (d["nets"]["d"], d["nets"]["s"]):
                group.add(i)
                for other in (d["nets"]["d"], d["nets"]["s"]):
                    if other not in seen and other not in switch.SUPPLY:
                        seen.add(other)
                        todo.add(other)
    return [devs[i] for i in sorted(group)]


@pytest.fixture(scope="module", params=list(CELLS))
def cell(request, work):
    name = request.param
    path = cdl.netlist(name, work / "scan_logic" / f"{name}.cdl")
    return name, path, cdl.devices(path)


def test_ports_and_device_counts(cell):
    name, path, devs = cell
    total, paper, _ = CELLS[name]
    head = next(ln.split() for ln in path.read_text().splitlines() if ln.startswith(".subckt"))
    assert head[2:] == PORTS
    assert len(scl(devs)) == SCL_DEVICES
    assert len(devs) == total and len(devs) <= paper
    assert all(d["l"] == pytest.approx(0.13) for d in devs)


def test_scl_function_no_conflict(cell):
    name, _, devs = cell
    nets = {n for d in scl(devs) for n in d["nets"].values()}
    for ins in INPUTS:
        v = switch.settle(devs, drive(*ins), CELLS[name][2](0))
        bad = {n: v[n] for n in sorted(nets) if v[n] == "X"}
        assert not bad, f"{name} SC,A,B,SI={ins}: conflict at {bad}"
        a, b = table2(*ins)
        assert (v["an"], v["bn"]) == (str(1 - a), str(1 - b)), f"{name} SC,A,B,SI={ins}"


@pytest.mark.parametrize("stored", [0, 1])
def test_celement_from_both_states(cell, stored):
    name, _, devs = cell
    for ins in INPUTS:
        a, b = table2(*ins)
        v = switch.settle(devs, drive(*ins), CELLS[name][2](stored))
        want = a if a == b else stored  # 00 -> 0, 11 -> 1, 01/10 hold
        assert v["Z"] == str(want), f"{name} stored {stored} SC,A,B,SI={ins} (a,b)=({a},{b})"


def test_no_glitch_on_one_bit_sc_change(cell):
    """A one-bit SC change that keeps (a, b) (e.g. hold 101 <-> 001) cannot glitch an, bn:
    the bit and its inverted net (skewed by the SC_INV inverter) are driven separately,
    in all four combinations, and an, bn must keep their value with no conflict."""
    name, _, devs = cell
    nets = {n for d in scl(devs) for n in d["nets"].values()}
    for ins in INPUTS:
        for bit in range(3):  # SC[bit] toggles
            other = list(ins)
            other[2 - bit] ^= 1
            if table2(*ins) != table2(*other):
                continue
            a, b = table2(*ins)
            inv = f"sc{bit}_n"
            cut = [d for d in devs if d["nets"]["d"] != inv]  # drop that SC_INV inverter
            for sc, scn in itertools.product((0, 1), repeat=2):
                drv = drive(*ins) | {f"SC[{bit}]": sc, inv: scn}
                v = switch.settle(cut, drv)
                got = (v["an"], v["bn"], [n for n in sorted(nets) if v[n] == "X"])
                assert got == (str(1 - a), str(1 - b), []), f"{name} {ins}->{tuple(other)} SC[{bit}]={sc} {inv}={scn}"


def _mos(name, model, d, g, s, w=1.0):
    b = "VSS" if model.endswith("nmos") else "VDD"
    return dict(name=name, model=model, nets=dict(d=d, g=g, s=s, b=b), w=w, l=0.13)


def test_switch_rules():
    """The simulator itself: 0/1, X on a short, Z when floating, the keeper loses."""
    inv = [_mos("P", "sg13_lv_pmos", "y", "a", "VDD"), _mos("N", "sg13_lv_nmos", "y", "a", "VSS")]
    assert [switch.settle(inv, {"a": a})["y"] for a in (0, 1)] == ["1", "0"]
    short = inv + [_mos("S", "sg13_lv_nmos", "y", "VDD", "VSS")]  # always-on pull-down
    assert switch.settle(short, {"a": 0})["y"] == "X"
    tri = [_mos("N", "sg13_lv_nmos", "y", "en", "VSS")]
    assert switch.settle(tri, {"en": 0})["y"] == "Z"
    keeper = [_mos("K", "sg13_lv_pmos", "y", "VSS", "VDD", 0.15)]  # weak pull-up, always on
    assert switch.settle(keeper + tri, {"en": 1})["y"] == "0"
    assert switch.settle(keeper + tri, {"en": 0})["y"] == "1"
