# ==============================================================================
# prbs.py    PRBS7 pattern generator (x^7 + x^6 + 1)
# ==============================================================================

PRBS7_PERIOD = 127


def prbs7(count, seed=0x7F):
    """First count bits of PRBS7 from a non-zero 7-bit register seed."""
    if not isinstance(seed, int) or not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be an integer in 1..127, got {seed!r}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")

    # Bit 0 of the register holds the newest bit, so bit 6 is b[n-7] and bit 5 is b[n-6].
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
