# Known-bad schematic: the tail device at half width (same 4 um fingers, half of them), by
# tail_half_width.patch on a copy of the netlist. The amplitude row must fail.
block = "dco_core"
description = "tail device at half width"
patch = "tail_half_width.patch"
steps = ["pre"]
corners = ["tt"]
must_fail = ["amplitude"]
