"""R and C extraction of the DCO core cell for ngspice.

Route: klayout-pex 2.5D in --mode RC (devices black-boxed, their models stay) on a copy of the layout
where every npn13G2 is cut down to its terminal metals with a port label on each terminal
(kpex's tech info cannot model the emitter window, so it refuses the HBT); the HBTs are put back
as npn13G2 subcircuits on those port nodes. The device list is checked against the kit's KLayout LVS
(--net_only) on the untouched layout. kpex's capacitances go to the nodes of the resistor networks by
tiles where many nodes are near (dotank/kpex_tiled.py, which also hands kpex KLayout's shapes in a fixed
order); kpex's anonymous nets are renumbered by what they connect (canonical_nets). Two runs give one
netlist, byte for byte, where KLayout's LVS numbers the anonymous nets alike in both (every dco_core run
seen). Where it does not (a 40 um clip of dco_core: every run), the nets get the same names, but kpex's
netlist differs beyond them: in the order of its lines, in the names of device-terminal nodes (numbered
in KLayout's order) and in ties kpex breaks by name (a capacitance below its 1 aF floor goes to the first
of two equal ones beside it).
The full netlist is kept (*_rc_full.spice); for simulation the
MIM top plates are tied to their terminals (dotank/plates.py), MOS fingers merged (dotank/fingers.py)
and the RC network reduced (dotank/reduce.py).

Run inside the pex venv:  python -m dotank.pex GDS OUTDIR [--cell dco_core]
Writes OUTDIR/dco_core_rc.spice; run folder OUTDIR/pex_run (replaced on each run).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from dotank import design
from dotank.cdl import CdlError, area_wl, lvs_flat, num, spice_lines
from dotank.fingers import merge_fingers
from dotank.plates import tie_plates
from dotank.reduce import reduce_subckt

CELL = design.CORE["name"]
KPEX_PDK = "ihp-sg13g2"        # kpex's tech for the kit: one typical RC technology (specs/dco.toml [extraction])
PINS = design.pins(design.CORE)                      # the core's pins in netlist order
QUIET = [p for p in PINS if p not in ("P", "N")]     # pins held at a DC level (dotank/reduce.py)
EMWIND = (33, 0)
HBT_PIN_LAYERS = {(8, 2): (8, 25), (10, 2): (10, 25)}  # pin shape -> its text layer (Metal1, Metal2)
HBT_KEEP = {(8, 0), (8, 2), (19, 0), (10, 0), (10, 2)}  # Metal1, Via1, Metal2 of the HBT stay
MARK = ".dotank_pex"


class PexError(Exception):
    pass


def kit():
    """Paths of the kit's LVS runner; PexError when the kit is not there."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lvs = root / "libs.tech/klayout/tech/lvs/run_lvs.py"
    if not lvs.is_file():
        raise PexError(f"kit missing: no {lvs} (set PDK_ROOT to the folder holding ihp-sg13g2)")
    return dict(root=root, lvs=lvs)


def tool(name):
    """A program of this venv, else of PATH."""
    here = Path(sys.executable).parent / name
    path = str(here) if here.exists() else shutil.which(name)
    if not path:
        raise PexError(f"{name} not found (install env/requirements-pex.txt into the pex venv)")
    return path


def run(cmd, log, cwd):
    # kpex iterates over sets of net names: a fixed hash seed gives one order, so two runs one netlist
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PYTHONHASHSEED="0")
    with open(log, "w") as f:
        rc = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env).returncode
    if rc:
        why = log_error(Path(log).read_text(errors="replace"))
        raise PexError(f"{Path(cmd[1] if cmd[0] == sys.executable else cmd[0]).name} failed (exit {rc})"
                       f"{': ' + why if why else ''}; see {log}")


def log_error(text, items=2):
    """kpex's first ERROR message in one line, with its first few items (its console log wraps every
    message over several lines in a fixed column)."""
    lines = text.splitlines()
    at = next((i for i, ln in enumerate(lines) if re.match(r"^\[[\d:]+\]\s+ERROR\s", ln)), None)
    if at is None:
        return ""
    parts = [re.sub(r"^\[[\d:]+\]\s+ERROR\s+", "", lines[at])]
    for ln in lines[at + 1:]:
        if re.match(r"^\[[\d:]+\]", ln) or not ln.startswith(" "):
            break
        parts.append(ln)
    msg = re.sub(r"\s+\S+\.py:\d+\s", " ", " ".join(parts) + " ")     # kpex's source place
    msg = re.sub(r"\s+", " ", msg).strip()
    bullets = msg.split(" - ")
    more = len(bullets) - 1 - items
    return " - ".join(bullets[:items + 1]) + (f" (and {more} more)" if more > 0 else "")


