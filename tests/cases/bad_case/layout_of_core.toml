# A case asking for layout steps of a size that has no layout yet.
block = "dco_core"
description = "layout steps on dco_core before its layout exists"
fault = "open_msb_switch"
steps = ["layout", "lvs"]
must_fail = ["lvs"]
