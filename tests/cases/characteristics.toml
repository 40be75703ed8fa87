# ---------------------------------------------------------------------------
# characteristics.toml   project rows for the table tests
# ---------------------------------------------------------------------------
include = "tests/cases/characteristics.limits.toml"

[[spec]]
name    = "wake_mismatch"
figure  = "wake.wake_us"
max     = 5.0
unit    = "us"
about   = "wake-up, every mismatch sample"
samples = 3
corners = ["tt", "slow_cold"]

[[spec]]
name   = "rz_gm"
figure = "rzgm.rz_gm"
min    = 1
max    = 3
about  = "nulling resistance times pass transconductance"

[[spec]]
name   = "ramp_time"
figure = "ramp.ramp_us"
max    = 5.0
unit   = "us"
about  = "supply ramp to VOUT within 1%"
