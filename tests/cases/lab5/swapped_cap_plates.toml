# Student submission: F_62's P-side bank cap drawn with its plates swapped (its bottom plate on the P bus,
# its top plate on the switch node); every device and size as in the schematic. LVS must catch it.
block = "dco_core"
description = "a bank cap with its plates swapped"
fault = "swapped_cap_plates"
steps = ["layout", "lvs"]
must_fail = ["lvs"]
