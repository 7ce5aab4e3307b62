# ============================================================================
# demo.toml  Configuration of the datasheet table tests
# ============================================================================

include = "tests/cases/datasheet/demo.limits.toml"

[[spec]]
name   = "code"
about  = "Trim code of p16a"
figure = "rf.code"
min    = 1
max    = 30
unit   = "code"

[[spec]]
name    = "searches"
about   = "Searches that end at code 0 or 31"
figure  = "trim_mc.search_fails"
max     = 0
unit    = "searches"
samples = 40

[library]
cells     = ["pad8", "core", "preamp"]
schematic = "cells/{cell}.spice"

[[cell]]
name   = "pad8"
layout = "build/gds/pad8.gds"

[[cell]]
name   = "core"
layout = "build/gds/core.gds"

[[bench]]
name    = "rf"
command = "python3 benches/rf.py"
cell    = ["pad8", "preamp", "core"]

[[bench]]
name    = "trim_mc"
command = "python3 benches/trim_mc.py"
cell    = ["pad8", "preamp"]

[[bench]]
name = "p1db"
deck = "tests/cases/datasheet/p1db_demo.sp"
