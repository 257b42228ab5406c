# Student submission: the tail device drawn at half width (same 4 um fingers, half of them).
block = "dco_core"
description = "tail device at half width"
sizes = { tail = { w = 48e-6, ng = 12 } }
steps = ["pre"]
corners = ["tt"]
must_fail = ["amplitude"]
