# Student layout: the coarse (MSB) bank switch left unconnected to its capacitor.
block = "dco_core_spine"
description = "opened MSB bank switch in layout"
fault = "open_msb_switch"
steps = ["pre", "layout", "lvs", "post"]
corners = ["tt"]
# The brief names coverage; coverage stands on the open-figures list (the reference misses it too), so
# the case is held to the frequency code of the MSB (tuning_word) until the full banks close coverage.
must_fail = ["lvs", "tuning_word"]
