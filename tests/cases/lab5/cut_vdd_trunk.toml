# Student submission: the VDD label on a TopMetal1 stub above the decoupling cap, the strap from the cap's
# top plate to the stub cut, the cap's own VDD label left out. The stub is one metal net with the label
# but no device; the supply-net check must fail it (the LVS layout netlist holds no cap_cmim terminal on
# VDD, the schematic one). LVS fails it too: the devices match (the cap's unlabelled top plate net is
# taken as VDD), but VDD has no port there ("Netlists don't match", the kit's flag_missing_ports).
block = "dco_core"
description = "VDD trunk cut, the label only on the far stub"
fault = "cut_vdd_trunk"
steps = ["layout", "lvs"]
must_fail = ["supply", "lvs"]
