"""Checks of the Liberty views (views/lib): complete, read without a warning by OpenSTA
and OpenROAD (with the LEF), usable for timing, and agreeing with fresh simulations.

Each check returns its findings (an empty list: passed), so a test can show it fails
on a corrupted copy. Used by tests/test_liberty.py and `python -m apscan.flow.libcheck`.
"""
from __future__ import annotations

import re
import sys
import tempfile
from pathlib import Path

from .. import kit, tools
from ..cells import CELLS
from ..cells import cell as get_cell
from . import char, libwrite
from . import lef as leflib
from .bench import Arc, Bench
from .liberty import Group, pins, read_cell, rows

REPO = Path(__file__).resolve().parents[2]
LEF = leflib.OUT
SPOT = ((1, 2), (3, 4), (5, 1))  # (slew index, load index) of the three spot points per cell
SPOT_TOL = 0.05


def lib_files(lib_dir: Path = libwrite.LIB_DIR) -> dict[str, Path]:
    return {c: libwrite.path(c, lib_dir) for c in char.CORNERS}


def _cells_in(text: str) -> list[str]:
    return re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M)


def _pins(g: Group) -> set[str]:
    return {p.args[0] for p in pins(g) if p.attrs.get("direction") != "internal"}


def completeness(lib: Path) -> list[str]:
    """Every cell once; every pin of its layout; every arc, constraint and pulse of its spec."""
    if not lib.exists():
        return [f"{lib} missing"]
    text = lib.read_text()
    found = _cells_in(text)
    bad = [f"{lib.name}: cell {c} missing" for c in CELLS if c not in found]
    bad += [f"{lib.name}: cell {c} {found.count(c)} times" for c in set(found) if found.count(c) > 1]
    bad += [f"{lib.name}: unknown cell {c}" for c in set(found) - set(CELLS)]
    for name in (c for c in CELLS if c in found):
        g = read_cell(lib, name)
        c = get_cell(name)
        drawn = set(c.spec().pins)
        if _pins(g) != drawn:
            bad.append(f"{lib.name} {name}: pins {sorted(_pins(g))}, layout has {sorted(drawn)}")
            continue
        if c.function is None:
            continue
        timings = [(t.attrs.get("related_pin"), t.attrs.get("timing_type", "combinational"), p.args[0])
                   for p in pins(g) for t in p.sub("timing")]
        want = [(a.related, a.kind, a.out) for a in c.lib.arcs if a.kind != "passive"]
        want += [(k.related, kind, k.pin) for k in c.lib.constraints for kind in (k.kind, char.paired(k.kind))]
        want += [(p.pin, "min_pulse_width", p.pin) for p in c.lib.pulses]
        bad += [f"{lib.name} {name}: no timing {w[0]} -> {w[2]} ({w[1]})" for w in dict.fromkeys(want)
                if w not in timings]
        if "cell_leakage_power" not in g.attrs or not g.sub("leakage_power"):
            bad.append(f"{lib.name} {name}: no leakage")
    return bad


def _run(cmd: list[str], script: str, cwd: Path) -> str:
    tcl = cwd / "check.tcl"
    tcl.write_text(script)
    proc = tools.run(cmd + [str(tcl)], cwd=cwd)
    return proc.stdout + proc.stderr + ("" if proc.returncode == 0 else f"\nexit status {proc.returncode}")


def warnings(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if re.search(r"warning|error|exit status", ln, re.I)]


def sta_read(libs: list[Path]) -> list[str]:
    """OpenSTA reads every Liberty: the lines that warn or err."""
    with tempfile.TemporaryDirectory() as tmp:
        script = "".join(f"read_liberty {p}\n" for p in libs) + 'puts "read done"\nexit\n'
        out = _run(["sta", "-no_init", "-no_splash", "-exit"], script, Path(tmp))
    return warnings(out) + ([] if "read done" in out else ["sta did not finish reading"])


def openroad_read(libs: list[Path], lef: Path = LEF) -> list[str]:
    """OpenROAD reads the kit's tech LEF, our LEF and every Liberty: the lines that warn or
    err; and every LEF macro's pins must be its Liberty cell's pins (pg pins included)."""
    tech = kit.stdcell("lef", "sg13g2_tech.lef")
    with tempfile.TemporaryDirectory() as tmp:
        script = f"read_lef {tech}\nread_lef {lef}\n" + "".join(f"read_liberty {p}\n" for p in libs)
        script += 'puts "read done"\nexit\n'
        out = _run(["openroad", "-no_init", "-no_splash", "-exit"], script, Path(tmp))
    bad = warnings(out) + ([] if "read done" in out else ["openroad did not finish reading"])
    return bad + lef_vs_liberty(lef, libs)


