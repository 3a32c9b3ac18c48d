"""Verilog views, in the kit's style (sg13g2_stdcell.v): no power ports, gate
primitives and UDPs for the function, a specify block per module.

- views/verilog/apscan.v: one module per cell. The function comes from the
  cell's LibSpec.verilog (the C-element is the UDP apscan_udp_celem, which holds
  state); the specify paths are the Liberty timing arcs (same related pin, same
  `when` as the `if`), $setuphold / $recrem the Liberty constraints and $width the
  min_pulse_width groups. Every number in the specify blocks is read from the committed
  Liberty of DELAY_CORNER (views/lib): a path's (rise, fall) delays are its cell_rise and
  cell_fall at input transition SLEWS[DELAY_SLEW] and output load LOADS[DELAY_LOAD] (an arc
  with one table gives its value to both), a check's limits the rise_ or fall_constraint
  (by the data pin's edge) at the tables' first point, CHECK_POINT. So the Verilog changes
  whenever the Liberty does (tests/test_models.py compares every number with the
  Liberty's). Tap and fill are empty modules, like the kit's sg13g2_fill_N.
- views/verilog/tb_apscan.v: Icarus testbench that drives every model through its
  cell's vectors (Function.steps and the named checks: the scan C-elements through
  the paper's Table 2, scelem.table2_steps, and Algorithm 1, scelem.alg1_steps) and
  checks every output the cell's expect knows after each step.

    python -m apscan.flow.verilog [dir]   (writes both, runs the testbench with iverilog)
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from .. import tools
from ..cells import CELLS
from ..cells import cell as get_cell
from ..cells import scelem
from . import char, libwrite
from .liberty import Cell, Group, LibertyError, read_cell, rows

REPO = Path(__file__).resolve().parents[2]
OUT = REPO / "views" / "verilog"
BUS = re.compile(r"^(\w+)\[(\d+)\]$")
SCAN_CELLS = [c.name for c in scelem.CELLS]
DELAY_CORNER = "tt27"  # the Liberty the specify numbers come from
DELAY_SLEW, DELAY_LOAD = 1, 1  # char.SLEWS[1] = 0.0966 ns (the function bench's), char.LOADS[1] = 0.0234 pF
CHECK_POINT = (0, 0)  # constraint tables: both pins at char.CON_SLEWS[0]; pulse widths at MPW_SLEWS[0]


class VerilogError(RuntimeError):
    pass


def _table(g: Group, kind: str, where: str) -> list[list[float]]:
    """A Liberty table of group g as rows (index_1) of values (index_2)."""
    t = g.sub(kind)
    if len(t) != 1 or "values" not in t[0].attrs:
        raise VerilogError(f"{where}: no {kind} table")
    return rows(t[0])


def _timing(cell: Group, pin: str, related: str, kind: str, when: str | None, where: str) -> Group:
    try:
        return Cell(cell).timing(pin, related, when=when, timing_type=kind)
    except LibertyError as err:
        raise VerilogError(f"{where}: {err}") from None


def _n(x: float) -> str:
    return f"{x:.4f}"


def specify_lines(name: str, lib: Path | None = None) -> list[str]:
    """The specify block's paths and checks of a cell, every number from the Liberty `lib`
    (default: the committed DELAY_CORNER file)."""
    spec = get_cell(name).lib
    lib = lib or libwrite.path(DELAY_CORNER)
    try:
        cell = read_cell(lib, name)
    except (LibertyError, OSError) as err:
        raise VerilogError(f"{lib}: {err}") from None
    lines = []
    for a in (a for a in spec.arcs if a.kind != "passive"):
        where = f"{lib.name} {name} {a.related} -> {a.out}"
        t = _timing(cell, a.out, a.related, a.kind, a.when, where)
        d = {e: _table(t, f"cell_{e}", where)[DELAY_SLEW][DELAY_LOAD] for e in a.out_edges()}
        rise, fall = d.get("rise", d.get("fall")), d.get("fall", d.get("rise"))
        conn = "*>" if BUS.match(a.related) else "=>"  # a bit-select path: full connection (Icarus)
        path = f"({a.related} {conn} {a.out}) = ({_n(rise)}, {_n(fall)});"
        lines.append(f"\t\tif ({vexpr(a.when)}) {path}" if a.when else f"\t\t{path}")
    for p in spec.pulses:
        edge = "posedge" if p.steps[-1][p.pin] == 0 else "negedge"
        where = f"{lib.name} {name} pulse {p.pin}"
        t = _timing(cell, p.pin, p.pin, "min_pulse_width", None, where)
        width = _table(t, "rise_constraint" if edge == "posedge" else "fall_constraint", where)[0][CHECK_POINT[0]]
        lines.append(f"\t\t$width ({edge} {p.pin}, {_n(width)}, 0, notifier);")
    for con in spec.constraints:  # setup and hold / recovery and removal, as the Liberty
        clk = f"{'posedge' if con.kind.endswith('rising') else 'negedge'} {con.related}"
        rising = con.steps[-1][con.pin] == 0
        data = f"{'posedge' if rising else 'negedge'} {con.pin}"
        table = "rise_constraint" if rising else "fall_constraint"
        i, j = CHECK_POINT
        limits = [_table(_timing(cell, con.pin, con.related, kind, None, f"{lib.name} {name} {con.pin}"), table,
                         f"{lib.name} {name} {con.pin} {kind}")[i][j] for kind in (con.kind, char.paired(con.kind))]
        check = "$setuphold" if con.kind.startswith("setup") else "$recrem"
        lines.append(f"\t\t{check} ({clk}, {data}, {_n(limits[0])}, {_n(limits[1])}, notifier);")
    return lines


def _ports(pins: list[str]) -> list[tuple[str, int]]:
    """Pins in order, buses collapsed: [('A', 0), ('SC', 3)] (width 0: scalar)."""
    out: dict[str, int] = {}
    for p in pins:
        m = BUS.match(p)
        name = m.group(1) if m else p
        out[name] = max(out.get(name, 0), int(m.group(2)) + 1 if m else 0)
    return list(out.items())


def vexpr(when: str) -> str:
    """Liberty boolean (!, &, |) -> Verilog (!, &&, ||)."""
    return when.replace("&", " && ").replace("|", " || ").replace("  ", " ").replace("  ", " ")


def module(name: str) -> str:
    c = get_cell(name)
    lib = c.lib
    f = c.function
    outs, ins = (f.outputs, f.inputs) if f else ([], [])
    ports = _ports(outs) + _ports(ins)
    lines = [f"// type: {re.sub(r'_[0-9]+$', '', name.removeprefix('apscan_'))}", "`timescale 1ns/10ps", "`celldefine",
             "//*****************************************************************",
             "//   technology       : SG13G2",
             f"//   module name      : {name}",
             f"//   cell_description : {lib.description}",
             "//*****************************************************************", "",
             f"module {name} ({', '.join(p for p, _ in ports)});", ""]
    for kind, group in (("output", _ports(outs)), ("input", _ports(ins))):
        scal = [p for p, w in group if w == 0]
        if scal:
            lines.append(f"\t{kind} {', '.join(scal)};")
        lines += [f"\t{kind} [{w - 1}:0] {p};" for p, w in group if w]
    if f:
        lines += ["\treg notifier;", "", "\t// Function", "", lib.verilog]
    lines += ["", "\t// Timing", "", "\tspecify"]
    lines += specify_lines(name) if f else []
    lines += ["\tendspecify", "", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def udp_block(udp: str) -> str:
    name = re.search(r"primitive\s+(\w+)", udp).group(1)
    return f"`ifdef _udp_def_{name}_\n`else\n`define _udp_def_{name}_\n{udp}\n`endif\n"


def library(cells=None) -> str:
    cells = [c for c in (cells or CELLS) if get_cell(c).lib is not None]
    udps: list[str] = []
    for c in cells:
        for u in get_cell(c).lib.udps:
            if u not in udps:
                udps.append(u)
    head = ["// Apscan slices for IHP SG13G2: functional models with specify blocks.",
            "// Generated by apscan/flow/verilog.py from the cells' LibSpec; the specify paths",
            "// are the Liberty timing arcs (views/lib). No power ports, as the kit's Verilog.",
            f"// Specify numbers (ns) from views/lib/{libwrite.path(DELAY_CORNER).name}: path delays (rise, fall)",
            f"// are cell_rise and cell_fall at input transition {char.SLEWS[DELAY_SLEW]} ns and load "
            f"{char.LOADS[DELAY_LOAD]} pF; $setuphold / $recrem",
            f"// limits the constraint tables at both slews {char.CON_SLEWS[CHECK_POINT[0]]} ns, $width the "
            f"min_pulse_width at {char.MPW_SLEWS[CHECK_POINT[0]]} ns.", "",
            "`timescale 1ns/10ps", ""]
    return "\n".join(head) + "\n".join(udp_block(u) for u in udps) + "\n" + "\n".join(module(c) for c in cells)


def _vectors(name: str) -> list[tuple[str, list[dict[str, int]]]]:
    """(set name, steps) for the cell's function vectors and its named checks (table2, alg1)."""
    c = get_cell(name)
    return [("function", list(c.function.steps))] + [(k, list(f.steps)) for k, f in c.checks.items()]


