"""Merge the fingers of each MOS of an extracted netlist into one multi-finger device.

The kit LVS extracts one sg13_lv_nmos per finger, each on its own S/D nodes of the R network;
122 PSP instances make a transient ~20x slower than the schematic. Fingers on the same four nets
(nets = nodes joined by resistors) with the same L become one device: w and as/ad/ps/pd summed,
ng the finger count, its terminals on the nodes of the middle finger. The spreading resistance
between fingers is lost (the finger straps are kept as extracted up to the middle finger)."""
from collections import defaultdict

GEOM = ("as", "ad", "ps", "pd")


def _nets(lines):
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            parent[x] = parent.get(parent[x], parent[x])
            x = parent[x]
        return x
    for ln in lines:
        tok = ln.split()
        if tok and tok[0][0] in "Rr":
            a, b = find(tok[1]), find(tok[2])
            if a != b:
                parent[b] = a
    return find


def merge_fingers(text, model="sg13_lv_nmos"):
    """Text with the fingers of each MOS merged; returns (text, devices before, devices after)."""
    lines = text.splitlines()
    net = _nets(lines)
    groups, order = defaultdict(list), []
    for i, ln in enumerate(lines):
        tok = ln.split()
        if not tok or tok[0][0] not in "Xx" or model not in tok:
            continue
        m = tok.index(model)
        d, g, s, b = tok[1:m]
        p = dict(t.split("=", 1) for t in tok[m + 1:])
        if net(d) > net(s):                        # one orientation per group: drain on the lower net
            d, s = s, d
            p["as"], p["ad"], p["ps"], p["pd"] = p["ad"], p["as"], p["pd"], p["ps"]
        key = (net(d), net(g), net(s), net(b), p["l"])
        if key not in groups:
            order.append((i, key))
        groups[key].append((i, (d, g, s, b), p))
    first = {i: key for i, key in order}
    drop = {i for fs in groups.values() for i, *_ in fs}
    out = []
    for i, ln in enumerate(lines):
        if i in first:
            fs = groups[first[i]]
            d, g, s, b = fs[len(fs) // 2][1]
            w = sum(float(p["w"]) for *_, p in fs)
            geo = " ".join(f"{k}={sum(float(p[k]) for *_, p in fs):.6g}" for k in GEOM)
            name = ln.split()[0]
            out.append(f"{name} {d} {g} {s} {b} {model} w={w:.6g} l={fs[0][2]['l']} ng={len(fs)} {geo}")
        elif i not in drop:
            out.append(ln)
    return "\n".join(out) + "\n", len(drop), len(groups)
