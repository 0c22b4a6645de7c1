# =============================================================================
# paper_limits.toml  Three corners and the compared rows
# =============================================================================

[[corner]]
name = "tt"
vdd  = 1.2

[[corner]]
name = "hot"
vdd  = 1.08

[[corner]]
name = "cold"
vdd  = 1.32

[[spec]]
name   = "gain_trimmed"
figure = "gain.gain_db"
about  = "Gain"

[[spec]]
name   = "flatness"
figure = "flatness.ripple_db"
about  = "Flatness"

[[spec]]
name   = "nf"
figure = "noise.nf_db"
about  = "NF"

[[spec]]
name   = "s11_high"
figure = "s11.high_db"
about  = "S11"

[[spec]]
name   = "p1db_high"
figure = "model.p1db_high_dbm"
about  = "Input P1dB (model)"

[[spec]]
name    = "supply_current"
figure  = "current.idd_ma"
corners = ["tt"]
about   = "Supply current"
