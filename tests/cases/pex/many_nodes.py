"""A small layout whose nets carry many resistor-network nodes near their capacitances (issue 17, item 4).

Two TopMetal1 buses face each other; under each, a row of Metal5 plates, each joined to its bus by one
TopVia1 cut (each cut gives a node of the resistor network on both metals). The plates of bus A run on
under bus B and the other way round, so the buses overlap plates of the other net. Each bus has a pin at
each end. Far more than kpex_tiled.LIMIT (12) nodes are candidates for the buses' areas and edges, so
dotank/kpex_tiled.py tiles them. Each bus and each plate also has a second shape of its net on its
lower-left corner (a pad): the overlap of the two faces the layers below, and which of them kpex gives it
to follows the order KLayout hands them over in, which changes from run to run (kpex_tiled.py,
fix_neighbour_order). DRC-plausible sizes (SG13G2 TopVia1, Metal5, TopMetal1 width, space, enclosure).

Run in the pex venv:  python tests/cases/pex/many_nodes.py OUT.gds [CUTS]   (cell T)
"""
import sys

import klayout.db as db

METAL5, TOPVIA1, TOPMETAL1 = (67, 0), (125, 0), (126, 0)
PIN, TEXT = 2, 25                 # pin box and label datatypes of a metal
CELL = "T"
CUT, CUT_SPACE = 0.42, 0.42       # TopVia1 size and space
M5_ENC, TM1_ENC = 0.10, 0.42      # TopVia1 enclosure by Metal5 and by TopMetal1
BUS_W, BUS_SPACE = 2.0, 2.0       # TopMetal1 width (>= 1.64) and space (>= 1.64)
PITCH = 2.0                       # plate (and cut) pitch along a bus
PLATE_W = 0.7                     # Metal5 plate width (>= 0.42 + 2 x 0.10; plates of A and B 0.3 apart)


def draw(path, cuts=16):
    assert PITCH - CUT >= CUT_SPACE and BUS_W / 2 - CUT / 2 >= TM1_ENC and (PLATE_W - CUT) / 2 >= M5_ENC
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    m5, tv1, tm1 = (ly.layer(*l) for l in (METAL5, TOPVIA1, TOPMETAL1))
    tm1_pin, tm1_txt = ly.layer(TOPMETAL1[0], PIN), ly.layer(TOPMETAL1[0], TEXT)
    length = cuts * PITCH + 2 * BUS_W                      # a pin square at each end
    buses = {"A": 0.0, "B": BUS_W + BUS_SPACE}            # bottom edge of each bus
    for k, (net, y0) in enumerate(buses.items()):
        top.shapes(tm1).insert(db.DBox(0, y0, length, y0 + BUS_W))
        top.shapes(tm1).insert(db.DBox(0, y0, BUS_W, y0 + BUS_W))     # a pad on the bus's lower-left corner
        other = buses["B" if net == "A" else "A"]
        cy = y0 + BUS_W / 2
        for i in range(cuts):
            x = BUS_W + (i + 0.25 + 0.5 * k) * PITCH      # the cuts of B half a pitch from those of A
            top.shapes(tv1).insert(db.DBox(x - CUT / 2, cy - CUT / 2, x + CUT / 2, cy + CUT / 2))
            ylo = min(cy - CUT / 2 - M5_ENC, other + 0.3)   # the plate runs on under the other bus
            yhi = max(cy + CUT / 2 + M5_ENC, other + BUS_W - 0.3)
            top.shapes(m5).insert(db.DBox(x - PLATE_W / 2, ylo, x + PLATE_W / 2, yhi))
            top.shapes(m5).insert(db.DBox(x - PLATE_W / 2, ylo, x + PLATE_W / 2, ylo + 1.0))  # on its corner
        for end, x in (("L", 0.0), ("R", length - BUS_W)):
            pin = db.DBox(x, y0, x + BUS_W, y0 + BUS_W)
            top.shapes(tm1_pin).insert(pin)
            top.shapes(tm1_txt).insert(db.DText(f"{net}_{end}", db.DTrans(pin.center().x, pin.center().y)))
    ly.write(str(path))
    return path


if __name__ == "__main__":
    draw(sys.argv[1], int(sys.argv[2]) if len(sys.argv) > 2 else 16)
