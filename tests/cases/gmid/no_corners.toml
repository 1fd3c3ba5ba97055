# ============================================================================
# no_corners.toml    Limits without corners
# ============================================================================

kind = "analog"

[[spec]]
name   = "swing"
figure = "swing.vpp_mv"
min    = 300
unit   = "mVpp"
