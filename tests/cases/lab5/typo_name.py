# Deliberate test bug (known-bad Lab 5 submission): a typo'd name after the reference's helpers are
# imported (unwried for unwired), so the script raises NameError and writes no GDS. Every check that
# needs the layout fails with that one line; no DRC or LVS runs.
import importlib.util
import sys
from pathlib import Path

MUST_FAIL = ["drc", "lvs", "supply"]

ROOT = Path(__file__).resolve().parents[3]
_spec = importlib.util.spec_from_file_location("dco_core_layout", ROOT / "layout" / "dco_core.py")
ref = importlib.util.module_from_spec(_spec)
sys.modules["dco_core_layout"] = ref
_spec.loader.exec_module(ref)


def unwired():
    ly = ref.build()
    top = ly.top_cell()
    for name in ("TM1", "M3"):
        top.shapes(ly.layer(*ref.L[name])).clear()
    return ly, top


def main():
    out = Path(globals().get("out") or "build/layout/dco_core.gds")
    ly, top = unwried()
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))


if __name__ == "__main__":
    main()
