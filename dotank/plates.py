"""Tie each cap_cmim top plate of an extracted netlist to its device terminal.

kpex 2.5D tiles the MIM top plate into a resistive grid (13.4 ohm/sq) and puts the cap_cmim PLUS
terminal at one node of it, so the whole cap current would cross the plate sideways. In the layout the
displacement current enters the plate over its whole area and rises straight into TopMetal1 through the
PCell's TopVia1 array (the kit model's own 55 mOhm series R stands for that path). So the MIM-layer
resistors of each plate are dropped and all its nodes become the terminal node; the TopVia1 resistors
from the plate to TopMetal1 stay, now in parallel. The Metal5 bottom plate is left as extracted."""
from collections import defaultdict

LAYER = "_MIM"


def tie_plates(text, model="cap_cmim"):
    """Text with every MIM plate tied to its cap's PLUS node; returns (text, plates tied)."""
    lines = text.splitlines()
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x
    adj = defaultdict(set)
    for ln in lines:
        tok = ln.split()
        if tok and tok[0][0] in "Rr":
            a, b = tok[1], tok[2]
            adj[a].add(b)
            adj[b].add(a)
            if a.endswith(LAYER) and b.endswith(LAYER):
                ra, rb = find(a), find(b)
                if ra != rb:
                    parent[rb] = ra
    comps = defaultdict(set)
    for n in list(adj):
        if n.endswith(LAYER):
            comps[find(n)].add(n)
    tie = {}
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0][0] not in "Xx" or model not in tok:
            continue
        plus = tok[1]
        roots = {find(plus)} if plus.endswith(LAYER) else {find(n) for n in adj[plus] if n.endswith(LAYER)}
        for r in roots:
            for n in comps.get(r, ()):
                if n != plus:
                    tie[n] = plus
    out = []
    for ln in lines:
        tok = ln.split()
        if tok and tok[0][0] in "RrCc":
            a, b = tie.get(tok[1], tok[1]), tie.get(tok[2], tok[2])
            if a == b:
                continue
            ln = " ".join([tok[0], a, b] + tok[3:])
        out.append(ln)
    return "\n".join(out) + "\n", len({tie[n] for n in tie})
