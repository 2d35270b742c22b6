"""Measurements of the lane run: digital events for the logic, bit comparison, eye height and energy."""

import numpy


class MeasurementError(ValueError):
    pass


def _clean(*arrays):
    out = []
    for array in arrays:
        array = numpy.asarray(array, dtype=float)
        if array.size == 0:
            raise MeasurementError("empty waveform")
        if not numpy.all(numpy.isfinite(array)):
            raise MeasurementError("waveform holds NaN or infinity")
        out.append(array)
    if len({array.shape for array in out}) > 1:
        raise MeasurementError("waveforms of unequal length")
    return out


def crossings(time, wave, level, rising):
    """Times at which wave crosses level upwards (rising) or downwards, linearly interpolated."""
    time, wave = _clean(time, wave)
    above = wave > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# a comparator clock must rise this soon after its switch opens
FIRING_WINDOW = 100e-12


def held_at_firing(time, switch_clock, comparator_clock, held, vdd, window):
    """Held voltage as the comparators start to fire, for every falling edge of the switch clock.

    The value is read where the comparator clock first rises through a tenth of vdd after the switch opens,
    because the comparators' kickback moves the hold node once they regenerate. Returns the switch edges and
    the held values. The comparator clock must rise within window of each edge; an edge too close to the end
    of the run is left out.
    """
    time, switch_clock, comparator_clock, held = _clean(time, switch_clock, comparator_clock, held)
    edges = crossings(time, switch_clock, vdd / 2, rising=False)
    firing = crossings(time, comparator_clock, 0.1 * vdd, rising=True)
    kept, values = [], []
    for edge in edges:
        later = firing[firing > edge]
        if not later.size or later[0] - edge > window:
            if edge + window < time[-1]:
                raise MeasurementError(f"the comparator clock does not rise within {window * 1e12:.0f} ps of the "
                                       f"switch opening at {edge * 1e12:.1f} ps")
            continue
        kept.append(edge)
        values.append(numpy.interp(later[0], time, held))
    return numpy.array(kept), numpy.array(values)


def digital_events(time, signals, level):
    """Lines 'time_ps bits' at every change of the thresholded signals; bit k of the value is signals[k].

    Returns (events, initial) where events is a list of (time_ps, value) in time order.
    """
    if not signals:
        raise MeasurementError("no signals")
    time = _clean(time)[0]
    changes = []
    initial = 0
    for bit, wave in enumerate(signals):
        wave = _clean(wave)[0]
        if wave.shape != time.shape:
            raise MeasurementError("signal and time of unequal length")
        initial |= int(wave[0] > level) << bit
        for rising in (True, False):
            for moment in crossings(time, wave, level, rising):
                changes.append((int(round(moment * 1e12)), bit, rising))
    changes.sort()
    value, events = initial, []
    for moment, bit, rising in changes:
        value = value | (1 << bit) if rising else value & ~(1 << bit)
        if events and events[-1][0] == moment:
            events[-1] = (moment, value)
        else:
            events.append((moment, value))
    return events, initial


def extend_clocks(events, period_ps, periods, clock_mask):
    """Repeat the clock bits of the last period for more periods, holding every other bit.

    The logic's pipeline needs clock edges after the analog run ends to hand out its last decisions.
    """
    if not events or periods < 1:
        raise MeasurementError("nothing to extend")
    end, last = events[-1]
    pattern = [(moment - end + period_ps, value & clock_mask) for moment, value in events if moment > end - period_ps]
    held = last & ~clock_mask
    extended = list(events)
    for period in range(periods):
        for offset, clocks in pattern:
            extended.append((end + period * period_ps + offset, held | clocks))
    return extended


def clock_edges(events, start_ps, period_ps, clock_mask):
    """Clock bits at start_ps and each clock's edges within one period after it, as (offset, bit, level).

    Edges are taken bit by bit, because two clocks that cross within a picosecond share an event.
    """
    before = [value for moment, value in events if moment <= start_ps]
    if not before:
        raise MeasurementError(f"no events before {start_ps} ps")
    state = before[-1] & clock_mask
    edges, level = [], state
    for moment, value in events:
        if start_ps < moment < start_ps + period_ps:
            for bit in range(clock_mask.bit_length()):
                mask = 1 << bit
                if clock_mask & mask and (value ^ level) & mask:
                    edges.append((moment - start_ps, bit, int(bool(value & mask))))
            level = value & clock_mask
    return state, edges


