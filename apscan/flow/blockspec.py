"""The block's timing specification (block/spec.yaml; docs/block.md, "Timing specification"):
read and checked, written as the flow's SDC and as one OpenSTA script per sign-off corner
and mode, and compared with what the tools were given.

- The flow's SDC (ORFS's SDC_FILE) holds both modes at once, one mode's clocks logically
  exclusive of the other's, one clock per port (flow_shared_port_mode's where two modes
  share one); every data input and output is delayed against each mode's reference clock.
- Sign-off (`sta`) times one mode at one corner: the corner's Liberty pair and derates,
  the mode's clocks only, set_case_analysis on its mode pins, the Muller ring's loops
  broken, propagated clocks and, after routing, the platform's one RC corner (6_final.spef).
  A SPEF does not name its rules: the script states its RC corner (`set apscan_rc`).
  OpenSTA reads no generate blocks: such a netlist (block/apscan_block.v) is unrolled by yosys.
- `check_sdc` compares an SDC (ours, or as OpenROAD writes it back) with the spec, value by
  value; `check_sta_setup` does the same for the STA scripts, with their Liberty files,
  RC corner and SPEF, derates, case analysis and loop breaks.

    python -m apscan.flow.blockspec sdc [--out DIR]
    python -m apscan.flow.blockspec sta [--corners C ...] [--modes M ...] [--netlist V] [--spef F] [--out DIR]
"""
from __future__ import annotations

import argparse
import fnmatch
import re
import sys
from pathlib import Path

from .. import kit, tools
from ..spec import read_yaml

REPO = Path(__file__).resolve().parents[2]
SPEC = REPO / "block" / "spec.yaml"
VERILOG = REPO / "block" / "apscan_block.v"
APSCAN_LIB = REPO / "views" / "lib"
KIT_LIB = kit.ORFS_PLATFORM / "lib"
OUT = REPO / "build" / "blockspec"

KEYS = {"design", "modes", "input_delay", "output_delay", "driving_cell", "load", "clock_uncertainty",
        "max_transition", "max_capacitance", "max_fanout", "corners", "flow_corner", "flow_shared_port_mode",
        "loop_breaks"}
MODE_KEYS = {"case", "reference", "clocks"}
CLOCK_KEYS = {"port", "period", "waveform"}
CORNER_KEYS = {"apscan_lib", "kit_lib", "rc", "derate"}
SUB_KEYS = {"driving_cell": {"cell", "pin"}, "clock_uncertainty": {"setup", "hold"}, "rc": {"rules", "model"},
            "derate": {"early", "late"}, "loop_break": {"inst", "from", "to"}}
LIMITS = ("max_transition", "max_capacitance", "max_fanout")
DELAYS = ("cell_delay", "net_delay")  # what set_timing_derate scales, early and late
TOL = 1e-6  # two values of the spec are equal: the same number, however written


class SpecError(ValueError):
    """The timing specification is malformed or does not fit the block."""


class StaError(RuntimeError):
    """OpenSTA, OpenROAD or yosys did not run to its end."""


# --- the block's ports -----------------------------------------------------------------------
def ports(verilog: Path = VERILOG) -> list[tuple[str, str]]:
    """(bit name, direction) of the module's ports in declaration order, declared in its
    header (block/apscan_block.v) or its body (the flow's 6_final.v); a vector
    `input wire [8:1] A` gives A[8] .. A[1]."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(verilog).read_text(), flags=re.S)
    m = re.search(r"\bmodule\s+\w+\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not m:
        raise SpecError(f"{verilog}: no module")
    head, body = m.groups()
    decl = head if re.search(r"\b(?:input|output|inout)\b", head) else body
    parts = re.split(r"\b(input|output|inout)\b", decl)
    out = []
    for d, rest in zip(parts[1::2], parts[2::2]):
        v = re.match(r"\s*(?:wire\s+|reg\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?([^;]*)", rest)
        msb, lsb = v.group(1), v.group(2)
        for name in re.findall(r"\w+", v.group(3)):
            if msb is None:
                out.append((name, d))
                continue
            step = -1 if int(msb) >= int(lsb) else 1
            out += [(f"{name}[{i}]", d) for i in range(int(msb), int(lsb) + step, step)]
    return out


def _module(verilog: Path) -> str:
    m = re.search(r"^\s*module\s+(\w+)", Path(verilog).read_text(), re.M)
    return m.group(1) if m else ""


# --- the specification -----------------------------------------------------------------------
def _keys(where: str, d, keys: set[str]) -> dict:
    if not isinstance(d, dict):
        raise SpecError(f"{where}: expected a mapping, got {d!r}")
    if set(d) - keys:
        raise SpecError(f"{where}: unknown key(s) {', '.join(sorted(map(str, set(d) - keys)))}")
    if keys - set(d):
        raise SpecError(f"{where}: missing key(s) {', '.join(sorted(keys - set(d)))}")
    return d


def _num(where: str, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpecError(f"{where}: {v!r} is not a number")
    return float(v)


def _volts(lib: str) -> float | None:
    m = re.search(r"_(\d+)p(\d+)V_", lib)
    return float(f"{m.group(1)}.{m.group(2)}") if m else None


def rc_models(rules: Path) -> list[int]:
    """The RC models (DensityModel indices) of an OpenRCX rules file."""
    return [int(x) for x in re.findall(r"^DensityModel\s+(\d+)", rules.read_text(), re.M)]


def load(path: Path = SPEC, verilog: Path = VERILOG) -> dict:
    """block/spec.yaml, checked against itself, the kit and the block's netlist."""
    spec = read_yaml(path, "timing specification", SpecError)
    _keys(str(path), spec, KEYS)
    bits = dict(ports(verilog))
    inputs = {b for b, d in bits.items() if d == "input"}
    if spec["design"] != _module(verilog):
        raise SpecError(f"design {spec['design']!r} is not the module of {verilog.name} ({_module(verilog)!r})")
    for k in ("input_delay", "output_delay", "load", *LIMITS):
        spec[k] = _num(k, spec[k])
    for k in ("driving_cell", "clock_uncertainty"):
        _keys(k, spec[k], SUB_KEYS[k])
    for k in SUB_KEYS["clock_uncertainty"]:
        spec["clock_uncertainty"][k] = _num(f"clock_uncertainty {k}", spec["clock_uncertainty"][k])
    if not isinstance(spec["modes"], dict) or not spec["modes"]:
        raise SpecError("modes: expected a mapping of at least one mode")
    names: set[str] = set()
    for m, mode in spec["modes"].items():
        _keys(f"mode {m}", mode, MODE_KEYS)
        if not isinstance(mode["clocks"], dict) or mode["reference"] not in mode["clocks"]:
            raise SpecError(f"mode {m}: reference {mode['reference']!r} is not one of its clocks")
        for name, c in mode["clocks"].items():
            _clock(f"mode {m} clock {name}", c, inputs)
            if name in names:
                raise SpecError(f"mode {m} clock {name}: the name is used twice")
            names.add(name)
        for pin, v in (mode["case"] or {}).items():
            if pin not in inputs:
                raise SpecError(f"mode {m} case {pin}: not an input of {spec['design']}")
            if isinstance(v, bool) or v not in (0, 1):
                raise SpecError(f"mode {m} case {pin}: {v!r} is not 0 or 1")
            if pin in {c["port"] for c in mode["clocks"].values()}:
                raise SpecError(f"mode {m} case {pin}: the port carries one of the mode's clocks")
        mode["case"] = mode["case"] or {}
    if not isinstance(spec["corners"], dict) or not spec["corners"]:
        raise SpecError("corners: expected a mapping of at least one corner")
    for c, corner in spec["corners"].items():
        _corner(c, corner)
    if spec["flow_corner"] not in spec["corners"]:
        raise SpecError(f"flow_corner {spec['flow_corner']!r} is not one of the corners")
    if spec["flow_shared_port_mode"] not in spec["modes"]:
        raise SpecError(f"flow_shared_port_mode {spec['flow_shared_port_mode']!r} is not one of the modes")
    text = Path(verilog).read_text()
    for k, b in enumerate(spec["loop_breaks"] or []):
        _keys(f"loop_breaks[{k}]", b, SUB_KEYS["loop_break"])
        if not re.search(rf"^\s*\w+\s+{re.escape(str(b['inst']))}\s*\(", text, re.M):
            raise SpecError(f"loop break {b['inst']}: no such instance in {verilog.name}")
    spec["loop_breaks"] = spec["loop_breaks"] or []
    return spec


