# Student layout: the gate bar of one MSB switch grown to 0.10 um from its source/drain strips.
block = "dco_core"
description = "cut switch spacing in layout"
fault = "cut_switch_spacing"
steps = ["layout", "drc"]
must_fail = ["drc"]
