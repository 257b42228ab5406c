"""Supply-net check: each supply is one net in metal alone, without the substrate, and holds its devices.

It runs where LVS runs: its inputs are the layout and the kit LVS run's database (`<cell>.lvsdb`).

LVS joins metal through the substrate ties (ptap and plain ties connect VSS metal to the p-substrate),
so a VSS trunk cut between two parts that both hold ties passes LVS. Here the layout's connectivity is
traced in metal and vias alone (Metal1 .. TopMetal2, their vias, the contacts each on its own Metal1;
nothing under the contacts), and for each supply (VSS, VDD):
- its labels (<layer>/25), every device terminal the kit's LVS extraction puts on it and, for VSS, every
  substrate tie must lie on one metal net (a body terminal, in the substrate or a well, is left to LVS);
  a terminal lands on metal where the kit's own connectivity first reaches a metal or contact shape of
  its net (MOS source: its contacts; MIM top plate: the TopMetal1 over its vias; bottom plate: Metal5);
- the device terminals on it in the LVS layout netlist, per model and terminal (the two alike ends of a
  MOS or a resistor as one), must be the schematic's: the CDL as that LVS run read it (the lvsdb's
  reference netlist; the flow's LVS reads build/<case>/netlist/<cell>.cdl). A part cut off the supply
  without a label takes its devices with it and fails here.
A missing label, lvsdb or cell, an lvsdb that cannot be read, or VSS and VDD labels on one metal net
fail the supply with a one-line reason.
"""
import collections
import gzip
import re
from pathlib import Path

import klayout.db as db

# (layer, datatype) of the SG13G2 layers traced (the kit's layer map)
METAL = [("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30), ("Via3", 49),
         ("Metal4", 50), ("Via4", 66), ("Metal5", 67), ("TopVia1", 125), ("TopMetal1", 126),
         ("TopVia2", 133), ("TopMetal2", 134)]
ACTIV, CONT, PSD, NWELL = 1, 6, 14, 31
TEXT = 25                     # the pin-text datatype of every metal (<layer>/25)
SUPPLIES = ("VSS", "VDD")
# the body terminal of each kit device (in the substrate or a well: LVS joins it through the body, metal
# never holds it); a device on a supply whose model is not here fails the check
BODY = {"sg13_lv_nmos": "b", "sg13_hv_nmos": "b", "sg13_lv_pmos": "b", "sg13_hv_pmos": "b", "npn13g2": "s",
        "npn13g2l": "s", "npn13g2v": "s", "rhigh": "rhigh_sub", "rppd": "rppd_sub", "rsil": "rsil_sub",
        "ptap1": "well", "ntap1": "well", "dantenna": "a", "dpantenna": "c", "cap_cmim": None}
HOPS = 4                      # kit layers from a terminal to its metal (rhigh: port, poly head, contact)


class SupplyError(Exception):
    """A supply the check fails without figures (not measured, or shorted to the other); one line."""


def first_line(err):
    return (str(err).strip().splitlines() or [type(err).__name__])[0]


def check(gds, cell, lvsdb):
    """{supply: dict(nets, ties, ties_off, terms, terms_off, lvs_terms, sch_terms, differs)}, or
    {supply: dict(why=one line)} where it could not be measured or is shorted to the other.
    nets: metal nets its labels, device terminals and (VSS) ties lie on;
    ties, ties_off: substrate tie contacts, those off its labelled net;
    terms, terms_off: device terminals (not body) LVS puts on it, those not landing on its labelled net;
    lvs_terms, sch_terms: device terminals on it in the LVS layout netlist and in the schematic;
    differs: the (model.terminal layout/schematic) counts that differ, '' when none."""
    try:
        metal = Metal(gds, cell)
        lvs = Lvs(lvsdb, cell)
    except SupplyError as e:
        return {s: dict(why=str(e)) for s in SUPPLIES}
    out = {}
    for s in SUPPLIES:
        try:
            out[s] = supply(metal, lvs, s)
        except SupplyError as e:
            out[s] = dict(why=str(e))
    return out


class Metal:
    """The layout's nets in metal and vias alone; contacts on their Metal1, substrate tie contacts marked."""

    def __init__(self, gds, cell):
        ly = db.Layout()
        try:
            ly.read(str(gds))
        except RuntimeError as e:
            raise SupplyError(f"layout not readable: {gds} ({first_line(e)})") from None
        top = ly.cell(cell)
        if top is None:
            raise SupplyError(f"no cell {cell} in {gds}")
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        # region operations in this thread: with KLayout's default (one worker thread) a check took 70-80 s
        # on one core, or two checks on two cores, against 2-3 s this way (same results)
        l2n.threads = 0
        self.lay = {name: l2n.make_layer(ly.layer(num, 0), name) for name, num in METAL + [("Cont", CONT)]}
        texts = {name: l2n.make_text_layer(ly.layer(num, TEXT), f"{name}_text") for name, num in METAL[::2]}
        activ, psd, nwell = (l2n.make_layer(ly.layer(n, 0), k) for n, k in ((ACTIV, "activ"), (PSD, "psd"),
                                                                          (NWELL, "nwell")))
        tie_cont = self.lay["Cont"] & ((activ & psd) - nwell)     # on p+ diffusion in the substrate: a tie
        l2n.register(tie_cont, "tie_cont")
        names = [n for n, _ in METAL]
        for a, b in zip(names, names[1:]):
            l2n.connect(self.lay[a], self.lay[b])
        for n in names + ["Cont"]:
            l2n.connect(self.lay[n])
        for n, t in texts.items():
            l2n.connect(self.lay[n], t)
        l2n.connect(self.lay["Cont"], self.lay["Metal1"])
        l2n.connect(tie_cont, self.lay["Metal1"])
        l2n.extract_netlist()
        self.l2n, self.merged = l2n, {}
        circuit = l2n.netlist().circuit_by_name(cell)
        self.ties, self.named = collections.Counter(), collections.defaultdict(set)
        for net in circuit.each_net():
            n = l2n.shapes_of_net(net, tie_cont, True).count()
            if n:
                self.ties[net.cluster_id] = n
            for name in (net.name or "").split(","):        # a net with two labels: "VDD,VSS"
                if name:
                    self.named[name].add(net.cluster_id)

    def layer(self, name):
        if name not in self.merged:
            self.merged[name] = self.lay[name].merged()
        return self.merged[name]

    def nets_at(self, name, region):
        """Cluster ids of the nets on one traced layer at a point inside each polygon of region."""
        out = set()
        for poly in region.each():
            piece = poly.decompose_convex()[0]
            pts = list(piece.each_point())
            p = db.Point(round(sum(q.x for q in pts) / len(pts)), round(sum(q.y for q in pts) / len(pts)))
            net = self.l2n.probe_net(self.lay[name], p)
            if net is not None:
                out.add(net.cluster_id)
        return out


class Lvs:
    """The kit LVS database: layout and schematic circuits, the deck's layer connections."""

    def __init__(self, path, cell):
        path = Path(path)
        if not path.is_file():
            raise SupplyError(f"no LVS database {path} (the check runs after LVS)")
        self.db = db.LayoutVsSchematic()
        try:
            self.db.read(str(path))
        except RuntimeError as e:
            raise SupplyError(f"LVS database not readable: {path} ({first_line(e)})") from None
        self.layout = self.db.netlist().circuit_by_name(cell) if self.db.netlist() else None
        ref = self.db.reference
        self.schematic = next((c for c in ref.each_circuit() if c.name.lower() == cell.lower()), None) \
            if ref else None
        if self.layout is None or self.schematic is None:
            raise SupplyError(f"LVS database {path} holds no {'layout' if self.layout is None else 'schematic'}"
                             f" circuit {cell}")
        self.conn = connections(path, self.db)
        self.shapes, self.body = {}, set()           # net shapes per (net, layer); body layers, never crossed
        self.traced = {}                             # deck layer -> the traced layer its pieces were

    def net_layer(self, net, li):
        """The net's shapes on one layer (merged, with its subcircuits')."""
        key = (net.cluster_id, li)
        if key not in self.shapes:
            self.shapes[key] = self.db.shapes_of_net(net, self.db.layer_by_index(li), True).merged()
        return self.shapes[key]


def connections(path, lvs):
    """{layer index: connected layer indexes} from the database's connection lines (the deck's connect
    statements; KLayout's API does not give them back)."""
    try:
        raw = Path(path).read_bytes()
    except OSError as e:
        raise SupplyError(f"LVS database not readable: {path} ({first_line(e)})") from None
    text = (gzip.decompress(raw) if raw[:2] == b"\x1f\x8b" else raw).decode(errors="replace")
    conn = collections.defaultdict(set)
    for m in re.finditer(r"^ (?:C|connect)\(([\w ]+)\)\s*$", text, re.M):
        a, *bs = [lvs.layer_index(n) for n in m.group(1).split()]
        if a is None or None in bs:
            raise SupplyError(f"LVS database {path}: a connection names an unknown layer")
        for b in bs:
            if b != a:
                conn[a].add(b)
                conn[b].add(a)
    if not conn:
        raise SupplyError(f"LVS database {path} holds no layer connections")
    return conn


def term_key(dev, term):
    """'model.terminal', lower case; the two alike ends of a MOS (S/D) or a kit resistor (<model>_1/_2)
    as one."""
    dc, t = dev.device_class(), term.name.lower()
    if isinstance(dc, (db.DeviceClassMOS3Transistor, db.DeviceClassMOS4Transistor)) and t in ("s", "d"):
        t = "s/d"
    elif isinstance(dc, db.DeviceClassResistor) and re.fullmatch(r".+_[12]", t):
        t = t[:-1] + "1/2"
    return f"{dc.name.lower()}.{t}"


def terminals(circuit, name):
    """Counter of term_key over every device terminal on the circuit's nets named name (any case)."""
    return collections.Counter(term_key(tr.device(), tr.terminal_def()) for net in circuit.each_net()
                               if net.name and net.name.upper() == name for tr in net.each_terminal())


def supply(metal, lvs, s):
    labelled = metal.named.get(s)
    if not labelled:
        raise SupplyError(f"no {s} label on any metal (<layer>/{TEXT})")
    other = next(o for o in SUPPLIES if o != s)
    if labelled & metal.named.get(other, set()):
        raise SupplyError(f"{s} and {other} labels on one metal net (a short)")
    if not any(n.name and n.name.upper() == s for n in lvs.schematic.each_net()):
        raise SupplyError(f"no {s} net in the schematic of the LVS database")
    held, body = [], set()                      # (net, terminal) metal must hold; models whose body is known
    for net in (n for n in lvs.layout.each_net() if n.name and n.name.upper() == s):
        for tr in net.each_terminal():
            model = tr.device().device_class().name.lower()
            if model not in BODY:
                raise SupplyError(f"{s}: device model {model} has no body-terminal entry (supplynet.BODY)")
            if tr.terminal_def().name.lower() != BODY[model]:
                held.append((net, tr))
            elif model not in body:
                body.add(model)
                lvs.body |= set(lvs.db.shapes_of_terminal(tr, db.ICplxTrans()))
    on = set(labelled)
    off = 0
    for net, tr in held:
        nets = landing(metal, lvs, net, lvs.db.shapes_of_terminal(tr, db.ICplxTrans()))
        on |= nets
        off += not nets or not nets <= labelled
    lay, sch = terminals(lvs.layout, s), terminals(lvs.schematic, s)
    differs = ", ".join(f"{k} {lay[k]}/{sch[k]}" for k in sorted(set(lay) | set(sch)) if lay[k] != sch[k])
    ties = ties_off = 0
    if s == "VSS":
        on |= set(metal.ties)
        ties = sum(metal.ties.values())
        ties_off = sum(n for c, n in metal.ties.items() if c not in labelled)
    return dict(nets=len(on), ties=ties, ties_off=ties_off, terms=len(held), terms_off=off,
                lvs_terms=sum(lay.values()), sch_terms=sum(sch.values()), differs=differs)


def landing(metal, lvs, net, shapes):
    """The metal nets a device terminal lands on: from its shapes along the deck's connections through
    its net's shapes (never into a body layer) to the first layer whose pieces are the same polygons as a
    traced layer's there; set() when none within HOPS."""
    frontier = {li: r for li, r in shapes.items() if not r.is_empty()}
    seen = set(frontier) | lvs.body
    for _ in range(HOPS):
        nxt = {}
        for li, reg in frontier.items():
            for lj in lvs.conn.get(li, ()):
                if lj in seen:
                    continue
                r = lvs.net_layer(net, lj).interacting(reg)
                if not r.is_empty():
                    nxt[lj] = nxt[lj] + r if lj in nxt else r
        out = set()
        for lj, r in nxt.items():
            name = traced_as(metal, lvs, lj, r)
            if name:
                out |= metal.nets_at(name, r)
        if out or not nxt:
            return out
        seen |= set(nxt)
        frontier = nxt
    return set()


def traced_as(metal, lvs, li, region):
    """The traced layer whose polygons there are exactly region's (a piece of the deck's layer li), or
    None; the layer found last for li is tried first."""
    for name in sorted(metal.lay, key=lambda n: n != lvs.traced.get(li)):
        if (metal.layer(name).interacting(region) ^ region).is_empty():
            lvs.traced[li] = name
            return name
    return None
