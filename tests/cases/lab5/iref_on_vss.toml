# Student submission: the IREF pin label placed on the VSS strap. LVS must catch it.
block = "dco_core"
description = "the IREF pin label placed on the VSS strap"
fault = "iref_on_vss"
steps = ["layout", "lvs"]
must_fail = ["lvs"]
