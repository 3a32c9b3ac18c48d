"""Datasheets: docs/datasheets/<cell>.md and <cell>.png, one page per cell.

Every number comes from the committed Liberty files (views/lib, all five corners)
and the build (GDS, CDL): pins with their capacitance, the function as the
Liberty states it, area and devices, and per corner the delay, output slew and
internal energy of every timing arc at one table point, setup / hold and minimum
pulse widths at another, and the leakage. The PNG is the layout (the kit's layer
colours) beside a plot of delay against load at tt 1.20 V 27 C; <cell>_sym.svg is
the xschem symbol, exported by xschem.

    python -m apscan.flow.datasheet [cell ...]
"""
from __future__ import annotations

import io
import sys
from pathlib import Path

from .. import kit, tools
from ..cells import CELLS
from ..cells import cell as get_cell
from . import cdl, char, libwrite
from .cell import BUILD, paths
from .liberty import Group, LibertyError, pins, read_cell, rows

REPO = Path(__file__).resolve().parents[2]
OUT = REPO / "docs" / "datasheets"
SI, LI = 1, 2  # NLDM table point: input slew 0.0966 ns, load 0.039 pF
CI = 0  # constraint / pulse table point: 0.0186 ns on both pins
PNG_LIMIT = 100_000  # bytes


class DatasheetError(RuntimeError):
    pass


def lib_cell(corner: str, name: str) -> Group:
    path = libwrite.path(corner)
    if not path.exists():
        raise DatasheetError(f"{path} missing: run `make lib` first")
    try:
        return read_cell(path, name)
    except LibertyError as err:
        raise DatasheetError(str(err)) from None


def arc_values(g: Group) -> dict[str, dict[str, float]]:
    """'A->Z' (with ' when <cond>' for a conditional arc: a pin may have several to one output)
    -> {quantity: value} at the NLDM point, for one corner's cell group."""
    out: dict[str, dict[str, float]] = {}
    for pin in g.sub("pin"):
        power = {(p.attrs.get("related_pin"), p.attrs.get("when")): p for p in pin.sub("internal_power")}
        for t in pin.sub("timing"):
            if not (t.sub("cell_rise") or t.sub("cell_fall")):
                continue  # a constraint or pulse width: check_values
            when = t.attrs.get("when")
            key = f"{t.attrs['related_pin']}->{pin.args[0]}" + (f" when {when}" if when else "")
            if key in out:
                raise DatasheetError(f"{g.args[0]}: two timing groups {key}")
            row = out.setdefault(key, {})
            for kind, label in (("cell_rise", "delay rise (ps)"), ("cell_fall", "delay fall (ps)"),
                                ("rise_transition", "slew rise (ps)"), ("fall_transition", "slew fall (ps)")):
                if t.sub(kind):
                    row[label] = 1e3 * rows(t.sub(kind)[0])[SI][LI]
            pw = power.get((t.attrs["related_pin"], when))
            for kind, label in (("rise_power", "energy rise (fJ)"), ("fall_power", "energy fall (fJ)")):
                if pw is not None and pw.sub(kind):
                    row[label] = 1e3 * rows(pw.sub(kind)[0])[SI][LI]
    return out


def check_values(g: Group) -> dict[str, float]:
    """'setup_falling D / G rise (ps)' etc. and min pulse widths at the constraint point."""
    out = {}
    for pin in pins(g):
        for t in pin.sub("timing"):
            kind = t.attrs.get("timing_type", "")
            for edge in ("rise", "fall"):
                tg = t.sub(f"{edge}_constraint")
                if not tg:
                    continue
                grid = rows(tg[0])
                if kind == "min_pulse_width":
                    level = "high" if edge == "rise" else "low"
                    out[f"min pulse {pin.args[0]} {level} (ps)"] = 1e3 * grid[0][CI]
                else:
                    out[f"{kind} {pin.args[0]} {edge} / {t.attrs['related_pin']} (ps)"] = 1e3 * grid[CI][CI]
    return out


def devices(name: str, build: Path = BUILD) -> int:
    src = paths(name, build)["cdl"]
    if not src.exists():
        raise DatasheetError(f"{src} missing: build {name} first (make cell CELL={name})")
    return len(cdl.devices(src))


