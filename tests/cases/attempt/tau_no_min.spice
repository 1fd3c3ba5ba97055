* ============================================================================
* tau_no_min.spice    Channel without its sample duration
* ============================================================================

.param tau_min_channel = 15
