"""Windows of the PRBS7 sequence for the lane's transient decks, and the sum of their comparisons."""

import dataclasses

import numpy

from benches import lane_measure
from model.prbs import prbs7

PERIOD = 127

# Bits sent before a deck's first compared bit when the replay starts the logic from reset with
# the deck. The logic's first decision falls 40 bits after the first bit sent at tt (41 in some
# sign-off runs), and 4 more bits cover a slice period of shift in the clock alignment at other corners.
WARMUP = 44

# Position of the first compared bit in the sequence. Every plan compares the same positions
# whatever its warm-up, so decks of two plans compare bit by bit.
FIRST_COMPARED = 44

# With the logic's pipeline filled in the replay, a deck need only send the bits that the channel's
# and the front end's memory needs ahead of its compared bits. These are the shortest warm-ups whose
# missing tail moves no held value by more than 1 mV and all of them by at most 0.5 mV rms against
# the 44-bit decks, on the model's whole pulse at every corner (benches/lane_warmup.py). The long
# channel's skin-effect tail still holds 12 to 14 mV past its 39 bits.
MEMORY = {"long": 39, "short": 28}

# Sequence bits ahead of a deck's first bit whose codes the replay hands the logic. The logic's start
# from reset takes about 44 of them, and the rest is margin.
FILL = 64


@dataclasses.dataclass(frozen=True)
class Window:
    name: str
    start: int
    warmup: int
    compared: int
    fill: int = 0

    @property
    def sent(self):
        return self.warmup + self.compared

    @property
    def first(self):
        return self.start + self.warmup

    @property
    def positions(self):
        return list(range(self.first, self.first + self.compared))


@dataclasses.dataclass
class DeckResult:
    window: Window
    latency: int
    decisions: list
    sent: list
    held: list
    energy: float


def plan(names=("first", "second"), total=PERIOD, warmup=WARMUP, first=FIRST_COMPARED, fill=0):
    """Consecutive windows whose compared bits abut and together cover total positions from first on.

    Each deck starts warmup bits before its first compared bit, so the warm-up of a deck after the
    first is spent on bits that the deck before it compares.
    """
    if total < 1 or warmup < 0 or fill < 0 or not names or first < warmup:
        raise ValueError("a plan needs bits to compare and a warm-up of zero or more within the sequence")
    share, extra = divmod(total, len(names))
    windows = []
    for index, name in enumerate(names):
        compared = share + (1 if index < extra else 0)
        windows.append(Window(name, first - warmup, warmup, compared, fill))
        first += compared
    return windows


def deck_plan(mode):
    """The bench's one deck a mode: the whole period after the channel's memory, with the logic filled."""
    return plan(names=("whole",), warmup=MEMORY[mode], fill=FILL)


def sequence(window):
    return prbs7(window.start + window.sent)[window.start:]


def replayed(window):
    """The bits that the logic decides in the replay: the fill ahead of the deck, then the deck's own."""
    whole = prbs7(PERIOD)
    return [whole[(window.start + index) % PERIOD] for index in range(-window.fill, window.sent)]


def latency_errors(window, decided):
    """Errors on the deck's compared bits at every latency from 0 to the fill and warm-up.

    At latency L the decision decided[i] is taken for bit i + L of the replayed bits, so a latency
    that cannot place every compared bit within the decisions is left out (None).
    """
    decided = list(decided)
    if set(decided) - {0, 1}:
        raise lane_measure.MeasurementError(f"deck {window.name}: decisions other than 0 and 1")
    truth = replayed(window)
    first = window.fill + window.warmup
    compared = truth[first:first + window.compared]
    errors = []
    for latency in range(first + 1):
        begin = first - latency
        chosen = decided[begin:begin + window.compared]
        errors.append(sum(a != b for a, b in zip(chosen, compared)) if len(chosen) == window.compared else None)
    return errors


def match(window, decided):
    """Latency of one deck's decisions against its own replayed bits, and the decisions on its compared bits.

    Every latency is judged on the compared bits alone, which the run sampled, so neither the fill's
    codes nor the frozen outputs after the run can pass for a match.
    """
    decided = list(decided)
    if len(decided) < window.compared:
        raise lane_measure.MeasurementError(f"deck {window.name}: {len(decided)} decisions, "
                                            f"fewer than the {window.compared} bits planned")
    errors = latency_errors(window, decided)
    counted = [count for count in errors if count is not None]
    if not counted:
        raise lane_measure.MeasurementError(f"deck {window.name}: {len(decided)} decisions place the compared "
                                            f"bits at no latency")
    least = min(counted)
    latency = errors.index(least)
    ties = counted.count(least)
    if ties > 1 or least > window.compared // 4:
        raise lane_measure.MeasurementError(f"deck {window.name}: no latency matches (least errors "
                                            f"{least} of {window.compared}, {ties} latencies tie)")
    begin = window.fill + window.warmup - latency
    return latency, decided[begin:begin + window.compared]


def check_end(window, last_bit):
    """The run must sample every bit the deck sends, because bits past its end are decided on frozen outputs."""
    if last_bit < window.sent - 1:
        raise lane_measure.MeasurementError(f"deck {window.name} ends at bit {last_bit}, "
                                            f"before its last bit {window.sent - 1}")


def held_values(window, samples):
    """Held values of the compared bits in bit order, from (bit index in the deck, value) pairs."""
    held = {}
    for index, value in samples:
        if window.warmup <= index < window.sent:
            if index in held:
                raise lane_measure.MeasurementError(f"deck {window.name}: two samples carry bit {index}")
            held[index] = value
    if sorted(held) != list(range(window.warmup, window.sent)):
        raise lane_measure.MeasurementError(f"deck {window.name}: {len(held)} samples for {window.compared} compared bits")
    return [held[index] for index in sorted(held)]


def combine(results):
    """Errors and bits over the distinct positions of every deck, the eye over all held values, energy a bit."""
    if not results:
        raise lane_measure.MeasurementError("no deck to combine")
    decided, sent, held = {}, {}, {}
    energy = 0.0
    for result in results:
        window = result.window
        counts = {len(result.decisions), len(result.sent), len(result.held)}
        if counts != {window.compared}:
            raise lane_measure.MeasurementError(f"deck {window.name}: {sorted(counts)} bits, "
                                                f"{window.compared} planned")
        truth = sequence(window)[window.warmup:]
        if list(result.sent) != truth:
            raise lane_measure.MeasurementError(f"deck {window.name} did not send its own window")
        for position, decision, bit, value in zip(window.positions, result.decisions, result.sent, result.held):
            if position in sent:
                raise lane_measure.MeasurementError(f"position {position} is compared by two decks")
            decided[position], sent[position], held[position] = decision, bit, value
        energy += result.energy

    positions = sorted(sent)
    if positions != list(range(positions[0], positions[0] + len(positions))):
        raise lane_measure.MeasurementError("the compared positions leave a gap")
    if len({position % PERIOD for position in positions}) < PERIOD:
        raise lane_measure.MeasurementError(f"{len(positions)} compared positions cover less than one PRBS7 period")
    errors = sum(decided[position] != sent[position] for position in positions)
    bits = [sent[position] for position in positions]
    values = [held[position] for position in positions]
    return {"errors": int(errors), "bits": len(positions), "positions": positions, "held": values, "held_bits": bits,
            "eye_height": lane_measure.eye_height(values, bits), "energy_per_bit": energy / len(positions)}
