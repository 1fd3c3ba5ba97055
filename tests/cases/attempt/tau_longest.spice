* ============================================================================
* tau_longest.spice    Longest sample duration that reads
* ============================================================================

.param tau_min_ps      = 1e300
.param tau_min_channel = 15
