* ============================================================================
* burst_still.spice    Bit pulses of a burst at code 0
* ============================================================================
* Written for tests/attempt.test from the codes 0, then 16 times 0, 0.
