# Known-bad schematic: the tail device at about half width (the same 4 um fingers, 12 of its 25), by
# tail_half_width.patch on a copy of the netlist. The amplitude row must fail.
block = "dco_core"
description = "tail device at half width"
patch = "tail_half_width.patch"
steps = ["pre"]
corners = ["tt"]
must_fail = ["amplitude"]
