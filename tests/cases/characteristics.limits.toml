# ---------------------------------------------------------------------------
# characteristics.limits.toml   specification rows for the table tests
# ---------------------------------------------------------------------------
[[corner]]
name = "tt"

[[corner]]
name = "slow_cold"

[[corner]]
name = "fast_hot"

[[spec]]
name   = "undershoot"
figure = "step.undershoot_mv"
max    = 400
unit   = "mV"
about  = "load step 0.1 to 5 mA"

[[spec]]
name   = "phase_margin"
figure = "loop.pm_deg"
min    = 45
unit   = "deg"
about  = "loop gain phase margin"
at     = {iload = ["50u", "5m"]}

[[spec]]
name    = "psrr_10k"
figure  = "psrr.psrr_10k_db"
min     = 25
unit    = "dB"
stretch = true
about   = "rejection at 10 kHz"

[[spec]]
name   = "model_undershoot"
figure = "model.undershoot_error_pct"
min    = -20
max    = 20
unit   = "%"
about  = "model against transistors"
