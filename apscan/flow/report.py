"""reports/cells.md: each cell's numbers beside its nearest kit cell, same bench.

Our cells: devices from the CDL, area from the slice outline, delays and
leakage from the function bench on the extracted netlist (build/cells/*/sim).
Kit cells: extracted from the kit layout with the same kpex run and measured
with the same Bench, slew, load and corners.
"""
from __future__ import annotations

import dataclasses
import json
import sys
from pathlib import Path

from .. import kit
from .. import template as T
from ..cells import CELLS
from ..cells.base import Function
from . import cdl, function, kitref, latchrep
from .bench import Arc
from .cell import paths, results

REPO = Path(__file__).resolve().parents[2]
REPORT = REPO / "reports" / "cells.md"
CORNERS = kit.CI_CORNERS


def _latch(steps):
    q, out = 0, []
    for st in steps:
        q = st["D"] if st["GATE"] else q
        out.append({"Q": q})
    return out


# Kit neighbours with devices, driven like our cells (same slew, load, corners).
KIT_FUNCTIONS: dict[str, Function] = {
    "sg13g2_dlhq_1": Function(
        inputs=["D", "GATE"], outputs=["Q"],
        steps=[{"D": d, "GATE": g} for d, g in
               [(0, 1), (1, 1), (0, 1), (0, 0), (1, 0), (1, 1), (1, 0), (0, 0), (0, 1)]],
        expect=_latch,
        arcs=[Arc("d_r", 1, "D", "Q", "rise", "rise"), Arc("d_f", 2, "D", "Q", "fall", "fall"),
              Arc("g_r", 5, "GATE", "Q", "rise", "rise"), Arc("g_f", 8, "GATE", "Q", "rise", "fall")],
        report={"D->Q rise": ("d_r", "delay"), "D->Q fall": ("d_f", "delay"),
                "GATE->Q rise": ("g_r", "delay"), "GATE->Q fall": ("g_f", "delay"),
                "Q t_r": ("d_r", "transition"), "Q t_f": ("d_f", "transition")}),
    # the scan C-elements' neighbour: the kit's scan flop on the latch report's flop vectors
    "sg13g2_sdfrbpq_1": dataclasses.replace(
        latchrep.flop_case("sg13g2_sdfrbpq_1").function,
        report={"CLK->Q rise": ("ck_r", "delay"), "CLK->Q fall": ("ck_f", "delay"),
                "Q t_r": ("ck_r", "transition"), "Q t_f": ("ck_f", "transition")}),
}
# our cells measured beside their kit neighbours on the latch and clock benches instead
ON_LATCH_BENCHES = {ours.cell for ours, _ in latchrep.cases()}


def measure_kit(cell: str, corner: str) -> dict:
    f = KIT_FUNCTIONS[cell]
    work = kitref.OUT / cell / "neighbour"
    net, rc = kitref.extracted(cell)
    res, bad, leak = function.measure(cell, net, f, corner, work)
    ps = {col: (getattr(res, what)(arc) or float("nan")) * 1e12 for col, (arc, what) in f.report.items()}
    return {"ps": ps, "failures": bad, "leakage_nA": {"mean": 1e9 * sum(leak) / len(leak)}, "rc": rc}


def _fmt(v) -> str:
    return "-" if v is None else f"{v:.1f}"


def cell_rows() -> list[str]:
    lines = ["| cell | devices | width | area um2 | corner | " +
             " | ".join(f"{c} ps" for c in ("t_r", "t_f", "tda_r", "tda_f", "tdb_r", "tdb_f")) +
             " | leakage nA (mean) |", "|---" * 12 + "|"]
    for name, c in CELLS.items():
        w = c.spec().width
        p = paths(name)
        n_dev = len(cdl.devices(p["cdl"])) if p["cdl"].exists() else None
        area = w * T.HEIGHT
        res = results(name)
        corners = [k for k in CORNERS if k in res] if c.function else []
        if not corners:
            lines.append(f"| {name} | {n_dev} | {w / T.SITE_W:.0f} sites | {area:.2f} | - |"
                         + " - |" * 6 + " - |")
        for k in corners:
            r = res[k]
            lines.append(f"| {name} | {n_dev} | {w / T.SITE_W:.0f} sites | {area:.2f} | {k} | " +
                         " | ".join(_fmt(r["ps"].get(col)) for col in
                                    ("t_r", "t_f", "tda_r", "tda_f", "tdb_r", "tdb_f")) +
                         f" | {r['leakage_nA']['mean']:.2f} |")
    return lines


