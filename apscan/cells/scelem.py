"""Scan C-element slices (the paper's Fig. 6): apscan_scelem_after_1 and _before_1.

Scan control logic (docs/scan_logic.md): SC_INV makes sc2_n, sc1_n, sc0_n;
CTRL makes an = not a, bn = not b as static CMOS with shared transistors:
    a = SC1 (SC0' + SC2 + SI) + SC2' SC0' A        b = SC0 (SC1' + SC2 + SI) + SC2' SC1' B
Pull-down: node m shared by both (legs sc0_n, sc1_n, SC[2], SI), plus the series
chains sc2_n-sc0_n-A and sc2_n-sc1_n-B. Pull-up: the chain SI-SC[2] to node q
shared by both, legs sc0_n (to ma) and sc1_n (to mb), SC[1] and SC[0] from VDD,
and the parallel groups (sc2_n, sc0_n, A) and (sc2_n, sc1_n, B). 30 devices.

after (Fig. 6a, 40 devices): an, bn drive the C-element, an inverter after it gives Z.
before (Fig. 6b, 42): two inverters restore a, b in front of the C-element.

Sizes (um, L 0.13): SC_INV N 0.52 / P 0.78 (each drives 4-6 gates; SC is
quasi-static); CTRL NMOS 0.74 (the kit inv_1 NMOS, up to 3 in series); CTRL PMOS
1.24, the row's maximum, because the pull-up has up to 4 in series; the
C-element as apscan_celem_1; restoring inverters N 0.52 / P 0.78; the output
inverter N 0.74 / P 1.12 (kit inv_1: Z drives like a _1 output).

Layout: the lower half holds CTRL (12 NMOS, 12 PMOS), the upper half SC_INV,
the C-element and the inverters; apscan.layout.place finds the columns and
the first placement that the slice router completes is kept.
"""
from __future__ import annotations

import functools

from .. import template as T
from ..flow.bench import Arc
from ..layout.build import placed_slice
from ..layout.place import Mos
from ..layout.slice import SliceSpec
from .base import Cell, Function, LibSpec, PulseWidth, TimingArc
from .celem import c_element

PINS = {"A": "input", "B": "input", "SI": "input", "SC[2]": "input", "SC[1]": "input",
        "SC[0]": "input", "Z": "output"}
LANES = {"SC[2]": "SC[2]", "SC[1]": "SC[1]", "SC[0]": "SC[0]"}

WN_INV, WP_INV = 0.52, 0.78
WN_CTRL, WP_CTRL = 0.74, 1.24
CELEM = dict(sn=0.74, sp=1.24, wn=0.74, wp=1.12, kn=0.15, kp=0.15)


def inverter(name: str, a: str, y: str, wn: float, wp: float) -> list[Mos]:
    return [Mos(f"MN{name}", "n", y, a, "VSS", wn), Mos(f"MP{name}", "p", y, a, "VDD", wp)]


def sc_inv() -> list[Mos]:
    return [m for k in (2, 1, 0) for m in inverter(f"I{k}", f"SC[{k}]", f"sc{k}_n", WN_INV, WP_INV)]


def ctrl() -> list[Mos]:
    n = [("NA1", "an", "SC[1]", "m"), ("NB1", "bn", "SC[0]", "m"), ("NM0", "m", "sc0_n", "VSS"),
         ("NM1", "m", "sc1_n", "VSS"), ("NM2", "m", "SC[2]", "VSS"), ("NMI", "m", "SI", "VSS"),
         ("NA2", "an", "sc2_n", "k1"), ("NA3", "k1", "sc0_n", "k2"), ("NA4", "k2", "A", "VSS"),
         ("NB2", "bn", "sc2_n", "k3"), ("NB3", "k3", "sc1_n", "k4"), ("NB4", "k4", "B", "VSS")]
    p = [("PQ1", "q1", "SI", "VDD"), ("PQ", "q", "SC[2]", "q1"), ("PQA", "ma", "sc0_n", "q"),
         ("PQB", "mb", "sc1_n", "q"), ("PSA", "ma", "SC[1]", "VDD"), ("PSB", "mb", "SC[0]", "VDD"),
         ("PA2", "an", "sc2_n", "ma"), ("PA3", "an", "sc0_n", "ma"), ("PA4", "an", "A", "ma"),
         ("PB2", "bn", "sc2_n", "mb"), ("PB3", "bn", "sc1_n", "mb"), ("PB4", "bn", "B", "mb")]
    return ([Mos(f"M{k}", "n", d, g, s, WN_CTRL) for k, d, g, s in n]
            + [Mos(f"M{k}", "p", d, g, s, WP_CTRL) for k, d, g, s in p])


