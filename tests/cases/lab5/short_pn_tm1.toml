# Student submission: P shorted to N by a TopMetal1 strap across the axis. LVS must catch it, and the
# block on the layout's devices and connections (tt) must not start up nor reach its amplitude.
block = "dco_core"
description = "P shorted to N on TopMetal1"
patch = "short_pn_tm1.patch"
steps = ["layout", "lvs", "devices"]
corners = ["tt"]
must_fail = ["lvs", "startup", "amplitude"]
