# Malformed: the fault key (planted faults are patches on copies now, never switches): an unknown key.
block = "dco_core"
description = "a fault switch"
fault = "short_base"
steps = ["layout", "lvs"]
must_fail = ["lvs"]
