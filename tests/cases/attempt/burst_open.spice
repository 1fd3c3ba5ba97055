* ============================================================================
* burst_open.spice    Bit pulses that end off code 0
* ============================================================================
* Written for tests/attempt.test from the codes 0, then 2 times 1, 3.