def c_elem(a: str, b: str, out: str) -> list[Mos]:
    """Martin C-element: stacks drive x, inverter x -> out, keeper out -> x."""
    c = CELEM
    return [Mos("MNS1", "n", "n1", a, "VSS", c["sn"]), Mos("MNS2", "n", "x", b, "n1", c["sn"]),
            Mos("MPS1", "p", "p1", a, "VDD", c["sp"]), Mos("MPS2", "p", "x", b, "p1", c["sp"]),
            *inverter("O", "x", out, c["wn"], c["wp"]),
            Mos("MNK", "n", "x", out, "VSS", c["kn"]), Mos("MPK", "p", "x", out, "VDD", c["kp"])]


def devices(variant: str) -> tuple[list[Mos], list[Mos]]:
    """(lower half, upper half) transistors."""
    if variant == "after":
        upper = sc_inv() + c_elem("an", "bn", "zc") + inverter("Z", "zc", "Z", 0.74, 1.12)
    elif variant == "before":
        # restored a, b are ar, br: SPICE is case-blind and A, B are pins
        upper = (sc_inv() + inverter("RA", "an", "ar", WN_INV, WP_INV)
                 + inverter("RB", "bn", "br", WN_INV, WP_INV) + c_elem("ar", "br", "Z"))
    else:
        raise T.TemplateError(f"unknown scan C-element variant {variant!r} (after, before)")
    return ctrl(), upper


@functools.cache
def scelem_spec(variant: str, drive: int = 1) -> SliceSpec:
    T.check_drive(drive)
    if drive != 1:
        raise T.TemplateError(f"apscan_scelem_{variant} has no drive {drive}; it has [1]")
    lower, upper = devices(variant)
    return placed_slice(f"apscan_scelem_{variant}_{drive}", lower, upper, PINS,
                        si="SI", so="Z", lanes=LANES)


def table2(sc: int, a_in: int, b_in: int, si: int) -> tuple[int, int]:
    """The paper's Table 2: (a, b) for SC[2:0] = sc."""
    return {0b000: (a_in, b_in), 0b001: (0, 1), 0b010: (1, 0), 0b011: (si, si),
            0b100: (0, 0), 0b101: (0, 1), 0b110: (1, 0), 0b111: (1, 1)}[sc]


def settle(steps: list[dict[str, int]], z0: int = 0) -> list[dict[str, int]]:
    out, z = [], z0
    for st in steps:
        sc = st["SC[2]"] << 2 | st["SC[1]"] << 1 | st["SC[0]"]
        a, b = table2(sc, st["A"], st["B"], st["SI"])
        z = c_element(a, b, z)
        out.append({"Z": z})
    return out


def _st(sc: str, ab: str = "00", si: int = 0) -> dict[str, int]:
    return {"SC[2]": int(sc[0]), "SC[1]": int(sc[1]), "SC[0]": int(sc[2]),
            "A": int(ab[0]), "B": int(ab[1]), "SI": si}


# Functional mode (SC=000) like apscan_celem_1, so tda/tdb compare directly.
AB = ["00", "01", "11", "10", "00", "10", "11", "01", "00", "11", "00"]
FUNCTION = Function(
    inputs=["A", "B", "SI", "SC[2]", "SC[1]", "SC[0]"], outputs=["Z"],
    steps=[_st("000", ab) for ab in AB],
    expect=settle,
    arcs=[Arc("tda_r", 2, "A", "Z", "rise", "rise"), Arc("tda_f", 4, "A", "Z", "fall", "fall"),
          Arc("tdb_r", 6, "B", "Z", "rise", "rise"), Arc("tdb_f", 8, "B", "Z", "fall", "fall"),
          Arc("both_r", 9, "A", "Z", "rise", "rise"), Arc("both_f", 10, "A", "Z", "fall", "fall")],
    report={"t_r": ("both_r", "transition"), "t_f": ("both_f", "transition"),
            "tda_r": ("tda_r", "delay"), "tda_f": ("tda_f", "delay"),
            "tdb_r": ("tdb_r", "delay"), "tdb_f": ("tdb_f", "delay")},
)

SET = {0: "100", 1: "111"}
HOLDS = ("001", "010", "101", "110")


def _hamming(a: str, b: str) -> int:
    return sum(x != y for x, y in zip(a, b))


