# Student layout: the base nets of the cross-coupled pair shorted together (a Metal4 path from q1's
# base stack to q2's), which shorts the tank ports P and N. The benches run on the layout's devices as
# LVS extracts them (step devices).
block = "dco_core"
description = "shorted base net of the pair in layout"
patch = "short_base.patch"
steps = ["layout", "lvs", "devices"]
corners = ["tt"]
must_fail = ["lvs", "startup"]
