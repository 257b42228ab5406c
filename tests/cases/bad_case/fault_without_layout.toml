# A case planting a layout fault without drawing the layout.
block = "dco_core"
description = "layout fault, no layout step"
fault = "short_base"
steps = ["pre"]
must_fail = ["startup"]
