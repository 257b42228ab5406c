description = "names a layout fault the generator does not know"
fault = "melt_the_tank"
steps = ["layout", "lvs"]
must_fail = ["lvs"]
