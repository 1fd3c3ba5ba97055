* ============================================================================
* tau_min.spice    Shortest sample duration of the envelope study
* ============================================================================

.param tau_min_ps      = 210.61
.param tau_min_channel = 15
