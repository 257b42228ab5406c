# Known-bad schematic: the tail gate charged through 60 kOhm (slow_start.patch on a copy of the netlist),
# so the core still starts when the 80 ns bench ends. The start-up row must fail: the run has not
# settled, so its t90 (70.8 ns) is not taken as a start-up within 100 ns.
block = "dco_core"
description = "tail gate charged through 60 kOhm: a slow start"
patch = "slow_start.patch"
steps = ["pre"]
corners = ["tt"]
must_fail = ["startup"]
