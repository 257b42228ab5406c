"""kpex with a tiled distribution of the capacitances onto the nodes of the resistor networks.

kpex 0.6.12 hands each part of a capacitance (an overlap area, a sidewall edge) to the node of its
net's resistor network nearest to it, by clipping the area to the Voronoi cell of every candidate node:
O(k^2) in the k nodes near the area. On dco_core the TopMetal1 buses carry one node per MIM and TopVia1
cut (about a thousand each) and one run had not finished after 13 CPU-minutes. Here, where more than
LIMIT nodes are candidates, the area is cut into tiles of at most TILE (the edge into pieces of at most
TILE) and each goes to the node nearest its centre: kpex's own rule, to within one tile. Below LIMIT
kpex's exact clipping stands. Pure arithmetic, in a fixed order: two runs give one netlist.

Run inside the pex venv, with kpex's own arguments:  python dotank/kpex_tiled.py extract ...
"""
import math
import sys
from collections import defaultdict

LIMIT = 12          # candidate nodes above which an area or edge is tiled
TILE = 1000         # tile size, DBU (1 um at the kit's 1 nm)


def _pieces(area):
    """(x, y, area) of the tiles of a region (DBU), from its trapezoid decomposition."""
    import klayout.db as kdb
    out = []
    for poly in area.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        b = poly.bbox()
        if poly.is_box():
            nx, ny = max(1, math.ceil(b.width() / TILE)), max(1, math.ceil(b.height() / TILE))
            dx, dy = b.width() / nx, b.height() / ny
            for i in range(nx):
                for j in range(ny):
                    out.append((b.left + (i + 0.5) * dx, b.bottom + (j + 0.5) * dy, dx * dy))
        else:                                   # a slanted trapezoid: one piece at its centre
            c = b.center()
            out.append((c.x, c.y, float(poly.area())))
    return out


def _count(sites, box):
    return 1 if sites is None else len(sites.candidates(box))


def patch():
    from klayout_pex.rcx25 import capacitance_distributor as cd
    exact_area = cd.CapacitanceDistributor.area_fractions

    def area_fractions(self, net_a, layer_a, net_b, layer_b, area):
        if area is None or area.is_empty():
            return exact_area(self, net_a, layer_a, net_b, layer_b, area)
        sa, sb = self.sites(net_a, layer_a), self.sites(net_b, layer_b)
        box = area.bbox()
        if max(_count(sa, box), _count(sb, box)) <= LIMIT:
            return exact_area(self, net_a, layer_a, net_b, layer_b, area)
        fractions = defaultdict(float)
        for x, y, a in _pieces(area):
            na = net_a if sa is None else sa.nearest(x, y).node_name
            nb = net_b if sb is None else sb.nearest(x, y).node_name
            fractions[(na, nb)] += a
        return self._normalized(fractions, net_a, net_b)

    def edge_parts(self, net_name, layer_name, edge):
        sites = self.sites(net_name, layer_name)
        if sites is None:
            return [(0.0, 1.0, net_name)]
        near = sites.candidates(edge.bbox())
        if len(near) <= LIMIT:                  # kpex's own rule, on the candidates found once
            return cd.edge_parts((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y), near)
        n = max(1, math.ceil(edge.length() / TILE))
        parts = []
        for i in range(n):
            t = (i + 0.5) / n
            node = sites.nearest(edge.p1.x + t * (edge.p2.x - edge.p1.x),
                                 edge.p1.y + t * (edge.p2.y - edge.p1.y)).node_name
            if parts and parts[-1][2] == node:
                parts[-1] = (parts[-1][0], (i + 1) / n, node)
            else:
                parts.append((i / n, (i + 1) / n, node))
        return parts

    cd.CapacitanceDistributor.area_fractions = area_fractions
    cd.CapacitanceDistributor._edge_parts = edge_parts


def main(argv):
    patch()
    from klayout_pex.__main__ import main as kpex_main
    sys.argv = ["kpex"] + list(argv)
    return kpex_main()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