# ---- SPICE text ----------------------------------------------------------------------------

def split_params(tokens):
    nodes = [t for t in tokens if "=" not in t]
    params = dict(t.split("=", 1) for t in tokens if "=" in t)
    return nodes, params


def lvs_devices(cir_text, top):
    """Flat device list [(model, params)] of a KLayout LVS netlist (hierarchical, X calls)."""
    try:
        return [(model, params) for _, _, model, params in lvs_flat(cir_text, top)]
    except CdlError:
        raise PexError(f"cell {top} not in the kit LVS netlist") from None


def device_key(model, params):
    """Comparable identity of a device: model and its size in SI (nm / Nx)."""
    p = {k.lower(): v for k, v in params.items()}
    if model == "npn13G2":
        return (model, int(num(p.get("nx", "1"))))
    if model == "ptap1":
        return (model,)
    w, l = (num(p["w"]), num(p["l"])) if "w" in p else area_wl(p)
    return (model, round(w * 1e9), round(l * 1e9))


# ---- the HBT stubs -------------------------------------------------------------------------

def stub_hbts(gds, cell, out_gds):
    """Copy of the layout with each npn13G2 cut to its terminal metals and a port label per terminal.

    Returns [{'nx': Nx, 'c': label, 'b': label, 'e': label}] in label order.
    """
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise PexError(f"cell {cell} not in {gds}")
    emw = ly.find_layer(*EMWIND)
    hbt_cells = {c.cell_index() for c in ly.each_cell()
                 if emw is not None and not c.shapes(emw).is_empty()}
    if any(not ly.cell(ci).name.startswith("npn13G2") for ci in hbt_cells):
        raise PexError("emitter windows outside npn13G2 cells (flattened HBT?): keep the HBTs as PCell instances")
    hbts, labels = [], []
    it = kdb.RecursiveInstanceIterator(ly, top)
    it.targets = list(hbt_cells)
    it.max_depth = 64
    while not it.at_end():
        if it.inst_cell().cell_index() in hbt_cells:
            c = it.inst_cell()
            tr = it.trans() * it.inst_trans()
            k = len(hbts)
            h = {"nx": sum(1 for _ in c.each_shape(emw))}
            for term, pos, txt_layer in hbt_terminals(ly, c):
                h[term] = f"hbt{k}_{term}"
                labels.append((h[term], tr * pos, txt_layer))
            if set(h) != {"nx", "c", "b", "e"}:
                raise PexError(f"npn13G2 cell {c.name}: terminal pins C/B/E not found")
            hbts.append(h)
        it.next()
    for ci in hbt_cells:
        c = ly.cell(ci)
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if (info.layer, info.datatype) not in HBT_KEEP:
                c.clear(li)
    top.flatten(-1, True)
    for name, pos, (lnum, dt) in labels:
        top.shapes(ly.layer(lnum, dt)).insert(kdb.Text(name, kdb.Trans(pos)))
    ly.write(str(out_gds))
    return hbts


def hbt_terminals(ly, c):
    """(terminal, point of the cell, text layer) of each C/B/E pin of an npn13G2 cell."""
    import klayout.db as kdb
    texts = []
    for li in ly.layer_indexes():
        for s in c.each_shape(li):
            if s.is_text() and s.text_string in ("C", "B", "E"):
                texts.append((s.text_string.lower(), kdb.Point(s.text_pos.x, s.text_pos.y)))
    for pin, txt in HBT_PIN_LAYERS.items():
        li = ly.find_layer(*pin)
        if li is None:
            continue
        for s in c.each_shape(li):
            for term, pos in texts:
                if s.bbox().contains(pos):
                    yield term, pos, txt


# ---- assembly ------------------------------------------------------------------------------

ANON = re.compile(r"(?<![^\s])\\?\$(\d+)")


