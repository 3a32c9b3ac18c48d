"""docs/template_plan.png: the slice template drawn from apscan.template's numbers.

    python -m apscan.flow.plan [png]
"""
from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

from .. import template as T  # noqa: E402

REPO = Path(__file__).resolve().parents[2]


def draw(png: Path, ncols: int = 6) -> Path:
    w, h = T.width_for(ncols), T.HEIGHT
    fig, ax = plt.subplots(figsize=(7.0, 6.2))
    box = lambda x0, y0, x1, y1, **kw: ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, **kw))
    box(-T.NW_TAP_EXT, T.Y_NWELL, w + T.NW_TAP_EXT, T.mirror_y(T.Y_NWELL), color="#d9f2d9", label="NWell")
    for lo, hi, c, lab in ((T.Y_N_BOT, T.Y_N_TOP, "#9fd39f", "NMOS row (Activ)"),
                           (T.Y_P_BOT, T.Y_P_TOP, "#e8c07a", "PMOS row (Activ in pSD)")):
        for half in (0, 1):
            a, b = (lo, hi) if half == 0 else (T.mirror_y(hi), T.mirror_y(lo))
            box(0, a, w, b, color=c, alpha=0.8, label=lab if half == 0 else None)
    for net, ys in T.RAILS.items():
        for y in ys:
            box(0, y - T.RAIL_W / 2, w, y + T.RAIL_W / 2, color="#4a78c8", alpha=0.9)
            ax.text(w + 0.1, y, f"{net} (Metal1 {T.RAIL_W})", va="center", fontsize=7)
    for t in range(T.N_TRACKS + 1):
        y = T.track_y(t)
        ax.axhline(y, color="grey", lw=0.3, ls=":")
        ax.text(-0.35, y, str(t), fontsize=5, va="center", ha="right", color="grey")
    for k in range(ncols):
        ax.axvline(T.col_x(k), color="grey", lw=0.3, ls="--")
    for half in (0, 1):
        y = T.Y_PAD if half == 0 else T.mirror_y(T.Y_PAD)
        ax.plot([T.col_x(k) for k in range(ncols)], [y] * ncols, "s", color="#c04040", ms=4,
                label="poly pads (track 4 / 14)" if half == 0 else None)
    keep = T.rail_keep("Metal2")
    for ys_ in T.RAILS.values():
        for y in ys_:
            box(0, max(y - keep, -0.45), w, min(y + keep, h + 0.45), fill=False, hatch="////", ec="#b03030",
                lw=0, label="no Metal2 (via stack + Mn.b)" if y == 0 else None)
    xb = T.col_x(3)
    ax.plot([xb, xb], [T.Y_PAD, T.mirror_y(T.Y_PAD)], color="#c04040", lw=2.0,
            label="poly bridge across VDD")
    ys = T.track_y(T.SCAN_TRACK)
    ax.annotate("SI", (0, ys), (-0.9, ys + 0.35), fontsize=8, arrowprops=dict(arrowstyle="->"))
    ax.annotate("SO", (w, ys), (w + 0.3, ys + 0.35), fontsize=8, arrowprops=dict(arrowstyle="<-"))
    ax.plot([0, 0.6], [ys, ys], color="#8a2be2", lw=3)
    ax.plot([w - 0.6, w], [ys, ys], color="#8a2be2", lw=3, label=f"SI/SO Metal2, track {T.SCAN_TRACK}")
    t0, t1 = T.SC_LANE_TRACKS
    for lane, col in T.SC_LANES.items():
        x = T.col_x(col)
        ax.plot([x, x], [T.track_y(t0), T.track_y(t1)], color="#e07b00", lw=2.5, alpha=0.7,
                label="SC Metal3 lanes" if col == 0 else None)
        ax.text(x, h + 0.15, lane, fontsize=6, ha="center", rotation=90, va="bottom")
    box(0, 0, w, h, fill=False, ec="black", lw=1.2, label="prBoundary 189/4")
    ax.set_xlim(-1.2, w + 2.2)
    ax.set_ylim(-0.5, h + 1.1)
    ax.set_aspect("equal")
    ax.set_xlabel("x um (device columns every 0.48 um, SC Metal3 lanes every 0.96 um)", fontsize=7)
    ax.set_ylabel("y um (tracks every 0.42 um)", fontsize=7)
    ax.tick_params(labelsize=6)
    ax.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 0.75), frameon=False)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=110)
    plt.close(fig)
    return png


if __name__ == "__main__":
    draw(Path(sys.argv[1]) if len(sys.argv) > 1 else REPO / "docs" / "template_plan.png")
