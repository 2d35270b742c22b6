"""PRBS7 (x^7 + x^6 + 1), the pattern of the bench transmitter and the logic's checker."""


def prbs7(count, seed=0x7F):
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed must be a nonzero 7-bit value")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits
