"""Clock slices: apscan_icgte_1/_2 (latch-based clock gate with test enable) and
apscan_clkmux2_1/_2 (glitch-free 2:1 clock mux). Circuits, sizes and timing
arguments in docs/latch_clock.md.

Both take two clock phases from two inverters, ckn = not CLK and ckd = not ckn:
a latch opens on the later of them and closes on the earlier, so an enable
only changes while the gate that uses it sees its clock low (as in the kit's
sg13g2_slgcp_1). The gate itself takes CLK directly: no insertion delay.
"""
from __future__ import annotations

import functools

from ..flow.bench import Arc
from ..layout.build import placed_slice
from ..layout.place import Mos
from .base import Cell, Constraint, Function, LibSpec, PulseWidth, TimingArc
from .latch import CLK_N, CLK_P, FB_N, FB_P, OUT_N, OUT_P, check_drive, check_nets, cinv, inv, out_inv

NOR_N, NOR_P = 0.52, 1.24  # clocked NOR: two parallel NMOS, three series PMOS
GATE_N, GATE_P = 0.74, 1.12  # clock gate (NAND / AOI22): two in series on both sides


def clocked_nor(name: str, a: str, b: str, y: str, on: str, on_n: str) -> list[Mos]:
    """y = not (a | b) while on = 1 (on_n = 0); clock devices at the output."""
    n, p1, p2 = (f"{name.lower()}_{k}" for k in ("n", "p1", "p2"))
    return [Mos(f"MN{name}C", "n", y, on, n, NOR_N), Mos(f"MN{name}A", "n", n, a, "VSS", NOR_N),
            Mos(f"MN{name}B", "n", n, b, "VSS", NOR_N),
            Mos(f"MP{name}C", "p", y, on_n, p1, NOR_P), Mos(f"MP{name}B", "p", p1, b, p2, NOR_P),
            Mos(f"MP{name}A", "p", p2, a, "VDD", NOR_P)]


# --- apscan_icgte: GCLK = CLK & en, en = E | TE latched while CLK = 0 ---------------------
ICG_PINS = {"CLK": "input", "E": "input", "TE": "input", "GCLK": "output"}


def icgte_devices(drive: int) -> tuple[list[Mos], list[Mos]]:
    """Lower: CLK -> ckn -> ckd, the clocked NOR (open while CLK = 0: N on ckn, P on
    ckd) writing enb = not (E | TE), its feedback (on while CLK = 1).
    Upper: loop inverter enb -> en, NAND(CLK, en) -> gb, output gb -> GCLK."""
    lower = (inv("CKN", "CLK", "ckn", CLK_N, CLK_P) + inv("CKD", "ckn", "ckd", CLK_N, CLK_P)
             + clocked_nor("L", "E", "TE", "enb", "ckn", "ckd") + cinv("F", "en", "enb", "ckd", "ckn", FB_N, FB_P))
    nand = [Mos("MNG1", "n", "gb", "CLK", "ng1", GATE_N), Mos("MNG2", "n", "ng1", "en", "VSS", GATE_N),
            Mos("MPG1", "p", "gb", "CLK", "VDD", CLK_P), Mos("MPG2", "p", "gb", "en", "VDD", CLK_P)]
    upper = inv("EN", "enb", "en", CLK_N, CLK_P) + nand + out_inv("O", "gb", "GCLK", drive)
    check_nets(lower + upper, ICG_PINS)
    return lower, upper


@functools.cache
def icgte_spec(drive: int = 1):
    check_drive("icgte", drive)
    lower, upper = icgte_devices(drive)
    return placed_slice(f"apscan_icgte_{drive}", lower, upper, ICG_PINS)


def icgte_settle(steps: list[dict[str, int]]) -> list[dict[str, int]]:
    en, out = None, []
    for st in steps:
        if not st["CLK"]:
            en = st["E"] | st["TE"]
        g = 0 if not st["CLK"] else en
        out.append({} if g is None else {"GCLK": g})
    return out


def _icg(seq: str) -> list[dict[str, int]]:
    return [dict(zip(("CLK", "E", "TE"), map(int, s))) for s in seq.split()]


