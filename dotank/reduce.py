"""Reduce an extracted RC sub-circuit for simulation: caps between nodes of one net dropped (their
ends sit at one potential), tiny coupling caps grounded, parallel elements summed, then internal
nodes that carry only resistors and a small grounded cap eliminated (series merge, star-mesh for
up to three resistors), their cap moved to the neighbours. Exact for R; the cap move is held to
nodes whose R*C stays below TAU (omega*TAU << 1 at the DCO frequency)."""
from collections import defaultdict

from dotank.fingers import _nets

C_COUPLE = 0.05e-15     # coupling caps below this go to ground, half at each end
TAU = 0.5e-12           # a node is eliminated only if (its cap) x (its largest R) is below this
MAX_DEG = 4             # star-mesh up to this many resistors (4 -> 6 at most)


def reduce_subckt(text):
    """Reduced sub-circuit text and (nodes before, nodes after, R after, C after)."""
    lines = text.splitlines()
    net = _nets(lines)
    head = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    pins = set(lines[head].split()[2:])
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
        if "0" not in (a, b) and net(a) == net(b):
            del cap[(a, b)]
        elif c < C_COUPLE or a == "0" or b == "0":
            del cap[(a, b)]
            for n in (a, b):
                if n != "0":
                    gnd[n] += c / 2 if "0" not in (a, b) else c
    n_before = len({n for e in list(res) + list(cap) for n in e} | set(gnd))
    eliminate(res, cap, gnd, fixed)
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


def device_nodes(tok):
    """Node tokens of an X line: everything before the model name (first token with no '=' after nodes)."""
    params = [t for t in tok[1:] if "=" in t]
    plain = [t for t in tok[1:] if "=" not in t]
    return plain[:-1] if params or len(plain) > 1 else plain


def eliminate(res, cap, gnd, fixed):
    adj = defaultdict(dict)
    for (a, b), g in res.items():
        adj[a][b] = g
        adj[b][a] = g
    coupled = {n for e in cap for n in e}
    queue = [n for n in adj if n not in fixed and n not in coupled]
    while queue:
        n = queue.pop()
        nb = adj.get(n)
        if n in fixed or n in coupled or not nb or len(nb) > MAX_DEG:
            continue
        c = gnd.get(n, 0.0)
        if c * max(1 / g for g in nb.values()) > TAU:
            continue
        total = sum(nb.values())
        others = list(nb)
        for m in others:                           # cap to the neighbours by conductance share
            gnd[m] += c * nb[m] / total
            del adj[m][n]
            del res[tuple(sorted((n, m)))]
        for i, a in enumerate(others):             # star-mesh: g_ab = g_a g_b / sum g
            for b in others[i + 1:]:
                g = nb[a] * nb[b] / total
                key = tuple(sorted((a, b)))
                res[key] = res.get(key, 0.0) + g
                adj[a][b] = adj[b][a] = res[key]
        del adj[n]
        gnd.pop(n, None)
        queue.extend(m for m in others if m not in fixed)
