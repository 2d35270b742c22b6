"""PRBS7 (x^7 + x^6 + 1), the pattern of the bench transmitter and the logic's checker, and PRBS15."""


def prbs7(count, seed=0x7F):
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed must be a nonzero 7-bit value")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def prbs15(count, seed=0x7FFF):
    """PRBS15 (x^15 + x^14 + 1), whose 32767-bit period stands in for independent random bits."""
    if not 0 < seed < 1 << 15:
        raise ValueError("a PRBS15 seed must be a nonzero 15-bit value")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | new) & 0x7FFF
        bits.append(new)
    return bits