def kit_rows() -> list[str]:
    lines = ["| our cell | nearest kit cell | devices | width | area um2 | corner | measured (ps) "
             "| leakage nA (mean) |", "|---" * 8 + "|"]
    for name, c in CELLS.items():
        kc = c.kit_neighbour
        if not kc:
            continue
        w, h = kit.stdcell_size(kc)
        head = f"| {name} | {kc} | {kit.stdcell_devices(kc)} | {w / T.SITE_W:.0f} sites | {w * h:.2f} |"
        if name in ON_LATCH_BENCHES:
            lines.append(head + " - | on the latch and clock benches: reports/latch_clock.md | - |")
            continue
        if kc not in KIT_FUNCTIONS:
            lines.append(head + f" - | {'no devices' if not kit.stdcell_devices(kc) else 'not measured'} | - |")
            continue
        for k in CORNERS:
            print(f"[report] {kc} {k}", flush=True)
            r = measure_kit(kc, k)
            meas = ", ".join(f"{col} {_fmt(v)}" for col, v in r["ps"].items())
            if not r["rc"]:
                meas += " (kit layout extracted CC only: kpex rejects its RC network)"
            if r["failures"]:
                meas += f" (FUNCTION FAILED at steps {r['failures']})"
            lines.append(head + f" {k} | {meas} | {r['leakage_nA']['mean']:.2f} |")
    return lines


def write(path: Path = REPORT) -> None:
    lines = [
        "# Cells",
        "",
        "Regenerated by `make` (`python -m apscan.flow.report`). Our delays come from the "
        "function bench on the klayout-pex 2.5D RC netlist of each slice "
        f"(input slew {function.SLEW * 1e12:.1f} ps 20-80 %, load {function.LOAD * 1e15:.0f} fF, "
        "corners tt27 = mos_tt 1.20 V 27 C, ss125 = mos_ss 1.08 V 125 C). Paper definitions: "
        "t_r/t_f are 10-90 % output transitions with both inputs switching together; "
        "tda_r/tdb_r are 50 %-50 % delays from A (B) rising with the other input at 1, "
        "tda_f/tdb_f from A (B) falling with the other at 0. Leakage is the supply current "
        "settled at the end of every input state (from the first step at which every storage "
        "node has been written), averaged over the states. Areas are slice "
        "outlines (height 7.56 um, two kit rows).",
        "",
        *cell_rows(),
        "",
        "## Nearest kit cells, measured on the same bench",
        "",
        "Kit cells are extracted from the kit's layout with the same kpex 2.5D RC run and driven "
        "by the same Bench (slew, load, corners); areas are the kit's LEF outlines (height 3.78 um). "
        "The kit has no C-element: its nearest state-holding cell is the D latch sg13g2_dlhq_1, "
        "and the scan C-elements' is the scan flop sg13g2_sdfrbpq_1 (CLK -> Q). "
        "The kit has no tap cell: taps and fills sit beside the kit's fills.",
        "",
        *kit_rows(),
        "",
        "The bench itself is checked against the kit's Liberty in reports/bench_proof.md.",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".part")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(path)


def main() -> int:
    write()
    write_scan()
    print(REPORT.read_text())
    return 0



# --- reports/scan_celement.md ----------------------------------------------------------
SCAN_REPORT = REPO / "reports" / "scan_celement.md"
SCAN_CELLS = ("apscan_celem_1", "apscan_scelem_after_1", "apscan_scelem_before_1")
# Iwata et al., the source paper's 0.18 um prototype, 1.8 V: Table 3 (ps) and Table 4 (um2); context only
PAPER = {
    "apscan_celem_1": dict(devices=8, area=113.21, t_r=72, t_f=126, tda_r=101, tdb_r=113, tda_f=376, tdb_f=350),
    "apscan_scelem_after_1": dict(devices=42, area=651.27, t_r=42, t_f=29, tda_r=843, tdb_r=811, tda_f=316, tdb_f=308),
    "apscan_scelem_before_1": dict(devices=44, area=949.22, t_r=96, t_f=155, tda_r=311, tdb_r=316, tda_f=589, tdb_f=559),
}
COLS = ("t_r", "t_f", "tda_r", "tda_f", "tdb_r", "tdb_f")


def _ours(name: str) -> tuple[int, float, dict]:
    n_dev = len(cdl.devices(paths(name)["cdl"]))
    w = CELLS[name].spec().width
    return n_dev, w, results(name)


