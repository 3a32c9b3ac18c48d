"""Timing of latches and clock cells on one netlist, with edges placed at any time
(the function bench puts every edge on a step boundary):

  - setup / hold: bisection on an offset between a data edge and the closing clock
    edge, pass = the output settles to the value the cell should capture / keep;
  - input capacitance from charge: C = |integral of the input source current over
    an edge| / VDD (gate, Miller and wiring charge together, no AC sweep), with ngspice's
    charge tolerance at char.CHARGE_OPTIONS (at its default of 10 fC, more than the charge
    measured, two clean builds read apscan_clkmux2_1's CLK1 at ss125 as 9.85 and 9.94 fF:
    issue 53);
  - switching energy: VDD x integral of (supply current - leakage) over a clock
    cycle; leakage is the mean supply current of the settled state just before;
  - retention: the cell written into a state, then held for a long time (1 ms)
    with ngspice free to take large steps; every storage node must end within
    10 % of VDD of its rail. Storage nets are found in the extracted netlist by
    name through the LVS cross-reference that klayout-pex wrote.

A scenario is `waves`: pin -> (initial level, [(t50, level), ...]), edges as
linear ramps with the function bench's 20-80 % slew, centred on t50.
"""
from __future__ import annotations

import gzip
import re
from pathlib import Path
from typing import Callable

from .. import kit
from . import bench, char
from .bench import RAW_FORMAT, BenchError, read_raw, subckt_ports
from .function import LOAD, SLEW

Waves = dict[str, tuple[int, list[tuple[float, int]]]]
RAMP = SLEW / 0.6  # 0-100 % of a linear ramp with the bench's 20-80 % slew


def pwl(level0: int, edges: list[tuple[float, int]], vdd: float) -> str:
    pts, level = [f"0 {level0 * vdd}"], level0
    for t, new in sorted(edges):
        if new != level:
            pts += [f"{t - RAMP / 2:.5e} {level * vdd}", f"{t + RAMP / 2:.5e} {new * vdd}"]
            level = new
    return " ".join(pts)


def deck(cell: str, netlist: Path, corner: str, waves: Waves, tstop: float, meas: list[str],
         outputs: list[str], extra: list[str] = (), tran: str | None = None) -> str:
    section, vdd, temp = kit.corner(corner)
    ports = subckt_ports(netlist, cell)
    for p in list(waves) + outputs:
        if p not in ports:
            raise BenchError(f"{cell}: pin {p} not among ports {ports}")
    lines = [f"* timing {cell} {corner}", f".lib cornerMOSlv.lib {section}",
             f".include {netlist.resolve()}", f".temp {temp}", f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"XDUT {' '.join(ports)} {cell}"]
    lines += [f"V{p} {p} 0 PWL({pwl(l0, e, vdd)})" for p, (l0, e) in waves.items()]
    lines += [f"CL{p} {p} 0 {LOAD}" for p in outputs]
    lines += list(extra)
    lines.append(tran or f".tran {RAMP / 40:.3e} {tstop:.5e}")
    lines += [".control", "set noaskquit", "run", *meas, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice(text: str, workdir: Path, name: str) -> dict[str, float]:
    """Run a deck (bench.ngspice); the values its meas/print lines wrote, by lower-case name."""
    return {k.lower(): float(v) for k, v in
            re.findall(r"^\s*([\w().]+)\s*=\s*([-+0-9.eE]+)", bench.ngspice(text, workdir, name), re.M)}


def levels(cell: str, netlist: Path, corner: str, waves: Waves, probes: dict[str, tuple[str, float]],
           outputs: list[str], workdir: Path, name: str) -> dict[str, float]:
    """Voltages probes name -> (node, time), after one transient."""
    tstop = max(t for _, t in probes.values()) + 0.1e-9
    meas = [f"meas tran {k} find v({n}) at={t:.5e}" for k, (n, t) in probes.items()]
    got = ngspice(deck(cell, netlist, corner, waves, tstop, meas, outputs), workdir, name)
    missing = [k for k in probes if k.lower() not in got]
    if missing:
        raise BenchError(f"{cell} {corner}: no value for {missing} ({workdir / name}.log)")
    return {k: got[k.lower()] for k in probes}


def bisect(passes: Callable[[float], bool], lo: float, hi: float, tol: float = 1e-12) -> float:
    """Smallest x in [lo, hi] with passes(x), for passes monotone in x (fails at lo, passes
    at hi; both checked). Bisection to tol."""
    if not passes(hi):
        raise BenchError(f"fails even at the loosest offset {hi:.3e}")
    if passes(lo):
        raise BenchError(f"passes even at the tightest offset {lo:.3e}: widen the search")
    while hi - lo > tol:
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if passes(mid) else (mid, hi)
    return hi


def input_charge(cell: str, netlist: Path, corner: str, pin: str, others: Waves,
                 outputs: list[str], workdir: Path, t_edge: float = 2e-9,
                 window: float = 1.5e-9) -> dict[str, float]:
    """Input capacitance (F) of `pin` from the charge its source delivers over a rising and a
    falling edge (other inputs driven by `others`): C = |Q| / VDD, and the mean of both.
    The pin pulses twice and the second pulse is measured: the first one settles any
    state the pin itself sets."""
    _, vdd, _ = kit.corner(corner)
    ts = [t_edge + k * (window + RAMP) for k in range(4)]
    waves = {p: w for p, w in others.items() if p != pin}
    waves[pin] = (0, [(t, 1 - k % 2) for k, t in enumerate(ts)])
    meas = [f"meas tran q_{e} integ i(V{pin}) from={t - RAMP:.5e} to={t + window:.5e}"
            for e, t in (("rise", ts[2]), ("fall", ts[3]))]
    got = ngspice(deck(cell, netlist, corner, waves, ts[3] + window + 0.1e-9, meas, outputs,
                       extra=[char.CHARGE_OPTIONS]), workdir, f"cin_{pin}_{corner}")
    c = {e: abs(got[f"q_{e}"]) / vdd for e in ("rise", "fall")}
    return {**c, "mean": (c["rise"] + c["fall"]) / 2}


ENERGY_NOISE = 0.1e-15  # J: the integral's noise on a quiet cycle is far below this


def energy(cell: str, netlist: Path, corner: str, waves: Waves, cycles: list[tuple[float, float]],
           outputs: list[str], workdir: Path, name: str, quiet: float = 1e-9) -> list[float]:
    """Switching energy (J) of each cycle (t0, t1): VDD x integral of (I(VDD) - I_leak);
    I_leak is the mean supply current over the `quiet` interval before t0."""
    _, vdd, _ = kit.corner(corner)
    meas = []
    for k, (t0, t1) in enumerate(cycles):
        meas += [f"meas tran q{k} integ i(VVDD) from={t0:.5e} to={t1:.5e}",
                 f"meas tran l{k} avg i(VVDD) from={t0 - quiet:.5e} to={t0:.5e}"]
    tstop = max(t1 for _, t1 in cycles) + 0.1e-9
    got = ngspice(deck(cell, netlist, corner, waves, tstop, meas, outputs, extra=[char.CHARGE_OPTIONS]),
                  workdir, name)
    # the source current is negative when it delivers charge
    out = [vdd * -(got[f"q{k}"] - got[f"l{k}"] * (t1 - t0)) for k, (t0, t1) in enumerate(cycles)]
    if min(out) < -ENERGY_NOISE:  # a cycle that returns to its state takes energy, never gives it
        raise BenchError(f"{cell} {corner}: negative cycle energy {min(out):.3g} J in {name}: "
                         f"an edge falls in the {quiet * 1e9:g} ns quiet interval before a cycle")
    return out


# --- retention ----------------------------------------------------------------------------
def lvs_nets(pex_dir: Path) -> dict[str, str]:
    """Schematic net (lower case) -> extracted net name, from the LVS cross-reference
    that klayout-pex wrote beside its netlist."""
    import klayout.db as kdb

    found = sorted(pex_dir.glob("*/*.lvsdb.gz"))
    if not found:
        raise BenchError(f"no lvsdb under {pex_dir}")
    plain = pex_dir / "xref.lvsdb"
    plain.write_bytes(gzip.decompress(found[0].read_bytes()))
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(plain))
    out = {}
    xref = lvs.xref()
    for cp in xref.each_circuit_pair():
        for npair in xref.each_net_pair(cp):
            a, b = npair.first(), npair.second()
            if a and b:
                out[b.expanded_name().lower()] = a.expanded_name()
    return out


