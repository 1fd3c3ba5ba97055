* ============================================================================
* tau_tiny.spice    Sample duration of one attosecond
* ============================================================================

.param tau_min_ps      = 1e-6
.param tau_min_channel = 15