def _clock(where: str, c, inputs: set[str]) -> None:
    _keys(where, c, CLOCK_KEYS)
    if c["port"] not in inputs:
        raise SpecError(f"{where}: port {c['port']!r} is not an input of the block")
    c["period"] = _num(f"{where} period", c["period"])
    w = c["waveform"]
    if not isinstance(w, list) or len(w) != 2:
        raise SpecError(f"{where}: waveform is [rise, fall], not {w!r}")
    r, f = c["waveform"] = [_num(f"{where} waveform", x) for x in w]
    if not 0 <= r < f <= c["period"]:
        raise SpecError(f"{where}: waveform [{r:g}, {f:g}] is not within its period {c['period']:g} "
                        "(0 <= rise < fall <= period)")


def _corner(name: str, c) -> None:
    try:
        vdd = kit.corner(name)[1]
    except kit.KitError as err:
        raise SpecError(str(err)) from None
    _keys(f"corner {name}", c, CORNER_KEYS)
    for key, folder in (("apscan_lib", APSCAN_LIB), ("kit_lib", KIT_LIB)):
        if not (folder / str(c[key])).is_file():
            raise SpecError(f"corner {name}: {key} {c[key]} is not in {folder}")
        if _volts(c[key]) != vdd:
            raise SpecError(f"corner {name} ({vdd:.2f} V): {key} {c[key]} is not a {vdd:.2f} V library")
    _keys(f"corner {name} rc", c["rc"], SUB_KEYS["rc"])
    rules = kit.ORFS_PLATFORM / str(c["rc"]["rules"])
    if not rules.is_file():
        raise SpecError(f"corner {name}: RC rules {c['rc']['rules']} are not in {kit.ORFS_PLATFORM}")
    if c["rc"]["model"] not in rc_models(rules):
        raise SpecError(f"corner {name}: {rules.name} has no RC model {c['rc']['model']!r} "
                        f"(models {rc_models(rules)})")
    _keys(f"corner {name} derate", c["derate"], SUB_KEYS["derate"])
    for k in ("early", "late"):
        c["derate"][k] = _num(f"corner {name} derate {k}", c["derate"][k])


def libs(spec: dict, corner: str) -> list[Path]:
    """The corner's Liberty pair: ours, the kit's (ORFS platform)."""
    c = spec["corners"][corner]
    return [APSCAN_LIB / c["apscan_lib"], KIT_LIB / c["kit_lib"]]


def rc_name(spec: dict, corner: str) -> str:
    rc = spec["corners"][corner]["rc"]
    return f"{rc['rules']} model {rc['model']}"


def clock_ports(spec: dict) -> set[str]:
    return {c["port"] for m in spec["modes"].values() for c in m["clocks"].values()}


def data_inputs(spec: dict, ports_: list[tuple[str, str]], mode: str) -> list[str]:
    """The inputs a mode delays: none that carries a clock (of any mode), none it holds by case."""
    skip = clock_ports(spec) | set(spec["modes"][mode]["case"])
    return [b for b, d in ports_ if d == "input" and b not in skip]


def clocks(spec: dict, modes: list[str]) -> dict[str, list[tuple[str, dict]]]:
    """mode -> its clocks in `modes`, the reference first (ORFS takes the first -period for
    ABC). With more than one mode (the flow's SDC), a port carries one clock: where two
    modes put a clock on a port, flow_shared_port_mode's clock only."""
    shared = spec["flow_shared_port_mode"]
    taken = {c["port"] for c in spec["modes"][shared]["clocks"].values()} if len(modes) > 1 else set()
    out = {}
    for m in modes:
        mode = spec["modes"][m]
        keep = [(n, c) for n, c in mode["clocks"].items() if m == shared or c["port"] not in taken]
        out[m] = sorted(keep, key=lambda kv: kv[0] != mode["reference"])
    return out