# enable by E and by TE (and both), disable; E / TE changing while CLK = 1 must not
# reach GCLK (latch closed), changing while CLK = 0 must not either (gate closed).
ICG_STEPS = _icg("000 100 000 010 110 000 100 110 000 010 110 100 000 100 001 101 000 011 111 "
                 "101 100 000 100 010 000 001 000")
ICG_FUNCTION = Function(
    inputs=["CLK", "E", "TE"], outputs=["GCLK"], steps=ICG_STEPS, expect=icgte_settle,
    arcs=[Arc("ck_r", 4, "CLK", "GCLK", "rise", "rise"), Arc("ck_f", 5, "CLK", "GCLK", "fall", "fall")],
    report={"CLK->GCLK rise": ("ck_r", "delay"), "CLK->GCLK fall": ("ck_f", "delay"),
            "GCLK slew rise": ("ck_r", "slew"), "GCLK slew fall": ("ck_f", "slew")},
)


# --- apscan_clkmux2: CLKO = CLK0 en0 + CLK1 en1, each enable a falling-edge flop ----------
MUX_PINS = {"CLK0": "input", "CLK1": "input", "S": "input", "CLKO": "output"}


def mux_path(k: int, a: str, b: str) -> list[Mos]:
    """Path k: en_k = not (a | b) taken on CLK_k's falling edge. Master: clocked NOR,
    open while CLK_k = 1 (N on ckd, P on ckn), mk = not (a | b), held by mbk; slave:
    clocked inverter mbk -> enk, open while CLK_k = 0 (N on ckn, P on ckd), held by ebk."""
    ck, ckn, ckd, m, mb, en, eb = (f"{x}{k}" for x in ("CLK", "ckn", "ckd", "m", "mb", "en", "eb"))
    return (inv(f"CKN{k}", ck, ckn, CLK_N, CLK_P) + inv(f"CKD{k}", ckn, ckd, CLK_N, CLK_P)
            + clocked_nor(f"M{k}", a, b, m, ckd, ckn) + inv(f"MB{k}", m, mb, FB_N, FB_P)
            + cinv(f"FM{k}", mb, m, ckn, ckd, FB_N, FB_P)
            + cinv(f"S{k}", mb, en, ckn, ckd, CLK_N, CLK_P) + inv(f"EB{k}", en, eb, FB_N, FB_P)
            + cinv(f"FS{k}", eb, en, ckd, ckn, FB_N, FB_P))


def mux_devices(drive: int) -> tuple[list[Mos], list[Mos]]:
    """Lower: path 0 (en0 = not S and not en1) and the AOI22 gate y = not (CLK0 en0 + CLK1 en1).
    Upper: S's inverter, path 1 (en1 = S and not en0) and the output inverter y -> CLKO."""
    aoi = [Mos("MNA1", "n", "y", "CLK0", "na0", GATE_N), Mos("MNA2", "n", "na0", "en0", "VSS", GATE_N),
           Mos("MNA3", "n", "y", "CLK1", "na1", GATE_N), Mos("MNA4", "n", "na1", "en1", "VSS", GATE_N),
           Mos("MPA1", "p", "pa", "CLK0", "VDD", GATE_P), Mos("MPA2", "p", "pa", "en0", "VDD", GATE_P),
           Mos("MPA3", "p", "y", "CLK1", "pa", GATE_P), Mos("MPA4", "p", "y", "en1", "pa", GATE_P)]
    lower = mux_path(0, "S", "en1") + aoi
    upper = inv("SN", "S", "sn", FB_N, FB_P) + mux_path(1, "sn", "en0") + out_inv("O", "y", "CLKO", drive)
    check_nets(lower + upper, MUX_PINS)
    return lower, upper


@functools.cache
def clkmux2_spec(drive: int = 1):
    check_drive("clkmux2", drive)
    lower, upper = mux_devices(drive)
    # the clock mux's cut density (8 nets per half) is more than Metal2 and Metal3 take
    # beside the via stacks' keep-outs: it may route on Metal4 too
    return placed_slice(f"apscan_clkmux2_{drive}", lower, upper, MUX_PINS, metal4=True)


