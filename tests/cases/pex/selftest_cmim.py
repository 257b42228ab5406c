"""The extraction self-test's MIM case (tests/test_pex_selftest.py): one cap_cmim of the kit's SG13_dev
PCells (10 um x 10 um) with its via array (Vmim) to TopMetal1, a pin on its TopMetal1 (TOP) and on its
Metal5 bottom plate (BOT). A KLayout script: klayout -zz -r tests/cases/pex/selftest_cmim.py -rd out=X.gds
(dotank.layoutflow.layout runs it with the kit's PCell library)."""
import pya

W = L = 10.0            # um

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("T")
lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("error: SG13_dev library not loaded (set KLAYOUT_PATH to the kit's klayout dir)")
cap = ly.cell(ly.add_pcell_variant(lib, lib.layout().pcell_id("cmim"), {"w": f"{W}u", "l": f"{L}u"}))
top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(0, 0)))
top.shapes(ly.layer(126, 25)).insert(pya.DText("TOP", pya.DTrans(W / 2, L / 2)))
top.shapes(ly.layer(126, 2)).insert(pya.DBox(W / 2 - 1, L / 2 - 1, W / 2 + 1, L / 2 + 1))
top.shapes(ly.layer(67, 25)).insert(pya.DText("BOT", pya.DTrans(-0.3, L / 2)))      # the Metal5 rim
top.shapes(ly.layer(67, 2)).insert(pya.DBox(-0.6, L / 2 - 1, 0, L / 2 + 1))
ly.write(out)       # noqa: F821 - given by klayout -rd out=...
