# Student submission: a TopMetal1 pair 0.5 um apart and a Metal5 pair 0.1 um apart. DRC must catch both.
block = "dco_core"
description = "TopMetal1 and Metal5 spacing cut"
fault = "cut_tm1_m5_spacing"
steps = ["layout", "drc"]
must_fail = ["drc"]
