"""Reduce an extracted RC sub-circuit for simulation: caps between nodes of one net dropped (their
ends sit at one potential), tiny coupling caps between two nets lumped into one between the two nets
(never grounded: the P-N coupling stays whole), parallel elements summed, then internal
nodes that carry only resistors and a small grounded cap eliminated (series merge, star-mesh for
up to MAX_DEG resistors), their cap moved to the neighbours. Exact for R; the cap move is held to
nodes whose R*C stays below TAU (omega*TAU << 1 at the DCO frequency).

Quiet nets (pins held at a DC level: the supplies, the bias IREF with the tail's gate on it, the gate
lines of the banks) are collapsed onto their pin, and every cap to them is a cap to ground: no signal
current runs in their wiring, and a cap to a node held by a source is a cap to ground."""
from collections import defaultdict

from dotank.fingers import _nets

C_COUPLE = 0.05e-15     # coupling caps below this are lumped, one between each pair of nets
TAU = 2e-12           # a node is eliminated only if (its caps) x (its largest R) is below this
MAX_DEG = 6             # star-mesh up to this many resistors (6 -> 15 at most)


def reduce_subckt(text, quiet=()):
    """Reduced sub-circuit text and (nodes before, nodes after, R after, C after); quiet: pins whose
    nets are collapsed onto the pin, their caps grounded."""
    lines = text.splitlines()
    net = _nets(lines)
    head = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    pins = set(lines[head].split()[2:])
    root = net
    calm = {root(p): p for p in quiet}               # net root -> its pin
    def pin_of(n):
        return calm.get(root(n))
    lines = [collapse(ln, pin_of) for ln in lines]
    net = _nets(lines)
    keep, res, cap, gnd = [], defaultdict(float), defaultdict(float), defaultdict(float)
    fixed = set(pins) | {"0"}
    for ln in lines[head + 1:]:
        tok = ln.split()
        if not tok or ln.lower().startswith(".ends") or ln.startswith("*"):
            continue
        k = tok[0][0].upper()
        if k == "R" and tok[1] != tok[2]:
            a, b = sorted(tok[1:3])
            g = 1 / float(tok[3])
            res[(a, b)] += g                       # parallel resistors add conductance
        elif k == "C" and tok[1] != tok[2]:
            a, b = sorted(tok[1:3])
            cap[(a, b)] += float(tok[3])
        elif k in "RC":
            continue
        else:
            fixed.update(device_nodes(tok))
            keep.append(ln)
    for (a, b), c in list(cap.items()):
        qa, qb = pin_of(a) or a == "0", pin_of(b) or b == "0"
        if ("0" not in (a, b) and net(a) == net(b)) or (qa and qb):
            del cap[(a, b)]
        elif qa or qb:                             # a cap to a quiet net: to ground
            del cap[(a, b)]
            gnd[b if qa else a] += c
        elif "0" in (a, b):
            del cap[(a, b)]
            gnd[b if a == "0" else a] += c
    n_before = len({n for e in list(res) + list(cap) for n in e} | set(gnd))
    lump(cap, net, fixed)
    eliminate(res, cap, gnd, fixed)
    lump(cap, net, fixed)                          # the elimination splits couplings: tiny ones again
    out = lines[:head + 1] + keep
    for i, ((a, b), g) in enumerate(sorted(res.items())):
        out.append(f"Rr{i} {a} {b} {1 / g:.6g}")
    for i, ((a, b), c) in enumerate(sorted(cap.items())):
        out.append(f"Cc{i} {a} {b} {c:.6g}")
    for i, (n, c) in enumerate(sorted(gnd.items())):
        if c > 0:
            out.append(f"Cg{i} {n} 0 {c:.6g}")
    out += [ln for ln in lines if ln.lower().startswith(".ends")] + [""]
    n_after = len({n for e in list(res) + list(cap) for n in e} | set(gnd))
    return "\n".join(out), (n_before, n_after, len(res), len(cap) + len(gnd))


