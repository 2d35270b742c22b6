"""Windows of the PRBS7 sequence for the lane's transient decks, and the sum of their comparisons."""

import dataclasses

import numpy

from benches import lane_measure
from model.prbs import prbs7

PERIOD = 127

# Bits sent before a deck's first compared bit. The logic's first decision falls 40 bits after the
# first bit sent at tt (41 in some sign-off runs), and 4 more bits cover a slice period of shift in
# the clock alignment at other corners.
WARMUP = 44


@dataclasses.dataclass(frozen=True)
class Window:
    name: str
    start: int
    warmup: int
    compared: int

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


def plan(names=("first", "second"), total=PERIOD, warmup=WARMUP):
    """Consecutive windows whose compared bits abut and together cover total positions.

    Each deck after the first starts warmup bits before its first compared bit, so its own warm-up is
    spent on bits that the deck before it compares.
    """
    if total < 1 or warmup < 0 or not names:
        raise ValueError("a plan needs bits to compare and a warm-up of zero or more")
    share, extra = divmod(total, len(names))
    windows, first = [], warmup
    for index, name in enumerate(names):
        compared = share + (1 if index < extra else 0)
        windows.append(Window(name, first - warmup, warmup, compared))
        first += compared
    return windows


def sequence(window):
    return prbs7(window.start + window.sent)[window.start:]


def match(window, decided):
    """Latency of one deck's decisions against its own window, and the decisions on its compared bits.

    The latency is searched from 0 to the warm-up over the first decisions of the deck, as many as it
    compares, all of which were sampled within the run at any latency searched.
    """
    decided = list(decided)
    sent = sequence(window)
    if len(decided) < window.compared:
        raise lane_measure.MeasurementError(f"deck {window.name}: {len(decided)} decisions, "
                                            f"fewer than the {window.compared} bits planned")
    errors = lane_measure.latency_errors(decided[:window.compared], sent, window.warmup)
    latency = int(numpy.argmin(errors))
    ties = errors.count(errors[latency])
    if ties > 1 or errors[latency] > window.compared // 4:
        raise lane_measure.MeasurementError(f"deck {window.name}: no latency matches (least errors "
                                            f"{errors[latency]} of {window.compared}, {ties} latencies tie)")
    begin = window.warmup - latency
    compared = decided[begin:begin + window.compared]
    if len(compared) != window.compared:
        raise lane_measure.MeasurementError(f"deck {window.name}: {len(compared)} compared bits at latency "
                                            f"{latency}, {window.compared} planned")
    return latency, compared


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
