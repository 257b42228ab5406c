"""DRC and LVS on the kit's KLayout decks (run_drc.py, run_lvs.py), one run folder per run.

  python -m dotank.signoff drc GDS [RUNDIR]
  python -m dotank.signoff lvs GDS CDL [RUNDIR]
(top cell: dco_core)
Prints a one-line verdict; exit 0 on clean DRC / LVS match, 1 otherwise, 2 on bad input.
"""
import collections
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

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


def _need(path, what):
    p = Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"{what} not found: {p}")
    return p.resolve()


def _rundir(rundir, kind, gds):
    if rundir is None:
        rundir = ROOT / "build" / f"{kind}_{Path(gds).stem}_{time.strftime('%Y%m%d_%H%M%S')}"
    rundir = Path(rundir).resolve()
    if rundir.exists() and any(rundir.iterdir()):
        raise FileExistsError(f"run folder not empty: {rundir}")
    rundir.mkdir(parents=True, exist_ok=True)
    return rundir


def count_lyrdb(path):
    """Violation count per rule (category) in a KLayout report database."""
    root = ET.parse(path).getroot()
    counts = collections.Counter()
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        counts[cat] += 1
    return counts


def drc(gds, rundir=None, topcell=TOPCELL):
    """The kit deck: every FEOL and BEOL rule and the antenna rules (--antenna), without density (density
    and fill only on a finished tile). Returns dict(count, by_rule, rundir, seconds)."""
    gds = _need(gds, "layout")
    rundir = _rundir(rundir, "drc", gds)
    cmd = [_python(), str(KLAYOUT_DIR / "tech" / "drc" / "run_drc.py"), f"--path={gds}",
           f"--run_dir={rundir}", f"--topcell={topcell}", "--no_density", "--antenna", f"--mp={MP}"]
    t0 = time.time()
    with open(rundir / "run_drc.out", "w") as log:
        rc = subprocess.run(cmd, env=_env(rundir), stdout=log, stderr=subprocess.STDOUT).returncode
    dt = time.time() - t0
    dbs = sorted(rundir.glob("*_full.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC produced no *_full.lyrdb (exit {rc}); see {rundir / 'run_drc.out'}")
    if not any(rundir.glob("*_antenna.log")):             # the antenna table writes into the full database
        raise RuntimeError(f"DRC ran no antenna rules; see {rundir / 'run_drc.out'}")
    counts = count_lyrdb(dbs[0])
    n = sum(counts.values())
    if rc not in (0, 1) or (rc == 1) != (n > 0):
        raise RuntimeError(f"DRC exit {rc} disagrees with {n} violations; see {rundir / 'run_drc.out'}")
    return dict(count=n, by_rule=dict(counts.most_common()), rundir=str(rundir), seconds=round(dt, 1))


def lvs_verdict(text):
    """'match', 'mismatch' or None from run_lvs.py / deck log text."""
    if "ERROR : Netlists don't match" in text or "Comparison mode: FAIL" in text:
        return "mismatch"
    if "Congratulations! Netlists match." in text and "Comparison mode: PASS" in text:
        return "match"
    return None


def lvs(gds, cdl, rundir=None, topcell=TOPCELL):
    """Deep-mode LVS. Returns dict(match, verdict, rundir, seconds, notes); match only from the log."""
    gds, cdl = _need(gds, "layout"), _need(cdl, "schematic CDL")
    rundir = _rundir(rundir, "lvs", gds)
    cmd = [_python(), str(KLAYOUT_DIR / "tech" / "lvs" / "run_lvs.py"), f"--layout={gds}",
           f"--netlist={cdl}", f"--run_dir={rundir}", f"--topcell={topcell}", "--run_mode=deep"]
    t0 = time.time()
    with open(rundir / "run_lvs.out", "w") as log:
        subprocess.run(cmd, env=_env(rundir), stdout=log, stderr=subprocess.STDOUT)
    dt = time.time() - t0
    text = (rundir / "run_lvs.out").read_text(errors="replace")
    verdict = lvs_verdict(text)
    notes = []
    ext = next(iter(rundir.glob("*_extracted.cir")), None)
    if ext is not None:
        # a black box of an own cell would show as a subcircuit call in the extracted netlist
        calls = [ln.split()[-1] for ln in ext.read_text().splitlines() if ln[:1] in ("X", "x")]
        if calls:
            notes.append("subcircuit calls in layout netlist: " + ", ".join(sorted(set(calls))))
    else:
        notes.append("no extracted netlist")
    match = verdict == "match" and not notes
    return dict(match=match, verdict=verdict or "no result", rundir=str(rundir),
                seconds=round(dt, 1), notes=notes)


def extract(gds, rundir, topcell=TOPCELL):
    """The layout's devices and connections, every finger its own device (the kit's LVS deck,
    --net_only --no_simplify); returns the path of the extracted netlist."""
    gds = _need(gds, "layout")
    rundir = _rundir(rundir, "ext", gds)
    cmd = [_python(), str(KLAYOUT_DIR / "tech" / "lvs" / "run_lvs.py"), f"--layout={gds}",
           f"--run_dir={rundir}", f"--topcell={topcell}", "--run_mode=deep", "--net_only", "--no_simplify"]
    with open(rundir / "run_lvs.out", "w") as log:
        subprocess.run(cmd, env=_env(rundir), stdout=log, stderr=subprocess.STDOUT)
    cir = next(rundir.glob("*_extracted.cir"), None)
    if cir is None:
        raise RuntimeError(f"extraction wrote no netlist; see {rundir / 'run_lvs.out'}")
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
    except (FileNotFoundError, FileExistsError, RuntimeError, ET.ParseError) as e:
        print(f"error: {e}")
        return 2
    print("usage: python -m dotank.signoff drc GDS [RUNDIR] | lvs GDS CDL [RUNDIR]")
    return 2


if __name__ == "__main__":
    sys.exit(main())
