# Malformed: the patch file named is not there.
block = "dco_core"
description = "missing patch"
patch = "no_such.patch"
steps = ["pre"]
corners = ["tt"]
must_fail = ["startup"]