def _and(a, b):
    """Kleene AND of 0 / 1 / None (unknown)."""
    if a == 0 or b == 0:
        return 0
    return None if a is None or b is None else 1


def _not(a):
    return None if a is None else 1 - a


def _or(a, b):
    return _not(_and(_not(a), _not(b)))


def mux_settle(steps: list[dict[str, int]]) -> list[dict[str, int]]:
    """Enables start unknown (no reset); each is taken on its own clock's falling edge."""
    en, prev, out = [None, None], steps[0], []
    for st in steps:
        old = list(en)  # both masters closed on the values before the edges
        if prev["CLK0"] and not st["CLK0"]:
            en[0] = _and(_not(prev["S"]), _not(old[1]))
        if prev["CLK1"] and not st["CLK1"]:
            en[1] = _and(prev["S"], _not(old[0]))
        o = _or(_and(st["CLK0"], en[0]), _and(st["CLK1"], en[1]))
        out.append({} if o is None else {"CLKO": o})
        prev = st
    return out


def _mux(seq: str) -> list[dict[str, int]]:
    return [dict(zip(("CLK0", "CLK1", "S"), map(int, s))) for s in seq.split()]


# S = 0: CLK0 selected after its falling edges; S -> 1: CLK0 released on its next fall,
# then CLK1 taken on its next fall; S -> 0 back. S never changes with a clock edge.
MUX_STEPS = _mux("000 100 000 110 010 000 100 110 010 000 100 000 "  # select CLK0
                 "001 101 001 011 001 101 001 011 001 101 111 011 001 011 001 "  # switch to CLK1
                 "000 010 000 100 000 010 000 100 110 100 000 100 000 010 000")  # back to CLK0
MUX_FUNCTION = Function(
    inputs=["CLK0", "CLK1", "S"], outputs=["CLKO"], steps=MUX_STEPS, expect=mux_settle,
    arcs=[Arc("c0_r", 10, "CLK0", "CLKO", "rise", "rise"), Arc("c0_f", 11, "CLK0", "CLKO", "fall", "fall"),
          Arc("c1_r", 25, "CLK1", "CLKO", "rise", "rise"), Arc("c1_f", 26, "CLK1", "CLKO", "fall", "fall")],
    report={"CLK0->CLKO rise": ("c0_r", "delay"), "CLK0->CLKO fall": ("c0_f", "delay"),
            "CLK1->CLKO rise": ("c1_r", "delay"), "CLK1->CLKO fall": ("c1_f", "delay"),
            "CLKO slew rise": ("c0_r", "slew"), "CLKO slew fall": ("c0_f", "slew")},
)

# --- Liberty and Verilog (apscan.flow.char, apscan.flow.verilog) --------------------------
ICG_UDP = """primitive apscan_udp_icg (q, v, clk, e, te);
	output q;
	reg q;
	input v, clk, e, te;

	table
	//	v clk e te : q : q+
		* ? ? ? : ? : x;
		? 0 0 0 : ? : 0;
		? 0 1 ? : ? : 1;
		? 0 ? 1 : ? : 1;
		? 1 ? ? : ? : -;
		? x 0 0 : 0 : 0;
		? x 1 ? : 1 : 1;
		? x ? 1 : 1 : 1;
	endtable
endprimitive"""

# the kit's sg13g2_slgcp_1 form: the latch as a statetable with an internal pin
ICG_STATETABLE = """statetable ("CLK E TE", "IQ") {
  table : "L L L : - : L, \\
    L H - : - : H, \\
    L - H : - : H, \\
    H - - : - : N";
}
pin (IQ) {
  direction : internal;
  internal_node : "IQ";
}"""


def _icg_t(seq: str) -> tuple[dict[str, int], ...]:
    return tuple(_icg(seq))


def icg_leakage_steps() -> list[dict[str, int]]:
    """CLK = 0 with all (E, TE); CLK = 1 with the latch holding 0 and 1 and all (E, TE)."""
    low = ["000", "010", "011", "001", "000"]
    return _icg(" ".join(low + ["100", "110", "111", "101", "100", "000", "010", "110", "100", "101",
                                "111", "110"]))


