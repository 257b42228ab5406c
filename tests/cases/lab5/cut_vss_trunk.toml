# Student submission: the VSS trunk cut between the coarse bank and the core (every Metal1 VSS run:
# tie lines and buses); each side keeps its substrate ties, so LVS may join them through the substrate.
# The supply-net check (metal alone) must fail.
block = "dco_core"
description = "VSS trunk cut between the coarse bank and the core"
fault = "cut_vss_trunk"
steps = ["layout", "lvs"]
must_fail = ["supply"]