# --- writing: the flow's SDC and the STA scripts -------------------------------------------------
def _n(x: float) -> str:
    """A number as the SDC gives it: no trailing zeros, nothing rounded beyond 1e-6."""
    return f"{x:.6f}".rstrip("0").rstrip(".")


def sdc_lines(spec: dict, ports_: list[tuple[str, str]], modes: list[str]) -> list[str]:
    """The constraints of `modes` as SDC commands: every mode (the flow's SDC) or one (sign-off)."""
    out, outputs, by_mode = [], [b for b, d in ports_ if d == "output"], clocks(spec, modes)
    for m in modes:
        for name, c in by_mode[m]:
            r, f = c["waveform"]
            out.append(f"create_clock -name {name} -period {_n(c['period'])} -waveform {{{_n(r)} {_n(f)}}} "
                       f"[get_ports {{{c['port']}}}]")
    if len(modes) > 1:
        groups = " ".join(f"-group {{{' '.join(n for n, _ in by_mode[m])}}}" for m in modes)
        out.append(f"set_clock_groups -logically_exclusive {groups}")
    for k in ("setup", "hold"):
        out.append(f"set_clock_uncertainty -{k} {_n(spec['clock_uncertainty'][k])} [all_clocks]")
    for m in modes:
        mode = spec["modes"][m]
        ref, period = mode["reference"], mode["clocks"][mode["reference"]]["period"]
        for cmd, key, bits in (("set_input_delay", "input_delay", data_inputs(spec, ports_, m)),
                               ("set_output_delay", "output_delay", outputs)):
            if bits:
                out.append(f"{cmd} {_n(spec[key] * period)} -clock {ref} -add_delay [get_ports {{{' '.join(bits)}}}]")
    d = spec["driving_cell"]
    out.append(f"set_driving_cell -lib_cell {d['cell']} -pin {d['pin']} [all_inputs]")
    out.append(f"set_load {_n(spec['load'])} [all_outputs]")
    out += [f"set_{k} {_n(spec[k])} [current_design]" for k in LIMITS]
    return out


def write_sdc(spec: dict, ports_: list[tuple[str, str]], out: Path) -> Path:
    """The flow's SDC: every mode's clocks (logically exclusive by mode) and delays, the
    drive, load and limits. Its first -period is the first mode's reference clock."""
    modes = list(spec["modes"])
    head = [f"# {spec['design']}: written by apscan.flow.blockspec from block/spec.yaml; modes "
            f"{', '.join(modes)} at once", f"current_design {spec['design']}"]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(head + sdc_lines(spec, ports_, modes)) + "\n")
    return out


def needs_elaboration(verilog: Path) -> bool:
    """OpenSTA and OpenROAD read flat structural Verilog: no generate blocks."""
    return re.search(r"\bgenerate\b", Path(verilog).read_text()) is not None


def elaborate(verilog: Path, lib_files: list[Path], out_dir: Path) -> Path:
    """The netlist as OpenSTA reads it: as is, or with its generate blocks unrolled by yosys
    (the cells black boxes from their Liberty) into out_dir."""
    if not needs_elaboration(verilog):
        return Path(verilog)
    out_dir.mkdir(parents=True, exist_ok=True)
    flat = out_dir / f"{Path(verilog).stem}_flat.v"
    ys = out_dir / "elaborate.ys"
    ys.write_text("".join(f"read_liberty -lib {p}\n" for p in lib_files)
                  + f"read_verilog {verilog}\nhierarchy -check -top {_module(verilog)}\n"
                  + f"write_verilog -noattr -noexpr {flat}\n")
    proc = tools.run(["yosys", "-q", "-s", str(ys)], log=out_dir / "elaborate.log")
    if proc.returncode != 0 or not flat.is_file():
        raise StaError(f"yosys could not elaborate {verilog} (see {out_dir / 'elaborate.log'})")
    return flat


def sta_script(spec: dict, corner: str, mode: str, netlist_v: Path, spef: Path | None, out_dir: Path) -> Path:
    """The sign-off script of one corner and one mode (see the module's docstring)."""
    if corner not in spec["corners"]:
        raise SpecError(f"unknown corner {corner!r}; the spec's: {', '.join(spec['corners'])}")
    if mode not in spec["modes"]:
        raise SpecError(f"unknown mode {mode!r}; the spec's: {', '.join(spec['modes'])}")
    out_dir, netlist_v = Path(out_dir).resolve(), Path(netlist_v).resolve()
    lib_files = libs(spec, corner)
    netlist = elaborate(netlist_v, lib_files, out_dir)
    c, m = spec["corners"][corner], spec["modes"][mode]
    lines = [f"# {spec['design']} at {corner} in mode {mode}: written by apscan.flow.blockspec from block/spec.yaml",
             f"set apscan_rc {{{c['rc']['rules']} {c['rc']['model']}}}"]
    lines += [f"read_liberty {p}" for p in lib_files]
    lines += [f"read_verilog {netlist}", f"link_design {spec['design']}"]
    lines += sdc_lines(spec, ports(netlist_v), [mode])
    lines += [f"set_case_analysis {v} [get_ports {{{pin}}}]" for pin, v in m["case"].items()]
    lines += [f"set_timing_derate -{k} {_n(c['derate'][k])} -{d}" for k in ("early", "late") for d in DELAYS]
    lines += [f"set_disable_timing -from {b['from']} -to {b['to']} [get_cells {{{b['inst']}}}]"
              for b in spec["loop_breaks"]]
    lines.append("set_propagated_clock [all_clocks]")
    if spef is not None:
        lines += [f"read_spef {spef}", 'puts "APSCAN section annotation"', "report_parasitic_annotation -report_unannotated",
                  'puts "APSCAN section dangling"', DANGLING]
    lines += REPORTS
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"sta_{corner}_{mode}.tcl"
    path.write_text("\n".join(lines) + "\n")
    return path


