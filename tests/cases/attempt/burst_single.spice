* ============================================================================
* burst_single.spice    Bit pulses of a single pulse
* ============================================================================
* Written for tests/attempt.test from the codes 0, 43, 128, 0.