def canonical_nets(kpex_text, where=None):
    """Renumber kpex's anonymous nets ($N, numbered in no fixed order from run to run) by what they
    connect: each gets the rank of its signature, the sorted device terminals on it (model, terminal,
    size, the named nets on the other terminals), then of its place in the layout (where: {N: (x, y)},
    for the unit cells of one coarse bit, which connect alike). Two runs that number the nets otherwise
    then give them the same names (not more: see the module's note on two runs)."""
    where = where or {}
    sig = {}
    for ln in spice_lines(kpex_text):
        tok = ln.split()
        if tok[0][0] not in "Xx":
            continue
        nodes, params = split_params(tok[1:])
        named = [("?" if ANON.match(n) else n.replace("\\", "").split(".")[0]) for n in nodes[:-1]]
        for i, n in enumerate(nodes[:-1]):
            m = ANON.match(n)
            if m:
                sig.setdefault(m.group(1), []).append((nodes[-1], i, tuple(named), tuple(sorted(params.items()))))
    def key(k):
        return sorted(sig[k]), where.get(k, ())
    order = sorted(sig, key=key)
    if len({repr(key(k)) for k in order}) != len(order):
        raise PexError("two anonymous nets connect the same devices: no canonical order")
    rank = {k: i for i, k in enumerate(order)}
    def sub(m):
        return f"\\$a{rank[m.group(1)]}" if m.group(1) in rank else m.group(0)
    return ANON.sub(sub, kpex_text)


def net_places(lvsdb, cell):
    """{N: (x, y)} of each anonymous net $N of a KLayout LVS database: the centre of its shapes (DBU)."""
    import klayout.db as kdb
    if not Path(lvsdb).is_file():
        raise PexError(f"kpex wrote no LVS database: {lvsdb}")
    db = kdb.LayoutVsSchematic()
    db.read(str(lvsdb))
    top = db.netlist().circuit_by_name(cell)
    if top is None:
        raise PexError(f"cell {cell} not in {lvsdb}")
    out = {}
    for net in top.each_net():
        m = ANON.fullmatch(net.expanded_name())
        if m:
            box = kdb.Box()
            for li in db.layer_indexes():
                box += db.shapes_of_net(net, db.layer_by_index(li), True).bbox()
            out[m.group(1)] = (box.center().x, box.center().y)
    return out


def assemble(kpex_text, hbts, cell):
    """Final ngspice subcircuit text and a stats dict from the kpex RC netlist and the HBT ports."""
    lines = spice_lines(kpex_text)
    head = next((ln.split() for ln in lines if ln.upper().startswith(".SUBCKT")), None)
    if head is None:
        raise PexError("kpex netlist holds no .SUBCKT")
    kpins = [p.replace("\\", "") for p in head[2:]]
    body = [ln for ln in lines if ln[0] not in ".*"]
    hbt_ports = {h[t] for h in hbts for t in "cbe"}

    pin_of = {}                       # kpex pin -> schematic pin
    for p in kpins:
        base = re.sub(r"\$\d+$", "", p)
        if base in PINS:
            pin_of[p] = base
    names = {}

    def node(raw):
        s = raw.replace("\\", "")
        if s in pin_of:
            return pin_of[s]
        if s not in names:
            head, dot, tail = s.partition(".")
            n = net_label(head) + dot + tail
            n = re.sub(r"[^A-Za-z0-9_]", "_", n.replace("$", "")).strip("_") or "n"
            n = "n" + n if s.startswith("$") or n[0].isdigit() else n
            n = n if n not in PINS else n + "_i"
            while n in names.values() or n in PINS:
                n += "_"
            names[s] = n
        return names[s]

    out, rs, cs = [], [], []
    for ln in body:
        tok = ln.split()
        nodes, params = split_params(tok[1:])
        inst = re.sub(r"[^A-Za-z0-9_]", "", tok[0])
        kind = tok[0][0].upper()
        if kind in "RC":
            a, b = node(nodes[0]), node(nodes[1])
            val = num(nodes[2])
            (rs if kind == "R" else cs).append((a, b, val, nodes[0], nodes[1]))
            out.append(f"{inst} {a} {b} {val:.6g}")
        elif kind == "X":
            model = nodes[-1]
            ps = " ".join(f"{k}={v}" for k, v in params.items())
            out.append(f"{inst} {' '.join(node(n) for n in nodes[:-1])} {model} {ps}".rstrip())
        else:
            raise PexError(f"unexpected element in kpex netlist: {ln[:60]}")
    sub = substrate(body, node)
    for k, h in enumerate(hbts):
        out.append(f"XQ{k} {node(h['c'])} {node(h['b'])} {node(h['e'])} {sub} npn13G2 Nx={h['nx']}")

    net = net_map(kpins, pin_of, rs, hbt_ports)
    stats = dict(r=len(rs), c=len(cs), hbt=len(hbts), missing=[p for p in PINS if p not in pin_of.values()])
    for p in ("P", "N"):
        stats[f"c_{p}"] = sum(v for _, _, v, a, b in cs if p in (net(a), net(b)))
        stats[f"r_{p}"] = sum(1 for *_, a, b in rs if net(a) == p)
    stats["c_PN"] = sum(v for _, _, v, a, b in cs if {net(a), net(b)} == {"P", "N"})
    text = [f"* {cell}: R and C extracted by dotank.pex (kpex 2.5D RC, HBTs on port stubs)",
            f"* {stats['r']} R, {stats['c']} C; wiring C on P {stats['c_P']*1e15:.2f} fF, "
            f"on N {stats['c_N']*1e15:.2f} fF",
            f".subckt {cell} {' '.join(PINS)}"] + out + [f".ends {cell}", ""]
    return "\n".join(text), stats


