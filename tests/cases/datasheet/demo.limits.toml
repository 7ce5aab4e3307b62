# ============================================================================
# demo.limits.toml  Corners and rows of the datasheet table tests
# ============================================================================

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.08
temp    = 85

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.32
temp    = 85

[[spec]]
name   = "loss"
about  = "Insertion loss at 6 GHz"
figure = "rf.loss_db"
max    = 8.0
unit   = "dB"

[[spec]]
name   = "compression"
about  = "Input 1 dB compression at 2 GHz"
figure = "p1db.ip1db_dbm"
min    = 0.0
unit   = "dBm"

[[spec]]
name      = "dc_error"
about     = "DC error of the 16 dB state after trim"
figure    = "trim_mc.err_db"
min       = -0.15
max       = 0.15
unit      = "dB"
samples   = 40
statistic = "3sigma"

[[spec]]
name   = "agreement"
about  = "Model against the extracted core"
figure = "model.agreement_db"
max    = 0.25
unit   = "dB"

[[spec]]
name    = "bench_failures"
about   = "Failed checks of the sequencer bench"
figure  = "logic.bench_failures"
max     = 0
unit    = "checks"
corners = ["tt"]
reason  = "an RTL simulation, which no corner reaches"

[[spec]]
name    = "phase"
about   = "Phase error at 6 GHz"
figure  = "rf.phase_deg"
max     = 5.0
unit    = "deg"
stretch = true
