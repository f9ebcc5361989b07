#!/usr/bin/env python3
"""Plots the drawn block tf_slice3 from its GDS (made by `make layout`) into a small PNG for the
docs: wells, diffusion, poly, resistor bodies, met1, met2 and met3, with the row names.

Usage: python3 tools/plot_layout.py build/layout/tf_slice3.gds doc/layout-tf_slice3.png
(tools/plot_datasheet.py calls plot() with a caption that names the run.)
"""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# (layer, datatype): (face colour, alpha, label), drawn in this order
LAYERS = [((64, 20), ("#f2e6c9", 1.0, "nwell")),
          ((65, 20), ("#3c9b3c", 0.9, "diffusion")),
          ((65, 44), ("#9fd39f", 0.9, "tap")),
          ((66, 20), ("#d0342c", 0.8, "poly")),
          ((66, 13), ("#7a1f9e", 0.9, "res_high_po body")),
          ((68, 20), ("#3465a4", 0.45, "met1")),
          ((69, 20), ("#c17d11", 0.45, "met2")),
          ((70, 20), ("#555753", 0.55, "met3"))]


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_layout.py IN.gds OUT.png")
    plot(argv[1], argv[2])


def plot(gds, png, caption=None):
    """Draws the top cell of gds into png; caption, if given, is a second title line."""
    lib = gdstk.read_gds(gds)
    top = lib.top_level()[0]
    polys = {}
    for p in top.polygons:
        polys.setdefault((p.layer, p.datatype), []).append(p.points)
    (x0, y0), (x1, y1) = top.bounding_box()
    fig, ax = plt.subplots(figsize=(7.5, 5.5 * (y1 - y0) / (x1 - x0) + 1.0), dpi=100)
    handles = []
    for key, (colour, alpha, name) in LAYERS:
        if key not in polys:
            continue
        ax.add_collection(PolyCollection(polys[key], facecolors=colour, edgecolors="none",
                                         alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    for lb in top.labels:
        if lb.texttype == 5 and lb.text in ("VGP", "V12", "V13", "V14"):
            ax.annotate(lb.text, lb.origin, fontsize=7)
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    title = (f"{top.name}: tatflash slices 12, 13, 14 ({x1 - x0:.0f} x {y1 - y0:.0f} um),\n"
             "generated from the GDS of layout/tf_slice3.py")
    ax.set_title(title + ("\n" + caption if caption else ""), fontsize=9)
    ax.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


if __name__ == "__main__":
    main(sys.argv)
