"""Writes replay_prbs7.events, a small comparator event file for the lane replay bench."""

from pathlib import Path

PERIOD_PS = 500
SYMBOL_PS = 125
FIRST_SAMPLE_PS = 2000
COMPARATOR_DELAY_PS = 110
SYMBOLS = 16 * 24
BUBBLE_SYMBOL = 50
OUTPUT = Path(__file__).with_name("replay_prbs7.events")


def prbs7(count):
    history = [1] * 7
    bits = []
    for _ in range(count):
        bit = history[-6] ^ history[-7]
        bits.append(bit)
        history.append(bit)
    return bits


def sent_bits():
    return prbs7(SYMBOLS)


def thermometer(code):
    return (1 << code) - 1


def codes(bits):
    # Vary the levels a little so every comparator toggles
    ones, zeros = [5, 6, 7, 6], [2, 1, 0, 1]
    return [(ones if bit else zeros)[i % 4] for i, bit in enumerate(bits)]


def clock_state(time_ps):
    state = 0
    for k in range(4):
        phase = (time_ps - FIRST_SAMPLE_PS - k * SYMBOL_PS) % PERIOD_PS
        if phase >= PERIOD_PS // 2:
            state |= 1 << k
    return state


def events():
    symbol_codes = codes(sent_bits())
    slice_bits = [0, 0, 0, 0]
    changes = {}
    for i, code in enumerate(symbol_codes):
        word = thermometer(code)
        if i == BUBBLE_SYMBOL:
            assert code >= 3
            word &= ~(1 << (code - 3))
        changes[FIRST_SAMPLE_PS + i * SYMBOL_PS + COMPARATOR_DELAY_PS] = (i % 4, word)

    end_ps = FIRST_SAMPLE_PS + (SYMBOLS + 8) * SYMBOL_PS
    times = sorted(set(range(0, end_ps, SYMBOL_PS)) | set(changes))
    lines = []
    for time_ps in times:
        if time_ps in changes:
            k, word = changes[time_ps]
            slice_bits[k] = word
        comp = sum(bits << (7 * k) for k, bits in enumerate(slice_bits))
        lines.append(f"{time_ps} {clock_state(time_ps):x} {comp:07x}")
    return lines


if __name__ == "__main__":
    header = "# made by tests/cases/make_replay_events.py\n"
    OUTPUT.write_text(header + "\n".join(events()) + "\n")
