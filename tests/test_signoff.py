"""dotank.signoff reads a finished kit run: each input removed or garbled must fail (SignoffError, one
line naming the problem and the run folder), never read as clean or a match. Synthetic run folders, no
kit run."""
import pytest

from dotank import signoff
from dotank.signoff import SignoffError

# ---- DRC: run folder of run_drc.py (the full report, a log per deck) --------------------------

CATS = ("M1.b", "Ant.b_Metal3", "TM1.b")


def lyrdb(items=()):
    """A KLayout report database as the kit writes it, one item per category name in items."""
    cats = "".join(f"  <category>\n   <name>{c}</name>\n   <description>{c}</description>\n"
                   f"   <categories>\n   </categories>\n  </category>\n" for c in CATS)
    its = "".join(f"  <item>\n   <tags/>\n   <category>'{c}'</category>\n   <cell>dco_core</cell>\n"
                  f"   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (0,0;1,0)/(0,1;1,1)"
                  f"</value>\n   </values>\n  </item>\n" for c in items)
    return (f"<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <top-cell>dco_core</top-cell>\n"
            f" <categories>\n{cats} </categories>\n <cells>\n </cells>\n <items>\n{its} </items>\n"
            f"</report-database>\n")


def drc_run(d, report=lyrdb(), decks=("antenna", "sg13g2_maximal")):
    d.mkdir(exist_ok=True)
    (d / "run_drc.out").write_text("...\n")
    if report is not None:
        (d / "dco_core_dco_core_full.lyrdb").write_text(report)
    for deck in decks:
        (d / f"dco_core_dco_core_{deck}.log").write_text("...\n")
    return d


def fails(fn, *args, match):
    with pytest.raises(SignoffError, match=match) as e:
        fn(*args)
    msg = str(e.value)
    assert "\n" not in msg and str(args[0]) in msg, msg       # one line, names the run folder
    return msg


def test_drc_clean_folder_passes(tmp_path):
    r = signoff.read_drc(drc_run(tmp_path), 0)
    assert r["count"] == 0 and r["by_rule"] == {}


def test_drc_two_rules_counted(tmp_path):
    r = signoff.read_drc(drc_run(tmp_path, lyrdb(["M1.b", "Ant.b_Metal3", "M1.b"])), 1)
    assert r["count"] == 3 and r["by_rule"] == {"M1.b": 2, "Ant.b_Metal3": 1}


@pytest.mark.parametrize("why,folder,rc,match", [
    ("no report", dict(report=None), 0, "no \\*_full.lyrdb report"),
    ("no antenna log", dict(decks=("sg13g2_maximal",)), 0, "no antenna deck"),
    ("no maximal log", dict(decks=("antenna",)), 0, "no sg13g2_maximal deck"),
    ("exit 0 with violations", dict(report=lyrdb(["M1.b"])), 0, "exit 0 disagrees with 1 violations"),
    ("exit 1 with none", dict(), 1, "exit 1 disagrees with 0 violations"),
    ("exit 2 (a crash) with none", dict(), 2, "exit 2 disagrees"),
    ("exit 2 (a crash) with violations", dict(report=lyrdb(["M1.b"])), 2, "exit 2 disagrees"),
    ("a killed run", dict(), -9, "exit -9 disagrees"),
    ("truncated report", dict(report=lyrdb(["M1.b"])[:-60]), 1, "DRC report not readable"),
    ("not XML", dict(report="DRC crashed\n"), 0, "DRC report not readable"),
    ("empty report", dict(report=""), 0, "DRC report not readable"),
    ("no items section", dict(report=lyrdb().replace(" <items>\n </items>\n", "")), 0, "items section"),
    ("item without category", dict(report=lyrdb(["M1.b"]).replace("<category>'M1.b'</category>", "")), 1,
     "item 0 has no category"),
    ("item of an undeclared category", dict(report=lyrdb(["XX.a"])), 1, "category 'XX.a' not declared"),
])
def test_drc_broken_run_fails(tmp_path, why, folder, rc, match):
    fails(signoff.read_drc, drc_run(tmp_path, **folder), rc, match=match)


# ---- LVS: run folder of run_lvs.py (its output, the deck log, the extracted netlist) ----------

DECK_OK = """\
2026-12-17 14:27:14 +0000: Memory Usage (383260K) : Selected IGNORE_TOP_PORTS_MISMATCH option: 
2026-12-17 14:27:22 +0000: Memory Usage (401304K) : Starting SG13G2 LVS Comparison in strict port mode.
2026-12-17 14:27:22 +0000: Memory Usage (401304K) : flag_missing_ports enabled: missing/mislabeled top-level ports are treated as errors.
2026-12-17 14:27:22 +0000: Memory Usage (401432K) : ==========================================
2026-12-17 14:27:22 +0000: Memory Usage (401432K) : INFO : Congratulations! Netlists match.
2026-12-17 14:27:22 +0000: Memory Usage (401432K) : ==========================================
2026-12-17 14:27:22 +0000: Memory Usage (401432K) : LVS Total Run time 8.390903 seconds
"""
DECK_BAD = DECK_OK.replace("INFO : Congratulations! Netlists match.", "ERROR : Netlists don't match")
SUMMARY = "17-Dec-2026 14:27:23 | INFO    | | Outcome          | Comparison mode: {} |\n"
OUT_OK = DECK_OK + SUMMARY.format("PASS (netlists match).")
OUT_BAD = DECK_BAD + SUMMARY.format("FAIL (netlists do not match).")
CIR = """\
* Extracted by KLayout with SG13G2 LVS runset on : 17/12/2026 14:27

.SUBCKT dco_core C_4 VSS IREF N P VDD
+ F_0
C$2 P N cap_cmim w=19.75u l=19.75u A=390.0625p P=79u m=1
R$4 \\$I556 VSS VSS rhigh w=0.5u l=170u ps=0u b=0 m=1
.ENDS dco_core
"""


