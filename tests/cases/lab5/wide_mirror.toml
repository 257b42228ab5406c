# Student submission: the IREF mirror drawn 0.5 um wider in layout only (netlist unchanged): one LVS
# device-size (property) miss, which LVS must catch.
block = "dco_core"
description = "mirror 0.5 um wider in layout only"
fault = "wide_mirror"
steps = ["layout", "lvs"]
must_fail = ["lvs"]
