# Malformed: the supply check must fail, but the case runs no LVS (the check reads the LVS run).
block = "dco_core"
description = "supply check without LVS"
patch = "../lab5/cut_vss_trunk.patch"
steps = ["layout", "drc"]
must_fail = ["supply"]
