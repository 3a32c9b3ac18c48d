"""Latch slices: apscan_lssd_1/_2 (LSSD L1/L2 pair) and apscan_dlatrn_1/_2 (D latch, RN).

Every latch is a static loop: a clocked inverter writes the storage node, an
inverter and a clocked feedback inverter (off while writing) hold it; no
ratioed write, no dynamic node. Circuits and sizes are argued in
docs/latch_clock.md; clocking rules of the LSSD pair in docs/lssd.md.

Sizes (um, L 0.13): clock inverters N 0.52 / P 0.78; write clocked inverters
N 0.74 / P 1.12 (two in series, about a kit _1 inverter's half); feedback
clocked inverters and loop inverters N 0.42 / P 0.64 (the kit latches' 0.42
loop devices); output inverters N 0.74 / P 1.12 = kit inv_1, doubled as two
parallel devices each for drive 2.
"""
from __future__ import annotations

import functools

from .. import template as T
from ..flow.bench import Arc
from ..layout.build import placed_slice
from ..layout.place import Mos
from ..layout.slice import SliceSpec
from .base import Cell, Constraint, Function, LibSpec, PulseWidth, TimingArc

CLK_N, CLK_P = 0.52, 0.78  # clock / input inverters
WR_N, WR_P = 0.74, 1.12  # write clocked inverters
FB_N, FB_P = 0.42, 0.64  # feedback clocked inverters and loop inverters
OUT_N, OUT_P = 0.74, 1.12  # output inverter per finger (kit inv_1)
NAND_P = 0.78  # loop NAND of dlatrn, parallel PMOS


def inv(name: str, a: str, y: str, wn: float, wp: float) -> list[Mos]:
    return [Mos(f"MN{name}", "n", y, a, "VSS", wn), Mos(f"MP{name}", "p", y, a, "VDD", wp)]


def out_inv(name: str, a: str, y: str, drive: int) -> list[Mos]:
    """Output stage: `drive` parallel inverters of kit inv_1 size."""
    return [m for k in range(drive) for m in inv(f"{name}{'' if k == 0 else k + 1}", a, y, OUT_N, OUT_P)]


def cinv(name: str, a: str, y: str, on: str, on_n: str, wn: float, wp: float) -> list[Mos]:
    """Clocked inverter y = not a while on = 1 (on_n = 0); clock devices at the output."""
    n, p = f"{name.lower()}_n", f"{name.lower()}_p"
    return [Mos(f"MN{name}C", "n", y, on, n, wn), Mos(f"MN{name}D", "n", n, a, "VSS", wn),
            Mos(f"MP{name}C", "p", y, on_n, p, wp), Mos(f"MP{name}D", "p", p, a, "VDD", wp)]


def check_nets(devs: list[Mos], pins) -> None:
    """SPICE is case-blind: no internal net may be a pin name in another case."""
    upper = {p.upper(): p for p in pins}
    for m in devs:
        for n in (m.d, m.g, m.s):
            if n.upper() in upper and n != upper[n.upper()]:
                raise T.TemplateError(f"{m.name}: net {n!r} clashes with pin {upper[n.upper()]!r}")


def check_drive(family: str, drive: int) -> None:
    T.check_drive(drive)
    if drive not in (1, 2):
        raise T.TemplateError(f"apscan_{family} has no drive {drive}; it has [1, 2]")


# --- apscan_lssd: L1 = D (C=1) | I (A=1), hold; L2 = L1 (B=1), hold ----------------------
LSSD_PINS = {"D": "input", "C": "input", "I": "input", "A": "input", "B": "input",
             "L1": "output", "L2": "output"}


