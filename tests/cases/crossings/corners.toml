# ============================================================================
# corners.toml  Two crossing corners for the table tests
# ============================================================================
[[corner]]
name = "slow_low_rc"

[[corner]]
name = "fast_high_rc"
