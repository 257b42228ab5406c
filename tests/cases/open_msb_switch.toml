# Student layout: the coarse (MSB) bank switch left unconnected to its capacitor.
description = "opened MSB bank switch in layout"
fault = "open_msb_switch"
steps = ["pre", "layout", "lvs", "post"]
corners = ["tt"]
must_fail = ["lvs", "tuning_word"]