def _conn(pins: list[str], vec: str) -> str:
    """Port connections of `pins` to bits of `vec`, buses as concatenations (MSB first)."""
    out = []
    for port, width in _ports(pins):
        if width == 0:
            out.append(f".{port}({vec}[{pins.index(port)}])")
        else:
            bits = ", ".join(f"{vec}[{pins.index(f'{port}[{b}]')}]" for b in range(width - 1, -1, -1))
            out.append(f".{port}({{{bits}}})")
    return ", ".join(out)


def _bitstr(values: list[int]) -> str:
    """Bit i of the Verilog literal is values[i]."""
    return "".join(str(v) for v in reversed(values))


def cell_testbench(name: str, period_ns: float) -> str:
    """tb_<cell>: the model through the cell's vectors; after every step each output the
    cell's expect knows must have its value. Sets `done` and counts `errors`."""
    c = get_cell(name)
    f = c.function
    ins, outs = f.inputs, f.outputs
    rows = []
    for set_name, steps in _vectors(name):
        for k, (st, want) in enumerate(zip(steps, f.expect(steps))):
            rows.append((set_name, k, [st[p] for p in ins], [want.get(p, 0) for p in outs],
                         [int(p in want) for p in outs]))
    n, m = len(ins), len(outs)
    lines = [f"module tb_{name} (output reg done, output reg [31:0] errors);",
             f"\treg [{n - 1}:0] in;", f"\twire [{m - 1}:0] out;",
             f"\treg [{n - 1}:0] vin [0:{len(rows) - 1}];",
             f"\treg [{m - 1}:0] vout [0:{len(rows) - 1}], vknown [0:{len(rows) - 1}];",
             "\tinteger i;", f"\t// inputs: {' '.join(ins)}; outputs: {' '.join(outs)}",
             f"\t{name} dut ({_conn(outs, 'out')}, {_conn(ins, 'in')});", "", "\tinitial begin",
             "\t\tdone = 0;", "\t\terrors = 0;"]
    for i, (_, _, vi, vo, vk) in enumerate(rows):
        lines.append(f"\t\tvin[{i}] = {n}'b{_bitstr(vi)}; vout[{i}] = {m}'b{_bitstr(vo)}; "
                     f"vknown[{i}] = {m}'b{_bitstr(vk)};")
    lines += [f"\t\tfor (i = 0; i < {len(rows)}; i = i + 1) begin", "\t\t\tin = vin[i];",
              f"\t\t\t#{period_ns:g};",
              "\t\t\tif (((out ^ vout[i]) & vknown[i]) !== 0) begin",
              f'\t\t\t\t$display("FAIL {name} vector %0d: in = %b, out = %b, want %b (known %b)",'
              " i, in, out, vout[i], vknown[i]);",
              "\t\t\t\terrors = errors + 1;", "\t\t\tend", "\t\tend"]
    sets = ", ".join(f"{k} {sum(1 for r in rows if r[0] == k)}" for k, _ in _vectors(name))
    lines += [f'\t\tif (errors == 0) $display("PASS {name}: {len(rows)} vectors ({sets})");',
              "\t\tdone = 1;", "\tend", "endmodule", ""]
    return "\n".join(lines)


