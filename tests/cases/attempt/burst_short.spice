* ============================================================================
* burst_short.spice    Bit pulses of a short burst
* ============================================================================
* Written for tests/attempt.test from the codes 0, then 2 times 1, 3, 0.