def lssd_devices(drive: int) -> tuple[list[Mos], list[Mos]]:
    """Lower: clock inverters C, A and L1's loop (two write ports, three-high feedback).
    Upper: B's inverter, L1's output, L2's loop and output."""
    fb1 = [Mos("MNF1C", "n", "l1n", "cn", "f1n1", FB_N), Mos("MNF1A", "n", "f1n1", "an", "f1n2", FB_N),
           Mos("MNF1D", "n", "f1n2", "m1", "VSS", FB_N),
           Mos("MPF1C", "p", "l1n", "C", "f1p1", FB_P), Mos("MPF1A", "p", "f1p1", "A", "f1p2", FB_P),
           Mos("MPF1D", "p", "f1p2", "m1", "VDD", FB_P)]
    lower = (inv("CN", "C", "cn", CLK_N, CLK_P) + inv("AN", "A", "an", CLK_N, CLK_P)
             + cinv("W1D", "D", "l1n", "C", "cn", WR_N, WR_P) + cinv("W1I", "I", "l1n", "A", "an", WR_N, WR_P)
             + fb1 + inv("M1", "l1n", "m1", FB_N, FB_P))
    upper = (inv("BN", "B", "bn", CLK_N, CLK_P) + out_inv("O1", "l1n", "L1", drive)
             + cinv("W2", "L1", "l2n", "B", "bn", WR_N, WR_P) + cinv("F2", "m2", "l2n", "bn", "B", FB_N, FB_P)
             + inv("M2", "l2n", "m2", FB_N, FB_P) + out_inv("O2", "l2n", "L2", drive))
    check_nets(lower + upper, LSSD_PINS)
    return lower, upper


@functools.cache
def lssd_spec(drive: int = 1) -> SliceSpec:
    check_drive("lssd", drive)
    lower, upper = lssd_devices(drive)
    return placed_slice(f"apscan_lssd_{drive}", lower, upper, LSSD_PINS)


def lssd_settle(steps: list[dict[str, int]]) -> list[dict[str, int]]:
    """L1, L2 per step; unknown (not checked) until first written."""
    l1 = l2 = None
    out = []
    for st in steps:
        if st["C"] and st["A"]:
            raise ValueError(f"C and A both 1 in {st}: not allowed (docs/lssd.md, rule 1)")
        if st["B"] and (st["C"] or st["A"]):
            raise ValueError(f"B with C or A in {st}: not allowed (docs/lssd.md, rule 2)")
        if st["C"]:
            l1 = st["D"]
        if st["A"]:
            l1 = st["I"]
        if st["B"]:
            l2 = l1
        out.append({k: v for k, v in (("L1", l1), ("L2", l2)) if v is not None})
    return out


def _lssd(seq: str) -> list[dict[str, int]]:
    """Steps written as 'D C I A B' bit strings."""
    return [dict(zip("DCIAB", map(int, s))) for s in seq.split()]


# C writes L1 (edges of C and of D while transparent), holds against D; A writes L1 (edges
# of A and of I); B copies L1 to L2 (both values); L2 holds while L1 changes and while D
# changes with B = 1 and C = 0.
LSSD_STEPS = _lssd("01000 00000 00001 00000 10000 11000 01000 11000 10000 00000 00001 00000 "
                   "00010 00000 00100 00101 00100 00110 00010 00110 00100 00000 10000 10001 "
                   "00000 01000 00000 00001 10001 10000")
LSSD_FUNCTION = Function(
    inputs=["D", "C", "I", "A", "B"], outputs=["L1", "L2"], steps=LSSD_STEPS, expect=lssd_settle,
    arcs=[Arc("c_r", 5, "C", "L1", "rise", "rise"), Arc("c_f", 25, "C", "L1", "rise", "fall"),
          Arc("d_r", 7, "D", "L1", "rise", "rise"), Arc("d_f", 6, "D", "L1", "fall", "fall"),
          Arc("a_r", 17, "A", "L1", "rise", "rise"), Arc("a_f", 12, "A", "L1", "rise", "fall"),
          Arc("i_r", 19, "I", "L1", "rise", "rise"), Arc("i_f", 18, "I", "L1", "fall", "fall"),
          Arc("b_r", 10, "B", "L2", "rise", "rise"), Arc("b_f", 15, "B", "L2", "rise", "fall")],
    report={"C->L1 rise": ("c_r", "delay"), "C->L1 fall": ("c_f", "delay"),
            "D->L1 rise": ("d_r", "delay"), "D->L1 fall": ("d_f", "delay"),
            "A->L1 rise": ("a_r", "delay"), "A->L1 fall": ("a_f", "delay"),
            "B->L2 rise": ("b_r", "delay"), "B->L2 fall": ("b_f", "delay"),
            "L1 slew rise": ("c_r", "slew"), "L1 slew fall": ("c_f", "slew"),
            "L2 slew rise": ("b_r", "slew"), "L2 slew fall": ("b_f", "slew")},
)


