"""Martin's C-element slice, apscan_celem_1 (A, B -> Z; 4 NMOS + 4 PMOS).

Lower half: the SET_RESET stacks, series PMOS A-B from VDD and series NMOS
A-B from VSS, both driving the internal node x (x = not C).
Upper half: the output inverter x -> Z and the keeper inverter Z -> x.

Sizing for SG13G2 at 1.2 V, L = 0.13 um (Wn max 0.96, Wp max 1.24 in the row):
- output inverter N 0.74 / P 1.12: the kit's inv_1 sizes, so Z drives like a
  kit _1 output;
- keeper N 0.15 / P 0.15 (Act.a minimum): it only has to beat leakage;
- set/reset stacks N 0.74 / P 1.24: a series pair acts as one device of half
  width, so the NMOS stack is 0.37/0.13 against a 0.15 PMOS keeper (>5x with
  the mobility ratio) and the PMOS stack is 0.655/0.13 PMOS against a 0.15
  NMOS keeper, about twice its strength - the paper's "two in parallel"
  SET_RESET against LOOP, here done with width instead of a second finger.
"""
from __future__ import annotations

from .. import template as T
from ..flow.bench import Arc
from ..layout.slice import SliceSpec
from .base import Cell, Function, LibSpec, PulseWidth, TimingArc

SIZES = {1: dict(wn=0.74, wp=1.12, sn=0.74, sp=1.24, kn=0.15, kp=0.15)}


def celem_spec(drive: int = 1) -> SliceSpec:
    T.check_drive(drive)
    if drive not in SIZES:
        raise T.TemplateError(f"apscan_celem has no drive {drive}; it has {sorted(SIZES)}")
    s = SIZES[drive]
    # x crosses the centre rail on the output inverter's gate line (column 4), which
    # runs down through the lower half's empty column to a pad there
    rows = {
        (0, "n"): ["c:VSS", f"g:A:{s['sn']}", f"g:B:{s['sn']}", "c:x", ".", "."],
        (0, "p"): ["c:VDD", f"g:A:{s['sp']}", f"g:B:{s['sp']}", "c:x", ".", "."],
        (1, "n"): [".", "c:x", f"g:Z:{s['kn']}", "c:VSS", f"g:x:{s['wn']}", "c:Z"],
        (1, "p"): [".", "c:x", f"g:Z:{s['kp']}", "c:VDD", f"g:x:{s['wp']}", "c:Z"],
    }
    return SliceSpec(name=f"apscan_celem_{drive}", ncols=6, rows=rows,
                     pins={"A": "input", "B": "input", "Z": "output"})


def c_element(a: int, b: int, z: int) -> int:
    """Z+ = AB + Z(A + B): (0,0) resets, (1,1) sets, otherwise hold."""
    return (a & b) | (z & (a | b))


def settle(steps: list[dict[str, int]], z0: int = 0) -> list[dict[str, int]]:
    out, z = [], z0
    for st in steps:
        z = c_element(st["A"], st["B"], z)
        out.append({"Z": z})
    return out


# Every state and hold condition, each delay arc of the paper (Table 3):
# A or B rising with the other input at 1, falling with the other at 0, and
# both together for t_r / t_f (10-90 %).
AB = [(0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (1, 1), (0, 0)]
FUNCTION = Function(
    inputs=["A", "B"], outputs=["Z"],
    steps=[{"A": a, "B": b} for a, b in AB],
    expect=settle,
    arcs=[Arc("tda_r", 2, "A", "Z", "rise", "rise"), Arc("tda_f", 4, "A", "Z", "fall", "fall"),
          Arc("tdb_r", 6, "B", "Z", "rise", "rise"), Arc("tdb_f", 8, "B", "Z", "fall", "fall"),
          Arc("both_r", 9, "A", "Z", "rise", "rise"), Arc("both_f", 10, "A", "Z", "fall", "fall")],
    report={"t_r": ("both_r", "transition"), "t_f": ("both_f", "transition"),
            "tda_r": ("tda_r", "delay"), "tda_f": ("tda_f", "delay"),
            "tdb_r": ("tdb_r", "delay"), "tdb_f": ("tdb_f", "delay")},
)

# --- Liberty and Verilog (apscan.flow.char, apscan.flow.verilog) --------------------------
# Statetable: 00 -> 0, 11 -> 1, 01/10 hold. Arcs A->Z and B->Z (positive unate, no
# `when`: Z can only rise with the other input at 1 and fall with it at 0, which is
# what cell_rise and cell_fall are measured at); input-pin (passive) energy from
# the other input's level that blocks Z. Minimum pulse widths on A and B: the
# pulse that sets (other input 1) or resets (other input 0) the stored value.
CELEM_STATETABLE = ('statetable ("A B", "IQ") {\n'
                    '  table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";\n}')
CELEM_UDP = """primitive apscan_udp_celem (z, v, a, b);
	output z;
	reg z;
	input v, a, b;

	table
	//	v a b : z : z+
		* ? ? : ? : x;
		? 0 0 : ? : 0;
		? 1 1 : ? : 1;
		? 0 1 : ? : -;
		? 1 0 : ? : -;
		? x 0 : 0 : 0;
		? 0 x : 0 : 0;
		? x 1 : 1 : 1;
		? 1 x : 1 : 1;
	endtable
endprimitive"""


def _ab(seq: str) -> tuple[dict[str, int], ...]:
    return tuple({"A": int(x[0]), "B": int(x[1])} for x in seq.split())


def celem_lib() -> LibSpec:
    return LibSpec(
        state=CELEM_STATETABLE, functions={"Z": ("state_function", "IQ")},
        # A up and down with B = 0 (Z stays 0: passive), then Z up with B = 1, Z down with B = 0
        arcs=(TimingArc("A", _ab("00 10 00 01 11 10 00")), TimingArc("B", _ab("00 01 00 10 11 01 00"))),
        pulses=(PulseWidth("A", _ab("00 01")), PulseWidth("A", _ab("11 10")),
                PulseWidth("B", _ab("00 10")), PulseWidth("B", _ab("11 01"))),
        leakage=tuple(FUNCTION.steps),  # all six (A, B, Z) states
        verilog="\twire int_fwire_IQ;\n\n\tapscan_udp_celem (int_fwire_IQ, notifier, A, B);\n\tbuf (Z, int_fwire_IQ);",
        udps=(CELEM_UDP,),
        description="Martin C-element: Z = 1 when A = B = 1, 0 when A = B = 0, holds otherwise")


CELLS = [Cell("apscan_celem_1", lambda: celem_spec(1), FUNCTION, kit_neighbour="sg13g2_dlhq_1",
              lib=celem_lib())]
