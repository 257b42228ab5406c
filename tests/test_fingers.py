"""dotank.fingers: the fingers of one MOS become one device, and their contact straps stay in parallel."""
from dotank.fingers import merge_fingers
from dotank.reduce import reduce_subckt

# two fingers of one nmos: shared drain strip d0, sources s1/s2 each with a 10 ohm strap to the bus S
TWO = """.subckt t D G S B
X1 s1 g1 d0 B sg13_lv_nmos w=1e-06 l=1.3e-07 as=1e-13 ad=2e-13 ps=1e-06 pd=2e-06
X2 d0 g2 s2 B sg13_lv_nmos w=1e-06 l=1.3e-07 as=2e-13 ad=1e-13 ps=2e-06 pd=1e-06
R1 s1 S 10
R2 s2 S 10
R3 d0 D 4
R4 g1 G 100
R5 g2 G 100
C1 s2 0 1e-15
.ends t
"""


def test_one_device_with_summed_geometry():
    text, before, after = merge_fingers(TWO)
    mos = [ln for ln in text.splitlines() if "sg13_lv_nmos" in ln]
    assert (before, after, len(mos)) == (2, 1, 1)
    tok = mos[0].split()
    p = dict(t.split("=") for t in tok[6:])
    assert float(p["w"]) == 2e-6 and p["ng"] == "2"
    d_side, s_side = (p["ad"], p["as"]) if tok[1] == "d0" else (p["as"], p["ad"])
    assert float(d_side) == 2e-13 and float(s_side) == 4e-13      # the shared strip d0: 1e-13 per finger


def test_straps_stay_in_parallel():
    text, _, _ = merge_fingers(TWO)
    dev = next(ln for ln in text.splitlines() if "sg13_lv_nmos" in ln).split()
    d, g, s = dev[1:4]
    reduced, _ = reduce_subckt(text)
    res = {}
    for ln in reduced.splitlines():
        t = ln.split()
        if t and t[0][0] == "R":
            res[frozenset(t[1:3])] = float(t[3])
    assert res[frozenset({s, "S"})] == 5.0                 # 10 || 10, not one finger's 10
    assert res[frozenset({g, "G"})] == 50.0
    assert res[frozenset({d, "D"})] == 4.0


def test_pin_keeps_its_name():
    text, _, _ = merge_fingers(TWO.replace("R1 s1 S 10", "R1 s1 S 10").replace("s1", "S"))
    dev = next(ln for ln in text.splitlines() if "sg13_lv_nmos" in ln).split()
    assert "S" in dev[1:4]
    assert ".subckt t D G S B" in text
