# Malformed: a netlist patch with layout steps (the patch changes the schematic only).
block = "dco_core"
description = "patch with layout steps"
patch = "../slow_start.patch"
steps = ["pre", "layout", "lvs"]
must_fail = ["startup"]
