"""Run one ngspice deck in its own run folder (one thread) and read its .meas / print results."""
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from dotank.kit import kit_root

_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def prepare(rundir):
    """Fresh run folder with the kit's .spiceinit plus one thread per run."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    init = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    text = init.read_text() + "\nset num_threads=1\n"
    (rundir / ".spiceinit").write_text(text)
    return rundir


def run(deck_text, rundir, name="deck"):
    """Write deck_text to rundir/name.cir, run batch ngspice there, return {measure: value}."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found on PATH")
    rundir = prepare(rundir)
    deck = rundir / f"{name}.cir"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent), OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, env=env,
                          capture_output=True, text=True)
    seconds = time.monotonic() - t0
    (rundir / f"{name}.out").write_text(proc.stdout + proc.stderr)
    why = failure(proc.stdout + proc.stderr, proc.returncode)
    out = {"failed": f"{why} (see {rundir / (name + '.out')})"} if why else parse(proc.stdout)
    out["seconds"] = seconds           # wall time of the run (one thread: about its CPU time)
    return out


# error lines a healthy run may print: a measure that found nothing (a core that does not oscillate has
# no zero crossings), and a 'let' on that missing measure. Its figure is then left out of the result,
# and the gate counts it as not measured where a row needs it.
_MEASURE_MISS = re.compile(r"^\s*Error: (measure\b|RHS \".*\" invalid)")
_ERROR = re.compile(r"error|aborted|timestep too small", re.IGNORECASE)


def failure(text, returncode):
    """Why a run failed ('' when it did not): a non-zero exit code, or an error line other than a measure
    that found nothing (an aborted or non-converged analysis, a missing include or model, a syntax error)."""
    if returncode != 0:
        first = next((ln.strip() for ln in text.splitlines() if _ERROR.search(ln)), "")
        return f"ngspice exit {returncode}" + (f": {first}" if first else "")
    bad = [ln.strip() for ln in text.splitlines() if _ERROR.search(ln) and not _MEASURE_MISS.match(ln)]
    return f"ngspice: {bad[0]}" + (f" (and {len(bad) - 1} more error lines)" if len(bad) > 1 else "") if bad else ""


def parse(text):
    """{measure: value} of the 'name = number' lines ngspice prints (meas, print, echo)."""
    out = {}
    for line in text.splitlines():
        m = _MEAS.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out