def retention(cell: str, netlist: Path, corner: str, steps: list[dict[str, int]],
              want: dict[str, int], nets: dict[str, str], outputs: list[str], workdir: Path,
              name: str, hold: float = 1e-3, period: float = 2e-9, limit: float = 0.10) -> dict:
    """Drive `steps` (one per period), hold the last for `hold`, and read every storage net
    of `want` (schematic name -> level) at the end: distance to its rail in mV."""
    _, vdd, _ = kit.corner(corner)
    waves: Waves = {}
    for p in steps[0]:
        edges = [(k * period + RAMP, st[p]) for k, st in enumerate(steps[1:], 1)]
        waves[p] = (steps[0][p], edges)
    t0 = len(steps) * period
    # large steps in the hold (max hold/200); gear, as apscan.flow.hold. The nodes are read
    # from the raw file: extracted names ($2) are variables in ngspice's control language.
    tran = f".tran {period / 100:.3e} {t0 + hold:.6e} 0 {hold / 200:.3e}"
    dump = [RAW_FORMAT, f"write {name}.raw"]
    ngspice(deck(cell, netlist, corner, waves, 0, dump, outputs, [".option method=gear"], tran),
            workdir, name)
    raw = read_raw(workdir / f"{name}.raw")
    (workdir / f"{name}.raw").unlink()
    times = raw["time"]
    k0 = min(range(len(times)), key=lambda i: abs(times[i] - t0))
    out = {}
    for n, lvl in want.items():
        v = raw[f"v(xdut.{nets[n]})".replace("$", "\\$").lower()]  # kpex writes \$2
        d = {k: 1e3 * (v[i] if lvl == 0 else vdd - v[i]) for k, i in (("start", k0), ("end", -1))}
        out[n] = {"level": lvl, "start_mV": d["start"], "end_mV": d["end"]}
    worst = max(v["end_mV"] for v in out.values())
    return {"cell": cell, "corner": corner, "hold_s": hold, "nodes": out, "worst_end_mV": worst,
            "ok": worst <= limit * vdd * 1e3 and all(v["start_mV"] <= limit * vdd * 1e3 for v in out.values())}
