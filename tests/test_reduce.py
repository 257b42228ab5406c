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


# two tank nets: P (pin, bus nodes p1..p4) and N (pin, n1..n4), a switch-node net s (device terminal);
# every coupling between them is tiny (under C_COUPLE) and spread along the buses
TANK = """.subckt t P N
X1 s 0 0 0 sg13_lv_nmos w=1e-06 l=1.3e-07
R1 P p1 0.01
R2 p1 p2 0.01
R3 p2 p3 0.01
R4 p3 p4 0.01
R5 N n1 0.01
R6 n1 n2 0.01
R7 n2 n3 0.01
R8 n3 n4 0.01
C1 p1 n1 0.02e-15
C2 p2 n2 0.03e-15
C3 p3 n3 0.04e-15
C4 p4 n4 0.045e-15
C5 P N 0.01e-15
C6 p2 s 0.02e-15
C7 n3 s 0.03e-15
C8 p4 0 1e-15
.ends t
"""


def test_tiny_couplings_between_nets_stay_whole():
    """Couplings under C_COUPLE between two nets are never grounded: each net pair keeps its total
    (P-N 0.145 fF, P-s 0.02 fF, N-s 0.03 fF), the grounded cap stays 1 fF."""
    from dotank.reduce import C_COUPLE, coupling
    assert all(c < C_COUPLE for c in (0.02e-15, 0.03e-15, 0.04e-15, 0.045e-15))
    text, _ = reduce_subckt(TANK)
    for a, b, want in (("P", "N", 0.145e-15), ("P", "s", 0.02e-15), ("N", "s", 0.03e-15)):
        assert abs(coupling(TANK, a, b) - want) < 1e-24
        assert abs(coupling(text, a, b) - want) <= 1e-6 * want, (a, b, coupling(text, a, b))
    grounded = sum(v for x, y, v in _elements(text)["C"] if "0" in (x, y))
    assert abs(grounded - 1e-15) < 1e-24


def test_coupling_reads_nets_not_nodes():
    from dotank.reduce import coupling
    assert coupling(TANK, "p3", "n1") == coupling(TANK, "P", "N")
    assert coupling(TANK, "P", "p4") == 0.0                     # one net: no coupling to itself


def test_reference_keeps_its_p_n_coupling(reports):
    """The reference's reduced netlist holds the P-N capacitance of its full extracted netlist within
    0.5 % (the simulated netlist keeps the tank's coupling)."""
    from dotank import flow
    from dotank.reduce import coupling
    pex = flow.BUILD / "ref" / "pex"
    full = coupling((pex / "dco_core_rc_full.spice").read_text(), "P", "N")
    red = coupling((pex / "dco_core_rc.spice").read_text(), "P", "N")
    assert full > 1e-15 and abs(red - full) <= 0.005 * full, (full, red)
