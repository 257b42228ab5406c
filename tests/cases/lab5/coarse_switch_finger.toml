# Student submission: the coarse switch drawn with a fifth finger in layout only (netlist unchanged). LVS must catch it.
block = "dco_core"
description = "the coarse switch drawn with a fifth finger in layout only (netlist unchanged)"
fault = "coarse_switch_finger"
steps = ["layout", "lvs"]
must_fail = ["lvs"]
