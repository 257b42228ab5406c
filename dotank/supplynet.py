"""Supply-net check: each supply is one net in metal alone, without the substrate.

LVS joins metal through the substrate ties (ptap and plain ties connect VSS metal to the p-substrate),
so a VSS trunk cut between two parts that both hold ties passes LVS. Here the layout's connectivity is
traced in metal and vias alone (Metal1 .. TopMetal2, their vias; contacts only where they land on a
substrate tie, to know which metal holds a tie): every label of a supply must lie on one metal net, and
for VSS that net must hold every substrate tie.
"""
import klayout.db as db

# (layer, datatype) of the SG13G2 layers traced (the kit's layer map)
METAL = [("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30), ("Via3", 49),
         ("Metal4", 50), ("Via4", 66), ("Metal5", 67), ("TopVia1", 125), ("TopMetal1", 126),
         ("TopVia2", 133), ("TopMetal2", 134)]
ACTIV, CONT, PSD, NWELL = 1, 6, 14, 31
TEXT = 25                     # the pin-text datatype of every metal (<layer>/25)
SUPPLIES = ("VSS", "VDD")


def check(gds, cell):
    """{supply: dict(nets=number of metal nets its labels and (VSS) ties fall on, ties=ties counted,
    ties_off=ties not on the labelled net)}; a supply absent from the labels is left out."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {name: l2n.make_layer(ly.layer(num, 0), name) for name, num in METAL}
    texts = {name: l2n.make_text_layer(ly.layer(num, TEXT), f"{name}_text") for name, num in METAL[::2]}
    activ, cont = (l2n.make_layer(ly.layer(n, 0), k) for n, k in ((ACTIV, "activ"), (CONT, "cont")))
    psd, nwell = (l2n.make_layer(ly.layer(n, 0), k) for n, k in ((PSD, "psd"), (NWELL, "nwell")))
    tie = (activ & psd) - nwell                          # p+ diffusion in the substrate: a tie
    tie_cont = cont & tie
    l2n.register(tie, "tie")
    l2n.register(tie_cont, "tie_cont")
    names = [n for n, _ in METAL]
    for a, b in zip(names, names[1:]):
        l2n.connect(lay[a], lay[b])
    for n in names:
        l2n.connect(lay[n])
    for n, t in texts.items():
        l2n.connect(lay[n], t)
    l2n.connect(tie_cont, lay["Metal1"])
    l2n.connect(tie_cont)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell)
    with_ties = {}                                   # net -> number of tie contact shapes on it
    named = {}
    for net in circuit.each_net():
        n = l2n.shapes_of_net(net, tie_cont, True).count()
        if n:
            with_ties[net] = n
        if net.name:
            named.setdefault(net.name, []).append(net)
    out = {}
    for s in SUPPLIES:
        nets = named.get(s, [])
        if not nets:
            continue
        if s == "VSS":
            extra = [n for n in with_ties if n not in nets]
            out[s] = dict(nets=len(nets) + len(extra), ties=sum(with_ties.values()),
                          ties_off=sum(with_ties[n] for n in extra))
        else:
            out[s] = dict(nets=len(nets), ties=0, ties_off=0)
    return out
