"""PRBS7 (x^7 + x^6 + 1), the pattern of the bench transmitter and the logic's checker, and PRBS15."""


def _sequence(count, width, seed):
    """Fibonacci LFSR with taps at the top two stages, x^width + x^(width - 1) + 1."""
    if not 0 < seed < 1 << width:
        raise ValueError(f"a PRBS{width} seed must be a nonzero {width}-bit value")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> (width - 1)) ^ (state >> (width - 2))) & 1
        state = ((state << 1) | new) & ((1 << width) - 1)
        bits.append(new)
    return bits


def prbs7(count, seed=0x7F):
    return _sequence(count, 7, seed)


def prbs15(count, seed=0x7FFF):
    """PRBS15 (x^15 + x^14 + 1), whose 32767-bit period stands in for independent random bits."""
    return _sequence(count, 15, seed)
