# A case simulating the layout's devices without the LVS run that extracts them.
block = "dco_core"
description = "devices step without lvs"
steps = ["layout", "devices"]
must_fail = ["startup"]
