# ============================================================================
# corners_rising.toml    Corners from cold to hot
# ============================================================================

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.08
temp    = -40

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.32
temp    = 85.0

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.08
temp    = 85

[[spec]]
name   = "swing"
figure = "swing.vpp_mv"
min    = 300