def testbench(cells=None, period_ns: float = 10.0) -> str:
    """Every cell model with a function through its vectors (the scan C-elements through
    the paper's Table 2 and Algorithm 1 as well); tb_apscan ends with PASS or FAIL."""
    cells = [c for c in (cells or CELLS) if get_cell(c).function is not None and get_cell(c).lib]
    head = ["// Icarus testbench: every Apscan model through its cell's vectors (apscan.cells:",
            "// Function.steps and the named checks, e.g. the scan C-elements' table2 and alg1);",
            "// expected outputs from the cells' expect functions. Generated by apscan/flow/verilog.py.",
            "`timescale 1ns/10ps", ""]
    body = [cell_testbench(c, period_ns) for c in cells]
    top = ["module tb_apscan;", *(f"\twire done{k}; wire [31:0] errors{k};" for k in range(len(cells))),
           *(f"\ttb_{c} t{k} (done{k}, errors{k});" for k, c in enumerate(cells)), "\tinitial begin",
           f"\t\twait ({' && '.join(f'done{k}' for k in range(len(cells)))});",
           f"\t\tif ({' + '.join(f'errors{k}' for k in range(len(cells)))} == 0)",
           f'\t\t\t$display("PASS tb_apscan: {len(cells)} models");',
           f'\t\telse $display("FAIL tb_apscan: %0d mismatches", {" + ".join(f"errors{k}" for k in range(len(cells)))});',
           "\t\t$finish;", "\tend", "endmodule", ""]
    return "\n".join(head + body + top)


