"""dotank.reduce: quiet nets collapse onto their pin with their caps to ground; internal nodes go by
star-mesh with their caps (grounded and coupling) moved to the neighbours; the total cap stays."""
from dotank.reduce import TAU, reduce_subckt

# P: pin, a: bus node, d: device terminal; G: gate pin with its line g1 - g2 (device gate g2)
NET = """.subckt t P G
X1 d g2 s 0 sg13_lv_nmos w=1e-06 l=1.3e-07
R1 P a 0.01
R2 a d 0.01
R3 G g1 50
R4 g1 g2 50
R5 s 0 1e3
C1 a s 2e-15
C2 a g1 3e-15
C3 d 0 1e-15
C4 g2 0 4e-15
.ends t
"""


def _elements(text):
    out = {}
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][0] in "RC" and not t[0].startswith("."):
            out.setdefault(t[0][0], []).append((t[1], t[2], float(t[3])))
    return out


def test_quiet_net_collapses_onto_its_pin():
    text, _ = reduce_subckt(NET, quiet=["G"])
    assert "X1 d G s 0 sg13_lv_nmos" in text                 # the gate terminal is the pin now
    el = _elements(text)
    assert not any("g1" in (a, b) or "g2" in (a, b) for a, b, _ in el["R"] + el["C"])
    assert all("G" not in (a, b) for a, b, _ in el["C"])     # a cap to the gate line is a cap to ground


def test_bus_node_goes_with_its_caps():
    """Node a (two 10 mOhm straps, 5 fF) goes: P-d is one 20 mOhm resistor; its coupling cap to s and
    its cap to the gate line (ground) move to P and d; the total cap on the signal side stays."""
    text, _ = reduce_subckt(NET, quiet=["G"])
    el = _elements(text)
    assert not any("a" in (x, y) for x, y, _ in el["R"] + el["C"])
    (r,) = [v for x, y, v in el["R"] if {x, y} == {"P", "d"}]
    assert abs(r - 0.02) < 1e-12
    to_s = sum(v for x, y, v in el["C"] if "s" in (x, y) and "0" not in (x, y))
    assert abs(to_s - 2e-15) < 1e-21
    total = sum(v for x, y, v in el["C"])
    assert abs(total - (2e-15 + 3e-15 + 1e-15)) < 1e-21      # C4 sat on the gate line: gone with it


def test_slow_node_stays():
    """A node whose RC is above TAU is a real pole at the DCO frequency: it stays."""
    slow = NET.replace("R2 a d 0.01", f"R2 a d {2 * TAU / 5e-15:.6g}")
    text, _ = reduce_subckt(slow, quiet=["G"])
    assert any("a" in (x, y) for x, y, _ in _elements(text)["R"])