def lef_pins(lef: Path) -> dict[str, set[str]]:
    return {name: set(m["pins"]) for name, m in leflib.read(lef.read_text()).items()}


def lef_vs_liberty(lef: Path, libs: list[Path]) -> list[str]:
    if not lef.exists():
        return [f"{lef} missing"]
    macros, bad = lef_pins(lef), []
    for lib in libs:
        names = _cells_in(lib.read_text())
        for name in names:
            g = read_cell(lib, name)
            pins = _pins(g) | {p.args[0] for p in g.sub("pg_pin")}
            if macros.get(name) != pins:
                bad.append(f"{lib.name} {name}: pins {sorted(pins)}, LEF {sorted(macros.get(name, []))}")
        bad += [f"{lib.name}: LEF macro {m} has no cell" for m in sorted(set(macros) - set(names))]
    return bad


# --- timing a netlist of our cells ---------------------------------------------------------
NETLIST = """module apscan_sta_demo (A, B, SI, SC, D, G, RN, CLK, E, TE, CLK1, S, Z, ZS, Q, GCLK, CLKO, L2);
  input A, B, SI, D, G, RN, CLK, E, TE, CLK1, S;
  input [2:0] SC;
  output Z, ZS, Q, GCLK, CLKO, L2;
  wire z1, l1;
  apscan_celem_1 c0 (.A(A), .B(B), .Z(Z));
  apscan_celem_1 c1 (.A(A), .B(B), .Z(z1));
  apscan_scelem_before_1 s0 (.A(z1), .B(B), .SI(SI), .SC(SC), .Z(ZS));
  apscan_dlatrn_1 l0 (.D(D), .G(G), .RN(RN), .Q(Q));
  apscan_clkmux2_1 m0 (.CLK0(CLK), .CLK1(CLK1), .S(S), .CLKO(CLKO));
  apscan_icgte_1 g0 (.CLK(CLKO), .E(E), .TE(TE), .GCLK(GCLK));
  apscan_lssd_1 r0 (.D(D), .C(G), .I(SI), .A(CLK1), .B(GCLK), .L1(l1), .L2(L2));
endmodule
"""
IN_SLEW, OUT_LOAD = char.SLEWS[1], char.LOADS[2]  # grid points: no interpolation


