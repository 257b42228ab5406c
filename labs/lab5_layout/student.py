"""Lab 5, your submission: the layout of dco_core, a KLayout Python script like the reference
(labs/lab5_layout/reference.py is layout/dco_core.py, the layout the block is built from).

The checker runs it as  klayout -zz -r student.py -rd out=GDS  (KLAYOUT_PATH at the kit's klayout
folder, for the SG13_dev PCells), then DRC, LVS, the supply-net check and, once those pass, R and C
extraction and the post-layout rows:
  make check-lab LAB=5 SUBMISSION=labs/lab5_layout/student.py

As shipped it starts from the reference's cell with the banks unwired: every PCell placed, but the P and
N buses (TopMetal1) and the gate lines to the pins (Metal3) taken out. Write wire_banks (README.md,
"Wiring the banks"); LVS fails until you do.
"""
import importlib.util
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[2]
_spec = importlib.util.spec_from_file_location("dco_core_layout", ROOT / "layout" / "dco_core.py")
ref = importlib.util.module_from_spec(_spec)
sys.modules["dco_core_layout"] = ref
_spec.loader.exec_module(ref)           # its helpers (Drawer, snap, the layer map L, ...), not its main()


def unwired():
    """The reference cell with its TopMetal1 and Metal3 drawn at the top level taken out: the buses, the
    fixed caps' plates to them, the gate lines, the IREF line and the Metal3 of the decoupling cap's stack
    down to the VSS tie line (the pin labels stay)."""
    ly = ref.build()
    top = ly.top_cell()
    for name in ("TM1", "M3"):
        top.shapes(ly.layer(*ref.L[name])).clear()
    return ly, top


def wire_banks(ly, top):
    """TODO: draw the P and N buses on TopMetal1 over the caps' MIM rows and the fixed caps, a Metal3
    gate line from each unit's gate stack down to its pin (a Metal2 bar joining the tiles of a coarse
    bit), the IREF line, and the decoupling cap's stack to the tie line, as README.md teaches."""


def main():
    g = globals()
    out = Path(g.get("out") or "build/layout/dco_core.gds")
    ly, top = unwired()
    wire_banks(ly, top)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
