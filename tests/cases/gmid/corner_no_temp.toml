# ============================================================================
# corner_no_temp.toml    Corner without its temperature
# ============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20

[[spec]]
name   = "swing"
figure = "swing.vpp_mv"
min    = 300
