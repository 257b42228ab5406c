# Student submission: F_0's fine unit drawn without its antenna diode: the kit's antenna rules (Ant.b on
# that gate line) must catch it in DRC.
block = "dco_core"
description = "one fine gate line without its antenna diode"
fault = "no_antenna_diode"
steps = ["layout", "drc"]
must_fail = ["drc"]