def sta_time(lib: Path, work: Path) -> tuple[str, list[str]]:
    """OpenSTA times the demo netlist: (report, findings). The path A -> c0 -> Z must
    arrive at the larger of c0's cell_rise and cell_fall at (IN_SLEW, OUT_LOAD)."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "demo.v").write_text(NETLIST)
    script = "\n".join([
        f"read_liberty {lib}", "read_verilog demo.v", "link_design apscan_sta_demo",
        "create_clock -name clk -period 10 [get_ports {CLK G CLK1}]",
        "set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports {CLK G CLK1}]]",
        "set_output_delay 0 -clock clk [all_outputs]",
        f"set_input_transition {IN_SLEW} [all_inputs]", f"set_load {OUT_LOAD} [all_outputs]",
        "report_checks -from [get_ports A] -to [get_ports Z] -digits 5",
        *(f"report_checks -to [get_ports {p}] -digits 5" for p in ("ZS", "Q", "CLKO", "GCLK", "L2")),
        "report_check_types -max_slew -max_capacitance -violators", 'puts "sta done"', "exit", ""])
    out = _run(["sta", "-no_init", "-no_splash", "-exit"], script, work)
    bad = warnings(out) + ([] if "sta done" in out else ["sta did not finish"])
    m = re.search(r"Z \(out\)[^\n]*", out)
    arrival = re.search(r"([-0-9.]+)\s+data arrival time", out)
    if not arrival:
        return out, bad + ["no data arrival time for A -> Z"]
    g = read_cell(lib, "apscan_celem_1")
    z = g.sub("pin", "Z")[0]
    t = [t for t in z.sub("timing") if t.attrs.get("related_pin") == "A"][0]
    li, si = char.LOADS.index(OUT_LOAD), char.SLEWS.index(IN_SLEW)
    want = max(_grid(t, "cell_rise")[si][li], _grid(t, "cell_fall")[si][li])
    got = float(arrival.group(1))
    if abs(got - want) > 1e-4 + 1e-3 * want:
        bad.append(f"A -> Z arrives at {got} ns, the Liberty says {want:.5f} ns ({m.group(0) if m else ''})")
    return out, bad


def _grid(timing: Group, kind: str) -> list[list[float]]:
    return rows(timing.sub(kind)[0])


# --- spot check: fresh ngspice runs of three table points per cell -------------------------
def spot_points(name: str) -> list[tuple[int, int, int]]:
    """(arc index, slew index, load index): three points on the cell's measured arcs (bench
    pins: no bus bits), cycling through the arcs."""
    arcs = [i for i, a in enumerate(get_cell(name).lib.arcs) if a.kind != "passive" and "[" not in a.related]
    return [(arcs[k % len(arcs)], si, li) for k, (si, li) in enumerate(SPOT)]


def spot_simulate(name: str, netlist: Path, corner: str, work: Path) -> list[dict]:
    """Each spot point's output edges on the function bench (apscan.flow.bench: its own deck
    and measures, the characterizer's accuracy options), in the characterizer's measuring
    condition: the edge alone, from the settled state the arc's vectors before it leave
    (char.warm_nodes runs those vectors; their end state nodesets the bench's DC start)."""
    f = get_cell(name).function
    out = []
    for ai, si, li in spot_points(name):
        a = get_cell(name).lib.arcs[ai]
        for e in (e for e in char.events(name, a) if e.out_edge):
            steps = list(a.steps[:e.step + 1])
            wd = work / f"a{ai}_s{si}_l{li}_{e.out_edge}"
            nodeset = []
            if e.step >= 2:  # the state before the edge: run the vectors up to it
                nodes = char.warm_nodes(name, corner, steps[:-1], a.out, netlist, wd, "pre")
                nodeset = [f".nodeset v(xdut.{n})={v:g}" for n, v in nodes.items()]
            period = char.ramp(char.SLEWS[si]) * 1e-9 + 7e-9
            bench = Bench(name, netlist, f.inputs, f.outputs, steps[-2:], [Arc("e", 1, a.related, a.out, e.in_edge,
                          e.out_edge)], period=period, slew=char.SLEWS[si] * 1e-9, load=char.LOADS[li] * 1e-12,
                          extra="\n".join([char.OPTIONS, *nodeset]))
            res = bench.run(corner, wd)
            d, s = res.delay("e"), res.slew("e")
            if d is None or s is None:
                raise char.CharError(f"{name} {a.related}->{a.out} {e.out_edge}: no delay / slew ({res.log})")
            out.append({"arc": ai, "related": a.related, "out": a.out, "edge": e.out_edge, "si": si, "li": li,
                        "delay": d * 1e9, "slew": s * 1e9})
    return out


def spot_compare(name: str, lib: Path, sims: list[dict], tol: float = SPOT_TOL) -> list[str]:
    """Findings where a simulated delay or slew is more than tol off the Liberty's table."""
    g = read_cell(lib, name)
    bad = []
    for r in sims:
        pin = g.sub("pin", r["out"])[0]
        t = [t for t in pin.sub("timing") if t.attrs.get("related_pin") == r["related"]
             and t.attrs.get("timing_type", "combinational") == get_cell(name).lib.arcs[r["arc"]].kind]
        if len(t) != 1:
            bad.append(f"{name} {r['related']}->{r['out']}: {len(t)} timing groups")
            continue
        for q, kind in (("delay", f"cell_{r['edge']}"), ("slew", f"{r['edge']}_transition")):
            want = _grid(t[0], kind)[r["si"]][r["li"]]
            if abs(r[q] - want) > tol * abs(want):
                bad.append(f"{name} {r['related']}->{r['out']} {kind} at slew {char.SLEWS[r['si']]} load "
                           f"{char.LOADS[r['li']]}: simulated {r[q]:.5f} ns, Liberty {want:.5f} ns")
    return bad


def main(argv: list[str]) -> int:
    libs = list(lib_files().values())
    bad = [b for lib in libs for b in completeness(lib)] + sta_read(libs) + openroad_read(libs)
    with tempfile.TemporaryDirectory() as tmp:
        bad += sta_time(libwrite.path("tt27"), Path(tmp))[1]
    for b in bad:
        print(b)
    print("libcheck:", "FAILED" if bad else "ok")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