def safe_path(src: str, dst: str, z: int) -> list[str]:
    """SC codes from src to dst, one bit at a time, passing only through codes
    that keep the stored value z (holds and z's own set code)."""
    ok = set(HOLDS) | {SET[z], dst}
    frontier, seen = [[src]], {src}
    while frontier:
        path = frontier.pop(0)
        if path[-1] == dst:
            return path[1:]
        for c in sorted(ok - seen):
            if _hamming(c, path[-1]) == 1:
                seen.add(c)
                frontier.append(path + [c])
    raise ValueError(f"no safe SC path {src} -> {dst}")


def table2_steps() -> list[dict[str, int]]:
    """Every SC code from both stored values (and every A,B / SI it reads), each
    reached from the set code of that value through Hamming-distance-1 steps."""
    steps, code, z, prev = [_st("000", "00")], "000", 0, ("00", 0)
    for stored in (0, 1):
        for target in ("000", "001", "010", "011", "100", "101", "110", "111"):
            variants = ["00", "01", "10", "11"] if target == "000" else ["00"]
            for ab in variants:
                for si in ((0, 1) if target == "011" else (0,)):
                    for i, c in enumerate(safe_path(code, SET[stored], z)):
                        # leave 000 / 011 before A, B, SI change: they read them
                        steps.append(_st(c, *(prev if i == 0 else (ab, si))))
                    prev = (ab, si)
                    z, code = stored, SET[stored]
                    for c in safe_path(code, target, z):
                        steps.append(_st(c, ab, si))
                    code = target
                    z = settle(steps)[-1]["Z"]
    return steps


def alg1_steps() -> list[dict[str, int]]:
    """The paper's Algorithm 1, lines 1-7. Between line 6 (ends at 100) and line 7
    (SC=011) the codes 101 and 001 are inserted: 100 -> 011 is distance 3."""
    ab = lambda seq: [_st("000", x) for x in seq]  # noqa: E731
    sc = lambda seq: [_st(x) for x in seq]  # noqa: E731
    return (ab(["00", "01", "11", "01", "00"]) + ab(["00", "10", "11", "10", "00"])
            + sc(["100", "101", "001", "101", "111"]) + sc(["111", "101", "001", "101", "100"])
            + sc(["100", "110", "010", "110", "111"]) + sc(["111", "110", "010", "110", "100"])
            + sc(["101", "001"])  # inserted: keeps the stored 0 on the way to 011
            + [_st("011", "00", si) for si in (0, 1, 0)])


def _checks() -> dict[str, Function]:
    base = dict(inputs=FUNCTION.inputs, outputs=["Z"], expect=settle)
    return {"table2": Function(steps=table2_steps(), **base),
            "alg1": Function(steps=alg1_steps(), **base)}


# --- Liberty and Verilog (apscan.flow.char, apscan.flow.verilog) --------------------------
# Statetable: Table 2 gives (a, b) from SC, A, B, SI; Z = C-element of (a, b).
# Arcs: one per pin, code change and sense, so that every one-input change that moves Z
# (88 of them from the paper's Tables 1 and 2; apscan.flow.arcs derives them and
# tests/test_liberty.py checks the Liberty against them both ways) has an arc whose `when`
# holds for the other inputs:
#   A->Z, B->Z   function (SC = 000): rise with the other input 1, fall with it 0
#   SI->Z        load (SC = 011)
#   SC[1]->Z     set 101 -> 111, reset 110 -> 100 (when SC[2]; Algorithm 1's set/reset steps);
#                load entered from the hold 001 (001 -> 011: Z takes SI, rise at SI = 1, fall at 0);
#                functional mode entered from the hold 010 with A = B (010 -> 000: Z takes A)
#   SC[0]->Z     the same from the other side: 110 -> 111, 101 -> 100; 010 -> 011; 001 -> 000
#   SC[2]->Z     011 -> 111 sets, 111 -> 011 resets, at SI = 0 (leaving / entering load);
#                000 -> 100 resets from functional mode (A = B = 1, and A != B with Z = 1),
#                100 -> 000 at A = B = 1 sets again
# Each arc also toggles its pin once where Z holds (passive energy). Minimum pulse
# widths: A, B as in apscan_celem_1, and the set / reset pulses of SC[1] and SC[0]
# from a hold code (101 -> 111 -> 101 etc.).
# One row list for both views: (SC[2:0], A, B, SI, next Z) with '-' for any
# level and 'N' for hold; the Liberty statetable and the Verilog UDP are made
# from it, and the Verilog testbench checks the UDP against settle() above.
TABLE2_ROWS = ([("000", "0", "0", "-", "0"), ("000", "1", "1", "-", "1"),
                ("000", "0", "1", "-", "N"), ("000", "1", "0", "-", "N")]
               + [(c, "-", "-", "-", "N") for c in HOLDS]
               + [("011", "-", "-", "0", "0"), ("011", "-", "-", "1", "1"),
                  ("100", "-", "-", "-", "0"), ("111", "-", "-", "-", "1")])


