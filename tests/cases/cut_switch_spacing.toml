# Student layout: a spacing at a bank switch cut below the rule.
block = "dco_core_spine"
description = "cut switch spacing in layout"
fault = "cut_switch_spacing"
steps = ["layout", "drc"]
must_fail = ["drc"]