# Every section of the log starts `APSCAN section <name>`; the numbers are read from their own
# section. Violating endpoints are those report_checks calls VIOLATED: OpenSTA's
# endpoint_violation_count also counts a latch input (an LSSD cell's I) whose slack is that
# of a path passing through it. The design-rule counts come after report_check_types: in
# OpenSTA 3.1 max_fanout_violation_count crashes when it is the first fanout check.
# output pins that drive nothing (no net, or a net with no load and no port: CTS's dummy
# loads, clkload*): the SPEF has no net for them, so OpenSTA lists them unannotated
DANGLING = "source " + str(Path(__file__).with_name("sta_dangling.tcl"))
ENDS = "-group_path_count 100000 -endpoint_path_count 1 -format end -digits 4"
REPORTS = ['puts "APSCAN setup_wns [worst_slack -max]"', 'puts "APSCAN hold_wns [worst_slack -min]"',
           'puts "APSCAN section setup"', f"report_checks -path_delay max -slack_max 0 {ENDS}",
           'puts "APSCAN section hold"', f"report_checks -path_delay min -slack_max 0 {ENDS}",
           'puts "APSCAN section limits"', "report_check_types -max_slew -max_capacitance -max_fanout -violators",
           'puts "APSCAN max_slew_violations [sta::max_slew_violation_count]"',
           'puts "APSCAN max_cap_violations [sta::max_capacitance_violation_count]"',
           'puts "APSCAN max_fanout_violations [sta::max_fanout_violation_count]"',
           'puts "APSCAN section loops"', "check_setup -verbose -loops", "report_disabled_edges",
           'puts "APSCAN section unconstrained"', "check_setup -verbose -unconstrained_endpoints",
           'puts "APSCAN section paths"',
           "report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3",
           "report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3",
           'puts "APSCAN section done"']


def sections(log_text: str) -> dict[str, str]:
    """The log's text by section (see REPORTS); before the first: ''."""
    parts = re.split(r"^APSCAN section (\w+)\n", log_text, flags=re.M)
    return {"": parts[0], **dict(zip(parts[1::2], parts[2::2]))}


def _count(pattern: str, text: str) -> int:
    """The N of a check's one-line summary (`There are N ...`); none printed: 0."""
    m = re.search(pattern, text)
    return int(m.group(1)) if m else 0


def unannotated(text: str) -> list[str]:
    """The driver pins report_parasitic_annotation -report_unannotated lists as unannotated
    (the lines under its `Found N unannotated drivers.`)."""
    m = re.search(r"Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text)
    if not m:
        return []
    pins = m.group(2).split()
    if len(pins) != int(m.group(1)):
        raise StaError(f"report_parasitic_annotation listed {len(pins)} of its {m.group(1)} unannotated drivers")
    return pins


def violators(text: str) -> list[str]:
    """The endpoints report_checks -format end calls VIOLATED."""
    return sorted(set(re.findall(r"^(\S+) \(.*\(VIOLATED\)\s*$", text, re.M)))


def loop_cuts(text: str, breaks: list[dict]) -> tuple[int, list[str]]:
    """(loops check_setup found, arcs OpenSTA cut itself): report_disabled_edges lists the arcs
    levelization cut (`loop`); where each is one the spec breaks (`constraint`), the spec's
    breaks hold a cut of every loop and none is left."""
    spec_arcs = {(b["inst"], b["from"], b["to"]) for b in breaks}
    cuts = re.findall(r"^(\S+) (\S+) (\S+) (.*\bloop\b.*)$", text, re.M)
    own = [f"{i} {a} -> {b}" for i, a, b, _ in cuts if (i, a, b) not in spec_arcs]
    return _count(r"There (?:is|are) (\d+) combinational loops?", text), own


def sta(spec: dict, corner: str, mode: str, netlist_v: Path, spef: Path | None, out_dir: Path) -> dict:
    """OpenSTA at one corner in one mode: worst slacks (ns; None: no path), violating
    endpoints, design-rule violations, loops, unconstrained endpoints and, when a SPEF is
    read, the nets it leaves unannotated. loops_found: the structural loops check_setup
    lists (it lists them whatever is disabled); loops_unbroken: those the spec's breaks leave
    (arcs OpenSTA had to cut itself). met: no violating endpoint and no worst slack below 0,
    no design-rule violation, no loop left, every net annotated (a SPEF read without
    report_parasitic_annotation's two counts is an error); unconstrained endpoints are
    reported, not judged (a mode leaves the checks of the clocks it holds unconstrained:
    functional, LSSD I vs SA)."""
    script = sta_script(spec, corner, mode, netlist_v, spef and Path(spef).resolve(), out_dir)
    print(f"[sta] {corner} {mode}", flush=True)
    log = script.with_suffix(".log")
    proc = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=script.parent, log=log)
    text = (proc.stdout or "") + (proc.stderr or "")
    sec = sections(text)
    if "done" not in sec or proc.returncode != 0:
        err = re.findall(r"^Error.*", text, re.M)
        raise StaError(f"sta stopped at {corner} {mode} (see {log}){': ' + err[0] if err else ''}")
    got = dict(re.findall(r"^APSCAN (\w+) (\S+)$", text, re.M))

    def slack(k: str) -> float | None:  # OpenSTA's worst slack of no path is 1e30
        v = float(got[k])
        return None if abs(v) >= 1e29 else round(v, 4)

    loops, own_cuts = loop_cuts(sec["loops"], spec["loop_breaks"])
    setup, hold = violators(sec["setup"]), violators(sec["hold"])
    res = {"corner": corner, "mode": mode, "setup_wns_ns": slack("setup_wns"), "hold_wns_ns": slack("hold_wns"),
           "setup_violations": len(setup), "hold_violations": len(hold), "violating_endpoints": setup + hold,
           "max_slew_violations": int(got["max_slew_violations"]), "max_cap_violations": int(got["max_cap_violations"]),
           "max_fanout_violations": int(got["max_fanout_violations"]),
           "loops_found": loops, "loops_unbroken": len(own_cuts), "loop_cuts_not_in_spec": own_cuts,
           "unconstrained_endpoints": _count(r"There (?:is|are) (\d+) unconstrained endpoints?", sec["unconstrained"]),
           "unconstrained": re.findall(r"^  (\S+)$", sec["unconstrained"], re.M),
           "unannotated_nets": None, "partially_annotated_nets": None,
           "warnings": sorted(set(re.findall(r"^Warning: .*", text, re.M))), "script": str(script), "log": str(log)}
    if spef is not None:
        counts = (r"Found \d+ unannotated drivers\.", r"Found \d+ partially unannotated drivers")
        if not all(re.search(c, sec.get("annotation", "")) for c in counts):
            raise StaError(f"sta at {corner} {mode} read {spef} but reported no annotation counts (see {log})")
        dangling = set(re.findall(r"^APSCAN dangling (\S+)$", text, re.M))
        listed = unannotated(sec["annotation"])
        res["dangling_drivers"] = sorted(dangling)
        res["unannotated_list"] = [p for p in listed if p not in dangling]
        res["unannotated_nets"] = len(res["unannotated_list"])
        res["partially_annotated_nets"] = _count(r"Found (\d+) partially unannotated drivers", sec["annotation"])
    negative = any(v is not None and v < 0 for v in (res["setup_wns_ns"], res["hold_wns_ns"]))
    res["met"] = not (setup or hold or negative or res["max_slew_violations"] or res["max_cap_violations"]
                      or res["max_fanout_violations"] or own_cuts or res["unannotated_nets"]
                      or res["partially_annotated_nets"])
    return res