def run_testbench(model: Path, tb: Path, work: Path) -> tuple[bool, str]:
    """Compile with iverilog (-gspecify: the specify paths' delays apply; Icarus warns that
    it skips the timing checks) and run with vvp; (passed, output). Passed: tb_apscan says
    PASS and no line says FAIL."""
    work.mkdir(parents=True, exist_ok=True)
    exe = work / "tb_apscan.vvp"
    comp = tools.run(["iverilog", "-g2005", "-gspecify", "-o", str(exe), "-s", "tb_apscan", str(model), str(tb)])
    if comp.returncode != 0:
        return False, comp.stdout + comp.stderr
    sim = tools.run(["vvp", "-n", str(exe)])
    text = comp.stderr + sim.stdout + sim.stderr
    ok = sim.returncode == 0 and "PASS tb_apscan" in sim.stdout and "FAIL" not in text
    return ok, text


def write(out_dir: Path = OUT) -> list[Path]:
    out_dir.mkdir(parents=True, exist_ok=True)
    files = {out_dir / "apscan.v": library(), out_dir / "tb_apscan.v": testbench()}
    for path, text in files.items():
        tmp = path.with_suffix(".part")
        tmp.write_text(text)
        tmp.replace(path)
    return list(files)


def main(argv: list[str]) -> int:
    out = Path(argv[0]) if argv else OUT
    for p in write(out):
        print(p)
    ok, text = run_testbench(out / "apscan.v", out / "tb_apscan.v", REPO / "build" / "verilog")
    print(next((ln for ln in text.splitlines() if ln.startswith("PASS tb_apscan")), "no PASS line"))
    if not ok:
        print(text, file=sys.stderr)
        print("error: the Verilog testbench failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