def icgte_lib(drive: int) -> LibSpec:
    """CLK -> GCLK (the enabled clock passes); E and TE against CLK's rise (the latch
    closes), setup and hold, both edges; CLK pulses high and low through GCLK."""
    cons = []
    for pin, one in (("E", "010"), ("TE", "001")):
        for start in ("000", one):
            cons.append(Constraint(pin, "CLK", "setup_rising", _icg_t(start), out="GCLK"))
    return LibSpec(
        state=ICG_STATETABLE, functions={"GCLK": ("state_function", "CLK * IQ")},
        cell_attrs={"clock_gating_integrated_cell": '"latch_posedge_precontrol"'},
        pin_attrs={"CLK": {"clock": "true", "clock_gate_clock_pin": "true"},
                   "E": {"clock_gate_enable_pin": "true"}, "TE": {"clock_gate_test_pin": "true"},
                   "GCLK": {"clock_gate_out_pin": "true"}},
        arcs=(TimingArc("CLK", _icg_t("000 100 000 010 110 010"), out="GCLK"),
              TimingArc("E", _icg_t("100 110 100 000 010 000"), out="GCLK", kind="passive"),
              TimingArc("TE", _icg_t("100 101 100 000 001 000"), out="GCLK", kind="passive")),
        pulses=(PulseWidth("CLK", _icg_t("010"), out="GCLK", through=True),
                PulseWidth("CLK", _icg_t("010 110"), out="GCLK", through=True)),
        constraints=tuple(cons),
        leakage=tuple(icg_leakage_steps()),
        verilog="\twire int_fwire_IQ;\n\n\tapscan_udp_icg (int_fwire_IQ, notifier, CLK, E, TE);\n"
                "\tand (GCLK, CLK, int_fwire_IQ);",
        udps=(ICG_UDP,),
        description=f"clock gate with test enable, drive {drive}: GCLK = CLK and (E or TE) latched while CLK = 0")


# each enable is a falling-edge flop: EN0+ = !S & !EN1 on CLK0's fall, EN1+ = S & !EN0 on CLK1's
MUX_STATETABLE = """statetable ("CLK0 CLK1 S", "EN0 EN1") {
  table : "~F ~F - : - - : N N, \\
    F ~F L : - L : H N, \\
    F ~F L : - H : L N, \\
    F ~F H : - - : L N, \\
    ~F F H : L - : N H, \\
    ~F F H : H - : N L, \\
    ~F F L : - - : N L, \\
    F F - : - - : X X";
}
pin (EN0) {
  direction : internal;
  internal_node : "EN0";
}
pin (EN1) {
  direction : internal;
  internal_node : "EN1";
}"""

MUX_UDP = """primitive apscan_udp_mux_en (q, v, ck, d, other);
	output q;
	reg q;
	input v, ck, d, other;

	table
	//	v ck d other : q : q+
		* ? ? ? : ? : x;
		? (10) 1 0 : ? : 1;
		? (10) 0 ? : ? : 0;
		? (10) ? 1 : ? : 0;
		? (0?) ? ? : ? : -;
		? (?1) ? ? : ? : -;
		? ? * ? : ? : -;
		? ? ? * : ? : -;
	endtable
endprimitive"""

# S = 0 selects CLK0: a CLK1 pulse clears en1, a CLK0 pulse then sets en0 (the enables
# start unknown); S = 1 selects CLK1 the same way round
MUX_SEL0, MUX_SEL1 = "000 010 000 100 000", "001 101 001 011 001"


def _mux_t(seq: str) -> tuple[dict[str, int], ...]:
    return tuple(_mux(seq))


