# Malformed: a patch on the layout script without drawing the layout.
block = "dco_core"
description = "layout patch, no layout step"
patch = "../lab5/short_base.patch"
steps = ["pre"]
must_fail = ["startup"]
