# ============================================================================
# corners_falling.toml    Corners from hot to cold
# ============================================================================

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.32
temp    = 85

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27.0

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.08
temp    = -40

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.08
temp    = 85

[[spec]]
name   = "swing"
figure = "swing.vpp_mv"
min    = 300