def _statetable(rows) -> str:
    hl = {"0": "L", "1": "H", "-": "-", "N": "N"}
    lines = [f"{hl[a]} {hl[b]} {hl[si]} {' '.join(hl[c] for c in sc)} : - : {hl[z]}" for sc, a, b, si, z in rows]
    return ('statetable ("A B SI SC[2] SC[1] SC[0]", "IQ") {\n  table : "'
            + ", \\\n    ".join(lines) + '";\n}')


def _udp(rows) -> str:
    """Sequential UDP of Table 2 + C-element. One primitive, not gates into the
    C-element UDP: zero-delay gates would let (a, b) pass through 00 or 11 for a
    delta cycle when one SC bit moves both (001 -> 000 at A, B = 1, 0)."""
    q = {"-": "?", "0": "0", "1": "1"}
    body = ["\t\t* ? ? ? ? ? ? : ? : x;"]
    body += [f"\t\t? {q[a]} {q[b]} {q[si]} {' '.join(sc)} : ? : {'-' if z == 'N' else z};"
             for sc, a, b, si, z in rows]
    # an unknown input that cannot change the result (the C-element's and the codes' own)
    body += ["\t\t? x 0 ? 0 0 0 : 0 : 0;", "\t\t? 0 x ? 0 0 0 : 0 : 0;",
             "\t\t? x 1 ? 0 0 0 : 1 : 1;", "\t\t? 1 x ? 0 0 0 : 1 : 1;",
             "\t\t? ? ? ? x 0 1 : ? : -;", "\t\t? ? ? ? x 1 0 : ? : -;",
             "\t\t? ? ? ? 1 0 x : 0 : 0;", "\t\t? ? ? ? 1 x 0 : 0 : 0;",
             "\t\t? ? ? ? 1 1 x : 1 : 1;", "\t\t? ? ? ? 1 x 1 : 1 : 1;"]
    return ("primitive apscan_udp_scelem (z, v, a, b, si, sc2, sc1, sc0);\n\toutput z;\n\treg z;\n"
            "\tinput v, a, b, si, sc2, sc1, sc0;\n\n\ttable\n\t//\tv a b si sc2 sc1 sc0 : z : z+\n"
            + "\n".join(body) + "\n\tendtable\nendprimitive")


SCELEM_STATETABLE = _statetable(TABLE2_ROWS)
SCELEM_UDP = _udp(TABLE2_ROWS)
SCELEM_VERILOG = """\twire int_fwire_IQ;

\tapscan_udp_scelem (int_fwire_IQ, notifier, A, B, SI, SC[2], SC[1], SC[0]);
\tbuf (Z, int_fwire_IQ);"""


def _seq(*items: str) -> tuple[dict[str, int], ...]:
    """'sc/ab/si' items, e.g. '000/01/0'."""
    return tuple(_st(c, ab, int(si)) for c, ab, si in (x.split("/") for x in items))


