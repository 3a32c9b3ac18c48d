"""ngspice benches: one vector bench for every cell, ours and the kit's.

A bench drives the cell's inputs through a list of steps (each a dict of
input levels), with linear ramps of a stated 20-80 % slew, loads every output
with a capacitor, and measures with .meas:
  - the settled level of each output at the end of each step,
  - 50 %-to-50 % delays and 20-80 % / 10-90 % output transitions for the arcs asked for,
and, from a separate DC operating point (leakage()), the static supply current
per input state.
Corners come from apscan.kit.CORNERS; the kit's .spiceinit sits beside the deck.
"""
from __future__ import annotations

import hashlib
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import kit, tools

RAW_FORMAT = "set filetype=binary"  # ngspice `write`: binary is ~10x faster to write and read than ascii
MEAS_RE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


class BenchError(RuntimeError):
    pass


def agree(a: dict[str, float], b: dict[str, float], rel: float = 1e-5, volts: float = 1e-5) -> list[str]:
    """The measures of two runs of one deck that differ: a level (v_*) by more than `volts`,
    a time by more than `rel` of itself."""
    return sorted(k for k in a.keys() | b.keys()
                  if k not in a or k not in b
                  or abs(a[k] - b[k]) > (volts if k.startswith("v_") else rel * max(abs(a[k]), abs(b[k]))))


