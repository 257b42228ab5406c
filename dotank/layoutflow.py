"""Layout steps of the flow: draw (KLayout Python), DRC, LVS, RC extraction, cell area."""
import os
import subprocess
from pathlib import Path

from dotank import kit, signoff

ROOT = Path(__file__).resolve().parent.parent
PEX_PY = ROOT / ".venv-pex" / "bin" / "python"


def layout(gds, fault="none"):
    """Draw dco_core_spine (with one planted fault, or none) into gds."""
    gds = Path(gds).resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    env = dict(signoff._env(gds.parent), KLAYOUT_PATH=str(kit.kit_root() / "libs.tech" / "klayout"))
    proc = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "dco_core_spine.py"),
                           "-rd", f"out={gds}", "-rd", f"fault={fault}"],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    (gds.parent / "layout.out").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"layout: klayout failed for fault={fault}, see {gds.parent / 'layout.out'}")
    return gds


def drc(gds, rundir):
    return signoff.drc(gds, rundir)


def lvs(gds, cdl, rundir):
    return signoff.lvs(gds, cdl, rundir)


def pex(gds, outdir):
    """R and C extraction (dotank/pex.py in the klayout-pex venv); returns the extracted netlist."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run([str(PEX_PY), "-m", "dotank.pex", str(gds), str(outdir)], cwd=ROOT,
                          env=signoff._env(outdir), capture_output=True, text=True)
    (outdir / "pex.out").write_text(proc.stdout + proc.stderr)
    rc = outdir / "dco_core_spine_rc.spice"
    if proc.returncode != 0 or not rc.is_file():
        raise RuntimeError(f"pex: extraction failed, see {outdir / 'pex.out'}")
    return rc


def area_mm2(gds):
    """Bounding-box area of the top cell in mm2."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    box = ly.top_cell().dbbox()
    return box.width() * box.height() * 1e-6
