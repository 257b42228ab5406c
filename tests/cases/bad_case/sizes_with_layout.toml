# A case changing sizes and asking for layout steps: the layout draws the reference sizes.
block = "dco_core"
description = "sizes with layout steps"
sizes = { tail = { w = 48e-6, ng = 12 } }
steps = ["pre", "layout", "lvs"]
must_fail = ["lvs"]
