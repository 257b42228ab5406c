"""DRC and LVS on the kit's KLayout decks (run_drc.py, run_lvs.py), one run folder per run.

  python -m dotank.signoff drc GDS [RUNDIR]
  python -m dotank.signoff lvs GDS CDL [RUNDIR]
(top cell: dco_core)
Prints a one-line verdict; exit 0 on clean DRC / LVS match, 1 otherwise, 2 when the check could not
run or its result not be read (SignoffError: one line naming the problem and the run folder).
"""
import collections
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from dotank.cdl import spice_lines

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_DIR = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "klayout"
TOPCELL = "dco_core"
ROOT = Path(__file__).resolve().parent.parent
# The kit deck in one process (--mp=1: its main table set, then the antenna and maximal decks): the
# same 893 rule categories as split into parts (--mp=3), at 31 s of CPU on dco_core against 126 s (each
# part reads and prepares the layout again). Several DRC runs go side by side instead (one per case).
MP = os.environ.get("DOTANK_DRC_MP", "1")


def _python():
    return os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"


def _env(rundir):
    """The kit's PCell library writes its preprocessed modules under fixed names in the temp folder and
    removes them: two KLayout runs at once race there (seen: FileNotFoundError .../ntap1_code_pre.py).
    So every run gets a temp folder of its own."""
    tmp = Path(rundir) / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, KLAYOUT_PATH=str(KLAYOUT_DIR), TMPDIR=str(tmp))


class SignoffError(RuntimeError):
    """A check that could not run or gave no clear result; the message is one line and names the run
    folder (or the missing input)."""
    def __init__(self, msg):
        super().__init__(" ".join(str(msg).split()))


def _need(path, what):
    p = Path(path)
    if not p.is_file():
        raise SignoffError(f"{what} not found: {p}")
    return p.resolve()


def _rundir(rundir, kind, gds):
    if rundir is None:
        rundir = ROOT / "build" / f"{kind}_{Path(gds).stem}_{time.strftime('%Y%m%d_%H%M%S')}"
    rundir = Path(rundir).resolve()
    if rundir.exists() and any(rundir.iterdir()):
        raise SignoffError(f"run folder not empty: {rundir}")
    try:
        rundir.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise SignoffError(f"cannot make run folder {rundir} ({e.strerror or e})") from None
    return rundir


def _run(cmd, rundir, out):
    """Run a kit script with its output in rundir/out; its exit code."""
    try:
        with open(rundir / out, "w") as log:
            return subprocess.run(cmd, env=_env(rundir), stdout=log, stderr=subprocess.STDOUT).returncode
    except OSError as e:
        raise SignoffError(f"cannot run {Path(cmd[1]).name} ({e.strerror or e}) [{rundir}]") from None


def _text(path, what, rundir):
    try:
        return Path(path).read_text(errors="replace")
    except OSError:
        raise SignoffError(f"{what} not readable: {path} [{rundir}]") from None


# ---- DRC -----------------------------------------------------------------------------------

