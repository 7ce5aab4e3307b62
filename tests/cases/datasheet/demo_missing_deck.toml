# ============================================================================
# demo_missing_deck.toml  Configuration whose deck is not there
# ============================================================================

include = "tests/cases/datasheet/demo.limits.toml"

[library]
cells = ["core"]

[[cell]]
name   = "core"
layout = "build/gds/core.gds"

[[bench]]
name = "p1db"
deck = "tests/cases/datasheet/absent.sp"