def rewrite_sdc(spec: dict, sdc: Path, out_dir: Path, verilog: Path = VERILOG) -> Path:
    """The SDC as OpenROAD writes it back (write_sdc), as the flow's stages do: the kit's
    tech and cell LEF and ours, the flow corner's Liberty, the block linked, the SDC read."""
    out_dir = Path(out_dir).resolve()
    lib_files = libs(spec, spec["flow_corner"])
    netlist = elaborate(Path(verilog).resolve(), lib_files, out_dir)
    lefs = [kit.ORFS_PLATFORM / "lef" / "sg13g2_tech.lef", kit.ORFS_PLATFORM / "lef" / "sg13g2_stdcell.lef",
            REPO / "views" / "lef" / "apscan.lef"]
    out = out_dir / f"{Path(sdc).stem}_openroad.sdc"
    tcl = out_dir / "rewrite_sdc.tcl"
    tcl.write_text("".join(f"read_lef {p}\n" for p in lefs) + "".join(f"read_liberty {p}\n" for p in lib_files)
                   + f"read_verilog {netlist}\nlink_design {spec['design']}\nread_sdc {Path(sdc).resolve()}\n"
                   + f"write_sdc {out}\n")
    out.unlink(missing_ok=True)
    proc = tools.run(["openroad", "-exit", "-no_init", "-no_splash", str(tcl)], log=out_dir / "rewrite_sdc.log")
    if proc.returncode != 0 or not out.is_file():
        raise StaError(f"openroad did not write the SDC back (see {out_dir / 'rewrite_sdc.log'})")
    return out


# --- reading back: an SDC or an STA script, value by value -------------------------------------
# A constraint is a key (what, ...) and its value; `constraints` reads them from Tcl text (our
# SDC and scripts, OpenROAD's write_sdc), `expected` and `expected_sta` from the spec.
Key = tuple[str, ...]
SKIP = ("current_design", "set_propagated_clock", "read_verilog", "link_design", "puts", "report_", "check_setup",
        "set_units")  # no constraint of the spec (set_propagated_clock: how sign-off times, not what)
# per command: options taking a value, flags; any other option is a constraint the spec does not know
OPTIONS = {
    "create_clock": ({"-name", "-period", "-waveform"}, {"-add"}),
    "set_clock_groups": ({"-name", "-group"}, {"-logically_exclusive", "-physically_exclusive", "-asynchronous"}),
    "set_clock_uncertainty": (set(), {"-setup", "-hold"}),
    "set_input_delay": ({"-clock"}, {"-add_delay", "-rise", "-fall", "-max", "-min"}),
    "set_output_delay": ({"-clock"}, {"-add_delay", "-rise", "-fall", "-max", "-min"}),
    "set_driving_cell": ({"-lib_cell", "-pin", "-library", "-input_transition_rise", "-input_transition_fall"}, set()),
    "set_load": (set(), {"-pin_load"}),
    "set_max_transition": (set(), set()), "set_max_capacitance": (set(), set()), "set_max_fanout": (set(), set()),
    "set_case_analysis": (set(), set()),
    "set_timing_derate": (set(), {"-early", "-late", "-cell_delay", "-net_delay"}),
    "set_disable_timing": ({"-from", "-to"}, set()),
    "read_liberty": (set(), set()), "read_spef": (set(), set()), "set": (set(), set()),
}


def _words(s: str, i: int = 0, close: str = "") -> tuple[list, int]:
    """Tcl words of s from i to `close`: a string, or a list (a [command] to substitute)."""
    words: list = []
    while i < len(s):
        c = s[i]
        if c.isspace():
            i += 1
        elif close and c == close:
            return words, i + 1
        elif c == "[":
            sub, i = _words(s, i + 1, "]")
            words.append(sub)
        elif c == "{":
            depth, j = 1, i + 1
            while depth and j < len(s):
                depth += {"{": 1, "}": -1}.get(s[j], 0)
                j += 1
            words.append(s[i + 1:j - 1])
            i = j
        elif c == '"':
            j = s.index('"', i + 1)
            words.append(s[i + 1:j])
            i = j + 1
        else:
            m = re.match(r"(?:\\.|[^\s\[\]{}\"])+", s[i:])
            if not m:
                raise SpecError(f"cannot read Tcl at {s[i:i + 30]!r}")
            words.append(re.sub(r"\\(.)", r"\1", m.group(0)))
            i += m.end()
    if close:
        raise SpecError(f"unbalanced [ in {s!r}")
    return words, i


