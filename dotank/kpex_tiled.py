"""kpex with a tiled distribution of the capacitances onto the nodes of the resistor networks.

kpex 0.6.12 hands each part of a capacitance (an overlap area, a sidewall edge) to the node of its
net's resistor network nearest to it, by clipping the area to the Voronoi cell of every candidate node:
O(k^2) in the k nodes near the area. On dco_core the TopMetal1 buses carry one node per MIM and TopVia1
cut (about a thousand each) and one run had not finished after 13 CPU-minutes. Here, where more than
LIMIT nodes are candidates, the area is cut into tiles of at most TILE (the edge into pieces of at most
TILE) and each goes to the node nearest its centre: kpex's own rule, to within one tile. Below LIMIT
kpex's exact clipping stands. It also sets the lateral coupling to the kit's coefficient (LATERAL).

Two runs on one layout give one netlist, byte for byte but for the date in kpex's header
(tests/test_pex_repeat.py): KLayout hands kpex the polygons near a polygon in an order that changes from
run to run, and the wrapper puts them in a fixed one (fix_neighbour_order). That holds where KLayout's
LVS numbers the unnamed nets alike in both runs (it did in every dco_core run seen); where it does not,
kpex's netlist differs beyond those names (see dotank/pex.py).

Run inside the pex venv, with kpex's own arguments:  python dotank/kpex_tiled.py extract ...
"""
import math
import sys
from collections import defaultdict

LIMIT = 12          # candidate nodes above which an area or edge is tiled
TILE = 1000         # tile size, DBU (1 um at the kit's 1 nm)
# Lateral (sidewall) coupling. The kit's coefficient c (aF/um, with its offset o) gives the coupling of two
# edges facing each other at spacing s over length L: C = c L / (s + o), a fit to field solves of such a
# pair. kpex 0.6.12 emits the pair from each of its two edges, each with c L / (s + o) / 4 ("non-
# bidirectional" half, and half again for "the coefficient is the value for both edges"): the pair sums
# to half its coefficient. Each emitted part is scaled by LATERAL so that the two sum to c L / (s + o);
# tests/test_pex_selftest.py holds a line pair on Metal5 and on TopMetal1 to it.
LATERAL = 2.0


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


def _in_order(polygons):
    """The polygons in a fixed order: by box, then by the polygon and its net (its text)."""
    if len(polygons) < 2:
        return polygons

    def key(polygon):
        b = polygon.bbox()
        return b.left, b.bottom, b.right, b.top, str(polygon)
    return sorted(polygons, key=key)


def fix_neighbour_order():
    """kpex's overlap and edge visitors get the polygons near a polygon (an edge) in a fixed order.

    Two shapes of one net that overlap on a layer (a pad on a rail) both face the layer below where they
    overlap: kpex gives that area to the one first in KLayout's neighbour list, the other is shielded
    there. That order follows the LVS database's layers, which KLayout creates in another order each
    run, so the shared area came as other pieces: kpex's exact distribution adds up the same over any
    pieces, but the tiles are laid per piece (and a piece is tiled or not by its own candidate count), so
    its nodes moved (dco_core: 17 areas, single capacitors up to 70 %; tests/cases/pex/many_nodes.py).
    Which of the two same-net shapes holds the area is no physics (one net pair, one layer pair). The
    edge visitor keeps the first of equally near polygons: sorted too."""
    from klayout_pex.rcx25.c import overlap_extractor as oe
    from klayout_pex.rcx25.c import sidewall_and_fringe_extractor as se
    area_visitor = oe.OverlapExtractor.PEXPolygonNeighborhoodVisitor
    edge_visitor = se.SidewallAndFringeExtractor.PEXEdgeNeighborhoodVisitor
    neighbors, on_edge = area_visitor.neighbors, edge_visitor.on_edge

    def sorted_neighbors(self, layout, cell, polygon, neighborhood):
        return neighbors(self, layout, cell, polygon,
                         {k: _in_order(v) for k, v in neighborhood.items()})

    def sorted_on_edge(self, layout, cell, edge, neighborhood):
        return on_edge(self, layout, cell, edge,
                       [(interval, {k: _in_order(v) for k, v in by_child.items()})
                        for interval, by_child in neighborhood])
    area_visitor.neighbors = sorted_neighbors
    edge_visitor.on_edge = sorted_on_edge


def patch():
    fix_neighbour_order()
    from klayout_pex.rcx25 import capacitance_distributor as cd
    from klayout_pex.rcx25 import extraction_results as er
    add_sidewall = er.CellExtractionResults.add_sidewall_cap

    def add_sidewall_cap(self, cap):
        cap.cap_value *= LATERAL
        add_sidewall(self, cap)
    er.CellExtractionResults.add_sidewall_cap = add_sidewall_cap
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
