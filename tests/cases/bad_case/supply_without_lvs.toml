# Malformed: the supply check must fail, but the case runs no LVS (the check reads the LVS run).
block = "dco_core"
description = "supply check without LVS"
fault = "cut_vss_trunk"
steps = ["layout", "drc"]
must_fail = ["supply"]
