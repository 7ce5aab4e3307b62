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