def filled_events(events, pivot_ps, ui_ps, words, clock_mask=0xF, slices=4, first_bit=4, width=7):
    """The run's events from pivot_ps on, led by periods of clocks and comparator words that fill the logic.

    The lead repeats the run's clock period from pivot_ps back in time, so the clocks must already repeat
    there. words[i] is the comparator word of the i-th sample of the lead, in slice i % slices, sampled
    half a UI after the i-th UI of the lead begins; it is set a UI after that, half way to its capture,
    and a word due at or after the pivot is left to the run. Returns the events, moved so that the lead
    begins at 0, and the shift.
    """
    period_ps = slices * ui_ps
    if not words or len(words) % slices:
        raise MeasurementError(f"{len(words)} words do not fill whole periods of {slices} slices")
    start, edges = clock_edges(events, pivot_ps, period_ps, clock_mask)
    following = clock_edges(events, pivot_ps + period_ps, period_ps, clock_mask)
    ordered = sorted(edges, key=lambda edge: (edge[1], edge[0]))
    repeated = sorted(following[1], key=lambda edge: (edge[1], edge[0]))
    if following[0] != start or len(ordered) != len(repeated) or any(
            abs(a[0] - b[0]) > 2 or a[1:] != b[1:] for a, b in zip(ordered, repeated)):
        raise MeasurementError(f"the clocks do not repeat after {pivot_ps} ps, so no lead can be built from them")
    if {bit for _, bit, _ in edges} != {bit for bit in range(clock_mask.bit_length()) if clock_mask >> bit & 1}:
        raise MeasurementError(f"the clocks do not all run after {pivot_ps} ps")

    periods = len(words) // slices
    begin = pivot_ps - periods * period_ps
    updates = []
    for period in range(periods):
        base = begin + period * period_ps
        updates.append((base, clock_mask, start))
        updates += [(base + offset, 1 << bit, level << bit) for offset, bit, level in edges]
    for index, word in enumerate(words):
        moment = begin + int(round((index + 1.5) * ui_ps))
        if moment < pivot_ps:
            shift = first_bit + width * (index % slices)
            updates.append((moment, ((1 << width) - 1) << shift, word << shift))
    updates.sort(key=lambda update: update[0])

    value, lead = 0, []
    for moment, mask, bits in updates:
        value = (value & ~mask) | bits
        if lead and lead[-1][0] == moment:
            lead[-1] = (moment, value)
        else:
            lead.append((moment, value))
    run = [(moment, value) for moment, value in events if moment > pivot_ps]
    at_pivot = [value for moment, value in events if moment <= pivot_ps][-1]
    joined = lead + [(pivot_ps, at_pivot)] + run
    return [(moment - begin, value) for moment, value in joined], -begin


def latency_errors(decisions, sent, max_latency):
    """Errors of decisions against sent at every latency from 0 to max_latency.

    decisions[i] is taken as the decision on sent[i + latency].
    """
    decisions = numpy.asarray(decisions)
    sent = numpy.asarray(sent)
    if decisions.size == 0 or sent.size == 0:
        raise MeasurementError("nothing to compare")
    if not set(numpy.unique(decisions)) <= {0, 1} or not set(numpy.unique(sent)) <= {0, 1}:
        raise MeasurementError("decisions and sent bits must be 0 or 1")
    if decisions.size + max_latency > sent.size:
        raise MeasurementError("the sent pattern is shorter than the decisions plus the latency searched")
    return [int(numpy.count_nonzero(decisions != sent[latency:latency + decisions.size]))
            for latency in range(max_latency + 1)]


def compare_bits(decisions, sent, max_latency):
    """Compare decisions with the sent pattern at the one latency that matches best.

    Every latency from 0 to max_latency is tried and the one with the fewest errors is kept.
    Returns (errors, bits, latency).
    """
    errors = latency_errors(decisions, sent, max_latency)
    latency = int(numpy.argmin(errors))
    return errors[latency], len(decisions), latency


def eye_height(held, bits):
    """Least gap between ones and zeros that share the previous bit.

    held[i] is the held differential voltage of the sample that carries bits[i]; the first sample
    has no previous bit and is left out.
    """
    held, = _clean(held)
    bits = numpy.asarray(bits)
    if bits.shape != held.shape:
        raise MeasurementError("held samples and bits of unequal length")
    value, previous, level = bits[1:], bits[:-1], held[1:]
    gaps = []
    for before in (0, 1):
        ones = level[(value == 1) & (previous == before)]
        zeros = level[(value == 0) & (previous == before)]
        if ones.size == 0 or zeros.size == 0:
            raise MeasurementError(f"no samples of both values after a {before}")
        gaps.append(float(ones.min() - zeros.max()))
    return min(gaps)


def supply_energy(time, current, vdd, start, stop):
    """Energy drawn from a supply between start and stop; current is positive out of the supply."""
    time, current = _clean(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start}..{stop} s lies outside the run {time[0]}..{time[-1]} s")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    power = vdd * numpy.interp(grid, time, current)
    return float(numpy.sum(0.5 * (power[1:] + power[:-1]) * numpy.diff(grid)))


def eye_error_pct(model_mv, transistor_mv):
    """Model eye height against the transistor lane's, in percent of the transistor eye."""
    values = []
    for name, value in (("model", model_mv), ("transistor", transistor_mv)):
        if isinstance(value, bool) or not isinstance(value, (int, float, numpy.floating)) or not numpy.isfinite(value):
            raise MeasurementError(f"{name} eye height {value!r} is not a number")
        values.append(float(value))
    model, transistor = values
    if transistor <= 0:
        raise MeasurementError(f"the transistor eye is closed ({transistor:.2f} mV), so no relative error exists")
    return 100 * abs(model - transistor) / transistor
