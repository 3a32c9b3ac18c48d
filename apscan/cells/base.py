"""What the flow needs to know of a cell besides its layout."""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

from ..flow.bench import Arc
from ..layout.slice import SliceSpec


@dataclass(frozen=True)
class Function:
    """Function test vectors: input steps, the output each step must settle to, delay arcs.

    `expect(steps)` returns, per step, a dict output -> 0/1 that the cell must
    settle to at the end of the step (levels below 20 % / above 80 % of VDD).
    `report` maps report column names to (arc name, measure) with measure
    'delay' (50-50 %), 'slew' (20-80 %) or 'transition' (10-90 %).
    """

    inputs: list[str]
    outputs: list[str]
    steps: list[dict[str, int]]
    expect: Callable[[list[dict[str, int]]], list[dict[str, int]]]
    arcs: list[Arc] = field(default_factory=list)
    report: dict[str, tuple[str, str]] = field(default_factory=dict)


@dataclass(frozen=True)
class TimingArc:
    """One Liberty timing group, `related` -> `out`, measured on a vector sequence.

    `steps` are input vectors (like Function.steps). The characterizer measures
    every step where `related` changes alone: if `out` moves there (by the
    cell's Function.expect) it is this arc's cell_rise/rise_transition or
    cell_fall/fall_transition edge (exactly one of each), with its input
    charge (pin capacitance) and internal energy; if `out` stays it is passive
    (input-pin) energy. Other steps only set the state up and use a fast ramp.
    `kind` is the Liberty timing_type; `when` a Liberty boolean, also the
    Verilog specify `if`. Kinds `clear` / `preset` have only the output's fall /
    rise edge; kind `passive` has no output edge at all (input capacitance and
    input-pin energy of a pin that is no arc's related pin; no timing group).
    Outputs the cell's expect leaves unknown (a flop not yet clocked) only mark
    state-setting steps. `edges`: the output edges of an arc that has one only (a change the
    function allows one way round, e.g. ("rise",) for loading SI = 1 from a hold code); by
    default the kind's (clear: fall, preset: rise, passive: none, others: both).
    """

    related: str
    steps: tuple[dict[str, int], ...]
    out: str = "Z"
    sense: str = "positive_unate"  # positive_unate, negative_unate, non_unate
    kind: str = "combinational"  # Liberty timing_type: combinational, rising_edge, setup_rising, ...
    when: str | None = None
    edges: tuple[str, ...] | None = None

    def out_edges(self) -> tuple[str, ...]:
        """The output edges the arc has a table for, sorted."""
        if self.edges is not None:
            return tuple(sorted(self.edges))
        return {"clear": ("fall",), "preset": ("rise",), "passive": ()}.get(self.kind, ("fall", "rise"))


@dataclass(frozen=True)
class PulseWidth:
    """A minimum pulse width on `pin`: after `steps`, `pin` pulses to the other
    level and back; the pulse is wide enough when `out` ends at the level a
    long pulse leaves it at (which must differ from its level before)."""

    pin: str
    steps: tuple[dict[str, int], ...]
    out: str = "Z"
    through: bool = False  # the pulse passes: out crosses 80 % / 20 % during it and returns


@dataclass(frozen=True)
class Constraint:
    """A setup and hold (or recovery and removal) check of `pin` against `related`'s closing edge.

    `steps` end in the start state; from there `pin` toggles and `related` toggles
    (its closing edge), their 50 % points an offset apart; then the `observe` vectors
    (whole vectors, after both edges) make the stored value visible on `out`. One
    bisection on the offset: setup (recovery) is the latest `pin` edge before the
    closing edge that still gives the value the cell's expect puts on `out` for that
    order, hold (removal) the earliest `pin` edge after it that gives the value for
    the other order; the two sides of the final bracket are both simulated, each
    must end cleanly at its level. `pin`'s edge gives rise_constraint or fall_constraint.
    """

    pin: str
    related: str
    kind: str  # setup_falling, setup_rising, recovery_falling, ...: the hold / removal comes with it
    steps: tuple[dict[str, int], ...]
    out: str = "Z"
    observe: tuple[dict[str, int], ...] = ()


@dataclass(frozen=True)
class LibSpec:
    """What the Liberty and Verilog views say about a cell beyond its layout.

    `state`: Liberty group text for state (statetable, latch, ff, ...);
    `functions`: output pin -> (attribute, expression), e.g. ("state_function", "IQ");
    `cell_attrs` / `pin_attrs`: extra Liberty attributes (dont_use, is_filler_cell,
    clock_gating_integrated_cell, clock, clock_gate_enable_pin, ...), values written as given;
    `arcs`, `pulses`, `constraints`: measured by apscan.flow.char; `leakage`: input vectors whose
    states (inputs and the outputs Function.expect gives) get a leakage_power group each;
    `verilog`: the functional body of the Verilog module (kit style, gate primitives
    and UDPs), `udps`: UDP definitions it uses. A cell without a Function is physical
    only (tap, fill): area, pg_pins and its attributes.
    """

    state: str = ""
    functions: dict[str, tuple[str, str]] = field(default_factory=dict)
    cell_attrs: dict[str, str] = field(default_factory=dict)
    pin_attrs: dict[str, dict[str, str]] = field(default_factory=dict)
    arcs: tuple[TimingArc, ...] = ()
    pulses: tuple[PulseWidth, ...] = ()
    constraints: tuple[Constraint, ...] = ()
    leakage: tuple[dict[str, int], ...] = ()
    verilog: str = ""
    udps: tuple[str, ...] = ()
    description: str = ""


@dataclass(frozen=True)
class Cell:
    name: str
    spec: Callable[[], SliceSpec]
    function: Function | None = None  # functional vectors and the report's delay arcs
    kit_neighbour: str | None = None  # nearest sg13g2_stdcell cell for the report
    checks: dict[str, Function] = field(default_factory=dict)  # more vector sets, by name
    lib: LibSpec | None = None  # Liberty and Verilog views (apscan.flow.char, .verilog)
