description = "overrides a size the design does not have"
sizes = { tail = { width = 56e-6 } }
steps = ["pre"]
must_fail = ["amplitude"]
