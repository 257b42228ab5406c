# A case asking for a form of the benches the flow does not have (long or short).
block = "dco_core"
description = "names a form that does not exist"
steps = ["pre"]
form = "medium"
must_fail = ["amplitude"]
