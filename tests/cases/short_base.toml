# Student layout: the base nets of the cross-coupled pair shorted together.
block = "dco_core_spine"
description = "shorted base net of the pair in layout"
fault = "short_base"
steps = ["pre", "layout", "lvs", "post"]
corners = ["tt"]
must_fail = ["lvs", "startup"]
