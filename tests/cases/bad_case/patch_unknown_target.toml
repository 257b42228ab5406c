# Malformed: the patch names a file that is neither the layout script nor the generated netlist.
block = "dco_core"
description = "patch on an unknown file"
patch = "unknown_target.patch"
steps = ["pre"]
corners = ["tt"]
must_fail = ["startup"]