def lump(cap, net, fixed):
    """Couplings under C_COUPLE between two nets summed into one cap between a node of each (a pin or
    device terminal of the net when it has one, else its first node by name), in place: every coupling
    between two nets of the tank path stays in the netlist at its full value (the P-N coupling above
    all), only where along each net it sits is lumped; each net's wiring resistance is small against
    the coupling's reactance at the DCO frequency."""
    small = [(k, c) for k, c in cap.items() if c < C_COUPLE]
    nodes = {n for k in cap for n in k}
    rep = {}
    for n in sorted(nodes):
        r = net(n)
        if r not in rep or (n in fixed and rep[r] not in fixed):
            rep[r] = n
    for k, _ in small:
        del cap[k]
    for (a, b), c in small:
        key = tuple(sorted((rep[net(a)], rep[net(b)])))
        if key[0] != key[1]:
            cap[key] = cap.get(key, 0.0) + c


def collapse(line, pin_of):
    """An element line with every node of a quiet net renamed to its pin; a resistor inside a quiet
    net is dropped."""
    tok = line.split()
    if not tok or tok[0][0] not in "RCXrcx" or line.lower().startswith((".subckt", ".ends")):
        return line
    slots = [1, 2] if tok[0][0] in "RCrc" else [i for i, t in enumerate(tok) if i and "=" not in t][:-1]
    for i in slots:
        tok[i] = pin_of(tok[i]) or tok[i]
    if tok[0][0] in "Rr" and tok[1] == tok[2]:
        return ""
    return " ".join(tok)


def device_nodes(tok):
    """Node tokens of an X line: everything before the model name (first token with no '=' after nodes)."""
    params = [t for t in tok[1:] if "=" in t]
    plain = [t for t in tok[1:] if "=" not in t]
    return plain[:-1] if params or len(plain) > 1 else plain


def eliminate(res, cap, gnd, fixed):
    """Eliminate internal nodes in place: a node that is not a device terminal, with at most MAX_DEG
    resistors and (its caps, grounded and coupling) x (its largest R) below TAU. Its resistors become
    the star-mesh among its neighbours; each of its caps moves to the neighbours by conductance share
    (a coupling cap that lands on its own far end vanishes)."""
    adj, cadj = defaultdict(dict), defaultdict(dict)
    for (a, b), g in res.items():
        adj[a][b] = adj[b][a] = g
    for (a, b), c in cap.items():
        cadj[a][b] = cadj[b][a] = c
    queue = [n for n in adj if n not in fixed]
    while queue:
        n = queue.pop()
        nb = adj.get(n)
        if n in fixed or not nb or len(nb) > MAX_DEG:
            continue
        c = gnd.get(n, 0.0) + sum(cadj[n].values())
        if c * max(1 / g for g in nb.values()) > TAU:
            continue
        total = sum(nb.values())
        others = list(nb)
        for m in others:                           # grounded cap to the neighbours by conductance share
            gnd[m] += gnd.get(n, 0.0) * nb[m] / total
            del adj[m][n]
            del res[tuple(sorted((n, m)))]
        for far, cc in list(cadj[n].items()):      # coupling caps likewise, each to its far end
            del cadj[far][n]
            del cap[tuple(sorted((n, far)))]
            for m in others:
                if m == far:
                    continue
                key = tuple(sorted((m, far)))
                cap[key] = cap.get(key, 0.0) + cc * nb[m] / total
                cadj[m][far] = cadj[far][m] = cap[key]
        for i, a in enumerate(others):             # star-mesh: g_ab = g_a g_b / sum g
            for b in others[i + 1:]:
                g = nb[a] * nb[b] / total
                key = tuple(sorted((a, b)))
                res[key] = res.get(key, 0.0) + g
                adj[a][b] = adj[b][a] = res[key]
        del adj[n]
        cadj.pop(n, None)
        gnd.pop(n, None)
        queue.extend(m for m in others if m not in fixed)


def coupling(text, a, b):
    """Total capacitance between the net holding node a and the one holding node b (nets joined by the
    sub-circuit's resistors), from its C lines."""
    lines = text.splitlines()
    net = _nets(lines)
    total = 0.0
    for ln in lines:
        tok = ln.split()
        if len(tok) >= 4 and tok[0][0] in "Cc" and {net(tok[1]), net(tok[2])} == {net(a), net(b)} \
                and net(a) != net(b):
            total += float(tok[3])
    return total
