"""The demonstrator block (issue 12): every Apscan cell and drive among the kit's cells
(block/apscan_block.v), placed, powered, routed and filled by the platform's own ORFS flow
with the one include a user's design takes (block/config.mk, views/orfs/apscan.mk), timed
by its written specification (block/spec.yaml), signed off on the merged GDS, simulated.

    python -m apscan.flow.block [--corners tt27 ss125] [--jobs N] [--out DIR] [--no-build] [--report]

Steps (outputs in build/block/, or --out):
  1. the LEF of this build's slices and their GDS (an APSCAN_HOME, orfs.home); the flow's SDC
     from block/spec.yaml (blockspec.write_sdc)
  2. ORFS, stage by stage: synthesis, floorplan, the platform's pdn.tcl, global and detailed
     placement, CTS, routing, the platform's fill, the final report and GDS merge; its own
     verdicts, every slice's rails, no scan slices abutting unjoined (orfs.run)
  3. the kit's run_drc.py --no_density on the merged GDS (zero markers, none classified away);
     the kit's density deck alone, reported per layer as measured; the kit's run_lvs.py
     --run_mode=deep against the CDL of the routed netlist (physical cells included)
  4. OpenSTA at tt27 and ss125 in both modes on the flow's netlist and parasitics
     (6_final.v, 6_final.spef), as block/spec.yaml says (blockspec.sta)
  5. ngspice on the LVS-extracted block: the scan shift (0 1 0 through eight stages) and the
     clock muxes switching CLK -> TCLK -> CLK under the gates
Facts go to <out>/block.json; --report writes reports/block.md. How and why: docs/block.md.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, tools
from ..cells import CELLS, scelem
from ..cells import spec as cell_spec
from . import blockspec, drc, lef, liberty, lvs, orfs
from .bench import RAW_FORMAT, Arc, Bench, BenchError, ngspice, read_raw, subckt_ports
from .cell import BUILD
from .cell import paths as cell_paths

REPO = Path(__file__).resolve().parents[2]
SRC = REPO / "block"
VERILOG = SRC / "apscan_block.v"
CONFIG = SRC / "config.mk"
OUT = REPO / "build" / "block"
REPORT = REPO / "reports" / "block.md"
TOP = "apscan_block"
POWER = ("VDD", "VSS")
KIT_CDL = kit.stdcell("cdl", "sg13g2_stdcell.cdl")


class BlockError(RuntimeError):
    pass


def say(msg: str) -> None:
    print(f"[block] {msg}", flush=True)


# --- netlists --------------------------------------------------------------------------------
@dataclass
class Inst:
    master: str
    name: str
    conns: dict[str, str]  # formal pin (bit) -> net (bit)


@dataclass
class Netlist:
    top: str
    ports: list[tuple[str, str]]  # (bit name, direction), in declaration order
    insts: list[Inst]
    port_nets: dict[str, str] = field(default_factory=dict)  # port -> its net's name

    def net_of(self, port: str) -> str:
        return self.port_nets.get(port, port)


DUMP_TCL = """read_db {odb}
set block [ord::get_db_block]
foreach t [$block getBTerms] {{ puts "P [$t getName] [string tolower [$t getIoType]] [[$t getNet] getName]" }}
foreach i [$block getInsts] {{
  puts "I [$i getName] [[$i getMaster] getName]"
  foreach it [$i getITerms] {{
    set n [$it getNet]
    if {{$n ne "NULL"}} {{ puts "C [[$it getMTerm] getName] [$n getName]" }}
  }}
}}
"""


def routed_netlist(odb: Path, out: Path) -> Netlist:
    """The netlist of a placed or routed database as OpenROAD holds it: its ports (with
    direction), every instance (physical cells, the flow's buffers included) and every
    connected pin, power pins too (after global_connect)."""
    tcl = out / "dump_netlist.tcl"
    tcl.write_text(DUMP_TCL.format(odb=odb.resolve()))
    proc = tools.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], log=out / "dump_netlist.log")
    ports, insts, port_nets = [], [], {}
    for line in (proc.stdout or "").splitlines():
        w = line.split()
        if w[:1] == ["P"] and len(w) == 4:
            ports.append((w[1], w[2]))
            port_nets[w[1]] = w[3]
        elif w[:1] == ["I"] and len(w) == 3:
            insts.append(Inst(w[2], w[1], {}))
        elif w[:1] == ["C"] and len(w) == 3 and insts:
            insts[-1].conns[w[1]] = w[2]
    if proc.returncode != 0 or not insts:
        raise BlockError(f"OpenROAD could not list the netlist of {odb} (see {out}/dump_netlist.log)")
    return Netlist(TOP, ports, insts, port_nets)


def cdl_of(master: str, cells_dir: Path) -> tuple[Path, str]:
    """The CDL file holding master's subcircuit and the subcircuit's text."""
    path = cell_paths(master, cells_dir)["cdl"] if master.startswith("apscan_") else KIT_CDL
    if not path.exists():
        raise BlockError(f"{path} missing: build {master} first (make gds)")
    text = path.read_text().replace("\n+", " ")
    m = re.search(rf"^\.SUBCKT\s+{re.escape(master)}\s.*?^\.ENDS", text, re.S | re.M | re.I)
    if not m:
        raise BlockError(f"no .SUBCKT {master} in {path}")
    return path, m.group(0)


def pins(master: str, cells_dir: Path) -> list[str]:
    """A master's pins in CDL order."""
    return subckt_ports(cdl_of(master, cells_dir)[0], master)


def pin_dir(master: str, pin: str) -> str:
    """input or output of a master's pin: ours from apscan.cells, the kit's from its Liberty."""
    if master.startswith("apscan_"):
        pins_ = cell_spec(master).pins
        return pins_.get(pin, pins_.get(pin.split("[")[0], "input"))
    return kit_pin_dirs(master).get(pin, "input")


KIT_LIB = kit.ORFS_PLATFORM / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def kit_pin_dirs(master: str) -> dict[str, str]:
    """A kit cell's pin directions, from the platform's Liberty (apscan.flow.liberty)."""
    return {g.args[0]: str(g.attrs.get("direction")) for g in liberty.read_cell(KIT_LIB, master).sub("pin")}


def devices(sub: str) -> int:
    return sum(1 for line in sub.splitlines()[1:] if re.match(r"^[MXRCDQ]", line.strip(), re.I))


def cdl_name(net: str) -> str:
    """A net name the CDL and the kit's LVS take: port bits keep their brackets."""
    return re.sub(r"[^\w\[\]]", "_", net)


def write_cdl(net: Netlist, cells_dir: Path, out: Path) -> Path:
    """The block's CDL from the routed netlist (physical cells included): the subcircuits
    of every master with devices (ours from the build, the kit's from its CDL) and the top.
    A master without devices (fills, our tap and fill slices) has no place in it: the kit's
    LVS drops cells with no devices from the layout as well."""
    masters = sorted({i.master for i in net.insts})
    subs = {m: cdl_of(m, cells_dir)[1] for m in masters}
    keep = [m for m in masters if devices(subs[m])]
    parts = [f"* {net.top}: written by apscan.flow.block from the routed netlist\n"]
    parts += [subs[m] + "\n" for m in keep]
    ports = [p for p, _ in net.ports if p not in POWER] + list(POWER)
    lines = [f".SUBCKT {net.top} " + " ".join(ports)]
    for i in net.insts:
        if i.master not in keep:
            continue
        nets = [p if p in POWER else cdl_name(i.conns.get(p, f"{i.name}_{p}_open")) for p in pins(i.master, cells_dir)]
        lines.append(f"X{cdl_name(i.name)} " + " ".join(nets) + f" {i.master}")
    lines.append(".ENDS")
    out.write_text("\n".join(parts) + "\n" + "\n".join(lines) + "\n")
    return out


def densities(run_dir: Path) -> dict[str, list[float | None]]:
    """Layer -> [density %, min %, max %] from the kit density deck's own table (its log),
    every layer it reports, whether or not it has a marker."""
    logs = list(run_dir.glob("*density*.log")) + list(run_dir.glob("*.log"))
    out: dict[str, list[float | None]] = {}
    pat = re.compile(r":\s*(\w+)\s+Density % =\s*([\d.]+)%\s*(?:\[(?:Min = ([\d.]+)%)?,?\s*(?:Max = ([\d.]+)%)?\])?")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            m = pat.search(line)
            if m:
                out[m.group(1)] = [float(m.group(2))] + [float(g) if g else None for g in m.group(3, 4)]
        if out:
            return out
    raise BlockError(f"{run_dir}: the density deck wrote no density table")


def density(gds: Path, run_dir: Path) -> dict:
    """The kit's density deck alone on the merged GDS: every layer's density as measured and
    the deck's markers, reported, never counted as passed or excused."""
    drc._run_drc_py(gds, TOP, run_dir, ["--density_only"])
    markers = drc.count_violations(run_dir)  # no report: an error, never "no marker"
    return {"layers": densities(run_dir), "markers": markers}


# --- build and sign-off -----------------------------------------------------------------------
def final_dir(run: Path) -> Path:
    return run / "results" / "ihp-sg13g2" / TOP / "base"


def flow_var(out: Path, name: str) -> str:
    """A variable of the block's ORFS flow as the flow's make sees it (its print-NAME target)."""
    env = {"APSCAN_HOME": str(out / "home" / "apscan_home"), "APSCAN_BLOCK_SDC": str(out / f"{TOP}.sdc")}
    proc = tools.run(["make", "-s", "-C", str(kit.FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out / 'orfs'}",
                      f"print-{name}"], env_extra=env)
    m = re.search(rf"^{name}[:=]\s*(.*)$", proc.stdout or "", re.M)
    if proc.returncode != 0 or not m:
        raise BlockError(f"the flow's make did not print {name}")
    return m.group(1).strip()


def wire_by_layer(def_path: Path) -> dict[str, float]:
    """Routed wire length per layer (um) from the final DEF's NETS: every segment of every
    net's ROUTED/NEW path (vias and patches excluded)."""
    text = def_path.read_text()
    units = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    nets = text[text.index("\nNETS "):text.index("END NETS")]
    out: dict[str, float] = {}
    for layer, pts in re.findall(r"(?:ROUTED|NEW) (\w+) ((?:\( [-\d*]+ [-\d*]+(?: [-\d]+)? \) ?)+)", nets):
        xy = re.findall(r"\( ([-\d*]+) ([-\d*]+)", pts)
        x0 = y0 = None
        for xs, ys in xy:
            x = x0 if xs == "*" else float(xs)
            y = y0 if ys == "*" else float(ys)
            if x0 is not None:
                out[layer] = out.get(layer, 0.0) + (abs(x - x0) + abs(y - y0)) / units
            x0, y0 = x, y
    return {k: round(v, 1) for k, v in sorted(out.items())}


def masters_used(net: Netlist) -> dict[str, int]:
    out: dict[str, int] = {}
    for i in net.insts:
        out[i.master] = out.get(i.master, 0) + 1
    return dict(sorted(out.items()))


def missing_cells(net: Netlist) -> list[str]:
    """The library's cells the netlist does not instantiate."""
    used = {i.master for i in net.insts}
    return [c for c in CELLS if c not in used]


def build(cells_dir: Path = BUILD, out: Path = OUT, jobs: int = 1) -> dict:
    """The block from this build's slices through ORFS and sign-off; returns the facts (also
    in <out>/block.json)."""
    t0 = time.time()
    cells_dir, out = cells_dir.resolve(), out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    spec = blockspec.load()
    sdc = blockspec.write_sdc(spec, blockspec.ports(VERILOG), out / f"{TOP}.sdc")
    say("the slices' LEF and GDS (APSCAN_HOME)")
    home = orfs.home(out / "home", lef.write(out / "apscan.lef", build=cells_dir), cells_dir)
    seconds: dict[str, float] = {}
    r = orfs.run(out / "orfs", home, jobs=jobs, config=CONFIG, design=TOP, env_extra={"APSCAN_BLOCK_SDC": str(sdc)})
    seconds.update({f"orfs {k}": v for k, v in r.seconds.items()})
    final = final_dir(out / "orfs")
    gds = out / f"{TOP}.gds"  # the merged GDS under the block's name (the kit decks name their reports after it)
    shutil.copy(final / "6_final.gds", gds)
    net = routed_netlist(final / "6_final.odb", out)
    cdl = write_cdl(net, cells_dir, out / f"{TOP}.cdl")
    metrics = r.metrics
    facts: dict = {
        "problems": r.problems, "rail_bad": r.rail_bad, "scan_bad": r.scan_bad, "slices": r.slices,
        "kit_drc": r.drc, "masters": masters_used(net), "missing_cells": missing_cells(net),
        "metrics": {
            k: metrics.get(k) for k in ("finish__design__die__area", "finish__design__core__area",
                                        "finish__design__instance__area", "finish__design__instance__utilization",
                                        "finish__design__instance__count", "detailedroute__route__wirelength",
                                        "detailedroute__route__drc_errors")},
        "wire_um": wire_by_layer(final / "6_final.def")}
    say("the kit's LVS (deep) and density deck, side by side")
    t = time.time()
    with ThreadPoolExecutor(2) as pool:
        lvs_job = pool.submit(lvs.run, gds, cdl, TOP, out / "lvs", True)
        den_job = pool.submit(density, gds, out / "density")
        ok, why = lvs_job.result()
        seconds["lvs"] = round(time.time() - t, 1)
        facts["density"] = den_job.result()
        seconds["density"] = round(time.time() - t, 1)
    facts["lvs"] = {"match": ok, "why": why}
    say(f"LVS {'match' if ok else 'MISMATCH'} ({why}); OpenSTA at every corner and mode")
    t = time.time()
    facts["sta"] = {}
    for corner in spec["corners"]:
        for mode in spec["modes"]:
            facts["sta"][f"{corner} {mode}"] = blockspec.sta(spec, corner, mode, final / "6_final.v",
                                                             final / "6_final.spef", out / "sta")
    seconds["sta"] = round(time.time() - t, 1)
    facts["seconds"] = seconds
    facts["build_s"] = round(time.time() - t0, 1)
    save(facts, out, fresh=True)
    return facts


def save(facts: dict, out: Path, fresh: bool = False) -> None:
    path = out / "block.json"
    old = json.loads(path.read_text()) if path.exists() and not fresh else {}
    old.update(facts)
    path.write_text(json.dumps(old, indent=1, default=str))


# --- the netlist's logic, for the simulation's expectations -------------------------------------
IDENTITY = re.compile(r"^sg13g2_(buf|clkbuf|dlygate\w*?)_\d+$")  # A -> X
INVERTING = re.compile(r"^sg13g2_(inv|clkinv)_\d+$")  # A -> Y


def source(net: Netlist, n: str) -> tuple[str, int]:
    """Where net n comes from through the kit's buffers and inverters (the flow may have
    added some): a port name or 'inst.pin' of the first other driver, and the inversion."""
    inv = 0
    ports = {net.net_of(p): p for p, d in net.ports if d == "input"}
    for _ in range(64):
        if n in ports:
            return ports[n], inv
        drv = next(((i, p) for i in net.insts for p, x in i.conns.items()
                    if x == n and pin_dir(i.master, p) == "output"), None)
        if drv is None:
            raise BlockError(f"net {n} has no driver")
        i, p = drv
        if IDENTITY.match(i.master):
            n = i.conns["A"]
        elif INVERTING.match(i.master):
            n, inv = i.conns["A"], 1 - inv
        else:
            return f"{i.name}.{p}", inv
    raise BlockError(f"net {n}: a loop of buffers")


def scan_stages(net: Netlist) -> list[Inst]:
    """The scan slices from the block's SI to its last stage, following SI <- Z."""
    scan = {i.name: i for i in net.insts if i.master.startswith("apscan_scelem_")}
    order, want = [], ("SI", 0)
    while True:
        nxt = [i for i in scan.values() if i not in order and source(net, i.conns["SI"]) == want]
        if not nxt:
            break
        order.append(nxt[0])
        want = (f"{nxt[0].name}.Z", 0)
    if len(order) != len(scan):
        raise BlockError("the scan slices do not form one path from SI")
    return order


def outputs_of(net: Netlist) -> dict[str, tuple[str, int]]:
    """Output port -> (its source, inversion)."""
    return {p: source(net, net.net_of(p)) for p, d in net.ports if d == "output"}


N = 8
F, H, L = "000", "001", "011"  # functional, hold, load SI (Table 2)
FLUSH_HOLD = 5  # steps SI holds each level while both groups load: room for eight stages at ss125
SHUNT = ".option rshunt=1e12"


def node(bit: str) -> str:
    """A SPICE-safe node name for a port bit: A[3] -> A_3."""
    return bit.replace("[", "_").replace("]", "")


def wrapper(netlist: Path, out: Path) -> Path:
    """A subcircuit with SPICE-safe port names around the extracted block."""
    ports = subckt_ports(netlist, TOP)
    out.write_text(f".include {netlist.resolve()}\n.SUBCKT {TOP}_tb {' '.join(node(p) for p in ports)}\n"
                   f"X0 {' '.join(node(p) for p in ports)} {TOP}\n.ENDS\n")
    return out


def shift_program(net: Netlist) -> tuple[list[dict[str, int]], list[str], int]:
    """Fig. 14 on the eight stages: functional reset (SC=000, A=B=0), hold, then per SI bit
    L1 load / hold / L2 load / hold (011 <-> 001, one bit at a time) with SI = 0 1 0 0 0 0:
    the stages load 0, a single 1 walks through all eight and out at SO, then 0 again. Then
    both groups load (the path is transparent) and SI rises, then falls, each held for
    FLUSH_HOLD steps: the SI -> SO flush delay. Every other input rests at 0 (the clocks,
    RUN: the ring stopped). Returns steps, names, the first flush step."""
    stages = scan_stages(net)
    groups = sorted({source(net, i.conns["SC[0]"])[0].split("[")[0] for i in stages})  # L1SC, L2SC
    si_bits = [0, 1] + [0] * (N // 2)
    seq = [(0, F, F), (0, H, H)]
    for b in si_bits:
        seq += [(b, L, H), (b, H, H), (b, H, L), (b, H, H)]
    flush = len(seq)
    seq += [(0, L, H), (0, L, L)] + [(1, L, L)] * FLUSH_HOLD + [(0, L, L)] * FLUSH_HOLD + [(0, L, H), (0, H, H)]
    steps, names = [], []
    for si, c1, c2 in seq:
        st = {p: 0 for p, d in net.ports if d == "input" and p not in POWER}
        st["SI"] = si
        for g, code in zip(groups, (c1, c2)):
            for k in range(3):
                st[f"{g}[{k}]"] = int(code[2 - k])
        steps.append(st)
        names.append(f"SI={si} {groups[0]}={c1} {groups[1]}={c2}")
    return steps, names, flush


def shift_expect(net: Netlist, steps: list[dict[str, int]]) -> list[dict[str, int]]:
    """The expected level of every output port fed by a stage, step by step (Table 2)."""
    stages = scan_stages(net)
    src = {i.name: {p: source(net, i.conns[p]) for p in ("A", "B", "SC[0]", "SC[1]", "SC[2]")} for i in stages}
    outs = {p: s for p, s in outputs_of(net).items() if s[0].split(".")[0] in src}
    z = {i.name: 0 for i in stages}
    result = []
    for st in steps:
        prev = None
        for i in stages:
            one = {p: st[s] ^ v for p, (s, v) in src[i.name].items()}
            one["SI"] = st["SI"] if prev is None else z[prev]  # a loading chain ripples
            z[i.name] = scelem.settle([one], z[i.name])[0]["Z"]
            prev = i.name
        result.append({p: z[s.split(".")[0]] ^ v for p, (s, v) in outs.items()})
    return result


def level_at(raw: dict[str, list[float]], name: str, t: float) -> float:
    """A saved vector at time t (linear interpolation)."""
    import bisect
    times, v = raw["time"], raw[name]
    j = min(max(bisect.bisect_left(times, t), 1), len(times) - 1)
    t0, t1 = times[j - 1], times[j]
    return v[j - 1] + (v[j] - v[j - 1]) * ((t - t0) / (t1 - t0) if t1 > t0 else 0.0)


class ShiftBench(Bench):
    """The function bench with a coarser step cap: the shift reads settled levels and two
    delays of several ns; ngspice's truncation-error control still refines the step at every
    edge (docs/block.md gives the flush delays both ways)."""

    def tstep(self) -> float:
        return self.period / SHIFT_STEPS


SHIFT_STEPS = 100  # step cap: period / 100 = 30 ps (the function benches' cap is period / 400)


def simulate_shift(net: Netlist, tb: Path, corner: str, out: Path) -> dict:
    """The shift on the extracted block. Levels are read from the waveform at 98 % of every
    step that ends a run of equal steps (repeated steps give a slow event more time); a
    level must be below 20 % or above 80 % of VDD and the expected bit."""
    steps, names, flush = shift_program(net)
    expect = shift_expect(net, steps)
    outputs = sorted(expect[0])
    so = "SO"
    period = 3e-9
    _, vdd, _ = kit.corner(corner)
    arcs = [Arc("flush_r", flush + 2, node("SI"), node(so), "rise", "rise"),
            Arc("flush_f", flush + 2 + FLUSH_HOLD, node("SI"), node(so), "fall", "fall")]
    inputs = list(steps[0])
    saved = [p for p in inputs if p == "SI" or "SC" in p] + outputs
    bench = ShiftBench(f"{TOP}_tb", tb, [node(p) for p in inputs],
                  [node(p) for p, d in net.ports if d == "output"],
                  [{node(k): v for k, v in st.items()} for st in steps], arcs=arcs, period=period,
                  raw=True, extra=SHUNT + "\n.save " + " ".join(f"v({node(p)})" for p in saved))
    t = time.time()
    res = bench.run(corner, out / "sim")
    seconds = time.time() - t
    raw_path = out / "sim" / f"shift_{corner}.raw"
    (out / "sim" / f"{TOP}_tb_{corner}.raw").replace(raw_path)
    raw = read_raw(raw_path)
    fails = []
    for k, want in enumerate(expect):
        if k + 1 < len(steps) and steps[k + 1] == steps[k]:
            continue
        for pin, bit in want.items():
            v = level_at(raw, f"v({node(pin).lower()})", (k + 0.98) * period)
            got = 1 if v >= 0.8 * vdd else 0 if v <= 0.2 * vdd else None
            if got != bit:
                fails.append(f"step {k} ({names[k]}): {pin}={v:.3f} V, want {bit}")
    so_one = [k for k, w in enumerate(expect[:flush]) if w.get(so) == 1]
    return {"steps": len(steps), "period_ns": period * 1e9, "failures": fails, "sim_s": round(seconds, 1),
            "flush_rise_ps": _ps(res.delay("flush_r")), "flush_fall_ps": _ps(res.delay("flush_f")),
            "so_high_steps": [so_one[0], so_one[-1]] if so_one else None, "raw": str(raw_path)}


def _ps(v: float | None) -> float | None:
    return None if v is None else round(v * 1e12, 1)


# the clock test: CLK and TCLK free-running and unrelated; EN and TM change once or twice
CLK_T, TCLK_T = 4e-9, 5.48e-9
_ns = 1e-9
# EN on while CLK is low, TM 0 -> 1 in the middle of a CLK high phase (the worst case
# for a plain mux), EN off while TM holds the gate open (TE), TM back to 0, EN on
CLOCK_EVENTS = [(12.4 * _ns, "EN", 1), (26.0 * _ns, "TM", 1), (48.4 * _ns, "EN", 0),
                (60.8 * _ns, "TM", 0), (76.4 * _ns, "EN", 1)]
CLOCK_END = 96 * _ns
# (from, to, expected GCLK period): the clock GCLK must follow there (None: stays low)
CLOCK_WINDOWS = [(5 * _ns, 12 * _ns, None), (15 * _ns, 25 * _ns, CLK_T), (40 * _ns, 60 * _ns, TCLK_T),
                 (70 * _ns, 76 * _ns, None), (82 * _ns, CLOCK_END, CLK_T)]
MARGIN = 0.25e-9  # a pulse is full when it lasts at least the shorter half period minus this


def _edges(period: float) -> list[tuple[float, int]]:
    t, lvl, out = period / 4, 1, []
    while t < CLOCK_END:
        out.append((t, lvl))
        t, lvl = t + period / 2, 1 - lvl
    return out


def _pwl(level0: int, edges: list[tuple[float, int]], vdd: float, ramp: float) -> str:
    pts, lvl = [f"0 {level0 * vdd}"], level0
    for t, new in edges:
        if new != lvl:
            pts += [f"{t - ramp / 2:.5e} {lvl * vdd}", f"{t + ramp / 2:.5e} {new * vdd}"]
            lvl = new
    return " ".join(pts)


def crossings(t: list[float], v: list[float], level: float) -> list[tuple[float, int]]:
    out = []
    for i in range(1, len(v)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0) != (b < 0):
            out.append((t[i - 1] + (t[i] - t[i - 1]) * a / (a - b), int(b >= 0)))
    return out


def runts(t: list[float], v: list[float], vdd: float) -> list[float]:
    """Times where v left a logic band (20 % / 80 %) and fell back without reaching the other."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    band, left, out = None, None, []
    for ti, vi in zip(t, v):
        now = 0 if vi < lo else 1 if vi > hi else None
        if now is None:
            left = left if left is not None else ti
            continue
        if band is not None and now == band and left is not None:
            out.append(left)
        band, left = now, None
    return out


def simulate_clock(net: Netlist, netlist: Path, tb: Path, corner: str, out: Path) -> dict:
    """GCLK (clock mux cmux1 -> clock gate icg1) while the mux switches CLK -> TCLK -> CLK (TM)
    and EN gates: no runt pulse, every pulse full width, the right clock (or none) in every
    window."""
    section, vdd, temp = kit.corner(corner)
    ramp = Bench(TOP, netlist, [], [], []).ramp()  # the function benches' input ramp
    ports = subckt_ports(netlist, TOP)
    if "TCLK" not in ports:
        raise BlockError(f"{netlist}: no test clock TCLK among the block's ports")
    waves = {"CLK": (0, _edges(CLK_T)), "TCLK": (0, _edges(TCLK_T)),
             "TM": (0, [(t, v) for t, p, v in CLOCK_EVENTS if p == "TM"]),
             "EN": (0, [(t, v) for t, p, v in CLOCK_EVENTS if p == "EN"])}
    quiet = {p: 0 for p, d in net.ports if d == "input" and p not in waves and p not in POWER}
    outputs = [p for p, d in net.ports if d == "output" and p not in POWER]
    lines = [f"* clock mux and gate of {TOP} at {corner}", f".lib cornerMOSlv.lib {section}",
             f".include {tb.resolve()}", f".temp {temp}", SHUNT, f"VVDD VDD 0 {vdd}", "VVSS VSS 0 0",
             f"XDUT {' '.join(node(p) for p in ports)} {TOP}_tb"]
    lines += [f"V{node(p)} {node(p)} 0 PWL({_pwl(l0, e, vdd, ramp)})" for p, (l0, e) in waves.items()]
    lines += [f"V{node(p)} {node(p)} 0 0" for p in quiet]
    lines += [f"CL{node(p)} {node(p)} 0 5f" for p in outputs]
    lines += [".save " + " ".join(f"v({p})" for p in [*waves, "GCLK"]), f".tran {ramp / 20:.3e} {CLOCK_END:.4e} 0 {ramp / 8:.3e}",
              ".control", "set noaskquit", "run", RAW_FORMAT, f"write clock_{corner}.raw", ".endc", ".end"]
    sim = out / "sim"
    sim.mkdir(parents=True, exist_ok=True)
    deck = sim / f"clock_{corner}.spice"
    t0 = time.time()
    try:
        ngspice("\n".join(lines) + "\n", sim, f"clock_{corner}")
    except BenchError as err:
        raise BlockError(str(err)) from None
    if not (sim / f"clock_{corner}.raw").exists():
        raise BlockError(f"ngspice wrote no clock_{corner}.raw ({deck})")
    raw = read_raw(sim / f"clock_{corner}.raw")
    t, v = raw["time"], raw["v(gclk)"]
    keep = [k for k, x in enumerate(t) if x >= CLOCK_WINDOWS[0][0]]
    t, v = [t[k] for k in keep], [v[k] for k in keep]
    xs = crossings(t, v, vdd / 2)
    widths = [(b[0] - a[0], a[1]) for a, b in zip(xs, xs[1:])]
    fails = [f"runt at {x * 1e9:.2f} ns" for x in runts(t, v, vdd)]
    limit = min(CLK_T, TCLK_T) / 2 - MARGIN
    fails += [f"{'high' if h else 'low'} pulse of {w * 1e9:.3f} ns" for w, h in widths if w < limit]
    rises = [x for x, e in xs if e]
    for a, b, want in CLOCK_WINDOWS:
        inside = [x for x in rises if a <= x <= b]
        if want is None:
            if inside:
                fails.append(f"GCLK rises in {a * 1e9:.0f}-{b * 1e9:.0f} ns, where it is gated off")
        else:
            periods = [y - x for x, y in zip(inside, inside[1:])]
            if len(periods) < 1 or any(abs(p - want) > 0.05 * want for p in periods):
                fails.append(f"GCLK in {a * 1e9:.0f}-{b * 1e9:.0f} ns does not follow the {want * 1e9:.1f} ns clock")
    return {"failures": fails, "sim_s": round(time.time() - t0, 1), "events_ns": [(x * 1e9, p, b) for x, p, b in CLOCK_EVENTS],
            "min_high_ns": round(min((w for w, h in widths if h), default=0) * 1e9, 3),
            "min_low_ns": round(min((w for w, h in widths if not h), default=0) * 1e9, 3),
            "limit_ns": round(limit * 1e9, 3), "raw": str(sim / f"clock_{corner}.raw")}


def lvs_spice(out: Path = OUT) -> Path:
    """The kit LVS's extracted netlist of the block as an ngspice netlist: the layout's own
    devices (W, L, AS/AD, PS/PD as drawn) and connectivity, no wire parasitics. The kit's
    models are subcircuits: M lines become X lines. Instances with every terminal on VDD or
    VSS (the platform's decap cells) are left out: the benches hold both rails at ideal
    sources, where such an instance changes no node (it cost a third of the devices)."""
    cir = out / "lvs" / f"{TOP}_extracted.cir"
    if not cir.exists():
        raise BlockError(f"{cir} missing: run the block's LVS first")
    text = re.sub(r"^M", "XM", cir.read_text(), flags=re.M)
    dst = out / f"{TOP}.lvs.spice"
    dst.write_text(drop_supply_only(text, TOP))
    return dst


def drop_supply_only(text: str, top: str) -> str:
    """The netlist without the top cell's instances whose nodes are all VDD or VSS."""
    lines = text.replace("\n+", " ").splitlines()
    out, inside = [], False
    for line in lines:
        w = line.split()
        if w[:2] == [".SUBCKT", top] or (w[:1] and w[0].upper() == ".SUBCKT" and w[1:2] == [top]):
            inside = True
        elif inside and w[:1] and w[0].upper().startswith(".ENDS"):
            inside = False
        elif inside and w[:1] and w[0][0] in "Xx":
            nodes = [t for t in w[1:-1] if "=" not in t]
            if len(w) > 2 and "=" not in w[-1] and nodes and set(nodes) <= set(POWER):
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def simulate(corners: list[str], out: Path = OUT, clock: bool = True) -> dict:
    """The scan shift (and the clock test) at each corner on the LVS-extracted block, the
    two side by side."""
    out = out.resolve()
    net = routed_netlist(final_dir(out / "orfs") / "6_final.odb", out)
    netlist = lvs_spice(out)
    tb = wrapper(netlist, out / f"{TOP}_tb.spice")
    facts = {}
    for k, c in enumerate(corners):
        say(f"simulate {c} ({k + 1}/{len(corners)}): scan shift{' and clock' if clock else ''}")
        with ThreadPoolExecutor(2) as pool:
            shift = pool.submit(simulate_shift, net, tb, corner=c, out=out)
            clk = pool.submit(simulate_clock, net, netlist, tb, corner=c, out=out) if clock else None
            facts[c] = {"shift": shift.result(), **({"clock": clk.result()} if clk else {})}
    old = json.loads((out / "block.json").read_text()).get("sim", {}) if (out / "block.json").exists() else {}
    save({"sim": {**old, **facts}}, out)
    return facts


# --- report ---------------------------------------------------------------------------------
def plot_shift(raw_path: Path, png: Path, net: Netlist, vdd: float) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    raw = read_raw(raw_path)
    t = [x * 1e9 for x in raw["time"]]
    outs = outputs_of(net)
    stages = scan_stages(net)
    traces = [("SI", "SI"), ("L1SC[1]", "L1SC load"), ("L2SC[1]", "L2SC load")]
    for k, i in enumerate(stages):
        port = next((p for p, (s, _) in sorted(outs.items()) if s == f"{i.name}.Z"), None)
        if port:
            traces.append((port, f"{port} (stage {k + 1})"))
    fig, ax = plt.subplots(figsize=(8, 4.2), dpi=110)
    for k, (pin, label) in enumerate(traces):
        y0 = (len(traces) - 1 - k) * 1.5
        ax.plot(t, [y0 + v / vdd for v in raw[f"v({node(pin).lower()})"]], lw=0.9)
        ax.text(-1, y0 + 0.3, label, ha="right", fontsize=7)
    ax.set_yticks([])
    ax.set_xlabel("time (ns)")
    ax.set_title(f"{TOP}: scan shift through eight stages (LVS-extracted, {raw_path.stem.split('_')[-1]})", fontsize=9)
    ax.set_xlim(t[0], t[-1])
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def report(out: Path = OUT) -> Path:
    f = json.loads((out / "block.json").read_text())
    m = f["metrics"]
    net = routed_netlist(final_dir(out / "orfs") / "6_final.odb", out)
    sims = f.get("sim", {})
    png = REPORT.with_name("block_shift.png")
    if "tt27" in sims:
        plot_shift(Path(sims["tt27"]["shift"]["raw"]), png, net, kit.corner("tt27")[1])
    die = m["finish__design__die__area"]
    ours = {k: v for k, v in f["masters"].items() if k.startswith("apscan_")}
    kits = {k: v for k, v in f["masters"].items() if not k.startswith("apscan_")}
    lines = [f"# Demonstrator block `{TOP}`", "",
             "Written by `python -m apscan.flow.block --report` (`make block`) from build/block/block.json; "
             "how it is built: [docs/block.md](../docs/block.md).", "",
             "| | |", "|---|---|",
             f"| die / core area | {die:.1f} um2 / {m['finish__design__core__area']:.1f} um2 |",
             f"| cells | {sum(f['masters'].values())} instances, {m['finish__design__instance__count']:.0f} of them "
             f"not the platform's fill or decap cells ({m['finish__design__instance__area']:.1f} um2): core "
             f"utilisation {100 * m['finish__design__instance__utilization']:.1f} % |",
             "| Apscan cells by master | " + ", ".join(f"{k} x{v}" for k, v in ours.items()) + " |",
             "| kit cells by master | " + ", ".join(f"{k} x{v}" for k, v in kits.items()) + " |",
             "| library cells not in the block | " + (", ".join(f["missing_cells"]) or "none") + " |",
             f"| routed wire length | {sum(f['wire_um'].values()):.0f} um (" + ", ".join(
                 f"{k} {v:.0f}" for k, v in f["wire_um"].items()) + ") |",
             f"| the flow's own verdicts | {'clean' if not f['problems'] else '; '.join(f['problems'])} "
             f"({f['slices']} slices on their followpins) |",
             f"| DRC (kit run_drc.py --no_density, merged GDS) | {sum(f['kit_drc'].values())} markers"
             + (": " + ", ".join(f"{r} x{n}" for r, n in sorted(f["kit_drc"].items())) if f["kit_drc"] else "") + " |",
             f"| LVS (kit run_lvs.py --run_mode=deep) against build/block/{TOP}.cdl | "
             f"{'match' if f['lvs']['match'] else 'MISMATCH'} ({f['lvs']['why']}) |", ""]
    lines += ["## Density (the kit's density deck alone, as measured; not a pass mark)", "",
              "| layer | density % | min % | max % | marker |", "|---|---|---|---|---|"]
    marks = f["density"]["markers"]
    for layer, (v, lo, hi) in f["density"]["layers"].items():
        bad = [r for r in marks if r.split(".")[0].lower() in layer.lower()[:3]]
        lines.append(f"| {layer} | {v:.1f} | {'-' if lo is None else f'{lo:g}'} | {'-' if hi is None else f'{hi:g}'} | "
                     f"{'below min' if lo is not None and v < lo else 'above max' if hi is not None and v > hi else ''} |")
    lines += ["", f"Density deck markers: {', '.join(f'{r} x{n}' for r, n in sorted(marks.items())) or 'none'}.", ""]
    lines += ["## Static timing (OpenSTA, the flow's 6_final.v and 6_final.spef; block/spec.yaml)", "",
              "| corner | mode | setup WNS ns | hold WNS ns | violating endpoints setup / hold | "
              "slew / cap / fanout violations | unannotated nets | unconstrained endpoints |",
              "|---|---|---|---|---|---|---|---|"]
    for key, s in f["sta"].items():
        c, mode = key.split()
        lines.append(f"| {c} | {mode} | {s['setup_wns_ns']:.3f} | {s['hold_wns_ns']:.3f} | "
                     f"{s['setup_violations']} / {s['hold_violations']} | {s['max_slew_violations']} / "
                     f"{s['max_cap_violations']} / {s['max_fanout_violations']} | {s.get('unannotated_nets')} | "
                     f"{s.get('unconstrained_endpoints')} |")
    lines += ["", "A setup slack of 0.000 is OpenSTA's for a latch that borrows: the D inputs of lat0 and lat1 "
              "arrive while GCLK holds them open, and the time they borrow is charged to the path after them, "
              "which meets. Unconstrained endpoints are the LSSD pair's I pins in the functional mode, "
              "which holds their scan clock SA at 0. CTS's dummy loads (clkload*) drive no net, so the SPEF "
              "has none for them: they are set apart from the unannotated count.",
              "", "## Run time (wall clock, s)", "", "| step | s |", "|---|---|"]
    lines += [f"| {k} | {v:.0f} |" for k, v in f["seconds"].items()]
    if sims:
        lines += ["", "## After layout (the kit LVS's extracted netlist of the merged GDS; ngspice)", "",
                  "| corner | scan shift (eight stages, 0 1 0) | SI -> SO through eight stages "
                  "(both groups loading), rise / fall | clock muxes + gates |", "|---|---|---|---|"]
        for c, s in sims.items():
            sh, ck = s["shift"], s.get("clock")
            cks = ("not run" if ck is None else ("pass" if not ck["failures"] else "FAIL: " + ck["failures"][0])
                   + f": shortest pulse high {ck['min_high_ns']} ns, low {ck['min_low_ns']} ns (limit {ck['limit_ns']} ns)")
            lines.append(f"| {c} | {'pass' if not sh['failures'] else 'FAIL: ' + sh['failures'][0]} "
                         f"({sh['steps']} steps of {sh['period_ns']:.0f} ns, {sh['sim_s']:.0f} s) | "
                         f"{sh['flush_rise_ps']} / {sh['flush_fall_ps']} ps | {cks} |")
        lines += ["", "![scan shift](block_shift.png)"]
    REPORT.write_text("\n".join(lines) + "\n")
    return REPORT


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m apscan.flow.block", description=__doc__.split("\n")[0])
    ap.add_argument("--corners", nargs="*", default=["tt27"])
    ap.add_argument("--cells", type=Path, default=BUILD)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--no-build", action="store_true", help="reuse the routed, signed-off block in --out")
    ap.add_argument("--report", action="store_true", help="write reports/block.md and block_shift.png")
    a = ap.parse_args(argv)
    try:
        bad = 0
        if not a.no_build:
            f = build(a.cells, a.out, a.jobs)
            bad += bool(f["problems"]) or bool(f["kit_drc"]) or not f["lvs"]["match"] or bool(f["missing_cells"])
            bad += any(not s["met"] for s in f["sta"].values())
            say(f"flow {'clean' if not f['problems'] else f['problems']}; DRC {sum(f['kit_drc'].values())} marker(s); "
                f"LVS {'match' if f['lvs']['match'] else 'MISMATCH'}; STA "
                + ", ".join(f"{k} {'met' if s['met'] else 'NOT met'}" for k, s in f["sta"].items()))
        if a.corners:
            sims = simulate(a.corners, a.out)
            for c in a.corners:
                for what in ("shift", "clock"):
                    for msg in sims[c][what]["failures"][:10]:
                        print(f"  FAIL {c} {what}: {msg}")
                    bad += bool(sims[c][what]["failures"])
        if a.report:
            print(report(a.out))
    except (BlockError, orfs.OrfsError, blockspec.SpecError, blockspec.StaError, BenchError, drc.DrcError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
