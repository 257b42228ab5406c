# Student submission: the tail device drawn at half width (same 4 um fingers, half of them).
block = "dco_core_spine"
description = "tail device at half width"
sizes = { tail = { w = 112e-6, ng = 28 } }
steps = ["pre"]
must_fail = ["amplitude"]
