"""A small reader for the kit's Liberty (.lib) files.

Enough to read one cell: its area, leakage, pin capacitances and the NLDM
tables (cell_rise, cell_fall, rise_transition, fall_transition) of a timing
arc, with bilinear interpolation at (input transition, load).
Units are the library's: ns, pF, and the library's leakage_power_unit.
Only the asked-for cell is parsed, so a read takes milliseconds.
"""
from __future__ import annotations

import bisect
import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'"[^"]*"|[(){}:;,]|[^\s(){}:;,"\\]+')
COMMENT = re.compile(r"/\*.*?\*/", re.S)


class LibertyError(RuntimeError):
    pass


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str | list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]


def _unquote(tok: str) -> str:
    return tok[1:-1] if tok.startswith('"') else tok


def _parse(toks: list[str], i: int) -> tuple[Group, int]:
    """Parse `kind ( args ) { body }` starting at toks[i]; returns the group and next index."""
    kind, args, i = toks[i], [], i + 2
    while toks[i] != ")":
        if toks[i] != ",":
            args.append(_unquote(toks[i]))
        i += 1
    group = Group(kind, args)
    i += 2  # ')' '{'
    while toks[i] != "}":
        name = toks[i]
        if toks[i + 1] == ":":  # simple attribute
            group.attrs[name] = _unquote(toks[i + 2])
            i += 3
        elif toks[i + 1] == "(":
            j = i + 2
            while toks[j] != ")":
                j += 1
            if j + 1 < len(toks) and toks[j + 1] == "{":
                child, i = _parse(toks, i)
                group.groups.append(child)
                continue
            group.attrs[name] = [_unquote(t) for t in toks[i + 2:j] if t != ","]
            i = j + 1
        else:
            raise LibertyError(f"unexpected token {name!r} in {kind}({','.join(args)})")
        if i < len(toks) and toks[i] == ";":
            i += 1
    return group, i + 1


@functools.cache
def _text(lib: Path) -> str:
    return lib.read_text()


@functools.cache
def read_cell(lib: Path, cell: str) -> Group:
    text = _text(lib)
    m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not m:
        raise LibertyError(f"no cell {cell} in {lib}")
    depth, pos = 0, m.end() - 1
    for pos in range(m.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[pos], 0)
        if depth == 0:
            break
    body = COMMENT.sub(" ", text[m.start():pos + 1]).replace("\\\n", " ")
    group, _ = _parse(TOKEN.findall(body), 0)
    return group


def _floats(value: str | list[str]) -> list[float]:
    items = value if isinstance(value, list) else [value]
    return [float(x) for item in items for x in item.split(",") if x.strip()]


def pins(g: Group) -> list[Group]:
    """A cell group's pin groups, those inside bus groups included."""
    return g.sub("pin") + [p for b in g.sub("bus") for p in b.sub("pin")]


def rows(g: Group) -> list[list[float]]:
    """A table group's values as rows over index_1 (one row for a table with one index)."""
    flat = _floats(g.attrs["values"])
    n2 = len(_floats(g.attrs["index_2"])) if "index_2" in g.attrs else len(flat)
    return [flat[k:k + n2] for k in range(0, len(flat), n2)]


@dataclass
class Table:
    index_1: list[float]  # input transition, ns
    index_2: list[float]  # output load, pF
    values: list[list[float]]  # [i1][i2]

    def at(self, slew: float, load: float) -> float:
        """Bilinear interpolation (linear extrapolation off the grid)."""
        def seg(axis: list[float], x: float) -> tuple[int, float]:
            k = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
            return k, (x - axis[k]) / (axis[k + 1] - axis[k])
        i, u = seg(self.index_1, slew)
        j, v = seg(self.index_2, load)
        z = self.values
        return ((1 - u) * (1 - v) * z[i][j] + u * (1 - v) * z[i + 1][j]
                + (1 - u) * v * z[i][j + 1] + u * v * z[i + 1][j + 1])


@dataclass
class Cell:
    group: Group

    @property
    def area(self) -> float:
        return float(self.group.attrs["area"])

    @property
    def leakage(self) -> float:
        return float(self.group.attrs["cell_leakage_power"])

    def pin(self, name: str) -> Group:
        found = [p for p in pins(self.group) if p.args[:1] == [name]]
        if not found:
            raise LibertyError(f"{self.group.args[0]}: no pin {name}")
        return found[0]

    def capacitance(self, pin: str) -> float:
        return float(self.pin(pin).attrs["capacitance"])

    def timing(self, pin: str, related_pin: str, timing_sense: str | None = None,
               when: str | None = None, timing_type: str | None = None) -> Group:
        """The one timing group of `pin` matching the filters given (timing_type: the group's,
        combinational where it states none)."""
        found = [t for t in self.pin(pin).sub("timing")
                 if t.attrs.get("related_pin") == related_pin
                 and (timing_sense is None or t.attrs.get("timing_sense") == timing_sense)
                 and (when is None or t.attrs.get("when", "").replace(" ", "") == when.replace(" ", ""))
                 and (timing_type is None or t.attrs.get("timing_type", "combinational") == timing_type)]
        if len(found) != 1:
            raise LibertyError(f"{self.group.args[0]} {related_pin}->{pin} sense={timing_sense} "
                               f"when={when} type={timing_type}: {len(found)} timing groups match, need exactly 1")
        return found[0]

    def table(self, kind: str, pin: str, related_pin: str, timing_sense: str | None = None,
              when: str | None = None) -> Table:
        """kind: cell_rise, cell_fall, rise_transition or fall_transition."""
        t = self.timing(pin, related_pin, timing_sense, when)
        g = t.sub(kind)
        if not g:
            raise LibertyError(f"{self.group.args[0]} {related_pin}->{pin}: no {kind} table")
        a = g[0].attrs
        i1, i2, flat = _floats(a["index_1"]), _floats(a["index_2"]), _floats(a["values"])
        if len(flat) != len(i1) * len(i2):
            raise LibertyError(f"{kind}: {len(flat)} values for a {len(i1)}x{len(i2)} table")
        return Table(i1, i2, [flat[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))])


def cell(lib: Path, name: str) -> Cell:
    return Cell(read_cell(Path(lib), name))
