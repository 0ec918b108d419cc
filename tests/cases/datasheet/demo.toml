include = "tests/cases/datasheet/demo.limits.toml"

[library]
cells = ["first", "second"]
schematic = "build/{cell}.spice"

[[cell]]
name = "second"
layout = "build/second.gds"

[[bench]]
name = "ac"
deck = "tests/cases/datasheet/ac.sp"

[[bench]]
name = "tran"
deck = "tests/cases/datasheet/tran.sp"

[[bench]]
name = "acc"
deck = "tests/cases/datasheet/acc.sp"

[[bench]]
name = "idle"
deck = "tests/cases/datasheet/acc.sp"
