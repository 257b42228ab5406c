# A case naming a corner the specification table does not have.
block = "dco_core"
description = "names a corner that does not exist"
steps = ["pre"]
corners = ["hot"]
must_fail = ["amplitude"]
