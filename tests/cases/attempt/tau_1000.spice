* ============================================================================
* tau_1000.spice    Sample duration of one nanosecond
* ============================================================================

.param tau_min_ps      = 1000
.param tau_min_channel = 15