# --- apscan_dlatrn: Q = D while G = 1, holds while G = 0; RN = 0 clears --------------------
DLATRN_PINS = {"D": "input", "G": "input", "RN": "input", "Q": "output"}


def dlatrn_devices(drive: int) -> tuple[list[Mos], list[Mos]]:
    """Lower: G's inverter, the write and feedback clocked inverters on qi.
    Upper: D's inverter, the loop NAND(qi, RN) -> qb and the output qb -> Q.
    The reset is inside the loop: qb = 1 while RN = 0, fed back to qi = 0."""
    nand = [Mos("MNR1", "n", "qb", "qi", "nr1", WR_N), Mos("MNR2", "n", "nr1", "RN", "VSS", WR_N),
            Mos("MPR1", "p", "qb", "qi", "VDD", NAND_P), Mos("MPR2", "p", "qb", "RN", "VDD", NAND_P)]
    lower = (inv("GN", "G", "gn", CLK_N, CLK_P) + cinv("W", "db", "qi", "G", "gn", WR_N, WR_P)
             + cinv("F", "qb", "qi", "gn", "G", FB_N, FB_P))
    upper = inv("DB", "D", "db", CLK_N, CLK_P) + nand + out_inv("O", "qb", "Q", drive)
    check_nets(lower + upper, DLATRN_PINS)
    return lower, upper


@functools.cache
def dlatrn_spec(drive: int = 1) -> SliceSpec:
    check_drive("dlatrn", drive)
    lower, upper = dlatrn_devices(drive)
    return placed_slice(f"apscan_dlatrn_{drive}", lower, upper, DLATRN_PINS)


def dlatrn_settle(steps: list[dict[str, int]]) -> list[dict[str, int]]:
    q, out = None, []
    for st in steps:
        if not st["RN"]:
            q = 0
        elif st["G"]:
            q = st["D"]
        out.append({} if q is None else {"Q": q})
    return out


def _dl(seq: str) -> list[dict[str, int]]:
    return [dict(zip(("D", "G", "RN"), map(int, s))) for s in seq.split()]


# transparent 0/1, hold 0/1 against D, reset while holding 1 and while transparent with
# D = 1, reset released into hold and into transparency, reset dominating G.
DLATRN_STEPS = _dl("011 111 011 001 101 111 101 001 000 001 101 111 110 111 101 100 101 111 101 "
                   "001 011 000 110 111")
DLATRN_FUNCTION = Function(
    inputs=["D", "G", "RN"], outputs=["Q"], steps=DLATRN_STEPS, expect=dlatrn_settle,
    arcs=[Arc("d_r", 1, "D", "Q", "rise", "rise"), Arc("d_f", 2, "D", "Q", "fall", "fall"),
          Arc("g_r", 5, "G", "Q", "rise", "rise"), Arc("g_f", 20, "G", "Q", "rise", "fall"),
          Arc("rn_f", 8, "RN", "Q", "fall", "fall"), Arc("rn_ft", 12, "RN", "Q", "fall", "fall"),
          Arc("rn_r", 13, "RN", "Q", "rise", "rise")],
    report={"D->Q rise": ("d_r", "delay"), "D->Q fall": ("d_f", "delay"),
            "G->Q rise": ("g_r", "delay"), "G->Q fall": ("g_f", "delay"),
            "RN->Q fall": ("rn_f", "delay"), "RN->Q rise": ("rn_r", "delay"),
            "Q slew rise": ("d_r", "slew"), "Q slew fall": ("d_f", "slew")},
)


# --- Liberty and Verilog (apscan.flow.char, apscan.flow.verilog) --------------------------
LATCH_UDP = """primitive apscan_udp_latch (q, v, d, g);
	output q;
	reg q;
	input v, d, g;

	table
	//	v d g : q : q+
		* ? ? : ? : x;
		? 0 1 : ? : 0;
		? 1 1 : ? : 1;
		? ? 0 : ? : -;
		? 0 x : 0 : 0;
		? 1 x : 1 : 1;
	endtable
endprimitive"""

