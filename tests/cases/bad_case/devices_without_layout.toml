# A case simulating the layout's devices without drawing the layout.
block = "dco_core"
description = "devices step without the layout step"
steps = ["pre", "devices"]
must_fail = ["startup"]