def _tcl(words: list) -> str:
    """Words as Tcl again (for a message)."""
    return " ".join(f"[{_tcl(w)}]" if isinstance(w, list) else (f"{{{w}}}" if " " in w or not w else w)
                    for w in words)


def _commands(text: str) -> list[list]:
    text = re.sub(r"\\\n", " ", text)
    return [_words(ln)[0] for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("#")]


class _Reader:
    """Evaluates the commands of one text into constraints (see `constraints`)."""

    def __init__(self, ports_: list[tuple[str, str]]):
        self.ports = ports_
        self.clocks: dict[str, list[str]] = {}
        self.vars: dict[str, str] = {}
        self.got: dict[Key, object] = {}
        self.delays: dict[Key, dict[tuple[str, str], float]] = {}
        self.libs: dict[str, list[str]] = {}
        self.spef: list[str] = []

    def names(self, w) -> list[str]:
        """The objects a word names: a [get_*]/[all_*]/[list ...] command, or names."""
        if isinstance(w, str):
            return self.vars.get(w[1:], w).split() if w.startswith("$") else w.split()
        cmd, args = w[0], [a for a in w[1:] if not (isinstance(a, str) and a.startswith("-"))]
        flags = {a for a in w[1:] if isinstance(a, str) and a.startswith("-")}
        if cmd == "all_inputs":
            skip = {p for ps in self.clocks.values() for p in ps} if "-no_clocks" in flags else set()
            return [b for b, d in self.ports if d == "input" and b not in skip]
        if cmd == "all_outputs":
            return [b for b, d in self.ports if d == "output"]
        if cmd == "all_clocks":
            return list(self.clocks)
        if cmd == "current_design":
            return ["<design>"]
        if cmd == "get_ports":
            bits = [b for b, _ in self.ports]
            return [b for pat in sum((self.names(a) for a in args), []) for b in bits
                    if fnmatch.fnmatchcase(b, pat.replace("[", "[[]")) or b.startswith(pat + "[")]
        if cmd in ("get_clocks", "get_cells", "list"):
            return sum((self.names(a) for a in args), [])
        raise SpecError(f"cannot read [{' '.join(map(str, w))}]")

    def num(self, w) -> float | str:
        v = self.vars.get(w[1:], w) if isinstance(w, str) and w.startswith("$") else w
        try:
            return float(v)
        except (TypeError, ValueError):
            return str(v)

    def options(self, cmd: str, words: list) -> tuple[dict, list]:
        valued, flags = OPTIONS[cmd]
        opts: dict = {}
        pos: list = []
        k = 0
        while k < len(words):
            w = words[k]
            if isinstance(w, str) and w in valued:
                opts.setdefault(w, []).append(words[k + 1])
                k += 2
                continue
            if isinstance(w, str) and w in flags:
                opts[w] = True
            elif isinstance(w, str) and re.fullmatch(r"-[a-z_]+", w):
                self.got[(cmd, w)] = "given"  # an option the spec does not know
            else:
                pos.append(w)
            k += 1
        return opts, pos

    def read(self, words: list) -> None:
        cmd = words[0] if isinstance(words[0], str) else ""
        if cmd.startswith(SKIP) or _tcl(words) == DANGLING:  # DANGLING: a report, no constraint
            return
        if cmd not in OPTIONS:
            self.got[(_tcl(words),)] = "given"
            return
        try:
            opts, pos = self.options(cmd, words[1:])
            getattr(self, cmd)(opts, pos)
        except IndexError:  # an option or a value missing
            self.got[(_tcl(words),)] = "incomplete"

    def create_clock(self, o: dict, pos: list) -> None:
        ports_ = self.names(pos[-1]) if pos else []
        name = o["-name"][0] if "-name" in o else (ports_ or ["?"])[0]
        period = self.num(o.get("-period", ["?"])[0])
        wave = tuple(self.num(x) for x in self.names(o["-waveform"][0])) if "-waveform" in o else (
            (0.0, period / 2) if isinstance(period, float) else ())
        self.clocks[name] = ports_
        self.got.update({("clock", name, "port"): " ".join(sorted(ports_)), ("clock", name, "period"): period,
                         ("clock", name, "waveform"): wave})

    def set_clock_groups(self, o: dict, pos: list) -> None:
        kind = [k[1:] for k in OPTIONS["set_clock_groups"][1] if k in o]
        groups = sorted(" ".join(sorted(self.names(g))) for g in o.get("-group", []))
        self.got[("clock groups", " | ".join(groups))] = " ".join(kind)

    def set_clock_uncertainty(self, o: dict, pos: list) -> None:
        kinds = [k for k in ("setup", "hold") if f"-{k}" in o] or ["setup", "hold"]
        for clk in sum((self.names(w) for w in pos[1:]), []):
            for k in kinds:
                self.got[("uncertainty", clk, k)] = self.num(pos[0])

    def _delay(self, what: str, o: dict, pos: list) -> None:
        clk = " ".join(self.names(o["-clock"][0])) if "-clock" in o else "<none>"
        edges = [(rf, mm) for rf in ("rise", "fall") if o.get(f"-{rf}") or not (o.get("-rise") or o.get("-fall"))
                 for mm in ("max", "min") if o.get(f"-{mm}") or not (o.get("-max") or o.get("-min"))]
        for port in sum((self.names(w) for w in pos[1:]), []):
            if not o.get("-add_delay"):  # OpenSTA: a delay without -add_delay drops the port's others
                for key in [k for k in self.delays if k[:2] == (what, port) and k[2] != clk]:
                    del self.delays[key]
            self.delays.setdefault((what, port, clk), {}).update({e: self.num(pos[0]) for e in edges})

    def set_input_delay(self, o: dict, pos: list) -> None:
        self._delay("input delay", o, pos)

    def set_output_delay(self, o: dict, pos: list) -> None:
        self._delay("output delay", o, pos)

    def set_driving_cell(self, o: dict, pos: list) -> None:
        cell = f"{o.get('-lib_cell', ['?'])[0]}/{o.get('-pin', ['?'])[0]}"
        slews = [self.num(o[k][0]) for k in ("-input_transition_rise", "-input_transition_fall") if k in o]
        if any(s != 0 for s in slews):
            cell += f" input transition {' '.join(map(str, slews))}"
        for port in sum((self.names(w) for w in pos), []):
            self.got[("driving cell", port)] = cell

    def set_load(self, o: dict, pos: list) -> None:
        for port in sum((self.names(w) for w in pos[1:]), []):
            self.got[("load", port)] = self.num(pos[0])

    def _limit(self, name: str, pos: list) -> None:
        for obj in sum((self.names(w) for w in pos[1:]), []):
            self.got[(name,) if obj == "<design>" else (name, obj)] = self.num(pos[0])

    def set_max_transition(self, o: dict, pos: list) -> None:
        self._limit("max_transition", pos)

    def set_max_capacitance(self, o: dict, pos: list) -> None:
        self._limit("max_capacitance", pos)

    def set_max_fanout(self, o: dict, pos: list) -> None:
        self._limit("max_fanout", pos)

    def set_case_analysis(self, o: dict, pos: list) -> None:
        v = {"zero": "0", "one": "1"}.get(str(pos[0]), str(pos[0]))
        for port in sum((self.names(w) for w in pos[1:]), []):
            self.got[("case", port)] = v

    def set_timing_derate(self, o: dict, pos: list) -> None:
        if len(pos) > 1:
            self.got[("set_timing_derate on", _tcl(pos[1:]))] = "given"
        for k in [k for k in ("early", "late") if o.get(f"-{k}")] or ["early", "late"]:
            for d in [d for d in DELAYS if o.get(f"-{d}")] or list(DELAYS):
                self.got[("derate", k, d)] = self.num(pos[0])

    def set_disable_timing(self, o: dict, pos: list) -> None:
        arc = f"{o.get('-from', ['*'])[0]} -> {o.get('-to', ['*'])[0]}"
        for inst in sum((self.names(w) for w in pos), []):
            self.got[("loop break", inst, arc)] = "disabled"

    def read_liberty(self, o: dict, pos: list) -> None:
        p = Path(str(pos[0]))
        kind = {APSCAN_LIB: "apscan_lib", KIT_LIB: "kit_lib"}.get(p.parent, str(p.parent))
        self.libs.setdefault(kind, []).append(p.name)

    def read_spef(self, o: dict, pos: list) -> None:
        self.spef.append(str(pos[-1]))

    def set(self, o: dict, pos: list) -> None:
        self.vars[str(pos[0])] = str(pos[1]) if len(pos) > 1 else ""
        if pos[0] == "apscan_rc" and len(pos) > 1:
            rules, model = (str(pos[1]).split() + ["?"])[:2]
            self.got[("rc",)] = f"{rules} model {model}"

    def result(self) -> dict[Key, object]:
        got = dict(self.got)
        for key, edges in self.delays.items():
            vals = set(edges.values())
            got[key] = vals.pop() if len(edges) == 4 and len(vals) == 1 else \
                ", ".join(f"{rf} {mm} {v}" for (rf, mm), v in sorted(edges.items()))
        got.update({("liberty", k): " ".join(v) for k, v in self.libs.items()})
        return got


