"""Hdl21 SPICE text -> flat CDL for the kit's KLayout LVS (custom_reader.lvs).

Each X instance of a kit model becomes the element letter the LVS reader expects:
  sg13_lv_nmos -> M (W total, L), npn13G2 -> Q (le, we, Nx), cap_cmim -> C (w, l),
  rhigh -> R (3 terminals, w, l), ptap1 -> R (tap, A and P from w, l), dantenna -> D (anode, cathode;
  A and P from w, l).
Own subcircuits are flattened into the top cell (instance path joined by '.'), so LVS
compares one circuit and no own cell can become a black box.
"""
import re

from dotank import design

LETTER = {"sg13_lv_nmos": "M", "npn13G2": "Q", "cap_cmim": "C", "rhigh": "R", "ptap1": "R", "dantenna": "D"}
# npn13G2 is a fixed-geometry HBT: its PCell draws emitters 0.07 um x 0.9 um, which LVS extracts as
# we/le (the model's own defaults, 0.12 x 0.96, are not drawable and do not scale the model). The Hdl21
# netlist leaves them to the model, so they are added here; the layout draws the same values.
NPN_EMITTER = {k: design.CORE["pair"].get(k, v) for k, v in (("le", 0.9e-6), ("we", 0.07e-6))}


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CdlError(ValueError):
    pass


def num(text):
    """SPICE number ('0.5u', '3e-06', '12f') -> float."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def _num(v):
    return num(v.strip("'\""))


def _fmt(v):
    return f"{v:.6g}"


def spice_lines(text):
    """Logical lines of SPICE text: continuations joined, comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse(text):
    """Return (subckts, order): subckts[name] = (ports, [(inst, nets, model, params)])."""
    lines = spice_lines(text)
    if lines and lines[0].startswith("+"):
        raise CdlError("continuation line before any statement")
    subckts, order, cur = {}, [], None
    for s in lines:
        tok = s.split()
        kw = tok[0].lower()
        if kw == ".subckt":
            cur = tok[1]
            subckts[cur] = (tok[2:], [])
            order.append(cur)
        elif kw == ".ends":
            cur = None
        elif kw.startswith("x"):
            if cur is None:
                raise CdlError(f"instance outside a subckt: {tok[0]}")
            params = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", s))
            body = re.sub(r"\w+\s*=\s*('[^']*'|\S+)", "", s).split()
            subckts[cur][1].append((body[0][1:], body[1:-1], body[-1], params))
        elif kw.startswith("."):
            continue
        else:
            raise CdlError(f"unsupported element line: {s[:40]}")
    return subckts, order


def device_line(name, nets, model, p):
    letter = LETTER.get(model)
    if letter is None:
        raise CdlError(f"no LVS device for model '{model}'")
    n = " ".join(nets)
    m = _num(p.get("m", "1"))
    if model == "sg13_lv_nmos":
        return f"M{name} {n} {model} W={_fmt(_num(p['w']) * m)} L={_fmt(_num(p['l']))} ng={int(_num(p.get('ng', '1')))} m=1"
    if model == "npn13G2":
        if int(_num(p.get("Ny", "1"))) != 1:
            raise CdlError(f"npn13G2 {name}: Ny != 1 is not drawn")
        return (f"Q{name} {n} {model} le={_fmt(NPN_EMITTER['le'])} we={_fmt(NPN_EMITTER['we'])} "
                f"Nx={int(_num(p.get('Nx', '1')))} m={_fmt(m)}")
    if model == "cap_cmim":
        return f"C{name} {n} {model} w={_fmt(_num(p['w']))} l={_fmt(_num(p['l']))} m={_fmt(m)}"
    if model == "rhigh":
        return f"R{name} {n} {model} w={_fmt(_num(p['w']))} l={_fmt(_num(p['l']))} m={_fmt(m)}"
    w, l = _num(p["w"]), _num(p["l"])
    letter = LETTER[model]
    return f"{letter}{name} {n} {model} A={_fmt(w * l)} P={_fmt(2 * (w + l))}"


def _flatten(subckts, name, prefix, netmap, out):
    ports, insts = subckts[name]
    for inst, nets, model, params in insts:
        mapped = [netmap.get(x, f"{prefix}{x}") for x in nets]
        if model in subckts:
            sports = subckts[model][0]
            if len(sports) != len(mapped):
                raise CdlError(f"{inst}: {len(mapped)} nets for {len(sports)} ports of {model}")
            _flatten(subckts, model, f"{prefix}{inst}.", dict(zip(sports, mapped)), out)
        else:
            out.append(device_line(prefix + inst, mapped, model, params))


