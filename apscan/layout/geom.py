"""Thin drawing layer over klayout.db: shapes by kit layer name, in um."""
from __future__ import annotations

import klayout.db as kdb

from ..kit import LAYERS

DBU = 0.001  # um per database unit, as the kit's cells


def nm(v: float) -> int:
    return int(round(v / DBU))


class Canvas:
    """Shapes of one cell, collected per kit layer as merged regions."""

    def __init__(self, name: str):
        self.name = name
        self.regions: dict[str, kdb.Region] = {}
        self.labels: list[tuple[str, str, float, float]] = []  # (layer, text, x, y)

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        if layer not in LAYERS:
            raise KeyError(f"unknown kit layer {layer!r}")
        box = kdb.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.regions.setdefault(layer, kdb.Region()).insert(box)

    def square(self, layer: str, x: float, y: float, size: float) -> None:
        h = size / 2
        self.rect(layer, x - h, y - h, x + h, y + h)

    def label(self, layer: str, text: str, x: float, y: float) -> None:
        self.labels.append((layer, text, x, y))

    def region(self, layer: str) -> kdb.Region:
        return self.regions.get(layer, kdb.Region()).merged()

    def write_into(self, layout: kdb.Layout) -> kdb.Cell:
        cell = layout.create_cell(self.name)
        for layer, reg in sorted(self.regions.items()):
            li = layout.layer(*LAYERS[layer])
            # vias and contacts stay separate squares; everything else merged
            shapes = reg if layer in ("Cont", "Via1", "Via2", "Via3") else reg.merged()
            cell.shapes(li).insert(shapes)
        for layer, text, x, y in self.labels:
            li = layout.layer(*LAYERS[layer])
            t = kdb.Text(text, kdb.Trans(nm(x), nm(y)))
            t.size = 100
            cell.shapes(li).insert(t)
        return cell


def new_layout() -> kdb.Layout:
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout
