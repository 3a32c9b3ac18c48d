"""reports/latch_clock.md: the latch and clock cells beside their nearest kit cells,
every number measured on the same benches at tt27 and ss125.

Our cells: the klayout-pex netlists in build/cells/; kit cells: the kit layout
extracted with the same kpex run (apscan.flow.kitref.netlist). Per cell:
devices (CDL), area (slice or kit LEF outline), delays and 20-80 % output slews
from the function bench (apscan.flow.bench, 2 ns steps), setup / hold by
bisection, input capacitance from charge, DC leakage per state (function.measure,
the bench our cells' function tests use), switching
energy per clock cycle (apscan.flow.timing). The clock mux's glitch sweep has its
own report (python -m apscan.flow.glitch, `make glitch`).

    python -m apscan.flow.latchrep [--corners tt27 ss125] [--jobs N]
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import kit
from .. import template as T
from ..cells import clock, latch
from ..cells.base import Function
from . import cdl, function, kitref, timing
from .bench import Arc

REPO = Path(__file__).resolve().parents[2]
REPORT = REPO / "reports" / "latch_clock.md"
OUT = REPO / "build" / "latchrep"
P = 4e-9  # energy-bench clock period
TC = 7e-9  # the closing clock edge of the setup / hold benches
# a gated clock pulse is checked from EDGE after its clock's rise: past the output's 80 %
# point at the slowest corner (clock -> out about 0.3 ns at ss125 / ss150)
EDGE = 0.5e-9


@dataclass
class Case:
    """One cell (ours or the kit's) and how to measure it. `pin` maps our roles to its pins."""
    cell: str
    family: str
    pin: dict[str, str]
    function: Function
    cols: dict[str, str]  # report column -> arc name (delay / slew per the column)
    cin: dict[str, Callable[[], timing.Waves]] = field(default_factory=dict)  # pin -> other pins' waves
    ours: bool = True


# --- benches per family, in role names (mapped to pins by Case.pin) -------------------------
def _clk(edges: list[tuple[float, float]]) -> list[tuple[float, int]]:
    """Pulses (rise, fall) -> edges."""
    return [e for r, f in edges for e in ((r, 1), (f, 0))]


def sh_waves(family: str, kind: str, v: int, off: float) -> tuple[dict, tuple]:
    """Setup ('setup': data changes to v at TC - off) or hold ('hold': data is v, leaves
    at TC + off) bench in roles, and its check (measure, node, t0, t1, level)."""
    first, later = (1 - v, v) if kind == "setup" else (v, 1 - v)
    t_data = TC - off if kind == "setup" else TC + off
    if family == "dlat":  # G (C) high 1-3 writes the other value, 5-7 closes at TC
        w = {"clk": (0, _clk([(1e-9, 3e-9), (5e-9, TC)])), "rn": (1, []),
             "data": (1 - v, ([] if kind == "setup" else [(4e-9, v)]) + [(t_data, later)])}
        return w, ("at", "out", TC + 1.8e-9, None, v)
    if family == "flop":  # CLK rises at 3 (captures the other value) and at TC
        w = {"clk": (0, _clk([(3e-9, 5e-9), (TC, 9e-9)])), "rn": (1, []), "scan": (0, []),
             "scan_en": (0, []),
             "data": (1 - v, ([] if kind == "setup" else [(4.2e-9, v)]) + [(t_data, later)])}
        return w, ("at", "out", TC + 1.8e-9, None, v)
    if family == "icg":  # the enable latch closes at CLK's rise at TC; GCLK pulses or not
        w = {"clk": (0, _clk([(3e-9, 5e-9), (TC, 9e-9)])), "te": (0, []),
             "data": (first, [(t_data, later)])}
        return w, ("min" if v else "max", "out", TC + EDGE, TC + 1.8e-9, v)
    if family == "mux":  # S against CLK0's falling edge at TC; CLKO in the next high phase
        w = {"clk": (0, _clk([(2e-9, 3e-9), (4.5e-9, 5.5e-9), (6.5e-9, TC), (8.5e-9, 9.5e-9)])),
             "clk1": (0, _clk([(0.5e-9, 1.5e-9)])),  # clears en1 (S = 0)
             "data": (0, [(3.5e-9, first), (t_data, later)])}
        return w, ("max" if v else "min", "out", 8.5e-9 + EDGE, 9.4e-9, 1 - v)
    raise ValueError(family)


def energy_waves(family: str) -> tuple[dict, list[tuple[float, float]], list[tuple[float, float]]]:
    """Clock period P, 8 cycles; (waves, 'toggle' cycles, 'idle' cycles). Toggle: the output
    switches every cycle (latches, flop) or passes the clock (gate, mux); idle: the clock
    runs, the output stays (data constant; gate disabled; mux deselected clock)."""
    ks = range(8)
    cyc = lambda k: (k * P, (k + 1) * P)  # noqa: E731
    if family in ("dlat", "flop"):
        d = [0, 1, 0, 1, 0, 1, 1, 1]
        w = {"clk": (0, _clk([(k * P + 1e-9, k * P + 2e-9) for k in ks])), "rn": (1, []),
             "scan": (0, []), "scan_en": (0, []),
             "data": (0, [(k * P + 0.5e-9, d[k]) for k in ks])}
    elif family == "lssd":  # C then B in every cycle, B falling 1 ns before the next
        d = [0, 1, 0, 1, 0, 1, 1, 1]  # cycle's quiet (leakage) window, as the other families
        w = {"clk": (0, _clk([(k * P + 0.2e-9, k * P + 0.9e-9) for k in ks])),
             "clk2": (0, _clk([(k * P + 1.2e-9, k * P + 2e-9) for k in ks])),
             "scan": (0, []), "scan_clk": (0, []), "data": (0, [(k * P + 0.1e-9, d[k]) for k in ks])}
    elif family == "icg":
        w = {"clk": (0, _clk([(k * P + 1e-9, k * P + 2e-9) for k in ks])), "te": (0, []),
             "data": (1, [(4 * P + 0.5e-9, 0)])}
    elif family == "mux":  # clk selected (S = 0), clk1 deselected; both run in turn
        w = {"clk": (0, _clk([(k * P + 1e-9, k * P + 2e-9) for k in ks if k < 4])),
             "clk1": (0, _clk([(k * P + 1e-9, k * P + 2e-9) for k in ks if k >= 4 or k == 0])),
             "data": (0, [])}
    else:
        raise ValueError(family)
    return w, [cyc(2), cyc(3)], [cyc(6), cyc(7)]


def roles_to_pins(w: dict, pin: dict[str, str]) -> timing.Waves:
    return {pin[r]: v for r, v in w.items() if r in pin}


# --- the cells ----------------------------------------------------------------------------------
def _fn(inputs, outputs, steps, expect, arcs) -> Function:
    return Function(inputs=inputs, outputs=outputs, steps=steps, expect=expect, arcs=arcs)


def _latch_expect(steps, d="D", g="GATE", rn="RESET_B", q="Q"):
    v, out = None, []
    for st in steps:
        v = 0 if not st.get(rn, 1) else st[d] if st[g] else v
        out.append({} if v is None else {q: v})
    return out


def _flop_expect(steps):
    v, prev, out = None, steps[0], []
    for st in steps:
        if not st["RESET_B"]:
            v = 0
        elif st["CLK"] and not prev["CLK"]:
            v = st["SCD"] if st["SCE"] else st["D"]
        out.append({} if v is None else {"Q": v})
        prev = st
    return out


def _rename(steps, names):
    return [{names.get(k, k): v for k, v in st.items()} for st in steps]


DL = [(0, 1, 1), (1, 1, 1), (0, 1, 1), (0, 0, 1), (1, 0, 1), (1, 1, 1), (1, 0, 1), (0, 0, 1), (0, 1, 1),
      (1, 1, 1), (1, 0, 1), (1, 0, 0), (1, 0, 1)]  # D G RN
DL_ARCS = [Arc("d_r", 1, "D", "Q", "rise", "rise"), Arc("d_f", 2, "D", "Q", "fall", "fall"),
           Arc("ck_r", 5, "G", "Q", "rise", "rise"), Arc("ck_f", 8, "G", "Q", "rise", "fall"),
           Arc("rn_f", 11, "RN", "Q", "fall", "fall")]


def dlat_case(cell: str, ours: bool, reset: bool = True) -> Case:
    pin = {"data": "D", "clk": "G", "rn": "RN", "out": "Q"} if ours else \
        {"data": "D", "clk": "GATE", "rn": "RESET_B", "out": "Q"}
    if not reset:
        del pin["rn"]
    names = {"G": pin["clk"], "RN": pin.get("rn", "RN")}
    steps = [{"D": d, "G": g, "RN": r} for d, g, r in DL]
    steps = [{names.get(k, k): v for k, v in st.items() if reset or k != "RN"} for st in steps]
    arcs = [Arc(a.name, a.step, names.get(a.pin, a.pin), "Q", a.in_edge, a.out_edge) for a in DL_ARCS
            if reset or a.pin != "RN"]
    fn = _fn([p for p in ("D", pin["clk"], pin.get("rn")) if p], ["Q"], steps,
             lambda s: _latch_expect(s, "D", pin["clk"], pin.get("rn", "-"), "Q"), arcs)
    cols = {"clk->out rise": "ck_r", "clk->out fall": "ck_f", "data->out rise": "d_r",
            "data->out fall": "d_f", "slew rise": "d_r", "slew fall": "d_f"}
    if reset:
        cols["reset->out"] = "rn_f"
    # input capacitance: each pin in a state where its edges change no output
    r = {pin["rn"]: (1, [])} if reset else {}
    cin = {"D": lambda: {pin["clk"]: (0, []), **({pin["rn"]: (0, [])} if reset else {})},
           pin["clk"]: lambda: {"D": (0, []), **r}}
    if reset:
        cin[pin["rn"]] = lambda: {"D": (0, []), pin["clk"]: (1, [])}
    return Case(cell, "dlat", pin, fn, cols, cin, ours)


def lssd_case(drive: int) -> Case:
    f = latch.LSSD_FUNCTION
    pin = {"data": "D", "clk": "C", "scan": "I", "scan_clk": "A", "clk2": "B", "out": "L1", "out2": "L2"}
    cols = {"clk->out rise": "b_r", "clk->out fall": "b_f", "data->out rise": "d_r",
            "data->out fall": "d_f", "slew rise": "b_r", "slew fall": "b_f"}
    # all inputs 0 after A and B pulses (L1 = I = 0, L2 = 0): no edge changes an output
    pre = {"A": (0, _clk([(0.5e-9, 1.2e-9)])), "B": (0, _clk([(1.5e-9, 2.2e-9)]))}
    cin = {p: (lambda p=p: {**{k: (0, []) for k in "DCI"}, **pre}) for p in "DCIAB"}
    return Case(f"apscan_lssd_{drive}", "lssd", pin, f, cols, cin)


def flop_case(cell: str) -> Case:
    pin = {"data": "D", "clk": "CLK", "rn": "RESET_B", "scan": "SCD", "scan_en": "SCE", "out": "Q"}
    seq = [(0, 0), (1, 0), (0, 1), (1, 1), (0, 0), (1, 0), (0, 0), (1, 0)]  # CLK D
    steps = [{"CLK": c, "D": d, "RESET_B": 1, "SCD": 0, "SCE": 0} for c, d in seq]
    fn = _fn(["CLK", "D", "RESET_B", "SCD", "SCE"], ["Q"], steps, _flop_expect,
             [Arc("ck_r", 3, "CLK", "Q", "rise", "rise"), Arc("ck_f", 5, "CLK", "Q", "rise", "fall")])
    cols = {"clk->out rise": "ck_r", "clk->out fall": "ck_f", "slew rise": "ck_r", "slew fall": "ck_f"}
    base = {"RESET_B": (1, []), "SCD": (0, []), "SCE": (0, [])}
    cin = {"D": lambda: {"CLK": (0, []), **base}, "CLK": lambda: {"D": (0, []), **base},
           "SCD": lambda: {"CLK": (0, []), "D": (0, []), "RESET_B": (1, []), "SCE": (0, [])},
           "SCE": lambda: {"CLK": (0, []), "D": (0, []), "RESET_B": (1, []), "SCD": (0, [])}}
    return Case(cell, "flop", pin, fn, cols, cin, ours=False)


def icg_case(cell: str, ours: bool) -> Case:
    pin = {"clk": "CLK", "data": "E", "te": "TE", "out": "GCLK"} if ours else \
        {"clk": "CLK", "data": "GATE", "te": "SCE", "out": "GCLK"}
    names = {"E": pin["data"], "TE": pin["te"]}
    f = clock.ICG_FUNCTION
    steps = _rename(f.steps, names)
    fn = _fn(["CLK", pin["data"], pin["te"]], ["GCLK"], steps,
             lambda s: clock.icgte_settle(_rename(s, {v: k for k, v in names.items()})), f.arcs)
    cols = {"clk->out rise": "ck_r", "clk->out fall": "ck_f", "slew rise": "ck_r", "slew fall": "ck_f"}
    cin = {"CLK": lambda: {pin["data"]: (0, []), pin["te"]: (0, [])},
           pin["data"]: lambda: {"CLK": (1, []), pin["te"]: (0, [])},
           pin["te"]: lambda: {"CLK": (1, []), pin["data"]: (0, [])}}
    return Case(cell, "icg", pin, fn, cols, cin, ours)


def mux_case(cell: str, ours: bool) -> Case:
    if ours:
        pin = {"clk": "CLK0", "clk1": "CLK1", "data": "S", "out": "CLKO"}
        f = clock.MUX_FUNCTION
        fn = f
        cols = {"clk->out rise": "c0_r", "clk->out fall": "c0_f", "slew rise": "c0_r", "slew fall": "c0_f"}
        # settle the enables with S = 0 (CLK0 selected), then the pin's edges
        run = lambda: _clk([(k * 2e-9 + 0.2e-9, k * 2e-9 + 1.2e-9) for k in range(4)])  # noqa: E731
        cin = {"CLK0": lambda: {"CLK1": (0, run()), "S": (0, [])},
               "CLK1": lambda: {"CLK0": (0, run()), "S": (0, [])},
               "S": lambda: {"CLK0": (0, run()), "CLK1": (0, run())}}
    else:
        pin = {"clk": "A0", "clk1": "A1", "data": "S", "out": "X"}
        steps = [{"A0": a, "A1": 0, "S": 0} for a in (0, 1, 0, 1, 0)]
        fn = _fn(["A0", "A1", "S"], ["X"], steps, lambda s: [{"X": st["A0"]} for st in s],
                 [Arc("c0_r", 1, "A0", "X", "rise", "rise"), Arc("c0_f", 2, "A0", "X", "fall", "fall")])
        cols = {"clk->out rise": "c0_r", "clk->out fall": "c0_f", "slew rise": "c0_r", "slew fall": "c0_f"}
        cin = {"A0": lambda: {"A1": (0, []), "S": (0, [])}, "A1": lambda: {"A0": (0, []), "S": (0, [])},
               "S": lambda: {"A0": (0, []), "A1": (0, [])}}
    return Case(cell, "mux", pin, fn, cols, cin, ours)


def cases() -> list[tuple[Case, Case]]:
    """(ours, kit neighbour) pairs, in report order."""
    out = []
    for d in (1, 2):
        out.append((lssd_case(d), flop_case(f"sg13g2_sdfrbpq_{d}")))
    for d in (1, 2):
        out.append((dlat_case(f"apscan_dlatrn_{d}", True), dlat_case("sg13g2_dlhrq_1", False)))
    out.append((dlat_case("apscan_dlatrn_1", True), dlat_case("sg13g2_dlhq_1", False, reset=False)))
    for d in (1, 2):
        out.append((icg_case(f"apscan_icgte_{d}", True), icg_case("sg13g2_slgcp_1", False)))
    for d in (1, 2):
        out.append((mux_case(f"apscan_clkmux2_{d}", True), mux_case(f"sg13g2_mux2_{d}", False)))
    return out


# --- measuring -----------------------------------------------------------------------------------
def netlist(c: Case) -> Path:
    """Ours: the slice's RC extraction. Kit: the same kpex run on the kit layout (CC only
    where kpex rejects its RC network: kitref.extracted), flagged in the report."""
    if c.ours:
        return REPO / "build" / "cells" / c.cell / f"{c.cell}.pex.spice"
    return kitref.extracted(c.cell)[0]


def devices(c: Case) -> int:
    if c.ours:
        return len(cdl.devices(REPO / "build" / "cells" / c.cell / f"{c.cell}.cdl"))
    return kit.stdcell_devices(c.cell)


def area(c: Case) -> tuple[float, float]:
    """(width, area) in um, um2."""
    if c.ours:
        from ..cells import spec
        w = spec(c.cell).width
        return w, w * T.HEIGHT
    w, h = kit.stdcell_size(c.cell)
    return w, w * h


def bench(c: Case, corner: str, net: Path | None = None, leak: bool = True) -> dict:
    """Delays, slews, logic check and (leak) DC leakage per state on the function bench,
    on `net` (default: netlist(c))."""
    work = OUT / c.cell / "bench"
    res, bad, currents = function.measure(c.cell, net or netlist(c), c.function, corner, work, leak)
    ps = {col: (res.slew(arc) if col.startswith("slew") else res.delay(arc)) for col, arc in c.cols.items()}
    out = {"ps": {k: None if v is None else v * 1e12 for k, v in ps.items()}, "failures": bad}
    if leak:
        out["leak_nA"] = 1e9 * sum(currents) / len(currents)
    return out


def setup_hold(c: Case, corner: str, tol: float = 1e-12) -> dict[str, float]:
    """Setup and hold (s), worst of capturing 0 and 1, by bisection."""
    _, vdd, _ = kit.corner(corner)
    fam = "flop" if c.family == "flop" else "dlat" if c.family in ("dlat", "lssd") else c.family
    out = {}
    for kind in ("setup", "hold"):
        worst = None
        for v in (0, 1):
            def passes(off: float, v=v, kind=kind) -> bool:
                w, (m, node, t0, t1, lvl) = sh_waves(fam, kind, v, off)
                name = f"{kind}{v}_{corner}_{off * 1e12:.2f}"
                pins = {**c.pin}
                probe = pins[node]
                meas = (f"meas tran x find v({probe}) at={t0:.5e}" if m == "at" else
                        f"meas tran x {m} v({probe}) from={t0:.5e} to={t1:.5e}")
                waves = roles_to_pins(w, pins)
                for p in c.function.inputs:  # pins without a role sit at 0 (reset at 1)
                    waves.setdefault(p, (1 if p == pins.get("rn") else 0, []))
                x = timing.ngspice(timing.deck(c.cell, netlist(c), corner, waves, (t1 or t0) + 0.1e-9,
                                               [meas], c.function.outputs), OUT / c.cell / "sh", name)["x"]
                return x >= 0.8 * vdd if lvl else x <= 0.2 * vdd
            t = timing.bisect(passes, -1.5e-9, 1.5e-9, tol)
            worst = t if worst is None else max(worst, t)
        out[kind] = worst
    return out


def cin(c: Case, corner: str) -> dict[str, float]:
    """Input capacitance (fF) per pin, mean of rise and fall."""
    out = {}
    for p, others in c.cin.items():
        waves = others()
        t_edge = 9e-9 if any(e for _, e in waves.values()) else 1e-9  # after a prelude
        r = timing.input_charge(c.cell, netlist(c), corner, p, waves, c.function.outputs,
                                OUT / c.cell / "cin", t_edge)
        out[p] = r["mean"] * 1e15
    return out


def energy(c: Case, corner: str) -> dict[str, float]:
    """Switching energy per clock cycle (fJ), toggle and idle, each the mean of two cycles."""
    w, tog, idle = energy_waves(c.family if c.family != "flop" else "flop")
    waves = roles_to_pins(w, c.pin)
    for p in c.function.inputs:
        waves.setdefault(p, (1 if p == c.pin.get("rn") else 0, []))
    e = timing.energy(c.cell, netlist(c), corner, waves, tog + idle, c.function.outputs,
                      OUT / c.cell / "energy", f"energy_{corner}")
    return {"toggle": 1e15 * (e[0] + e[1]) / 2, "idle": 1e15 * (e[2] + e[3]) / 2}


def measure(c: Case, corner: str) -> dict:
    path = OUT / c.cell / f"{corner}.json"
    t = time.time()
    r = {"cell": c.cell, "corner": corner, "devices": devices(c), "width": area(c)[0], "area": area(c)[1],
         **bench(c, corner), "cin_fF": cin(c, corner), "energy_fJ": energy(c, corner)}
    has_latch = c.family != "mux" or c.ours
    r["setup_hold_ps"] = ({k: v * 1e12 for k, v in setup_hold(c, corner).items()} if has_latch else None)
    r["seconds"] = time.time() - t
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(r, indent=1))
    return r