def constraints(text: str, ports_: list[tuple[str, str]]) -> tuple[dict[Key, object], list[str]]:
    """The constraints a Tcl text (an SDC, an STA script) sets, and the SPEF files it reads."""
    r = _Reader(ports_)
    for words in _commands(text):
        r.read(words)
    return r.result(), r.spef


def expected(spec: dict, ports_: list[tuple[str, str]], modes: list[str]) -> dict[Key, object]:
    """What the spec asks of an SDC of `modes` (every mode: the flow's SDC)."""
    want: dict[Key, object] = {}
    by_mode = clocks(spec, modes)
    for m in modes:
        for name, c in by_mode[m]:
            want.update({("clock", name, "port"): c["port"], ("clock", name, "period"): c["period"],
                         ("clock", name, "waveform"): tuple(c["waveform"])})
    if len(modes) > 1:
        want[("clock groups", " | ".join(sorted(" ".join(sorted(n for n, _ in by_mode[m])) for m in modes)))] = \
            "logically_exclusive"
    for name in (n for m in modes for n, _ in by_mode[m]):
        want.update({("uncertainty", name, k): spec["clock_uncertainty"][k] for k in ("setup", "hold")})
    for m in modes:
        ref = spec["modes"][m]["reference"]
        period = spec["modes"][m]["clocks"][ref]["period"]
        want.update({("input delay", b, ref): spec["input_delay"] * period for b in data_inputs(spec, ports_, m)})
        want.update({("output delay", b, ref): spec["output_delay"] * period for b, d in ports_ if d == "output"})
    d = spec["driving_cell"]
    want.update({("driving cell", b): f"{d['cell']}/{d['pin']}" for b, dr in ports_ if dr == "input"})
    want.update({("load", b): spec["load"] for b, dr in ports_ if dr == "output"})
    want.update({(k,): spec[k] for k in LIMITS})
    return want


def expected_sta(spec: dict, ports_: list[tuple[str, str]], corner: str, mode: str) -> dict[Key, object]:
    """What the spec asks of the sign-off script of one corner and mode."""
    c = spec["corners"][corner]
    want = expected(spec, ports_, [mode])
    want.update({("liberty", k): c[k] for k in ("apscan_lib", "kit_lib")})
    want[("rc",)] = rc_name(spec, corner)
    want.update({("derate", k, d): c["derate"][k] for k in ("early", "late") for d in DELAYS})
    want.update({("case", pin): str(v) for pin, v in spec["modes"][mode]["case"].items()})
    want.update({("loop break", b["inst"], f"{b['from']} -> {b['to']}"): "disabled" for b in spec["loop_breaks"]})
    return want


