# LEAF CELLS (schematic netlists written by make build from xschem)
[[cell]]
name = "limiter"
layout = "build/gds/limiter.gds"
schematic = "build/spice/limiter.spice"
bench = "pulse"
reason = "it has no logic"

[[cell]]
name = "crdiff"
layout = "build/gds/crdiff.gds"
schematic = "build/spice/crdiff.spice"
bench = "pulse"
reason = "it has no logic"

[[cell]]
name = "shaper"
layout = "build/gds/shaper.gds"
schematic = "build/spice/shaper.spice"
bench = "pulse"
reason = "it has no logic"

[[cell]]
name = "bias"
schematic = "build/spice/bias.spice"
bench = "pulse"
reason = "it has no logic"

[[cell]]
name = "lshift"
schematic = "build/spice/lshift.spice"
bench = "pulse"
reason = "it has no logic"

[[cell]]
name = "biasgood"
schematic = "build/spice/biasgood.spice"
bench = "pulse"
reason = "it has no logic"

[[cell]]
name = "vlreg"
schematic = "build/spice/vlreg.spice"
bench = "loop"
reason = "it has no logic"
