# Student submission: the VSS trunk cut between the coarse bank and the core (every Metal1 VSS run:
# tie lines and buses); each side keeps its substrate ties, so LVS may join them through the substrate.
# The supply-net check (metal alone) must fail, and so must the post-layout rows: the extraction finds
# the bank's VSS terminals off the resistor network of VSS and writes no netlist (tt only: it stops
# before any bench).
block = "dco_core"
description = "VSS trunk cut between the coarse bank and the core"
patch = "cut_vss_trunk.patch"
steps = ["layout", "lvs", "post"]
corners = ["tt"]
must_fail = ["supply", "coverage", "fine_step", "core_current", "amplitude", "startup", "loop_gain"]