def spice_to_cdl(text, top=None):
    """Flat CDL of the top subckt (the last one defined unless named)."""
    subckts, order = parse(text)
    if not order:
        raise CdlError("no .SUBCKT in the netlist")
    top = top or order[-1]
    if top not in subckts:
        raise CdlError(f"no subckt '{top}'")
    ports = subckts[top][0]
    body = []
    _flatten(subckts, top, "", {p: p for p in ports}, body)
    return "\n".join([f"* {top}: flat CDL for KLayout LVS (dotank.cdl)",
                      f".SUBCKT {top} {' '.join(ports)}", *body, ".ENDS", ""])


# the layout's devices for simulation: KLayout LVS netlist (letters, as extracted) -> ngspice X lines
R_SHORT = 1e-3        # ohm: the metal of a short between two pins in the layout
SIM_PARAMS = {"sg13_lv_nmos": ("w", "l", "as", "ad", "ps", "pd"), "npn13G2": ("nx",), "cap_cmim": ("w", "l"),
              "rhigh": ("w", "l"), "ptap1": (), "dantenna": ("w", "l")}


def area_wl(params):
    """w, l (m) of a rectangular device LVS reports by area A and perimeter P: w + l = P/2, w l = A."""
    a, p = num(params["a"]), num(params["p"])
    half = p / 4
    d = max(half * half - a, 0.0) ** 0.5
    return half + d, half - d


def lvs_flat(text, top):
    """Flat device list [(instance path, nets, model, params)] of a KLayout LVS netlist (hierarchical,
    X calls into its own subckts): nets of the top keep their names, internal ones get the instance path,
    anonymous ones (\\$N) an n; parameter names in lower case."""
    subs, cur = {}, None
    for ln in spice_lines(text):
        tok = ln.split()
        if tok[0].upper() == ".SUBCKT":
            cur = subs.setdefault(tok[1], (tok[2:], []))
        elif tok[0].upper() == ".ENDS":
            cur = None
        elif cur is not None:
            cur[1].append(tok)
    if top not in subs:
        raise CdlError(f"no subckt '{top}' in the layout netlist")
    devices = []

    def walk(name, path, netmap):
        for tok in subs[name][1]:
            nets = [t for t in tok[1:] if "=" not in t]
            params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
            model = nets.pop()
            nets = [netmap.get(n) or path + n.replace("\\", "").replace("$", "n") for n in nets]
            if tok[0][0] in "Xx" and model in subs:
                walk(model, f"{path}{re.sub(r'[^A-Za-z0-9]', '', tok[0])}_", dict(zip(subs[model][0], nets)))
            else:
                devices.append((path + re.sub(r"[^A-Za-z0-9_]", "", tok[0]), nets, model, params))
    walk(top, "", {n: n for n in subs[top][0]})
    return devices


def lvs_to_spice(text, top, pins):
    """Simulation subckt of the devices and connections a KLayout LVS run extracted from the layout
    (no wiring parasitics), flat, with the pins in the given order: each device an X instance of its
    kit model, sized as drawn (m=k as k instances); internal nets get their instance path, anonymous
    ones (\\$N) an n. A net that carries several pin labels (pins shorted in the layout) is the first of
    them, the others tied to it by the metal of the short (R_SHORT)."""
    devices = lvs_flat(text, top)
    top_pins = next(ln.split()[2:] for ln in spice_lines(text)
                    if ln.upper().startswith(".SUBCKT") and ln.split()[1] == top)
    alias, ties = {}, []
    for net in sorted({n for _, nets, _, _ in devices for n in nets} | set(top_pins)):
        labels = [x for x in pins if x in net.split("|")]
        for x in labels:
            alias[net] = labels[0]
            if x != labels[0]:
                ties.append(f"Rshort_{x} {x} {labels[0]} {R_SHORT}")
    missing = [p for p in pins if p not in alias.values() and not any(t.split()[1] == p for t in ties)]
    if missing:
        raise CdlError(f"layout netlist of {top} lacks pins {missing}")
    body = []
    for name, nets, model, params in devices:
        if model not in SIM_PARAMS:
            raise CdlError(f"no simulation model for layout device {name} ({model})")
        nets = [alias.get(n) or n.replace("|", "_") for n in nets]
        if model == "dantenna" and "w" not in params:
            params = dict(params, **dict(zip(("w", "l"), (f"{v:.6g}" for v in area_wl(params)))))
        ps = " ".join(f"Nx={int(num(params[k]))}" if k == "nx" else f"{k}={num(params[k]):.6g}"
                      for k in SIM_PARAMS[model] if k in params)
        for k in range(int(num(params.get("m", "1")))):
            body.append(f"X{name}{'_' + str(k) if k else ''} {' '.join(nets)} {model} {ps}".rstrip())
    return "\n".join([f"* {top}: devices and connections of the layout (KLayout LVS), no parasitics (dotank.cdl)",
                      f".subckt {top} {' '.join(pins)}", *body, *ties, f".ends {top}", ""])
