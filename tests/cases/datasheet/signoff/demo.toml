# Synthetic receiver configuration for the datasheet table tests
include = "signoff/demo.limits.toml"

[[cell]]
name = "core"
layout = "build/gds/core.gds"
schematic = "cells/core.sp"
parasitics = "c"

[[cell]]
name = "bias"
schematic = "cells/bias.sp"

[[bench]]
name = "rx"
deck = "benches/rx.sp"

[[bench]]
name = "s11"
deck = "benches/s11.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "p1db"
deck = "benches/p1db.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[spec]]
name = "bias_current"
about = "Bias current, bias block alone"
figure = "bias.current_ua"
max = 60
unit = "uA"
