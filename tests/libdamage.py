"""Damaged copies of a Liberty text, as a wrong characterization would write them: a number,
table or table point scaled, or two tables exchanged, and the file's digest line made again
over the changed text (apscan.flow.stamp.with_digest, as `make lib` writes it), so that the
digest vouches for the damage and only a comparison with the cell can catch it.

The damages of the issue tracker's case c-lib-entries (tests/fixtures/lib_entry_damages.yaml)
are DAMAGES below, each a function of the Liberty text; the tests that own them
(tests/test_entrycheck.py, tests/test_liberty.py) apply them to copies of the committed files.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from typing import Callable

from apscan.flow import stamp

NUM = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


class DamageError(RuntimeError):
    """The damage's target is not in the text (so it cannot be made)."""


def span(text: str, header: str, lo: int = 0, hi: int | None = None) -> list[tuple[int, int]]:
    """(start, end) of every group in text[lo:hi] whose header (a regular expression up to its
    opening brace) matches; end is just past the group's closing brace."""
    hi = len(text) if hi is None else hi
    found = []
    for m in re.finditer(header + r"\s*\{", text[lo:hi]):
        start, depth = lo + m.start(), 0
        for k in range(lo + m.end() - 1, hi):
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            if depth == 0:
                found.append((start, k + 1))
                break
    return found


def _own(text: str, a: int, b: int) -> str:
    """The group's own attribute lines (depth 1), nested groups left out."""
    body, depth, out = text[text.index("{", a) + 1:b - 1], 0, []
    for ch in body:
        depth += {"{": 1, "}": -1}.get(ch, 0)
        if depth == 0 and ch != "}":
            out.append(ch)
    return "".join(out)


def groups(text: str, cell: str, pin: str | None, kind: str | None = None, **attrs: str | None) -> list[tuple[int, int]]:
    """Spans of the cell (pin None and kind None), of its pin, or of the pin's `kind` groups
    (timing, internal_power) whose own attributes equal attrs (None: the attribute absent;
    related_pin / when compared without quotes and spaces)."""
    cells = span(text, rf"\bcell\s*\(\s*{re.escape(cell)}\s*\)")
    if len(cells) != 1:
        raise DamageError(f"cell {cell}: {len(cells)} groups")
    if pin is None:
        return cells
    pins = span(text, rf"\bpin\s*\(\s*{re.escape(pin)}\s*\)", *cells[0])
    if len(pins) != 1:
        raise DamageError(f"{cell} pin {pin}: {len(pins)} groups")
    if kind is None:
        return pins
    out = []
    for a, b in span(text, rf"\b{kind}\s*\(\s*\)", *pins[0]):
        own = _own(text, a, b)
        ok = True
        for key, want in attrs.items():
            m = re.search(rf"\b{key}\s*:\s*([^;]+);", own)
            have = m.group(1).strip().strip('"').replace(" ", "") if m else None
            ok &= have == (want.replace(" ", "") if want is not None else None)
        if ok:
            out.append((a, b))
    if not out:
        raise DamageError(f"{cell} pin {pin}: no {kind} group with {attrs}")
    return out


def _scaled(values: str, factor: float, points: set[tuple[int, int]] | None) -> str:
    rows = re.findall(r'"([^"]*)"', values)
    new = []
    for i, row in enumerate(rows):
        nums = row.split(",")
        nums = [f"{float(x) * factor:.6g}" if points is None or (i, j) in points else x.strip()
                for j, x in enumerate(nums)]
        new.append('"' + ", ".join(n.strip() for n in nums) + '"')
    out, k = values, 0
    for old, rep in zip(re.finditer(r'"[^"]*"', values), new):
        out = out[:old.start() + k] + rep + out[old.end() + k:]
        k += len(rep) - (old.end() - old.start())
    return out


def scale_tables(text: str, spans: list[tuple[int, int]], kinds: tuple[str, ...], factor: float,
                 points: set[tuple[int, int]] | None = None) -> str:
    """Every table of `kinds` in the spans scaled (only the [row][col] points given, if given)."""
    edits = []
    for a, b in spans:
        for kind in kinds:
            for ta, tb in span(text, rf"\b{kind}\s*\(\s*\w*\s*\)", a, b):
                m = re.search(r"values\s*\((.*?)\)\s*;", text[ta:tb], re.S)
                if not m:
                    raise DamageError(f"{kind}: no values")
                edits.append((ta + m.start(1), ta + m.end(1), _scaled(m.group(1), factor, points)))
    if not edits:
        raise DamageError(f"no {kinds} table in the groups")
    for s, e, rep in sorted(edits, reverse=True):
        text = text[:s] + rep + text[e:]
    return text