# L1: two write ports, D on C and I on A; both clocks at 1 is undefined (docs/lssd.md rule 1)
LSSD_L1_UDP = """primitive apscan_udp_lssd_l1 (q, v, d, c, i, a);
	output q;
	reg q;
	input v, d, c, i, a;

	table
	//	v d c i a : q : q+
		* ? ? ? ? : ? : x;
		? ? 1 ? 1 : ? : x;
		? 0 1 ? 0 : ? : 0;
		? 1 1 ? 0 : ? : 1;
		? ? 0 0 1 : ? : 0;
		? ? 0 1 1 : ? : 1;
		? ? 0 ? 0 : ? : -;
		? 0 x ? 0 : 0 : 0;
		? 1 x ? 0 : 1 : 1;
		? ? 0 0 x : 0 : 0;
		? ? 0 1 x : 1 : 1;
	endtable
endprimitive"""

# IQ1 = L1's latch, IQ2 = L2's; C and A together give X (rule 1); B with C or A is
# transparent through both latches (rule 2 forbids it, the table still says what happens)
LSSD_STATETABLE = """statetable ("D C I A B", "IQ1 IQ2") {
  table : "- L - L L : - - : N N, \\
    L H - L L : - - : L N, \\
    H H - L L : - - : H N, \\
    - L L H L : - - : L N, \\
    - L H H L : - - : H N, \\
    - L - L H : L - : N L, \\
    - L - L H : H - : N H, \\
    - H - H - : - - : X X, \\
    L H - L H : - - : L L, \\
    H H - L H : - - : H H, \\
    - L L H H : - - : L L, \\
    - L H H H : - - : H H";
}"""


def _lssd_t(seq: str) -> tuple[dict[str, int], ...]:
    return tuple(_lssd(seq))


def lssd_leakage_steps() -> list[dict[str, int]]:
    """Every (L1, L2) with the clocks low and all four (D, I); then each clock high."""
    steps = []
    for l2 in (0, 1):
        for l1 in (0, 1):
            steps += _lssd(f"{l2}0000 {l2}1000 {l2}0000 {l2}0001 {l2}0000 {l1}0000 {l1}1000 {l1}0000")
            steps += [dict(D=d, C=0, I=i, A=0, B=0) for d in (0, 1) for i in (0, 1)]
    return steps + _lssd("01000 11000 10000 00000 00010 00110 00100 00000 00001 10001 10000")


def lssd_lib(drive: int) -> LibSpec:
    """L1 from C (opens: rising_edge) and D (transparent), from A and I alike; L2 from B.
    Passive toggles first (there and back, the output stays), then one output rise and fall.
    Constraints: D against C's fall, I against A's fall, setup and hold, both data edges."""
    l1 = lambda rel, seq, **kw: TimingArc(rel, _lssd_t(seq), out="L1", **kw)  # noqa: E731
    clk = dict(sense="non_unate", kind="rising_edge")
    cons = []
    for data, clock, opened in (("D", "C", "01000"), ("I", "A", "00010")):
        one = "".join("1" if p == data else b for p, b in zip("DCIAB", opened))
        for start in (opened, f"{opened} {one}"):  # data rises from 0 / falls from 1
            cons.append(Constraint(data, clock, "setup_falling", _lssd_t(start), out="L1"))
    return LibSpec(
        state=LSSD_STATETABLE,
        functions={"L1": ("state_function", "IQ1"), "L2": ("state_function", "IQ2")},
        pin_attrs={"C": {"clock": "true"}, "A": {"clock": "true"}, "B": {"clock": "true"}},
        arcs=(l1("C", "01000 00000 01000 00000 10000 11000 10000 00000 01000", **clk),
              l1("D", "01000 11000 01000 00000 10000 00000"),
              l1("A", "00010 00000 00010 00000 00100 00110 00100 00000 00010", **clk),
              l1("I", "00010 00110 00010 00000 00100 00000"),
              TimingArc("B", _lssd_t("01000 00000 00001 00000 00001 00000 10000 11000 10000 10001 10000 "
                                     "00000 01000 00000 00001 00000"), out="L2", **clk)),
        pulses=(PulseWidth("C", _lssd_t("01000 00000 10000"), out="L1"),
                PulseWidth("A", _lssd_t("00010 00000 00100"), out="L1"),
                PulseWidth("B", _lssd_t("01000 00000 00001 00000 10000 11000 10000"), out="L2")),
        constraints=tuple(cons),
        leakage=tuple(lssd_leakage_steps()),
        verilog=("\twire int_fwire_IQ1, int_fwire_IQ2;\n\n"
                 "\tapscan_udp_lssd_l1 (int_fwire_IQ1, notifier, D, C, I, A);\n"
                 "\tapscan_udp_latch (int_fwire_IQ2, notifier, int_fwire_IQ1, B);\n"
                 "\tbuf (L1, int_fwire_IQ1);\n\tbuf (L2, int_fwire_IQ2);"),
        udps=(LSSD_L1_UDP, LATCH_UDP),
        description=f"LSSD scan latch pair, drive {drive}: L1 = D (C) or I (A), L2 = L1 (B)")


