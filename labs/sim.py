"""Small kit simulations for the labs: one ngspice deck per run folder, with a corner of specs/dco.toml."""
from pathlib import Path

from dotank import ngspice, spec

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "labs"
LIBS = {"mos": "cornerMOSlv.lib", "hbt": "cornerHBT.lib", "cap": "cornerCAP.lib", "res": "cornerRES.lib",
        "dio": "cornerDIO.lib"}


def corner(name):
    """A corner of the spec table by name (tt, slow, fast)."""
    corners = spec.load()["corners"]
    if name not in corners:
        raise KeyError(f"unknown corner '{name}' ({', '.join(corners)})")
    return corners[name]


def header(name, libs=("mos",), mismatch=False):
    """.lib lines of the corner's sections for the libraries named, and its temperature."""
    c = corner(name)
    suffix = "_mismatch" if mismatch else ""
    return "\n".join([f".lib {LIBS[k]} {c[k]}{suffix}" for k in libs] + [f".temp {c['temp']}"])


def run(body, name, rundir):
    """Run a deck (title line added) in its own folder; {measure: value}. A failed run is an error."""
    out = ngspice.run(f"* {name}\n{body}\n.end\n", rundir, name)
    if len(out) <= 1:
        log = (Path(rundir) / f"{name}.out").read_text().strip().splitlines()
        raise RuntimeError(f"ngspice {name} in {rundir}: no result ({log[-1] if log else 'no output'})")
    return out


def table(path):
    """Rows of numbers that an ngspice wrdata wrote."""
    return [[float(x) for x in ln.split()] for ln in Path(path).read_text().splitlines() if ln.strip()]


def write_corners(path, measure, lab):
    """A lab's committed kit data: measure(corner, rundir) at every corner of the spec, to a JSON file."""
    import json
    out = {c: measure(c, BUILD / lab / "kit" / c) for c in spec.load()["corners"]}
    Path(path).write_text(json.dumps(out, indent=1) + "\n")
    print(f"wrote {path}")
