# A case naming a block the project does not have.
block = "dco_core_xl"
description = "names a block that does not exist"
steps = ["pre"]
must_fail = ["amplitude"]
