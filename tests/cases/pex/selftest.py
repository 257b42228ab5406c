"""Small layouts for the extraction self-test (tests/test_pex_selftest.py), drawn here with plain
klayout.db: metal only, each net a labelled pin (text on <layer>/25, pin box on <layer>/2, which kpex
makes a port node). The closed-form figure of each is written beside it, from the kit's coefficients.

  .venv-pex/bin/python tests/cases/pex/selftest.py OUTDIR      # writes OUTDIR/<case>.gds
"""
import sys
from pathlib import Path

import klayout.db as db

LAYER = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126,
         "TopMetal2": 134, "Via4": 66}
PLATE = 20.0            # um, side of each plate over the substrate
LINE_L = 100.0          # um, the line pairs (the buses' spacing: 6.5 to 7.2 um)
LINE_W = 2.0
SPACINGS = (6.5, 7.0)
OVERLAP = 20.0          # um, side of the TopMetal1 plate on a Metal5 plate of the same footprint
CHAIN = dict(cuts=8, pitch=2.0, cut=0.19, enc=0.05)     # Via4 chain, Metal4 and Metal5 links


def new():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell("T")


def box(ly, top, layer, x0, y0, x1, y1):
    top.shapes(ly.layer(LAYER[layer], 0)).insert(db.DBox(x0, y0, x1, y1))


def pin(ly, top, layer, name, x0, y0, x1, y1):
    """A pin: its text and pin box on the metal's pin layers, over metal drawn there."""
    top.shapes(ly.layer(LAYER[layer], 25)).insert(db.DText(name, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))
    top.shapes(ly.layer(LAYER[layer], 2)).insert(db.DBox(x0, y0, x1, y1))


def plates():
    """One plate per metal, each its own net, 100 um apart (no two on one layer: no lateral coupling)."""
    ly, top = new()
    for i, m in enumerate(LAYER):
        if m.startswith("Via"):
            continue
        x = i * 100.0
        box(ly, top, m, x, 0, x + PLATE, PLATE)
        pin(ly, top, m, m.upper(), x, 0, x + 1, 1)
    return ly


def lines(metal):
    """Two lines of LINE_L x LINE_W per spacing, each pair 100 um from the next."""
    ly, top = new()
    for k, s in enumerate(SPACINGS):
        y = k * 100.0
        box(ly, top, metal, 0, y, LINE_L, y + LINE_W)
        box(ly, top, metal, 0, y + LINE_W + s, LINE_L, y + 2 * LINE_W + s)
        pin(ly, top, metal, f"A{k}", 0, y, 1, y + LINE_W)
        pin(ly, top, metal, f"B{k}", 0, y + LINE_W + s, 1, y + 2 * LINE_W + s)
    return ly


def overlap():
    """A TopMetal1 plate on a Metal5 plate of the same footprint (no fringe between them)."""
    ly, top = new()
    box(ly, top, "Metal5", 0, 0, OVERLAP, OVERLAP)
    box(ly, top, "TopMetal1", 0, 0, OVERLAP, OVERLAP)
    pin(ly, top, "Metal5", "BOT", 0, 0, 1, 1)
    pin(ly, top, "TopMetal1", "TOP", 0, 0, 2, 2)
    return ly


def via_chain():
    """cuts Via4 cuts in series: Metal4 and Metal5 links as wide as a cut with its enclosure, one cut at
    each end of a link; pins A and B on the free sides of the first and the last cut (every cut in the
    path: cuts vias and cuts - 1 links)."""
    ly, top = new()
    n, p, c, e = CHAIN["cuts"], CHAIN["pitch"], CHAIN["cut"], CHAIN["enc"]
    w = c + 2 * e
    for i in range(n):
        x = i * p
        box(ly, top, "Via4", x - c / 2, -c / 2, x + c / 2, c / 2)
        if i + 1 < n:
            box(ly, top, "Metal5" if i % 2 == 0 else "Metal4", x - w / 2, -w / 2, x + p + w / 2, w / 2)
    box(ly, top, "Metal4", -w / 2, -w / 2, w / 2, w / 2)                 # the first cut's free side
    link = "Metal5" if (n - 2) % 2 == 0 else "Metal4"                     # the link reaching the last cut
    free = "Metal4" if link == "Metal5" else "Metal5"
    x = (n - 1) * p
    box(ly, top, free, x - w / 2, -w / 2, x + w / 2, w / 2)
    pin(ly, top, "Metal4", "A", -w / 2, -w / 2, w / 2, w / 2)
    pin(ly, top, free, "B", x - w / 2, -w / 2, x + w / 2, w / 2)
    return ly


CASES = {"plates": plates, "lines_m5": lambda: lines("Metal5"), "lines_tm1": lambda: lines("TopMetal1"),
         "overlap": overlap, "via_chain": via_chain}


def main(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        draw().write(str(out / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1])