def _same(a, b) -> bool:
    if isinstance(a, float) and isinstance(b, float):
        return abs(a - b) <= TOL
    if isinstance(a, tuple) and isinstance(b, tuple):
        return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))
    return a == b


def _show(v) -> str:
    if isinstance(v, float):
        return _n(v)
    return " ".join(map(_show, v)) if isinstance(v, tuple) else str(v)


def compare(got: dict[Key, object], want: dict[Key, object]) -> list[str]:
    """One line per constraint that differs: missing, not in the spec, or another value."""
    out = []
    for key in list(want) + [k for k in got if k not in want]:
        what = " ".join(key)
        if key not in got:
            out.append(f"{what}: missing (spec {_show(want[key])})")
        elif key not in want:
            out.append(f"{what}: {_show(got[key])}, not in the spec")
        elif not _same(got[key], want[key]):
            out.append(f"{what}: {_show(got[key])}, spec {_show(want[key])}")
    return out


def check_sdc(spec: dict, sdc_text: str, ports_: list[tuple[str, str]]) -> list[str]:
    """Every constraint of an SDC (ours, or as OpenROAD writes it back) against the spec;
    empty: the same."""
    got, spef = constraints(sdc_text, ports_)
    return compare(got, expected(spec, ports_, list(spec["modes"]))) + [f"read_spef {s}: not in an SDC" for s in spef]


def check_flow_setup(spec: dict, report_log: str) -> list[str]:
    """The flow's own corner against the spec: the Liberty files an ORFS stage read (its log's
    read_liberty lines: the platform's TYP libs, ours among them) are flow_corner's pair, and
    its final report extracted with flow_corner's RC corner (OpenRCX's rules file and model)."""
    c = spec["corners"][spec["flow_corner"]]
    bad = []
    got = sorted(Path(p).name for p in re.findall(r"^read_liberty (?:-\S+ )*(\S+)$", report_log, re.M))
    want = sorted([c["apscan_lib"], c["kit_lib"]])
    if got != want:
        bad.append(f"flow liberty: {', '.join(got) or 'none'}, spec ({spec['flow_corner']}) {', '.join(want)}")
    model = re.findall(r"Defined process_corner \S+ with ext_model_index (\d+)", report_log)
    rules = [Path(p).name for p in re.findall(r"Reading extraction model file (\S+)", report_log)]
    if model != [str(c["rc"]["model"])] or rules != [c["rc"]["rules"]]:
        bad.append(f"flow RC: {rules} model {model}, spec {c['rc']['rules']} model {c['rc']['model']}")
    return bad


def check_sta_setup(spec: dict, scripts: dict[tuple[str, str], str],
                    ports_: list[tuple[str, str]] | None = None) -> list[str]:
    """The sign-off scripts against the spec: one per corner and mode, each with its corner's
    Liberty pair, RC corner and derates, its mode's clocks, delays and case analysis, the loop
    breaks; the corners of one RC corner read one SPEF (the platform has one), others another."""
    ports_ = ports_ if ports_ is not None else ports()
    out = [f"{c} {m}: no script" for c in spec["corners"] for m in spec["modes"] if (c, m) not in scripts]
    spefs: dict[str, set[str]] = {}
    for (c, m), text in scripts.items():
        if c not in spec["corners"] or m not in spec["modes"]:
            out.append(f"{c} {m}: no such corner and mode in the spec")
            continue
        got, spef = constraints(text, ports_)
        out += [f"{c} {m}: {x}" for x in compare(got, expected_sta(spec, ports_, c, m))]
        if len(spef) > 1:
            out.append(f"{c} {m}: reads {len(spef)} SPEF files")
        spefs.setdefault(rc_name(spec, c), set()).add(spef[0] if spef else "no SPEF")
    for rc, files in spefs.items():
        if len(files) > 1:
            out.append(f"RC corner {rc}: read from {len(files)} SPEF sources ({', '.join(sorted(files))})")
    shared = [f for rc, files in spefs.items() for f in files if f != "no SPEF"]
    for f in sorted({f for f in shared if shared.count(f) > 1}):
        out.append(f"SPEF {f}: read for {shared.count(f)} RC corners")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m apscan.flow.blockspec", description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=("sdc", "sta"))
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--corners", nargs="+")
    ap.add_argument("--modes", nargs="+")
    ap.add_argument("--netlist", type=Path, default=VERILOG)
    ap.add_argument("--spef", type=Path)
    a = ap.parse_args(argv)
    spec, ports_ = load(), ports()
    if a.what == "sdc":
        sdc = write_sdc(spec, ports_, a.out / f"{spec['design']}.sdc")
        back = rewrite_sdc(spec, sdc, a.out)
        bad = [f"{p.name}: {x}" for p in (sdc, back) for x in check_sdc(spec, p.read_text(), ports_)]
        print("\n".join(bad) or f"[sdc] {sdc} and OpenROAD's {back.name}: as the spec says")
        return 1 if bad else 0
    runs = [sta(spec, c, m, a.netlist, a.spef, a.out / "sta") for c in a.corners or spec["corners"]
            for m in a.modes or spec["modes"]]
    for r in runs:
        print(f"[sta] {r['corner']} {r['mode']}: {'met' if r['met'] else 'NOT met'}: WNS setup {r['setup_wns_ns']} ns "
              f"({r['setup_violations']} violating), hold {r['hold_wns_ns']} ns ({r['hold_violations']}); "
              f"slew/cap/fanout {r['max_slew_violations']}/{r['max_cap_violations']}/{r['max_fanout_violations']}; "
              f"loops left {r['loops_unbroken']}; unconstrained {r['unconstrained_endpoints']}; "
              f"unannotated {r['unannotated_nets']}")
    bad = check_sta_setup(spec, {(r["corner"], r["mode"]): Path(r["script"]).read_text() for r in runs}, ports_)
    if a.corners or a.modes:  # a part of the sign-off: the scripts not run are not missing
        bad = [x for x in bad if not x.endswith(": no script")]
    print("\n".join(bad) or "[sta] the scripts are as the spec says")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
