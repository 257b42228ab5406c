# Student submission: the bias cell's ptap1 left out. LVS must catch it.
block = "dco_core"
description = "the bias cell's ptap1 left out"
fault = "no_ptap"
steps = ["layout", "lvs"]
must_fail = ["lvs"]