def substrate(body, node):
    """Node of the substrate (the HBT bn): kpex's sub!, else the bulk of an nmos, else VSS."""
    raws = {t.replace("\\", "") for ln in body for t in ln.split()[1:]}
    if "sub!" in raws:
        return node("sub!")
    for ln in body:
        nodes, _ = split_params(ln.split()[1:])
        if nodes[-1] == "sg13_lv_nmos":
            return node(nodes[3])
    return "VSS"


def net_label(name):
    """Net of a kpex net name: labels of one net come joined by '|' (a pin wins, HBT port labels lose)."""
    parts = name.split("|")
    return next((p for p in parts if p in PINS), next((p for p in parts if not p.startswith("hbt")), parts[0]))


def net_map(kpins, pin_of, rs, hbt_ports):
    """Function: kpex node name -> net name (a port label takes the net of its resistor neighbour)."""
    def plain(raw):
        s = raw.replace("\\", "")
        if s in pin_of:
            return pin_of[s]
        return net_label(s.split(".")[0]) if s not in hbt_ports else None
    port_net = {}
    for _, _, _, a, b in rs:
        for x, y in ((a, b), (b, a)):
            if x.replace("\\", "") in hbt_ports and plain(y):
                port_net.setdefault(x.replace("\\", ""), plain(y))
    return lambda raw: port_net.get(raw.replace("\\", "")) or plain(raw)


def check_devices(ref, text):
    """PexError unless the assembled netlist text holds the devices ref (lvs_devices of the kit LVS
    netlist), each model and size as often."""
    def keys(devs, where):
        try:
            return Counter(device_key(m, p) for m, p in devs)
        except (KeyError, ValueError) as e:
            raise PexError(f"a device of the {where} has no size ({e})") from None
    ref = keys(ref, "kit LVS netlist")
    got = keys([(n[-1], p) for n, p in (split_params(ln.split()[1:]) for ln in spice_lines(text)
                                         if ln[0] in "Xx")], "extracted netlist")
    if got != ref:
        missing, extra = dict(ref - got), dict(got - ref)
        raise PexError(f"devices differ from the kit LVS: missing {missing}, extra {extra}")


def kit_netlist(rundir):
    """The kit LVS netlist of the run (rundir/lvs); PexError when there is none."""
    return _output(rundir / "lvs", "*_extracted.cir", "kit LVS", rundir / "lvs.log")


def kpex_netlist(rundir, cell):
    """kpex's RC netlist of the run (rundir/kpex); PexError when there is none."""
    return _output(rundir / "kpex", f"*/{cell}_k25d_pex_netlist_reduced.spice", "kpex", rundir / "kpex.log")