def pin_table(name: str, g: Group) -> list[str]:
    c = get_cell(name)
    spec = c.spec()
    lines = ["| pin | direction | capacitance at tt (fF) | notes |", "|---|---|---|---|"]
    for p in pins(g):
        a = p.attrs
        notes = [f"{k}" for k in ("clock", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin",
                                  "clock_gate_out_pin") if a.get(k) == "true"]
        for k in ("function", "state_function"):
            if k in a:
                notes.append(f"{k} {a[k]}")
        if spec.si_net == p.args[0]:
            notes.append("scan in, left edge")
        if spec.so_net == p.args[0]:
            notes.append("also scan out (SO), right edge")
        cap = f"{1e3 * float(a['capacitance']):.2f}" if "capacitance" in a else ""
        if a.get("direction") == "internal":
            continue
        lines.append(f"| {p.args[0]} | {a.get('direction', '')} | {cap} | {', '.join(notes)} |")
    lines += ["| VDD | power | | rail at y = 3.78 um |", "| VSS | ground | | rails at y = 0 and 7.56 um |"]
    return lines


def corner_table(rows: dict[str, dict[str, float]]) -> list[str]:
    names = [char.corner_name(c) for c in char.CORNERS]
    lines = ["| | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for label, per in rows.items():
        lines.append(f"| {label} | " + " | ".join(f"{per[c]:.4g}" if c in per else "" for c in char.CORNERS) + " |")
    return lines


def function_text(name: str) -> list[str]:
    lib = get_cell(name).lib
    text = [lib.state] if lib.state else []
    text += [f"{pin}: {attr} \"{expr}\"" for pin, (attr, expr) in lib.functions.items()]
    return ["```", *text, "```"] if text else []


def plot(name: str, png: Path) -> Path:
    """Layout picture beside delay vs load at tt27 (input slew SLEWS[SI])."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.pyplot as plt

    from .render import render

    gds = paths(name)["gds"]
    if not gds.exists():
        raise DatasheetError(f"{gds} missing: build {name} first")
    lay_png = REPO / "build" / "datasheets" / f"{name}_layout.png"
    render(gds, lay_png, 300, 420)
    timed = get_cell(name).function is not None
    fig, axes = plt.subplots(1, 2 if timed else 1, figsize=(7.5 if timed else 3.0, 3.4), dpi=72,
                             gridspec_kw={"width_ratios": [1, 1.6]} if timed else None)
    ax_l = axes[0] if timed else axes
    ax_l.imshow(mpimg.imread(str(lay_png)))
    ax_l.set_axis_off()
    ax_l.set_title(f"{name} layout", fontsize=8)
    if timed:
        ax = axes[1]
        g = lib_cell("tt27", name)
        for pin in g.sub("pin"):
            for t in pin.sub("timing"):
                for kind, style in (("cell_rise", "-"), ("cell_fall", "--")):
                    if t.sub(kind):
                        ax.plot(char.LOADS, [1e3 * v for v in rows(t.sub(kind)[0])[SI]], style, marker=".",
                                label=f"{t.attrs['related_pin']}->{pin.args[0]} {kind[5:]}")
        ax.set_xlabel("load (pF)", fontsize=8)
        ax.set_ylabel(f"delay (ps), input slew {char.SLEWS[SI]} ns", fontsize=8)
        ax.set_title(f"tt 1.20 V 27 C", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=72)
    plt.close(fig)
    data = buf.getvalue()
    if len(data) > PNG_LIMIT:
        raise DatasheetError(f"{png.name}: {len(data)} bytes, over {PNG_LIMIT}")
    png.parent.mkdir(parents=True, exist_ok=True)
    tmp = png.with_suffix(".part")
    tmp.write_bytes(data)
    tmp.replace(png)
    return png


def symbol(name: str, svg: Path) -> Path:
    """The xschem symbol as SVG (xschem's own export, no X display), on a white page."""
    sym = REPO / "xschem" / f"{name}.sym"
    tmp = svg.with_suffix(".part.svg")
    svg.parent.mkdir(parents=True, exist_ok=True)
    proc = tools.run(["xschem", "-x", "-q", "--svg", "--plotfile", str(tmp), str(sym)], cwd=tmp.parent)
    if proc.returncode != 0 or not tmp.exists():
        raise DatasheetError(f"xschem could not export {sym}: {proc.stderr.strip()[-300:]}")
    text = tmp.read_text()
    text = text.replace("fill: #000000;", "fill: #ffffff;", 1)  # layer 0 is the page background
    text = text.replace('fill="#cccccc"', 'fill="#000000"').replace(">@symname<", f">{name}<")
    text = text.replace(">@name<", "><")
    svg.write_text(text)
    tmp.unlink()
    return svg


def page(name: str, build: Path = BUILD) -> str:
    c = get_cell(name)
    per = {corner: lib_cell(corner, name) for corner in char.CORNERS}
    g = per["tt27"]
    width = c.spec().width
    n_dev = devices(name, build)
    lines = [f"# {name}", "", c.lib.description[:1].upper() + c.lib.description[1:] + ".", "",
             f"![{name}]({name}.png)", "", f'<img src="{name}_sym.svg" width="240" alt="{name} symbol">', "",
             f"Schematic and symbol: [xschem/{name}.sch](../../xschem/{name}.sch), "
             f"[xschem/{name}.sym](../../xschem/{name}.sym). Views: views/cdl/apscan.cdl, views/lef/apscan.lef, "
             "views/verilog/apscan.v, views/lib/apscan_<corner>.lib.", "",
             "## Size", "",
             f"{width:.2f} x 7.56 um ({round(width / 0.48)} sites), area {float(g.attrs['area']):.4f} um2, "
             f"{n_dev} transistors" + (" (no devices: rails, wells and taps only)" if not n_dev else "") + ".",
             "", "## Pins", "", *pin_table(name, g), ""]
    if c.function is None:
        attrs = ", ".join(f"{k} : {v}" for k, v in c.lib.cell_attrs.items())
        return "\n".join(lines + ["## Liberty", "", f"Physical only: area and power pins ({attrs}).", ""])
    lines += ["## Function", "", *function_text(name), ""]
    arcs: dict[str, dict[str, float]] = {}
    checks: dict[str, dict[str, float]] = {}
    leak: dict[str, dict[str, float]] = {"leakage, mean over states (nW)": {}}
    for corner, cg in per.items():
        for arc, q in arc_values(cg).items():
            for label, v in q.items():
                arcs.setdefault(f"{arc} {label}", {})[corner] = v
        for label, v in check_values(cg).items():
            checks.setdefault(label, {})[corner] = v
        leak["leakage, mean over states (nW)"][corner] = 1e-3 * float(cg.attrs["cell_leakage_power"])
    lines += ["## Timing, energy and leakage at the five corners", "",
              f"Arcs at input slew {char.SLEWS[SI]} ns (20-80 %) and load {char.LOADS[LI]} pF; delay 50 %-50 %, "
              "slew 20-80 %, internal energy per output edge (the load's C V^2 / 2 not included).", "",
              *corner_table(arcs), ""]
    if checks:
        lines += [f"Constraints and minimum pulse widths at {char.CON_SLEWS[CI]} ns on both pins "
                  "(a negative hold: the data may change before the clock edge).", "", *corner_table(checks), ""]
    lines += [*corner_table(leak), ""]
    return "\n".join(lines)


def write(name: str, out_dir: Path = OUT) -> list[Path]:
    get_cell(name)
    md = out_dir / f"{name}.md"
    text = page(name)
    png = plot(name, out_dir / f"{name}.png")
    svg = symbol(name, out_dir / f"{name}_sym.svg")
    out_dir.mkdir(parents=True, exist_ok=True)
    tmp = md.with_suffix(".part")
    tmp.write_text(text)
    tmp.replace(md)
    return [md, png, svg]


def main(argv: list[str]) -> int:
    try:
        for name in argv or list(CELLS):
            for p in write(name):
                print(p)
    except (DatasheetError, kit.KitError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