def clkmux2_lib(drive: int) -> LibSpec:
    """CLK0 -> CLKO and CLK1 -> CLKO: a pulse while deselected (passive), the switch over,
    a pulse through; S against the falling edge that takes it: S rising against CLK0's fall
    (en0 drops), S falling against CLK1's fall (en1 drops), the two edges that switch
    away from a clock; CLK0 / CLK1 pulses through CLKO."""
    cons = [Constraint("S", "CLK0", "setup_falling", _mux_t(f"{MUX_SEL0} 100"), out="CLKO", observe=_mux_t("101")),
            Constraint("S", "CLK1", "setup_falling", _mux_t(f"{MUX_SEL1} 011"), out="CLKO", observe=_mux_t("010"))]
    return LibSpec(
        state=MUX_STATETABLE, functions={"CLKO": ("state_function", "CLK0 * EN0 + CLK1 * EN1")},
        pin_attrs={"CLK0": {"clock": "true"}, "CLK1": {"clock": "true"}},
        arcs=(TimingArc("CLK0", _mux_t(f"{MUX_SEL1} 101 001 {MUX_SEL0} 100 000"), out="CLKO"),
              TimingArc("CLK1", _mux_t(f"{MUX_SEL0} 010 000 {MUX_SEL1} 011 001"), out="CLKO"),
              TimingArc("S", _mux_t(f"{MUX_SEL0} 001 000 001"), out="CLKO", kind="passive")),
        pulses=(PulseWidth("CLK0", _mux_t(MUX_SEL0), out="CLKO", through=True),
                PulseWidth("CLK0", _mux_t(f"{MUX_SEL0} 100"), out="CLKO", through=True),
                PulseWidth("CLK1", _mux_t(MUX_SEL1), out="CLKO", through=True),
                PulseWidth("CLK1", _mux_t(f"{MUX_SEL1} 011"), out="CLKO", through=True)),
        constraints=tuple(cons),
        leakage=_mux_t(f"{MUX_SEL0} 100 110 010 000 {MUX_SEL1} 011 111 101 001"),
        verilog=("\twire sn, en0, en1, t0, t1;\n\n\tnot (sn, S);\n"
                 "\tapscan_udp_mux_en (en0, notifier, CLK0, sn, en1);\n"
                 "\tapscan_udp_mux_en (en1, notifier, CLK1, S, en0);\n"
                 "\tand (t0, CLK0, en0);\n\tand (t1, CLK1, en1);\n\tor (CLKO, t0, t1);"),
        udps=(MUX_UDP,),
        description=f"glitch-free 2:1 clock mux, drive {drive}: CLKO = CLK0 (S = 0) or CLK1 (S = 1), "
                    "each enable taken on its clock's falling edge")


CELLS = ([Cell(f"apscan_icgte_{d}", functools.partial(icgte_spec, d), ICG_FUNCTION,
               kit_neighbour="sg13g2_slgcp_1", lib=icgte_lib(d)) for d in (1, 2)]
         + [Cell(f"apscan_clkmux2_{d}", functools.partial(clkmux2_spec, d), MUX_FUNCTION,
                 kit_neighbour=f"sg13g2_mux2_{d}", lib=clkmux2_lib(d)) for d in (1, 2)])

# Storage nets for the retention test, both values: icgte's enable latch holds while
# CLK = 1; the mux's masters hold while their clock is 0, the slaves while it is 1.
RETENTION = {
    "icgte": {f"en={v}": (_icg(f"0{v}0 1{v}0 1{1 - v}0"), {"enb": 1 - v, "en": v}) for v in (0, 1)},
    "clkmux2": {
        # S = 0 selects CLK0 (en0 = 1, en1 = 0), S = 1 selects CLK1; the last step holds the
        # masters (both clocks 0: S has flipped, the masters keep the value taken before)
        # or the slaves (both clocks 1: the masters follow S, the slaves keep the enables).
        **{f"S={v} clocks low": (_mux(f"00{v} 11{v} 00{v} 11{v} 00{v} 11{v} 00{v} 00{1 - v}"),
                                 {"m0": 1 - v, "mb0": v, "m1": v, "mb1": 1 - v,
                                  "en0": 1 - v, "eb0": v, "en1": v, "eb1": 1 - v}) for v in (0, 1)},
        **{f"S={v} clocks high": (_mux(f"00{v} 11{v} 00{v} 11{v} 00{v} 11{v} 00{v} 11{v} 11{1 - v}"),
                                  {"en0": 1 - v, "eb0": v, "en1": v, "eb1": 1 - v}) for v in (0, 1)},
    },
}