# --- the report ---------------------------------------------------------------------------------
COLS = ("clk->out rise", "clk->out fall", "data->out rise", "data->out fall", "slew rise", "slew fall")


def _f(v, fmt="{:.0f}") -> str:
    return "-" if v is None else fmt.format(v)


def row(c: Case, r: dict) -> str:
    sh = r["setup_hold_ps"] or {}
    cins = ", ".join(f"{p} {v:.2f}" for p, v in r["cin_fF"].items())
    bad = f" **FUNCTION FAILED at steps {r['failures']}**" if r["failures"] else ""
    cc = "" if c.ours or kitref.extracted(c.cell)[1] else " (CC)"
    return (f"| {c.cell}{cc}{bad} | {r['corner']} | {r['devices']} | {r['area']:.1f} | "
            + " | ".join(_f(r["ps"].get(k)) for k in COLS)
            + f" | {_f(sh.get('setup'))} | {_f(sh.get('hold'))} | {cins} | {r['leak_nA']:.3f} | "
              f"{r['energy_fJ']['toggle']:.1f} / {r['energy_fJ']['idle']:.1f} |")


ROLES = {
    "lssd": "clk->out = B->L2 (kit: CLK->Q), data->out = D->L1 with C = 1; setup/hold of D to C falling "
            "(kit: D to CLK rising); energy: one C pulse then one B pulse per cycle (kit: one CLK cycle)",
    "dlat": "clk->out = G->Q (kit GATE->Q), data->out = D->Q transparent, reset->out = RN falling -> Q "
            "(holding 1); setup/hold of D to G falling",
    "icg": "clk->out = CLK->GCLK enabled; setup/hold of E (kit GATE) to CLK rising, pass = a full GCLK "
           "pulse / no pulse over the high phase; idle energy = E = 0 (clock gated)",
    "mux": "clk->out = CLK0->CLKO selected (kit: A0->X, S = 0); setup/hold of S to CLK0 falling, pass = "
           "the next CLK0 pulse passed / blocked; idle energy = the deselected clock running",
}


