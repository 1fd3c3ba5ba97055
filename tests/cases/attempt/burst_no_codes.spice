* ============================================================================
* burst_no_codes.spice    Bit pulses without their codes
* ============================================================================
* Written for tests/attempt.test without its codes.
