"""Stamps on the committed views that are too slow to re-make in CI.

Re-making the Liberty (five corners, every arc, pulse and constraint simulated) takes about an
hour of eight cores; CI has one hour of two. So a view made by a slow step records what it was
made from and what it says, and CI checks both against this build:

- a `made from` line per cell: hashes of each input that decides its numbers (the extracted
  netlist, the cell's spec and function as the step reads them, the step's own code and the
  kit's models, the simulator's version), recorded by the step that simulated;
- a digest line at the top of the file: the hash of all the rest of it, written last.

A number edited after the step wrote it changes the digest; a layout, schematic, function or characterizer
change without re-making the view changes a `made from` hash. What this does not show is that
re-making the view from the same inputs gives the same numbers: `make check-lib` re-makes
them and compares (apscan.flow.libcheck), outside CI.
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
    """A SPICE netlist's hash without its comment lines (klayout-pex dates its output)."""
    lines = [ln for ln in Path(path).read_text().splitlines() if not ln.startswith("*")]
    return text_hash("\n".join(lines))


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