def count_lyrdb(path):
    """Violation count per rule (category) in a KLayout report database. SignoffError when the file is
    not a whole report (no XML, truncated, no categories or items section) or an item names no declared
    category."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as e:
        raise SignoffError(f"DRC report not readable ({e}): {path}") from None
    cats, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or cats is None or items is None:
        raise SignoffError(f"DRC report lacks its categories or items section: {path}")
    declared = {(c.findtext("name") or "").strip() for c in cats.iter("category")}
    counts = collections.Counter()
    for k, item in enumerate(items.iter("item")):
        cat = (item.findtext("category") or "").strip().strip("'")
        if not cat or cat not in declared:
            raise SignoffError(f"DRC report item {k} has {'category ' + repr(cat) if cat else 'no category'}"
                               f" not declared in the report: {path}")
        counts[cat] += 1
    return counts


def read_drc(rundir, rc):
    """Result of a finished run_drc.py run in rundir with exit code rc: dict(count, by_rule, rundir).
    SignoffError when the report or a deck's log is missing, the report cannot be read, or the exit
    code disagrees with the report (run_drc.py exits 1 on violations, 0 without)."""
    rundir = Path(rundir)
    out = rundir / "run_drc.out"
    dbs = sorted(rundir.glob("*_full.lyrdb"))
    if len(dbs) != 1:
        raise SignoffError(f"DRC wrote {'no' if not dbs else len(dbs)} *_full.lyrdb report{'s' if dbs else ''}"
                           f" (exit {rc}); see {out}")
    for deck in ("antenna", "sg13g2_maximal"):              # both write into the full report
        if not any(rundir.glob(f"*_{deck}.log")):
            raise SignoffError(f"DRC ran no {deck} deck (no *_{deck}.log, exit {rc}); see {out}")
    counts = count_lyrdb(dbs[0])
    n = sum(counts.values())
    if rc not in (0, 1) or (rc == 1) != (n > 0):
        raise SignoffError(f"DRC exit {rc} disagrees with {n} violations in its report; see {out}")
    return dict(count=n, by_rule=dict(counts.most_common()), rundir=str(rundir))


def drc_command(gds, rundir, topcell=TOPCELL):
    """run_drc.py in one process: main deck, antenna deck, extra rules; no density."""
    return [_python(), str(KLAYOUT_DIR / "tech" / "drc" / "run_drc.py"), f"--path={gds}",
            f"--run_dir={rundir}", f"--topcell={topcell}", "--no_density", "--antenna", f"--mp={MP}"]


def drc(gds, rundir=None, topcell=TOPCELL):
    """The kit deck: every FEOL and BEOL rule and the antenna rules (--antenna), without density (density
    and fill only on a finished tile). Returns dict(count, by_rule, rundir, seconds); SignoffError when
    the run cannot be made or read (see read_drc)."""
    gds = _need(gds, "layout")
    rundir = _rundir(rundir, "drc", gds)
    t0 = time.time()
    rc = _run(drc_command(gds, rundir, topcell), rundir, "run_drc.out")
    return dict(read_drc(rundir, rc), seconds=round(time.time() - t0, 1))


# ---- LVS -----------------------------------------------------------------------------------

MATCH = ("Congratulations! Netlists match.", "Comparison mode: PASS")     # deck log, run_lvs.py summary
MISMATCH = ("ERROR : Netlists don't match", "Comparison mode: FAIL")
STRICT = "Starting SG13G2 LVS Comparison in strict port mode."
NOT_STRICT = "Selected IGNORE_TOP_PORTS_MISMATCH option: true"


def lvs_verdict(deck, out):
    """'match' or 'mismatch' from the deck's log and run_lvs.py's output; None when neither says it
    plainly (no verdict line, a match in only one of them, or both a match and a mismatch line)."""
    said_match = [m in t for m, t in zip(MATCH, (deck, out))]
    said_mismatch = any(m in deck or m in out for m in MISMATCH)
    if said_mismatch:
        return None if any(said_match) else "mismatch"
    return "match" if all(said_match) else None


def subckt_calls(cir_text, topcell):
    """Cells called as subcircuits (a black box of an own cell) in the kit's extracted netlist; None when
    the netlist does not hold the whole top cell (.SUBCKT topcell ... .ENDS)."""
    toks = [ln.split() for ln in spice_lines(cir_text)]
    if not any(t[0].upper() == ".SUBCKT" and t[1:2] == [topcell] for t in toks) \
            or not any(t[0].upper() == ".ENDS" for t in toks):
        return None
    return sorted({[x for x in t if "=" not in x][-1] for t in toks if t[0][0] in "Xx"})


def read_lvs(rundir, rc, name=TOPCELL, topcell=TOPCELL):
    """Result of a finished run_lvs.py run in rundir with exit code rc (the layout file's base name
    name): dict(match, verdict, rundir, notes). A mismatch, or subcircuit calls in the layout netlist
    (notes), give match False; SignoffError when the run crashed (exit not 0), a log or the extracted
    netlist is missing or cut short, the comparison did not run in strict port mode, or the logs give
    no single verdict."""
    rundir = Path(rundir)
    out_p, deck_p, cir_p = rundir / "run_lvs.out", rundir / f"{name}.log", rundir / f"{name}_extracted.cir"
    if rc != 0:
        raise SignoffError(f"LVS exit {rc} (run_lvs.py failed); see {out_p}")
    for p, what in ((out_p, "run_lvs.py output"), (deck_p, "LVS deck log"), (cir_p, "LVS extracted netlist")):
        if not p.is_file() or p.stat().st_size == 0:
            raise SignoffError(f"{what} {'empty' if p.is_file() else 'missing'}: {p}")
    out, deck = _text(out_p, "run_lvs.py output", rundir), _text(deck_p, "LVS deck log", rundir)
    if STRICT not in deck or NOT_STRICT in deck:
        raise SignoffError(f"LVS comparison not in strict port mode (no '{STRICT}' line); see {deck_p}")
    verdict = lvs_verdict(deck, out)
    if verdict is None:
        raise SignoffError(f"LVS logs give no single verdict (match and mismatch lines: "
                           f"{[m for m in MATCH + MISMATCH if m in deck or m in out]}); see {out_p}")
    calls = subckt_calls(_text(cir_p, "LVS extracted netlist", rundir), topcell)
    if calls is None:
        raise SignoffError(f"LVS extracted netlist holds no whole .SUBCKT {topcell} ... .ENDS: {cir_p}")
    notes = ["subcircuit calls in layout netlist: " + ", ".join(calls)] if calls else []
    return dict(match=verdict == "match" and not notes, verdict=verdict, rundir=str(rundir), notes=notes)


def lvs_command(gds, cdl, rundir, topcell=TOPCELL):
    """run_lvs.py in deep mode, with the deck's strict port check (never --ignore_top_ports_mismatch)."""
    return [_python(), str(KLAYOUT_DIR / "tech" / "lvs" / "run_lvs.py"), f"--layout={gds}",
            f"--netlist={cdl}", f"--run_dir={rundir}", f"--topcell={topcell}", "--run_mode=deep"]


