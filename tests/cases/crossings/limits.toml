# ============================================================================
# limits.toml  Two rows and the locked corners for the table tests
# ============================================================================
[[corner]]
name = "tt"

[[corner]]
name = "slow"

[[corner]]
name = "fast"

[[spec]]
name   = "phase_margin_readout"
figure = "stability.pm_readout_deg"
min    = 55
unit   = "deg"

[[spec]]
name   = "bias_startup"
figure = "startup.settle_error_pct"
max    = 1.0
unit   = "%"
at     = {tramp = [1e-6, 1e-4]}