def write(results: dict, corners) -> None:
    head = ("| cell | corner | devices | area um2 | " + " | ".join(f"{k} ps" for k in COLS)
            + " | setup ps | hold ps | input cap fF (mean rise/fall) | leakage nA | energy fJ/cycle toggle / idle |")
    lines = ["# Latch and clock cells beside the kit", "",
             "Regenerated by `python -m apscan.flow.latchrep` (apscan/flow/latchrep.py). Every number is "
             "measured here, on klayout-pex 2.5D RC netlists: ours from build/cells, the kit's from its own "
             "layout with the same kpex run. Same bench for both: input slew "
             f"{function.SLEW * 1e12:.1f} ps (20-80 %), {function.LOAD * 1e15:.0f} fF on every output, "
             "corners " + ", ".join(corners) + ". Delays 50-50 %, slews 20-80 % of the clock->output edge. "
             "Setup / hold: bisection (1 ps) on the data edge against the closing clock edge, pass = the "
             "output settles to the captured (kept) value; worst of capturing 0 and 1; negative = the data "
             "may change after (before) the edge. Input capacitance: |charge of the pin's source over an "
             "edge| / VDD, in a state where the edge changes no output (gate, Miller and wiring). "
             "Leakage: DC operating point per state of the function vectors, mean. Energy: VDD x "
             "(supply charge over one 4 ns clock cycle - leakage x 4 ns), mean of two cycles; toggle = "
             "the output switches (passes the clock), idle = the clock runs, the output stays. Areas: "
             "slice outline (7.56 um high, two kit rows) / kit LEF outline (3.78 um high). "
             "(CC): kpex rejects the RC network it extracts from this kit cell's layout (a device "
             "terminal off its net's resistor network), so that cell is measured on kpex's "
             "capacitance-only extraction: wiring resistance left out, slightly optimistic.", ""]
    for fam, note in ROLES.items():
        lines.append(f"- **{fam}**: {note}.")
    lines += ["", head, "|---" * 16 + "|"]
    for ours, theirs in cases():
        for c in (ours, theirs):
            for k in corners:
                r = results.get((c.cell, k))
                if r:
                    lines.append(row(c, r))
    # no wall time here: the report is the same file each time its inputs are (main prints the time)
    lines += ["", "The clock mux's glitch sweep (S moved over every phase of two unrelated clocks, "
              "`make glitch`) is reported in [clkmux_glitch.md](clkmux_glitch.md)."]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m apscan.flow.latchrep", description=__doc__.split("\n")[0])
    ap.add_argument("--corners", nargs="+", default=list(kit.CI_CORNERS))
    ap.add_argument("--jobs", type=int, default=6)
    a = ap.parse_args(argv)
    t = time.time()
    for pair in cases():  # the kit extractions first, one at a time
        netlist(pair[1])
    todo = {}
    for pair in cases():
        for c in pair:
            for k in a.corners:
                todo[(c.cell, k)] = c
    with ThreadPoolExecutor(a.jobs) as ex:
        futs = {key: ex.submit(measure, c, key[1]) for key, c in todo.items()}
        results = {}
        for n, (key, fut) in enumerate(futs.items(), 1):
            results[key] = fut.result()
            print(f"[latchrep] [{n}/{len(futs)}] {key[0]} {key[1]} ({results[key]['seconds']:.0f} s)",
                  flush=True)
    write(results, a.corners)
    print(REPORT.read_text())
    print(f"[latchrep] measured in {time.time() - t:.0f} s")
    return 1 if any(r["failures"] for r in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
