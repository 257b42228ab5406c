"""Layout steps of the flow: draw (KLayout Python), DRC, LVS, RC extraction, cell area, picture."""
import subprocess
from pathlib import Path

from dotank import kit, signoff

ROOT = Path(__file__).resolve().parent.parent
PEX_PY = ROOT / ".venv-pex" / "bin" / "python"


def _klayout(script, args, rundir, what):
    env = dict(signoff._env(rundir), KLAYOUT_PATH=str(kit.kit_root() / "libs.tech" / "klayout"))
    cmd = ["klayout", "-zz", "-r", str(script)]
    for k, v in args.items():
        cmd += ["-rd", f"{k}={v}"]
    proc = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)
    (Path(rundir) / f"{what}.out").write_text(proc.stdout + proc.stderr)
    return proc.returncode


def layout(gds, cell, fault="none", script=None):
    """Draw the cell (layout/<cell>.py, or another KLayout script: a Lab 5 submission) with one planted
    fault, or none, into gds."""
    gds = Path(gds).resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    script = Path(script).resolve() if script else ROOT / "layout" / f"{cell}.py"
    if not script.is_file():
        raise RuntimeError(f"layout: no layout script for cell {cell} ({script.name})")
    rc = _klayout(script, dict(out=gds, fault=fault), gds.parent, "layout")
    if rc != 0 or not gds.is_file():
        raise RuntimeError(f"layout: klayout failed for fault={fault}, see {gds.parent / 'layout.out'}")
    return gds


def picture(gds, png, width=900):
    """A small PNG of the layout (klayout -zz, the kit's layer colours) for the datasheet."""
    png = Path(png).resolve()
    rc = _klayout(ROOT / "layout" / "picture.py", dict(gds=Path(gds).resolve(), png=png, width=width),
                  png.parent, "picture")
    if rc != 0 or not png.is_file():
        raise RuntimeError(f"layout picture: klayout failed, see {png.parent / 'picture.out'}")
    return png


def drc(gds, rundir, cell):
    return signoff.drc(gds, rundir, cell)


def lvs(gds, cdl, rundir, cell):
    return signoff.lvs(gds, cdl, rundir, cell)


def pex(gds, outdir, cell):
    """R and C extraction (dotank/pex.py in the klayout-pex venv); returns the extracted netlist."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run([str(PEX_PY), "-m", "dotank.pex", str(gds), str(outdir), "--cell", cell], cwd=ROOT,
                          env=signoff._env(outdir), capture_output=True, text=True)
    (outdir / "pex.out").write_text(proc.stdout + proc.stderr)
    rc = outdir / f"{cell}_rc.spice"
    if proc.returncode != 0 or not rc.is_file():
        why = next((ln.split("error: ", 1)[1] for ln in reversed(proc.stderr.splitlines()) if "error: " in ln),
                   f"exit {proc.returncode}, no netlist; see {outdir / 'pex.out'}")
        raise RuntimeError(f"extraction failed: {why}")
    return rc


def devices(gds, outdir, cell):
    """The layout's devices and connections as the kit's LVS deck extracts them, every finger its own
    device, then the fingers of each MOS merged (ng as drawn): a simulation netlist, no parasitics."""
    from dotank import cdl, design
    from dotank.fingers import merge_fingers
    outdir = Path(outdir)
    cir = signoff.extract(gds, outdir / "extract", cell)
    text, _, _ = merge_fingers(cdl.lvs_to_spice(cir.read_text(), cell, design.pins()))
    out = outdir / f"{cell}.spice"
    out.write_text(text)
    return out


def area_mm2(gds):
    """Bounding-box area of the top cell in mm2."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    box = ly.top_cell().dbbox()
    return box.width() * box.height() * 1e-6