def ngspice(deck: str, workdir: Path, name: str, check: bool = True) -> str:
    """The one ngspice runner of every bench: the deck as workdir/<name>.spice beside the
    kit's .spiceinit (one thread), run in batch mode to its end; its standard output (both
    streams kept in <name>.log). A failing run (check: non-zero exit or a fatal error)
    raises BenchError naming the deck and its log."""
    workdir.mkdir(parents=True, exist_ok=True)
    kit.spiceinit_beside(workdir)
    (workdir / f"{name}.spice").write_text(deck)
    log = workdir / f"{name}.log"
    proc = tools.run(["ngspice", "-b", f"{name}.spice"], cwd=workdir, log=log)
    fatal = "Error" in proc.stderr and "fatal" in proc.stderr.lower()
    if check and (proc.returncode != 0 or fatal):
        raise BenchError(f"ngspice failed on {workdir / name}.spice (exit {proc.returncode}, see {log})")
    return proc.stdout


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port order from the .SUBCKT line (continuation lines included)."""
    text = netlist.read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", text, re.I | re.M)
    if not m:
        raise BenchError(f"no .SUBCKT {cell} in {netlist}")
    return [p for p in m.group(1).split() if "=" not in p]


@dataclass
class Arc:
    """A delay arc: input pin edge at step `step` -> output pin edge."""
    name: str
    step: int
    pin: str
    out: str
    in_edge: str  # 'rise' or 'fall'
    out_edge: str


@dataclass
class Bench:
    cell: str
    netlist: Path
    inputs: list[str]
    outputs: list[str]
    steps: list[dict[str, int]]
    arcs: list[Arc] = field(default_factory=list)
    period: float = 2e-9
    slew: float = 0.0966e-9  # 20-80 % input slew (a kit index value)
    load: float = 5e-15
    extra: str = ""  # extra netlist lines (e.g. .ic)
    raw: bool = False  # write every node to a raw file (for DC nodesets)

    def tstep(self) -> float:
        """ngspice's step cap: fine where edges are timed (delays, slews), coarser where only
        settled levels are read (the levels agree to 1 uV; 4x faster on Table 2)."""
        return self.period / (400 if self.arcs else 100)

    def ramp(self) -> float:
        return self.slew / 0.6  # 0-100 % time of a linear ramp

    def pwl(self, pin: str, vdd: float) -> str:
        pts, level = [], self.steps[0][pin]
        pts.append(f"0 {level * vdd}")
        for k, st in enumerate(self.steps[1:], start=1):
            new = st.get(pin, level)
            if new != level:
                t0 = k * self.period
                pts.append(f"{t0:.4e} {level * vdd}")
                pts.append(f"{t0 + self.ramp():.4e} {new * vdd}")
                level = new
        return " ".join(pts)

    def deck(self, corner: str) -> str:
        section, vdd, temp = kit.corner(corner)
        ports = subckt_ports(self.netlist, self.cell)
        for p in self.inputs + self.outputs:
            if p not in ports:
                raise BenchError(f"{self.cell}: pin {p} not among subckt ports {ports}")
        lines = [f"* bench {self.cell} at {corner}",
                 f".lib cornerMOSlv.lib {section}",
                 f".include {self.netlist.resolve()}",
                 f".temp {temp}",
                 f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
                 f"XDUT {' '.join(ports)} {self.cell}"]
        for p in self.inputs:
            lines.append(f"V{p} {p} 0 PWL({self.pwl(p, vdd)})")
        for p in self.outputs:
            lines.append(f"CL{p} {p} 0 {self.load}")
        lines.append(self.extra)
        tstop = len(self.steps) * self.period
        lines.append(f".tran {self.tstep():.3e} {tstop:.4e}")
        dump = [RAW_FORMAT, f"write {self.cell}_{corner}.raw"] if self.raw else []
        lines += [".control", "set noaskquit", "run", *self.measures(vdd), *dump, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def measures(self, vdd: float) -> list[str]:
        out = []
        for k in range(len(self.steps)):
            t_end = (k + 0.98) * self.period  # settled: just before the next step
            for p in self.outputs:
                out.append(f"meas tran v_{p}_{k} find v({p}) at={t_end:.4e}")
        half, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
        lo10, hi90 = 0.1 * vdd, 0.9 * vdd
        for a in self.arcs:
            td = a.step * self.period
            ie, oe = a.in_edge, a.out_edge
            out.append(f"meas tran d_{a.name} trig v({a.pin}) val={half} {ie}=1 td={td:.4e} "
                       f"targ v({a.out}) val={half} {oe}=1 td={td:.4e}")
            v1, v2 = (lo, hi) if oe == "rise" else (hi, lo)
            out.append(f"meas tran s_{a.name} trig v({a.out}) val={v1} {oe}=1 td={td:.4e} "
                       f"targ v({a.out}) val={v2} {oe}=1 td={td:.4e}")
            w1, w2 = (lo10, hi90) if oe == "rise" else (hi90, lo10)
            out.append(f"meas tran t_{a.name} trig v({a.out}) val={w1} {oe}=1 td={td:.4e} "
                       f"targ v({a.out}) val={w2} {oe}=1 td={td:.4e}")
        return out

    def key(self, corner: str) -> str:
        """What a run's measures depend on: the deck (without its raw dump) and the netlist's
        text."""
        h = hashlib.sha256(replace(self, raw=False).deck(corner).encode())
        h.update(self.netlist.read_bytes())
        return h.hexdigest()

    def run(self, corner: str, workdir: Path) -> "Result":
        """The deck through ngspice. A deck this process has already run on the same netlist
        gives that run's measures again (the function test and the clock-to-output goal of a
        clock mux are one bench), unless this one must write a raw file."""
        key = self.key(corner)
        if not self.raw and key in _RUNS:
            return _RUNS[key]
        name = f"{self.cell}_{corner}"
        out = ngspice(self.deck(corner), workdir, name)
        log = workdir / f"{name}.log"
        # ngspice lower-cases .meas names; Result looks them up lower-cased too
        values = {k.lower(): float(v) for k, v in MEAS_RE.findall(out)}
        _RUNS[key] = Result(self, corner, kit.corner(corner)[1], values, log)
        return _RUNS[key]


_RUNS: dict[str, "Result"] = {}  # Bench.key -> its result, in this process


def read_raw(path: Path) -> dict[str, list[float]]:
    """Vectors of an ngspice raw file (real data, binary or ascii), by lower-case name."""
    blob = path.read_bytes()
    head_end = blob.find(b"Binary:\n")
    text = blob[:head_end if head_end >= 0 else len(blob)].decode(errors="replace")
    lines = text.splitlines()
    nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
    npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
    iv = lines.index("Variables:")
    names = [lines[iv + 1 + k].split()[1].lower() for k in range(nvar)]
    if head_end >= 0:
        data = np.frombuffer(blob, dtype="<f8", offset=head_end + len(b"Binary:\n"), count=npts * nvar)
        table = data.reshape(npts, nvar)
    else:
        vals = [float(tok) for ln in lines[lines.index("Values:") + 1:] for tok in ln.split()]
        table = np.array(vals).reshape(-1, nvar + 1)[:, 1:]  # each point: index, then nvar values
    return {n: table[:, k].tolist() for k, n in enumerate(names)}


def node_state(raw: dict[str, list[float]], t: float, inst: str = "xdut") -> dict[str, float]:
    """Every internal node of instance `inst` at the sample nearest to time t."""
    times = raw["time"]
    j = min(range(len(times)), key=lambda i: abs(times[i] - t))
    prefix = f"v({inst}."
    return {n[len(prefix):-1]: raw[n][j] for n in raw if n.startswith(prefix)}


def leakage(netlist: Path, cell: str, states: list[dict[str, int]],
            outputs: list[dict[str, int]], corner: str, workdir: Path,
            nodes: list[dict[str, float]] | None = None) -> list[float]:
    """Static supply current (A) per input state, from a DC operating point.

    Inputs tied to DC levels; outputs, and when given every internal node
    (`nodes`, from the transient at the end of that state), are nodeset to the
    state the cell holds there: a hold state has two DC solutions. A transient
    tail would read nodes still settling through sub-threshold currents for
    microseconds. Each distinct (inputs, outputs) state is one small deck: one
    deck with every copy of an extracted cell grows super-linearly in ngspice.
    """
    first: dict[tuple, int] = {}
    for k, (st, out) in enumerate(zip(states, outputs)):
        first.setdefault(tuple(sorted({**st, **out}.items())), k)
    got = {k: _leak_op(netlist, cell, states[k], outputs[k], corner, workdir, f"{k}",
                       nodes[k] if nodes else None) for k in first.values()}
    return [got[first[tuple(sorted({**st, **out}.items()))]] for st, out in zip(states, outputs)]


RAIL_GUESS = 0.1  # a node within this fraction of VDD of a rail is a state the DC start may take


def rail_nodes(nodes: dict[str, float] | None, vdd: float) -> dict[str, float]:
    """The nodes a transient left at a rail: the stored state a DC point is nodeset to. A
    node between the rails (a stack node between two off devices, one still settling) is
    left to the solver: a mid-rail guess can tip a latch into its other DC solution."""
    return {n: v for n, v in (nodes or {}).items()
            if v < RAIL_GUESS * vdd or v > (1 - RAIL_GUESS) * vdd}


def _leak_op(netlist: Path, cell: str, state: dict[str, int], out: dict[str, int], corner: str,
             workdir: Path, tag: str, nodes: dict[str, float] | None) -> float:
    section, vdd, temp = kit.corner(corner)
    ports = subckt_ports(netlist, cell)
    lines = [f"* leakage {cell} at {corner}, state {tag}: {state}", f".lib cornerMOSlv.lib {section}",
             f".include {netlist.resolve()}", f".temp {temp}", "VVSS VSS 0 0", f"VVDD VDD 0 {vdd}"]
    lines += [f"V{pin} {pin} 0 {bit * vdd}" for pin, bit in state.items()]
    lines.append(f"X0 {' '.join(ports)} {cell}")
    nodeset = [f"v({pin})={bit * vdd}" for pin, bit in out.items()]
    nodeset += [f"v(x0.{n})={v:.4f}" for n, v in rail_nodes(nodes, vdd).items() if "." not in n]
    lines += [f".nodeset {ns}" for ns in nodeset]
    lines += [".control", "op", "print i(VVDD)"] + [f"print v({pin})" for pin in out] + [".endc", ".end"]
    name = f"{cell}_{corner}_leak{tag}"
    deck = workdir / f"{name}.spice"
    stdout = ngspice("\n".join(lines) + "\n", workdir, name, check=False)
    got = {k.lower(): float(v) for k, v in re.findall(r"^(\S+) = ([-+0-9.eE]+)", stdout, re.M)}
    for pin, bit in out.items():
        v = got.get(f"v({pin})".lower())
        if v is None or abs(v - bit * vdd) > 0.2 * vdd:
            raise BenchError(f"{cell} {corner}: DC state {tag} did not hold {pin}={bit} ({deck})")
    if "i(vvdd)" not in got:
        raise BenchError(f"{cell} {corner}: no supply current for state {tag} ({deck})")
    return -got["i(vvdd)"]


@dataclass
class Result:
    bench: Bench
    corner: str
    vdd: float
    values: dict[str, float]
    log: Path

    def get(self, key: str) -> float | None:
        return self.values.get(key.lower())

    def level(self, pin: str, step: int) -> float:
        v = self.get(f"v_{pin}_{step}")
        if v is None:
            raise BenchError(f"{self.bench.cell} {self.corner}: no level for {pin} at step {step} ({self.log})")
        return v

    def logic(self, pin: str, step: int) -> int | None:
        """1 above 80 % VDD, 0 below 20 %, None in between (a failure)."""
        v = self.level(pin, step)
        if v >= 0.8 * self.vdd:
            return 1
        if v <= 0.2 * self.vdd:
            return 0
        return None

    def delay(self, arc: str) -> float | None:
        return self.get(f"d_{arc}")

    def slew(self, arc: str) -> float | None:
        return self.get(f"s_{arc}")

    def transition(self, arc: str) -> float | None:
        return self.get(f"t_{arc}")
