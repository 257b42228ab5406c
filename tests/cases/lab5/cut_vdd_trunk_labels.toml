# Student submission: the same VDD trunk cut as cut_vdd_trunk, with a VDD label on both sides (the stub
# and the cap's top plate). VDD falls into two metal nets; the supply-net check must fail it. LVS matches:
# its simplify drops the stub's net (no device), the top plate keeps its label and the cap.
block = "dco_core"
description = "VDD trunk cut, a VDD label on both sides"
fault = "cut_vdd_trunk_labels"
steps = ["layout", "lvs"]
must_fail = ["supply"]
