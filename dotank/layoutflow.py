"""Layout steps of the flow: draw (KLayout Python), DRC, LVS, RC extraction, cell area, picture."""
import os
import subprocess
from pathlib import Path

from dotank import kit, signoff

ROOT = Path(__file__).resolve().parent.parent
PEX_PY = ROOT / ".venv-pex" / "bin" / "python"


def _klayout(script, args, rundir, what):
    """Run a KLayout Python script in batch; (exit code, its output). The project's root is on the
    script's Python path, so a copy of a layout script anywhere (a Lab 5 submission, a patched copy)
    imports dotank as the reference does."""
    env = dict(signoff._env(rundir), KLAYOUT_PATH=str(kit.kit_root() / "libs.tech" / "klayout"),
               KLAYOUT_PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("KLAYOUT_PYTHONPATH")])))
    cmd = ["klayout", "-zz", "-r", str(script)]
    for k, v in args.items():
        cmd += ["-rd", f"{k}={v}"]
    proc = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (Path(rundir) / f"{what}.out").write_text(text)
    return proc.returncode, text


def script_error(text):
    """The script's own error in one line from klayout's output ('ERROR: NameError: ...' and the place
    on the next line), or ''."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith("ERROR: "):
            where = lines[i + 1].strip() if i + 1 < len(lines) and lines[i + 1].startswith(" ") else ""
            return ln[len("ERROR: "):].strip() + (f" ({where})" if where else "")
    return ""


def layout(gds, cell, script=None):
    """Draw the cell (layout/<cell>.py, or another KLayout script: a Lab 5 submission, a patched copy)
    into gds. RuntimeError in one line with the script's own error when it raises or writes no GDS."""
    gds = Path(gds).resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    script = Path(script).resolve() if script else ROOT / "layout" / f"{cell}.py"
    if not script.is_file():
        raise RuntimeError(f"layout: no layout script {script}")
    gds.unlink(missing_ok=True)
    rc, text = _klayout(script, dict(out=gds), gds.parent, "layout")
    err = script_error(text)
    if rc != 0 or err:
        raise RuntimeError(f"layout: the script {script.name} raised {err or 'an error (exit ' + str(rc) + ')'}")
    if not gds.is_file():
        last = next((ln.strip() for ln in reversed(text.splitlines()) if ln.strip()), "")
        raise RuntimeError(f"layout: the script {script.name} wrote no GDS"
                           + (f" (its last output: {last})" if last else " (it printed nothing)"))
    return gds


def picture(gds, png, width=900):
    """A small PNG of the layout (klayout -zz, the kit's layer colours) for the datasheet."""
    png = Path(png).resolve()
    rc, _ = _klayout(ROOT / "layout" / "picture.py", dict(gds=Path(gds).resolve(), png=png, width=width),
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


def device_area_mm2(gds, prefix):
    """Area (mm2) of every placed instance, at any depth, of the cells whose name starts with prefix (a
    kit PCell such as rhigh: its bounding box, body and heads)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    it, area = ly.top_cell().begin_instances_rec(), 0.0
    while not it.at_end():
        cell = it.inst_cell()
        if cell.name.startswith(prefix):
            area += cell.dbbox().transformed(it.dtrans() * it.inst_dtrans()).area()
        it.next()
    return area * 1e-6
