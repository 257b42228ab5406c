"""dotank.plates: a MIM top plate is tied to its cap's terminal; its vias to TopMetal1 stay in parallel."""
from dotank.plates import tie_plates
from dotank.reduce import reduce_subckt

# one cmim: PLUS at P_1_MIM, a 3-node MIM grid (1 ohm steps), a 0.2 ohm via from each grid node to TopMetal1
PLATE = """.subckt t P M
X1 P_1_MIM M cap_cmim w=1e-05 l=1e-05 m=1
R1 P_1_MIM P_2_MIM 1
R2 P_2_MIM P_3_MIM 1
R3 P_1_MIM P_9_TopMetal1 0.2
R4 P_2_MIM P_9_TopMetal1 0.2
R5 P_3_MIM P_9_TopMetal1 0.2
R6 P_9_TopMetal1 P 0.01
C1 P_3_MIM 0 1e-15
.ends t
"""


def test_plate_tied_and_vias_parallel():
    text, n = tie_plates(PLATE)
    assert n == 1
    assert "P_2_MIM" not in text and "P_3_MIM" not in text
    assert "C1 P_1_MIM 0 1e-15" in text                  # the plate's cap moves to the terminal
    reduced, _ = reduce_subckt(text)
    res = {frozenset(t[1:3]): float(t[3]) for t in map(str.split, reduced.splitlines()) if t and t[0][0] == "R"}
    assert abs(res[frozenset({"P_1_MIM", "P"})] - (0.2 / 3 + 0.01)) < 1e-6     # three vias in parallel, then the strap


def test_terminal_off_the_plate():
    """kpex may put the terminal on a node next to the plate: the plate is tied to that node."""
    text, n = tie_plates(PLATE.replace("X1 P_1_MIM", "X1 Pt").replace("R6 P_9_TopMetal1 P 0.01",
                                                                      "R6 P_9_TopMetal1 P 0.01\nR7 Pt P_1_MIM 0.5"))
    assert n == 1 and "P_2_MIM" not in text and "R7" not in text.replace("R7 Pt P_1_MIM", "")


def test_other_plates_untouched():
    two = PLATE.replace(".ends t", "X2 Q_1_MIM M cap_cmim w=1e-05 l=1e-05 m=1\nR8 Q_1_MIM Q_2_MIM 1\n.ends t")
    text, n = tie_plates(two)
    assert n == 2 and "R8" not in text and "Q_2_MIM" not in text and "R1" not in text