def scelem_lib(variant: str) -> LibSpec:
    f = "!SC[2] & !SC[1] & !SC[0]"
    return LibSpec(
        state=SCELEM_STATETABLE, functions={"Z": ("state_function", "IQ")},
        arcs=(TimingArc("A", _seq("000/00/0", "000/10/0", "000/00/0", "000/01/0", "000/11/0", "000/10/0",
                                  "000/00/0"), when=f),
              TimingArc("B", _seq("000/00/0", "000/01/0", "000/00/0", "000/10/0", "000/11/0", "000/01/0",
                                  "000/00/0"), when=f),
              TimingArc("SI", _seq("000/00/0", "001/00/0", "001/00/1", "001/00/0", "011/00/0", "011/00/1",
                                   "011/00/0"), when="!SC[2] & SC[1] & SC[0]"),
              TimingArc("SC[1]", _seq("000/00/0", "100/00/0", "110/00/0", "100/00/0", "101/00/0", "111/00/0",
                                      "110/00/0", "100/00/0"), when="SC[2]"),
              TimingArc("SC[0]", _seq("000/00/0", "100/00/0", "101/00/0", "100/00/0", "110/00/0", "111/00/0",
                                      "101/00/0", "100/00/0"), when="SC[2]"),
              TimingArc("SC[2]", _seq("000/00/0", "001/00/0", "101/00/0", "001/00/0", "011/00/0", "111/00/0",
                                      "011/00/0"), when="SC[1] & SC[0] & !SI"),
              # load entered from a hold code: Z takes SI
              TimingArc("SC[1]", _seq("000/00/1", "001/00/1", "011/00/1"), when="!SC[2] & SC[0] & SI",
                        edges=("rise",)),
              TimingArc("SC[1]", _seq("000/11/0", "001/11/0", "011/11/0"), when="!SC[2] & SC[0] & !SI",
                        sense="negative_unate", edges=("fall",)),
              TimingArc("SC[0]", _seq("000/00/1", "010/00/1", "011/00/1"), when="!SC[2] & SC[1] & SI",
                        edges=("rise",)),
              TimingArc("SC[0]", _seq("000/11/0", "010/11/0", "011/11/0"), when="!SC[2] & SC[1] & !SI",
                        sense="negative_unate", edges=("fall",)),
              # functional mode entered from a hold code with A = B: Z takes A
              TimingArc("SC[1]", _seq("000/11/0", "010/11/0", "010/00/0", "000/00/0"),
                        when="!SC[2] & !SC[0] & !A & !B", edges=("fall",)),
              TimingArc("SC[1]", _seq("000/00/0", "010/00/0", "010/11/0", "000/11/0"),
                        when="!SC[2] & !SC[0] & A & B", sense="negative_unate", edges=("rise",)),
              TimingArc("SC[0]", _seq("000/11/0", "001/11/0", "001/00/0", "000/00/0"),
                        when="!SC[2] & !SC[1] & !A & !B", edges=("fall",)),
              TimingArc("SC[0]", _seq("000/00/0", "001/00/0", "001/11/0", "000/11/0"),
                        when="!SC[2] & !SC[1] & A & B", sense="negative_unate", edges=("rise",)),
              # set 0 (100) entered from functional mode and left back to it
              TimingArc("SC[2]", _seq("000/00/0", "000/11/0", "100/11/0", "000/11/0"),
                        when="!SC[1] & !SC[0] & A & B", sense="negative_unate"),
              TimingArc("SC[2]", _seq("000/11/0", "000/10/0", "100/10/0", "000/10/0"),
                        when="!SC[1] & !SC[0] & (A & !B | !A & B)", sense="negative_unate", edges=("fall",))),
        pulses=(PulseWidth("A", _seq("000/00/0", "000/01/0")), PulseWidth("A", _seq("000/11/0", "000/10/0")),
                PulseWidth("B", _seq("000/00/0", "000/10/0")), PulseWidth("B", _seq("000/11/0", "000/01/0")),
                PulseWidth("SC[1]", _seq("000/00/0", "100/00/0", "101/00/0")),
                PulseWidth("SC[1]", _seq("000/00/0", "100/00/0", "101/00/0", "111/00/0", "110/00/0")),
                PulseWidth("SC[0]", _seq("000/00/0", "100/00/0", "110/00/0")),
                PulseWidth("SC[0]", _seq("000/00/0", "100/00/0", "110/00/0", "111/00/0", "101/00/0"))),
        leakage=tuple(leakage_steps()),
        verilog=SCELEM_VERILOG, udps=(SCELEM_UDP,),
        description=f"scan C-element, control logic {variant} the C-element (paper Fig. 6): Table 2, Z = C(a, b)")


def leakage_steps() -> list[dict[str, int]]:
    """Visits every (A, B, SI, SC, Z) state once or more: 000 with its six (A, B, Z) states
    at both SI; every hold and set code from each stored value with all eight (A, B, SI);
    011 with all eight (Z = SI). Code changes go one bit at a time through codes that
    keep Z (safe_path)."""
    gray = ["00", "01", "11", "10", "00", "10", "11", "01", "00"]
    steps = [_st("000", ab, si) for si in (0, 1) for ab in gray]
    steps.append(_st("000", "00"))
    code, z = "000", 0
    abs_si = [(ab, si) for si in (0, 1) for ab in ("00", "01", "11", "10")]
    for stored in (0, 1):
        for target in ("100", "101", "001", "010", "110", "111"):
            if target in SET.values() and target != SET[stored]:
                continue
            for c in safe_path(code, SET[stored], z) + safe_path(SET[stored], target, stored):
                steps.append(_st(c))
            code, z = target, stored
            steps += [_st(code, ab, si) for ab, si in abs_si] + [_st(code)]
    steps += [_st(c) for c in safe_path(code, "011", z)]
    steps += [_st("011", ab, si) for ab, si in abs_si]
    return steps


CELLS = [Cell(f"apscan_scelem_{v}_1", functools.partial(scelem_spec, v), FUNCTION,
              kit_neighbour="sg13g2_sdfrbpq_1", checks=_checks(), lib=scelem_lib(v))
         for v in ("after", "before")]