def _output(folder, pattern, what, log):
    f = next(Path(folder).glob(pattern), None)
    if f is None or f.stat().st_size == 0:
        raise PexError(f"{what} wrote no netlist ({Path(folder) / pattern}); see {log}")
    return f


def check_cell(gds, cell):
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise PexError(f"cannot read {gds}: {str(e).splitlines()[0]}")
    if ly.cell(cell) is None:
        raise PexError(f"cell {cell} not in {gds}")


# ---- the route -----------------------------------------------------------------------------

def kpex_cmd(gds, cell, outdir, threads=1, python=sys.executable):
    """The route's kpex call: dotank/kpex_tiled.py (kpex with its corrections) in the pex venv's Python;
    the netlist lands in outdir/<gds stem>__<cell>/<cell>_k25d_pex_netlist.spice."""
    return [str(python), str(Path(__file__).with_name("kpex_tiled.py")), "extract", "--pdk", KPEX_PDK, "--gds",
            str(gds), "--cell", cell, "--2.5D", "--mode", "RC", "--blackbox", "true", "--log-level", "warning",
            "--cache-lvs", "false", "--threads", str(threads), "--out-dir", str(outdir), "--reduce", "floating"]


def extract(gds, outdir, cell=CELL, threads=1):
    gds, outdir = Path(gds).resolve(), Path(outdir).resolve()
    if not gds.is_file():
        raise PexError(f"GDS not found: {gds}")
    k = kit()
    check_cell(gds, cell)
    tool("kpex")
    klay = shutil.which(os.environ.get("KPEX_KLAYOUT_EXE", "klayout"))
    if not klay:
        raise PexError("klayout executable not found (needed by the LVS decks)")
    rundir = outdir / "pex_run"
    if rundir.exists():
        if not (rundir / MARK).exists():
            raise PexError(f"{rundir} exists and was not made by dotank.pex; move it away")
        shutil.rmtree(rundir)
    (rundir / "lvs").mkdir(parents=True)
    (rundir / MARK).write_text("run folder of dotank.pex\n")

    run([sys.executable, str(k["lvs"]), f"--layout={gds}", f"--run_dir={rundir / 'lvs'}",
         f"--topcell={cell}", "--run_mode=deep", "--net_only", "--no_simplify"],
        rundir / "lvs.log", rundir)
    ref = lvs_devices(kit_netlist(rundir).read_text(), cell)

    stub = rundir / f"{cell}_hbt_stub.gds"
    hbts = stub_hbts(gds, cell, stub)
    run(kpex_cmd(stub, cell, rundir / "kpex", threads), rundir / "kpex.log", rundir)
    rc = kpex_netlist(rundir, cell)
    places = net_places(rc.with_name(f"{cell}.lvsdb.gz"), cell)
    text, stats = assemble(canonical_nets(rc.read_text(), places), hbts, cell)
    check_devices(ref, text)
    (outdir / f"{cell}_rc_full.spice").write_text(text)
    text, stats["plates"] = tie_plates(text)
    text, stats["fingers"], stats["mos"] = merge_fingers(text)
    text, (stats["nodes_full"], stats["nodes"], stats["r_red"], stats["c_red"]) = reduce_subckt(text, QUIET)
    out = outdir / f"{cell}_rc.spice"
    out.write_text(text)
    return out, stats


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m dotank.pex", description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("outdir")
    ap.add_argument("--cell", default=CELL)
    ap.add_argument("--threads", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        out, st = extract(a.gds, a.outdir, a.cell, a.threads)
    except PexError as e:
        print(f"dotank.pex: error: {e}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    print(f"R {st['r']} (on P {st['r_P']}, on N {st['r_N']})  C {st['c']}  HBTs {st['hbt']}")
    print(f"wiring C: P {st['c_P']*1e15:.2f} fF  N {st['c_N']*1e15:.2f} fF  (P-N {st['c_PN']*1e15:.2f} fF)")
    print(f"for simulation: {st['plates']} MIM plates tied to their terminals; "
          f"{st['fingers']} MOS fingers as {st['mos']} devices; nodes {st['nodes_full']} -> "
          f"{st['nodes']}, R {st['r_red']}, C {st['c_red']}")
    if st["missing"]:
        print(f"warning: pins without a layout net: {' '.join(st['missing'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
