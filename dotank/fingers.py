"""Merge the fingers of each MOS of an extracted netlist into one multi-finger device.

The kit LVS extracts one sg13_lv_nmos per finger, each on its own S/D and gate nodes of the R
network; 122 PSP instances make a transient ~20x slower than the schematic. Fingers on the same
four nets (nets = nodes joined by resistors) with the same L become one device: w and as/ad/ps/pd
summed, ng the finger count. The drain (source, gate) nodes of all its fingers are tied into one
node, so each finger's contact strap stays in parallel with the others, as in the layout; what is
lost is only the spread of terminal voltage between fingers (equal finger currents assumed)."""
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


def _node_slots(tok):
    """Indexes of the node tokens of an element line (R/C: two; X: all before the model)."""
    k = tok[0][0].upper()
    if k in "RC":
        return [1, 2]
    if k == "X":
        plain = [i for i, t in enumerate(tok[1:], 1) if "=" not in t]
        return plain[:-1]
    return []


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
    pins = next((set(ln.split()[2:]) for ln in lines if ln.lower().startswith(".subckt")), set())
    tie, rep = {}, {}                              # finger terminal node -> the device's node
    for key, fs in groups.items():
        mid = fs[len(fs) // 2][1]
        rep[key] = list(mid)
        for k in range(3):                         # d, g, s (the bulk is one net already)
            nodes = [f[1][k] for f in fs]
            node = next((n for n in nodes if n in pins), mid[k])     # a pin keeps its name
            rep[key][k] = node
            for n in nodes:
                tie.setdefault(n, node)
    first = {i: key for i, key in order}
    drop = {i for fs in groups.values() for i, *_ in fs}
    out = []
    for i, ln in enumerate(lines):
        if i in first:
            fs = groups[first[i]]
            d, g, s, b = rep[first[i]]
            w = sum(float(p["w"]) for *_, p in fs)
            geo = " ".join(f"{k}={sum(float(p[k]) for *_, p in fs):.6g}" for k in GEOM)
            name = ln.split()[0]
            out.append(f"{name} {d} {g} {s} {b} {model} w={w:.6g} l={fs[0][2]['l']} ng={len(fs)} {geo}")
        elif i not in drop:
            tok = ln.split()
            if tok and not tok[0].startswith((".", "*")):
                for j in _node_slots(tok):
                    tok[j] = tie.get(tok[j], tok[j])
                ln = " ".join(tok)
            out.append(ln)
    return "\n".join(out) + "\n", len(drop), len(groups)