DLATRN_UDP = """primitive apscan_udp_dlatrn (q, v, d, g, rn);
	output q;
	reg q;
	input v, d, g, rn;

	table
	//	v d g rn : q : q+
		* ? ? ? : ? : x;
		? ? ? 0 : ? : 0;
		? 0 1 1 : ? : 0;
		? 1 1 1 : ? : 1;
		? ? 0 1 : ? : -;
		? 0 1 x : ? : 0;
		? ? 0 x : 0 : 0;
		? 0 x 1 : 0 : 0;
		? 1 x 1 : 1 : 1;
		? 0 x x : 0 : 0;
	endtable
endprimitive"""


def _dl_t(seq: str) -> tuple[dict[str, int], ...]:
    return tuple(_dl(seq))


def dlatrn_lib(drive: int) -> LibSpec:
    """D -> Q transparent, G -> Q opening edge, RN -> Q clear and, released while the latch
    is open on D = 1, RN -> Q rising; D against G's fall (setup,
    hold), RN's release against G's fall (recovery, removal); pulses: G high, RN low."""
    cons = [Constraint("D", "G", "setup_falling", _dl_t(s), out="Q") for s in ("011", "011 111")]
    cons.append(Constraint("RN", "G", "recovery_falling", _dl_t("110"), out="Q"))
    return LibSpec(
        state='latch (IQ, IQN) {\n  enable : "G";\n  data_in : "D";\n  clear : "!RN";\n}',
        functions={"Q": ("function", "IQ")},
        pin_attrs={"G": {"clock": "true"}},
        arcs=(TimingArc("D", _dl_t("011 111 011 001 101 001"), out="Q"),
              TimingArc("G", _dl_t("011 001 011 001 101 111 101 001 011"), out="Q",
                        sense="non_unate", kind="rising_edge"),
              TimingArc("RN", _dl_t("111 101 100 101 100 101"), out="Q", kind="clear"),
              # the reset released while the latch is open on D = 1: Q follows D
              TimingArc("RN", _dl_t("010 110 111"), out="Q", when="D & G", edges=("rise",))),
        pulses=(PulseWidth("G", _dl_t("011 001 101"), out="Q"),
                PulseWidth("RN", _dl_t("111 101"), out="Q")),
        constraints=tuple(cons),
        leakage=_dl_t("011 001 101 111 101 001 000 100 110 010 011"),
        verilog=("\twire int_fwire_IQ;\n\n\tapscan_udp_dlatrn (int_fwire_IQ, notifier, D, G, RN);\n"
                 "\tbuf (Q, int_fwire_IQ);"),
        udps=(DLATRN_UDP,),
        description=f"D latch, transparent while G = 1, active-low clear RN, drive {drive}")


CELLS = ([Cell(f"apscan_lssd_{d}", functools.partial(lssd_spec, d), LSSD_FUNCTION,
               kit_neighbour=f"sg13g2_sdfrbpq_{d}", lib=lssd_lib(d)) for d in (1, 2)]
         + [Cell(f"apscan_dlatrn_{d}", functools.partial(dlatrn_spec, d), DLATRN_FUNCTION,
                 kit_neighbour="sg13g2_dlhrq_1", lib=dlatrn_lib(d)) for d in (1, 2)])

# Storage nets (schematic names) for the retention test: cell family -> hold
# conditions, each (steps into the state, {net: level}) for both stored values.
RETENTION = {
    "lssd": {f"L1={v} L2={1 - v}": (_lssd(f"{1 - v}1000 {1 - v}0000 {1 - v}0001 {v}0000 {v}1000 {v}0000 {1 - v}0{1 - v}00"),
                                    {"l1n": 1 - v, "m1": v, "l2n": v, "m2": 1 - v}) for v in (0, 1)},
    "dlatrn": {f"Q={v}": (_dl(f"{v}11 {v}01 {1 - v}01"), {"qi": v, "qb": 1 - v}) for v in (0, 1)},
}
