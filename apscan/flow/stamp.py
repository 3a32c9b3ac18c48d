"""Stamps on the committed views that are too slow to re-make in CI.

Re-making the Liberty (five corners, every arc, pulse and constraint simulated) takes about an
hour of eight cores; CI has one hour of two. So a view made by a slow step records what it was
made from and what it says, and CI checks both against this build:

- a `made from` line per cell: hashes of each input that decides its numbers (the cell's
  drawn layout and its schematic netlist, from which its netlist is extracted; the cell's spec
  and function as the step reads them; the step's own code, the extractor's settings and
  version, the kit's models, the simulator's version), recorded by the step that simulated;
- a digest line at the top of the file: the hash of all the rest of it, written last.

A number edited after the step wrote it changes the digest; a layout, schematic, function or characterizer
change without re-making the view changes a `made from` hash. The extracted netlist itself is
not hashed: klayout-pex numbers nets in a different order from run to run and sums some
capacitances in a different order (their fifth digit moves), so the same layout gives
netlists that differ in text. What this does not show is that re-making the view from the
same inputs gives the same numbers: `make check-lib` re-makes them and compares
(apscan.flow.regen), outside CI.
"""
from __future__ import annotations

import ast
import hashlib
import re
from pathlib import Path

DIGEST = re.compile(r"\A/\* apscan digest ([0-9a-f]{16}) \*/\n")


def text_hash(text: str | bytes) -> str:
    data = text.encode() if isinstance(text, str) else text
    return hashlib.sha256(data).hexdigest()[:16]


def netlist_hash(path: Path) -> str:
    """A SPICE netlist's hash without its comment lines (xschem names its source path in one)."""
    lines = [ln for ln in Path(path).read_text().splitlines() if not ln.startswith("*")]
    return text_hash("\n".join(lines))


def layout_hash(gds: Path, cell: str) -> str:
    """A cell's drawn geometry: every shape of every layer, flattened, in a fixed order (the
    GDS file itself carries the time it was written)."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    items = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                items.append(f"{info.layer}/{info.datatype} text {shape.text.transformed(it.trans())}")
            elif not shape.is_edge() and shape.polygon is not None:
                items.append(f"{info.layer}/{info.datatype} {shape.polygon.transformed(it.trans())}")
            it.next()
    return text_hash("\n".join(sorted(items)))


def files_hash(paths: list[Path]) -> str:
    h = hashlib.sha256()
    for p in paths:
        h.update(str(Path(p).name).encode() + b"\0" + Path(p).read_bytes() + b"\0")
    return h.hexdigest()[:16]


def code_text(path: Path) -> str:
    """A Python module as its syntax tree, docstrings left out: what its code does, so that a
    comment or a docstring edited does not count as a change."""
    tree = ast.parse(Path(path).read_text())
    for node in ast.walk(tree):
        body = getattr(node, "body", None)
        if isinstance(body, list) and body and isinstance(body[0], ast.Expr) \
                and isinstance(getattr(body[0], "value", None), ast.Constant) and isinstance(body[0].value.value, str):
            node.body = body[1:] or [ast.Pass()]
    return ast.dump(tree)


def with_digest(text: str) -> str:
    """The text with its digest line on top."""
    return f"/* apscan digest {text_hash(text)} */\n{text}"


def digest_finding(text: str, name: str) -> str | None:
    """Why the text's digest line does not vouch for the rest (None: it does)."""
    m = DIGEST.match(text)
    if not m:
        return f"{name}: no digest line on top (not written by the step that makes it)"
    body = text[m.end():]
    if text_hash(body) != m.group(1):
        return f"{name}: its text is not what the step wrote (digest {m.group(1)}, text hashes to {text_hash(body)})"
    return None


MADE_FROM = re.compile(r"/\* apscan made from: ([^*]*) \*/")


def made_from_line(fields: dict[str, str]) -> str:
    return "/* apscan made from: " + " ".join(f"{k} {v}" for k, v in fields.items()) + " */"


def read_made_from(text: str) -> dict[str, str]:
    m = MADE_FROM.search(text)
    if not m:
        return {}
    words = m.group(1).split()
    return dict(zip(words[::2], words[1::2]))
