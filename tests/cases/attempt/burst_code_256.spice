* ============================================================================
* burst_code_256.spice    Bit pulses with a code past 255
* ============================================================================
* Written for tests/attempt.test from the codes 0, then 16 times 43, 256, 0.
