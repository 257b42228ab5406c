# Student submission: the fine bias resistor drawn 1 um longer in layout only (netlist unchanged). LVS must catch it.
block = "dco_core"
description = "the fine bias resistor drawn 1 um longer in layout only (netlist unchanged)"
fault = "long_fine_rhigh"
steps = ["layout", "lvs"]
must_fail = ["lvs"]