def scan_rows() -> list[str]:
    lines = ["| cell | devices | width | area um2 | corner | " + " | ".join(f"{c} ps" for c in COLS) + " |",
             "|---" * 11 + "|"]
    for name in SCAN_CELLS:
        n_dev, w, res = _ours(name)
        for k in CORNERS:
            if k not in res:
                continue
            lines.append(f"| {name} | {n_dev} | {w:.2f} um ({w / T.SITE_W:.0f} sites) | {w * T.HEIGHT:.1f} | {k} | "
                         + " | ".join(_fmt(res[k]["ps"].get(c)) for c in COLS) + " |")
    return lines


def overhead_rows() -> list[str]:
    base_dev, base_w, base = _ours("apscan_celem_1")
    lines = ["| scan cell | corner | devices ratio | area ratio | tda_r ratio | tda_f ratio | "
             "paper devices ratio | paper area ratio | paper tda_r ratio | paper tda_f ratio |",
             "|---" * 10 + "|"]
    p0 = PAPER["apscan_celem_1"]
    for name in SCAN_CELLS[1:]:
        n_dev, w, res = _ours(name)
        p = PAPER[name]
        for k in CORNERS:
            if k not in res or k not in base:
                continue
            r = lambda c: res[k]["ps"][c] / base[k]["ps"][c]  # noqa: E731
            lines.append(f"| {name} | {k} | {n_dev / base_dev:.2f} | {w / base_w:.2f} | {r('tda_r'):.2f} | "
                         f"{r('tda_f'):.2f} | {p['devices'] / p0['devices']:.2f} | {p['area'] / p0['area']:.2f} | "
                         f"{p['tda_r'] / p0['tda_r']:.2f} | {p['tda_f'] / p0['tda_f']:.2f} |")
    return lines


def paper_rows() -> list[str]:
    lines = ["| cell (paper) | devices | area um2 | " + " | ".join(f"{c} ps" for c in COLS) + " |",
             "|---" * 9 + "|"]
    for name, p in PAPER.items():
        lines.append(f"| {name} ({'original' if 'celem' in name and 'scelem' not in name else name.split('_')[2]}) "
                     f"| {p['devices']} | {p['area']:.1f} | " + " | ".join(str(p[c]) for c in COLS) + " |")
    return lines


def checks_rows() -> list[str]:
    lines = ["| cell | check | corner | steps | result |", "|---|---|---|---|---|"]
    for name in SCAN_CELLS[1:]:
        for check in CELLS[name].checks:
            for p in sorted((REPO / "build" / "cells" / name / "sim" / check).glob("*.json")):
                r = json.loads(p.read_text())
                lines.append(f"| {name} | {check} | {r['corner']} | {r['steps']} | "
                             + ("pass" if not r["failures"] else f"FAIL ({len(r['failures'])})") + " |")
    return lines


def write_scan(path: Path = SCAN_REPORT) -> None:
    hold = REPO / "reports" / "hold.md"
    lines = [
        "# Scan C-elements",
        "",
        "Regenerated by `make` (`python -m apscan.flow.report`). Our numbers: klayout-pex 2.5D RC "
        "netlists of the slices, ngspice with the kit's models, input slew "
        f"{function.SLEW * 1e12:.1f} ps (20-80 %), load {function.LOAD * 1e15:.0f} fF. Definitions as the "
        "paper's: t_r / t_f 10-90 % with A and B switching together; tda_r / tdb_r 50 %-50 % from A (B) "
        "rising with the other input at 1; tda_f / tdb_f falling with the other at 0 (a C-element only "
        "falls on (0,0)). Scan cells measured in functional mode (SC = 000).",
        "",
        *scan_rows(),
        "",
        "## Overhead against apscan_celem_1 (the paper's measures)",
        "",
        *overhead_rows(),
        "",
        "## The source paper's 0.18 um prototype (context only, never pass marks)",
        "",
        *paper_rows(),
        "",
        "Device counts: SC_INV + CTRL share transistors between the a-bar and b-bar networks "
        "(docs/scan_logic.md): 30 devices where the paper has 32, so after = 40 and before = 42 "
        "(paper 42 and 44).",
        "",
        "## Scan-code and Algorithm 1 checks on the extracted netlists",
        "",
        *checks_rows(),
        "",
        "table2: every SC code from both stored values (every A,B for 000, SI = 0 and 1 for 011), "
        "each reached through Hamming-distance-1 code changes. alg1: the paper's Algorithm 1 "
        "lines 1-7 with 101 and 001 inserted between line 6 (ends at 100) and line 7 (011).",
        "",
        "## Hold margins",
        "",
        hold.read_text().split("\n", 2)[-1] if hold.exists() else "Run `make hold` (reports/hold.md).",
    ]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