def lvs_run(d, out=OUT_OK, deck=DECK_OK, cir=CIR):
    d.mkdir(exist_ok=True)
    for name, text in (("run_lvs.out", out), ("dco_core.log", deck), ("dco_core_extracted.cir", cir)):
        if text is not None:
            (d / name).write_text(text)
    return d


def test_lvs_match(tmp_path):
    r = signoff.read_lvs(lvs_run(tmp_path), 0)
    assert r["match"] is True and r["verdict"] == "match" and r["notes"] == []


def test_lvs_mismatch(tmp_path):
    r = signoff.read_lvs(lvs_run(tmp_path, OUT_BAD, DECK_BAD), 0)
    assert r["match"] is False and r["verdict"] == "mismatch"


def test_lvs_black_box_is_no_match(tmp_path):
    """An own cell left as a subcircuit call in the layout netlist: never a match, with its reason."""
    cir = CIR.replace(".ENDS dco_core", "X$9 P N VSS unit_cell\n.ENDS dco_core")
    cir = ".SUBCKT unit_cell A B S\nC$1 A B cap_cmim w=5u l=5u A=25p P=20u m=1\n.ENDS unit_cell\n" + cir
    r = signoff.read_lvs(lvs_run(tmp_path, cir=cir), 0)
    assert r["match"] is False and r["notes"] == ["subcircuit calls in layout netlist: unit_cell"]


@pytest.mark.parametrize("why,folder,rc,match", [
    ("empty output log", dict(out=""), 0, "run_lvs.py output empty"),
    ("no output log", dict(out=None), 0, "run_lvs.py output missing"),
    ("empty deck log", dict(deck=""), 0, "LVS deck log empty"),
    ("no deck log", dict(deck=None), 0, "LVS deck log missing"),
    ("truncated logs (no verdict line)", dict(out=OUT_OK.split("INFO : Congrat")[0],
                                               deck=DECK_OK.split("INFO : Congrat")[0]), 0, "no single verdict"),
    ("deck says match, summary missing", dict(out=DECK_OK), 0, "no single verdict"),
    ("summary says PASS, deck cut short", dict(deck=DECK_OK.split("INFO : Congrat")[0]), 0, "no single verdict"),
    ("match and mismatch lines", dict(out=OUT_OK + OUT_BAD), 0, "no single verdict"),
    ("match in the deck, FAIL in the summary", dict(out=OUT_BAD), 0, "no single verdict"),
    ("no strict port line", dict(deck=DECK_OK.replace(" in strict port mode.", "")), 0, "not in strict port mode"),
    ("top ports ignored", dict(deck=DECK_OK.replace("option: \n", "option: true\n")), 0, "not in strict port mode"),
    ("no extracted netlist", dict(cir=None), 0, "LVS extracted netlist missing"),
    ("empty extracted netlist", dict(cir=""), 0, "LVS extracted netlist empty"),
    ("truncated extracted netlist", dict(cir=CIR.replace(".ENDS dco_core", "")), 0, "no whole .SUBCKT dco_core"),
    ("extracted netlist of another cell", dict(cir=CIR.replace("dco_core", "other")), 0, "no whole .SUBCKT"),
    ("run_lvs.py crashed after a match", dict(), 1, "LVS exit 1"),
    ("run_lvs.py killed", dict(), -9, "LVS exit -9"),
])
def test_lvs_broken_run_fails(tmp_path, why, folder, rc, match):
    fails(signoff.read_lvs, lvs_run(tmp_path, **folder), rc, match=match)


def test_lvs_runs_the_strict_port_check(tmp_path):
    """The command never asks the deck to ignore top-port mismatches, and a log without the deck's
    strict-port line is no match, even with every match line in it."""
    cmd = signoff.lvs_command(tmp_path / "dco_core.gds", tmp_path / "dco_core.cdl", tmp_path / "lvs")
    assert not any("ignore_top_ports" in c for c in cmd) and "--run_mode=deep" in cmd
    assert cmd[1].endswith("tech/lvs/run_lvs.py")
    loose = DECK_OK.replace("Starting SG13G2 LVS Comparison in strict port mode.", "Starting SG13G2 LVS Comparison")
    msg = fails(signoff.read_lvs, lvs_run(tmp_path / "run", loose, loose), 0, match="not in strict port mode")
    assert "dco_core.log" in msg


def test_missing_inputs_fail_before_a_run(tmp_path):
    with pytest.raises(SignoffError, match="layout not found: .*none.gds"):
        signoff.drc(tmp_path / "none.gds", tmp_path / "drc")
    (tmp_path / "a.gds").write_text("")
    with pytest.raises(SignoffError, match="schematic CDL not found: .*none.cdl"):
        signoff.lvs(tmp_path / "a.gds", tmp_path / "none.cdl", tmp_path / "lvs")
    (tmp_path / "full").mkdir()
    (tmp_path / "full" / "x").write_text("")
    with pytest.raises(SignoffError, match="run folder not empty"):
        signoff.drc(tmp_path / "a.gds", tmp_path / "full")