def scale_attrs(text: str, a: int, b: int, keys: tuple[str, ...], factor: float, nested: bool = False) -> str:
    """The number(s) of each attribute `key : x;` or `key (x, y);` in text[a:b] scaled (the
    group's own lines; with nested, those of its subgroups too)."""
    pat = re.compile(rf"\b({'|'.join(map(re.escape, keys))})(\s*(?::|\())([^;]*);")
    seg = text[a:b]
    hits = list(pat.finditer(seg))
    if not nested:
        own = _own(text, a, b)
        hits = [h for h in hits if h.group(0) in own]
    if not hits:
        raise DamageError(f"none of {keys} in the group")
    for h in reversed(hits):
        body = NUM.sub(lambda m: f"{float(m.group(0)) * factor:.6g}", h.group(3))
        seg = seg[:h.start(3)] + body + seg[h.end(3):]
    return text[:a] + seg + text[b:]


def swap_tables(text: str, a: int, b: int, pairs: tuple[tuple[str, str], ...]) -> str:
    """The values of each pair of tables in text[a:b] exchanged."""
    seg = text[a:b]
    for k1, k2 in pairs:
        v = []
        for kind in (k1, k2):
            s = span(seg, rf"\b{kind}\s*\(\s*\w*\s*\)")
            if len(s) != 1:
                raise DamageError(f"{kind}: {len(s)} tables")
            m = re.search(r"values\s*\((.*?)\)\s*;", seg[s[0][0]:s[0][1]], re.S)
            v.append((s[0][0] + m.start(1), s[0][0] + m.end(1), m.group(1)))
        (s1, e1, t1), (s2, e2, t2) = sorted(v)
        seg = seg[:s1] + t2 + seg[e1:s2] + t1 + seg[e2:]
    return text[:a] + seg + text[b:]


@dataclass(frozen=True)
class Damage:
    id: str
    row: int  # its row in tests/fixtures/lib_entry_damages.yaml (0-based)
    cell: str
    entry: str  # what the check that catches it must name (a substring of the failing entry)
    apply: Callable[[str], str]


def _celem_power(t: str) -> str:
    return scale_tables(t, groups(t, "apscan_celem_1", "Z", "internal_power"), ("rise_power", "fall_power"), 2.0)


def _celem_cap(t: str) -> str:
    a, b = groups(t, "apscan_celem_1", "A")[0]
    return scale_attrs(t, a, b, ("capacitance", "rise_capacitance", "fall_capacitance", "rise_capacitance_range",
                                 "fall_capacitance_range"), 0.5)


def _leak(t: str, cell: str, factor: float) -> str:
    """cell_leakage_power and the value of every leakage_power group scaled."""
    a, b = groups(t, cell, None)[0]
    t = scale_attrs(t, a, b, ("cell_leakage_power",), factor)
    for la, lb in sorted(span(t, r"\bleakage_power\s*\(\s*\)", *groups(t, cell, None)[0]), reverse=True):
        t = scale_attrs(t, la, lb, ("value",), factor)
    return t


def _icg_mpw(t: str) -> str:
    return scale_tables(t, groups(t, "apscan_icgte_1", "CLK", "timing", timing_type="min_pulse_width"),
                        ("rise_constraint", "fall_constraint"), 0.5)


def _scan_load_rise(t: str) -> str:
    return scale_tables(t, groups(t, "apscan_scelem_after_1", "Z", "timing", related_pin="SC[1]",
                                  when="!SC[2] & SC[0] & SI"), ("cell_rise",), 0.5)


def _icg_setup_inner(t: str) -> str:
    return scale_tables(t, groups(t, "apscan_icgte_1", "E", "timing", related_pin="CLK", timing_type="setup_rising"),
                        ("fall_constraint",), 0.5, {(1, 1), (1, 2), (2, 1), (2, 2)})


def _sc2_swapped(t: str) -> str:
    a, b = groups(t, "apscan_scelem_after_1", "Z", "timing", related_pin="SC[2]", when="SC[1] & SC[0] & !SI")[0]
    return swap_tables(t, a, b, (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")))


DAMAGES = [
    Damage("celem_power_x2", 0, "apscan_celem_1", "_power", _celem_power),
    Damage("celem_pin_a_cap_half", 1, "apscan_celem_1", "pin A", _celem_cap),
    Damage("celem_leakage_x2", 2, "apscan_celem_1", "leakage_power", lambda t: _leak(t, "apscan_celem_1", 2.0)),
    Damage("icgte_clk_mpw_half", 3, "apscan_icgte_1", "CLK", _icg_mpw),
    Damage("scan_load_rise_half", 4, "apscan_scelem_after_1", "Z<-SC[1] when !SC[2] & SC[0] & SI cell_rise",
           _scan_load_rise),
    Damage("icgte_e_setup_inner_half", 5, "apscan_icgte_1", "E", _icg_setup_inner),
    Damage("sc2_edges_exchanged", 6, "apscan_scelem_after_1", "Z<-SC[2] when SC[1] & SC[0] & !SI", _sc2_swapped),
]
BY_ID = {d.id: d for d in DAMAGES}


def damaged(text: str, damage: Damage) -> str:
    """The Liberty text (with its digest line) damaged, its digest made again over the new text."""
    body = stamp.DIGEST.sub("", text, count=1)
    new = damage.apply(body)
    if new == body:
        raise DamageError(f"{damage.id}: the text did not change")
    return stamp.with_digest(new)
