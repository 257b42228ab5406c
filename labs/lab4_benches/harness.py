"""Lab 4's harness: the reference block dco_core (dotank.design.CORE) with the benches' coil model, at
one corner and code, running the ngspice decks it is given.

  h = Harness(rundir)                       # tt, the code that centres the band, fine bank off
  out = h.run(deck_text, "tran", VDD=1.26)  # {measure: value}; files in h.folder("tran")

A deck is written as benches/*.cir are: {{NAME}} placeholders filled from dotank.benches.values (DUT,
XDUT, GATES, VDD, IREF, the corner's sections, ...) plus the checker's short transient (TSTOP, TWIN)
and any overrides; corner.inc and coil.inc are rendered beside it. Each run has its own folder
(rundir/name, emptied first). ngspice is deterministic here, so a run whose rendered files are the same
as an earlier one's is read from build/labs/lab4/cache/<sha256>/ instead: the reference's runs are made
once for every submission graded.
"""
import fcntl
import hashlib
import json
import os
import shutil
from pathlib import Path

from dotank import benches, design, gen, ngspice, spec
from labs import sim
from labs.lab2_tank import reference as tank

BUILD = sim.BUILD / "lab4"
CACHE = BUILD / "cache"
INCLUDES = ("corner.inc", "coil.inc")
TSTOP, TWIN = benches.TSHORT, benches.TSHORTW   # the checker's start-up transient (the flow's: 80, 50 ns)


def centre_code(sz=design.CORE):
    """The coarse code whose fine range (Lab 2's tank at cap_typ) centres the band, fine bank off."""
    band = spec.limit(next(r for r in spec.load()["rows"] if r["id"] == "coverage"))
    return tank.centre_coarse(sz, [x * 1e9 for x in band]), 0


def shared_netlist(sz, workdir):
    """The core's netlist, written once under build/labs/lab4/netlist/<sha256 of its text>/: every
    checker's decks then name the same file, and equal decks hash equal."""
    text = gen.write(workdir, sz).read_text()
    path = BUILD / "netlist" / hashlib.sha256(text.encode()).hexdigest()[:16] / f"{sz['name']}.spice"
    if not path.is_file():
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(f".tmp{os.getpid()}")
        tmp.write_text(text)
        tmp.replace(path)
    return path


class Harness:
    """dco_core at one corner and code; the runs of a checker go to rundir/<name>."""

    def __init__(self, rundir, corner="tt", code=None, sz=design.CORE):
        self.rundir = Path(rundir)
        self.sz, self.corner = sz, corner
        self.code = code or centre_code(sz)
        self.vdd = sim.corner(corner)["vdd"]            # the corner's supply
        self.dut = shared_netlist(sz, self.rundir / "netlist")

    def values(self, **overrides):
        """The placeholders of a deck: dotank.benches.values at this corner and code, the checker's short
        transient, then the overrides."""
        vals = benches.values(sim.corner(self.corner), self.code, self.dut, self.sz)
        return {**vals, "TSTOP": TSTOP, "TWIN": TWIN, **overrides}

    def folder(self, name):
        return self.rundir / name

    def run(self, deck, name, **overrides):
        """Render deck and the includes, run ngspice in rundir/name (or read the cache); {measure: value}."""
        vals = self.values(**overrides)
        files = {inc: benches._fill((benches.BENCHES / inc).read_text(), vals) for inc in INCLUDES}
        text = benches._fill(deck, vals)
        key = hashlib.sha256("\0".join([text] + [files[i] for i in INCLUDES]).encode()).hexdigest()
        folder = self.folder(name)
        shutil.rmtree(folder, ignore_errors=True)
        CACHE.mkdir(parents=True, exist_ok=True)
        with open(CACHE / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)             # one run of a deck at a time; the others wait for it
            hit, tmp = CACHE / key, CACHE / f"{key}.tmp"
            if not (hit / "measures.json").is_file():
                ngspice.prepare(folder)
                for inc, t in files.items():
                    (folder / inc).write_text(t)
                out = ngspice.run(text, folder, name)
                (folder / "measures.json").write_text(json.dumps(out))
                for d in (hit, tmp):
                    shutil.rmtree(d, ignore_errors=True)
                shutil.copytree(folder, tmp)
                tmp.rename(hit)
                return out
        shutil.copytree(hit, folder)
        return json.loads((folder / "measures.json").read_text())