def lvs(gds, cdl, rundir=None, topcell=TOPCELL):
    """Deep-mode LVS, strict ports. Returns dict(match, verdict, rundir, seconds, notes), match only from
    the logs; SignoffError when the run cannot be made or read (see read_lvs)."""
    gds, cdl = _need(gds, "layout"), _need(cdl, "schematic CDL")
    rundir = _rundir(rundir, "lvs", gds)
    t0 = time.time()
    rc = _run(lvs_command(gds, cdl, rundir, topcell), rundir, "run_lvs.out")
    r = read_lvs(rundir, rc, gds.name.split(".")[0], topcell)
    return dict(r, seconds=round(time.time() - t0, 1))


def extract(gds, rundir, topcell=TOPCELL):
    """The layout's devices and connections, every finger its own device (the kit's LVS deck,
    --net_only --no_simplify); returns the path of the extracted netlist. SignoffError when the run
    fails or writes no whole netlist."""
    gds = _need(gds, "layout")
    rundir = _rundir(rundir, "ext", gds)
    cmd = [_python(), str(KLAYOUT_DIR / "tech" / "lvs" / "run_lvs.py"), f"--layout={gds}",
           f"--run_dir={rundir}", f"--topcell={topcell}", "--run_mode=deep", "--net_only", "--no_simplify"]
    rc = _run(cmd, rundir, "run_lvs.out")
    cir = rundir / f"{gds.name.split('.')[0]}_extracted.cir"
    if rc != 0 or not cir.is_file():
        raise SignoffError(f"extraction exit {rc}{'' if cir.is_file() else ', no netlist'}; see {rundir / 'run_lvs.out'}")
    if subckt_calls(_text(cir, "extracted netlist", rundir), topcell) is None:
        raise SignoffError(f"extracted netlist holds no whole .SUBCKT {topcell} ... .ENDS: {cir}")
    return cir


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        if argv[:1] == ["drc"] and len(argv) in (2, 3):
            r = drc(argv[1], argv[2] if len(argv) > 2 else None)
            rules = ", ".join(f"{k}:{v}" for k, v in list(r["by_rule"].items())[:8])
            print(f"DRC {'CLEAN' if r['count'] == 0 else 'FAIL'}: {r['count']} violations"
                  f"{' (' + rules + ')' if rules else ''} in {r['seconds']} s [{r['rundir']}]")
            return 0 if r["count"] == 0 else 1
        if argv[:1] == ["lvs"] and len(argv) in (3, 4):
            r = lvs(argv[1], argv[2], argv[3] if len(argv) > 3 else None)
            extra = f" ({'; '.join(r['notes'])})" if r["notes"] else ""
            print(f"LVS {'MATCH' if r['match'] else 'FAIL'}: {r['verdict']}{extra} in {r['seconds']} s [{r['rundir']}]")
            return 0 if r["match"] else 1
    except SignoffError as e:
        print(f"error: {e}")
        return 2
    print("usage: python -m dotank.signoff drc GDS [RUNDIR] | lvs GDS CDL [RUNDIR]")
    return 2


if __name__ == "__main__":
    sys.exit(main())
