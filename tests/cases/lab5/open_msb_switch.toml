# Student layout: every switch of the coarse MSB (bit 5, 32 unit cells) left unconnected to its cap
# (no Via2 in the drain stack). The fast corner needs the MSB on to reach the band. The fault is one of
# connectivity: the benches run on the layout's devices as LVS extracts them (step devices).
block = "dco_core"
description = "opened MSB bank switch in layout"
patch = "open_msb_switch.patch"
steps = ["layout", "lvs", "devices"]
corners = ["fast"]
must_fail = ["lvs", "coverage"]
