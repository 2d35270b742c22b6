"""Bit-by-bit link model built from one corner's block figures, with its statistical BER."""

import copy
import dataclasses

import numpy
from scipy import special, stats

from model import equalizer, figures as block_figures, presets, pulse
from model.prbs import prbs7, prbs15

UI_PS = 125.0
SLICES = 4
PATTERN = 4 * 127
RANDOM_PATTERN = 4 * 32767
NOISE_MV = 2.0
JITTER_PS = 1.0
TARGET_BER = 1e-12
LEVELS = 2 * numpy.arange(8) - 7
CARRY_ROUNDS = 40
BLOCK_BITS = 4096


@dataclasses.dataclass(frozen=True)
class Settings:
    """Codes the logic drives into the lane, and the bench's I/Q skew (positive: Q late)."""
    taps: presets.Taps
    trims: tuple = ((0,) * 7,) * 4
    ctle_word: int = 0
    fine: int = 32
    coarse_i: int = 4
    coarse_q: int = 4
    duty_i: int = block_figures.DUTY_RESET
    duty_q: int = block_figures.DUTY_RESET
    bench_skew_ps: float = 0.0
    three_taps: bool = True


def clock_instants_ps(figures, fine, coarse_i, coarse_q, duty_i=block_figures.DUTY_RESET,
                      duty_q=block_figures.DUTY_RESET, bench_skew_ps=0.0):
    """Each slice's T/H turn-off against slice 0 and its nominal place k UI later, in ps.

    The path skews come first, then the I-Q term of the fine and coarse codes and the bench skew on Q and Qb.
    A duty code moves a buffer's complement against its own output. The tables give only that spacing, and
    the bank loads the P and N chains alike, so we split each change evenly between the two outputs, as the
    fine table is the mean of both. A duty step then leaves the fine pair's average where it was.
    """
    delay_i = block_figures.qbuf_delay(figures, fine, coarse_i)
    delay_q = block_figures.qbuf_delay(figures, 63 - fine, coarse_q)
    quadrature = delay_q - delay_i + bench_skew_ps
    spread_i = block_figures.duty_spacing(figures, "i", duty_i) / 2
    spread_q = block_figures.duty_spacing(figures, "q", duty_q) / 2
    instants = numpy.array(figures["clock_path_skew_ps"], dtype=float)
    instants += [-spread_i, quadrature - spread_q, spread_i, quadrature + spread_q]
    return instants - instants[0]


def pair_errors_ps(instants_ps):
    """What each detector pair reads from the four instants, in ps: the fine pair's
    ((tQ - tI) + (tQb - tIb)) / 2 and the I-to-Ib and Q-to-Qb spacings, each less its nominal value."""
    t = numpy.asarray(instants_ps, dtype=float)
    if t.shape != (SLICES,):
        raise ValueError(f"expected {SLICES} instants, got shape {t.shape}")
    return {"fine": float((t[1] - t[0] + t[3] - t[2]) / 2), "i": float(t[2] - t[0]), "q": float(t[3] - t[1])}


def majority(decisions):
    """Bubble correction of the capture logic: each bit becomes the majority of itself and its neighbours."""
    decisions = numpy.asarray(decisions, dtype=bool)
    rows = decisions.shape[0]
    padded = numpy.hstack([numpy.ones((rows, 1), bool), decisions, numpy.zeros((rows, 1), bool)])
    below, middle, above = padded[:, :-2], padded[:, 1:-1], padded[:, 2:]
    return (below & middle) | (middle & above) | (below & above)


def flash_codes(held_mv, thresholds_mv):
    """Codes from held samples and each sample's seven thresholds; beyond the outer ones the code clips."""
    held_mv = numpy.asarray(held_mv, dtype=float)
    decisions = held_mv[:, None] > numpy.asarray(thresholds_mv, dtype=float)
    return majority(decisions).sum(axis=1)


def with_carry(fresh_mv, terms):
    """Held samples of a cyclic pattern in which each sample keeps shares of earlier ones.

    Each term is (distance, share, opening_mv): a sample keeps share of the sample distance bits earlier,
    less the front end's output opening_mv at the instant that older sample met the CTLE again.
    """
    fresh_mv = numpy.asarray(fresh_mv, dtype=float)
    if len(fresh_mv) % SLICES:
        raise ValueError("a cyclic pattern must fill every slice equally")
    held = fresh_mv.copy()
    for _ in range(CARRY_ROUNDS):
        held = carried(fresh_mv, [(share, numpy.roll(held, distance), opening_mv)
                                  for distance, share, opening_mv in terms])
    return held


def carried(fresh_mv, terms):
    """A fresh sample plus its shares of older held samples, each term (share, older_mv, opening_mv)."""
    return fresh_mv + sum(share * (older_mv - numpy.asarray(opening_mv, dtype=float))
                          for share, older_mv, opening_mv in terms)


def track_hold_terms(figures):
    """The T/H carry as (distance, share, uis) terms.

    A sample keeps share of the held sample distance bits earlier, taken against the front end's output
    one tracking window before the sample plus uis unit intervals.
    """
    return [(SLICES, figures["track_hold_carry"], 0), (SLICES - 1, figures["track_hold_kick"], 1)]


def log_code_probabilities(held_mv, sigma_mv, thresholds_mv):
    """Natural log of P(code = c), c = 0..7, with Gaussian noise on each held sample."""
    held_mv = numpy.asarray(held_mv, dtype=float)[:, None]
    sigma_mv = numpy.asarray(sigma_mv, dtype=float)[:, None]
    rows = len(held_mv)
    edges = numpy.hstack([numpy.full((rows, 1), -numpy.inf), numpy.sort(thresholds_mv, axis=1),
                          numpy.full((rows, 1), numpy.inf)])
    distances = (edges - held_mv) / sigma_mv
    lower, upper = distances[:, :-1], distances[:, 1:]

    # Take each band from the tail it lies in and stay in logs, so that rates far below 1e-300 keep their digits.
    # Neighbouring bands share an edge, so each tail is taken once an edge.
    rising, falling = special.log_ndtr(distances), special.log_ndtr(-distances)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        above = falling[:, :-1] + numpy.log1p(-numpy.exp(falling[:, 1:] - falling[:, :-1]))
        below = rising[:, 1:] + numpy.log1p(-numpy.exp(rising[:, :-1] - rising[:, 1:]))
    return numpy.where(lower >= 0, above, below)


def code_probabilities(held_mv, sigma_mv, thresholds_mv):
    return numpy.exp(log_code_probabilities(held_mv, sigma_mv, thresholds_mv))


def log_error_probabilities(log_probabilities, bits, taps):
    """Natural log of the chance that each bit of a cyclic pattern is decided wrong, the previous decision right.

    log_probabilities[n] is the code distribution of the sample that carries bits[n]. The FFE sees the
    samples n - 1, n and n + 1, which are held in different slices and so carry independent noise.
    """
    bits = numpy.asarray(bits)
    log_probabilities = numpy.asarray(log_probabilities, dtype=float)

    # A neighbour whose tap is zero cannot move the output, and its code probabilities sum to one,
    # so it drops out of the sum exactly and saves a factor of eight.
    samples = [(taps.main, log_probabilities)]
    samples += [(weight, numpy.roll(log_probabilities, shift, axis=0))
                for weight, shift in ((taps.post, 1), (taps.pre, -1)) if weight]
    axes = len(samples)
    output = sum(weight * LEVELS.reshape([-1 if axis == index else 1 for axis in range(axes)])
                 for index, (weight, _) in enumerate(samples))
    previous_sign = 2 * numpy.roll(bits, 1) - 1
    found = numpy.empty(len(bits))

    # in blocks, so a PRBS15 pattern's code triples stay within memory
    for start in range(0, len(bits), BLOCK_BITS):
        block = slice(start, start + BLOCK_BITS)
        rows = len(bits[block])
        limit = (taps.h1 * previous_sign[block]).reshape([rows] + [1] * axes)
        wrong = ((output[None] - limit) > 0) != (bits[block] == 1).reshape([rows] + [1] * axes)
        joint = sum(values[block].reshape([rows] + [8 if axis == index else 1 for axis in range(axes)])
                    for index, (_, values) in enumerate(samples))
        with numpy.errstate(divide="ignore"):
            found[block] = special.logsumexp(numpy.where(wrong, joint, -numpy.inf), axis=tuple(range(1, axes + 1)))
    return found


def error_probabilities(probabilities, bits, taps):
    with numpy.errstate(divide="ignore"):
        return numpy.exp(log_error_probabilities(numpy.log(probabilities), bits, taps))


def log10_mean(log_values):
    """log10 of the mean of values given as natural logs."""
    with numpy.errstate(divide="ignore"):
        return float((special.logsumexp(log_values) - numpy.log(len(log_values))) / numpy.log(10))


def scientific(log10_value):
    """A rate given by its log10, printed even where a float would underflow."""
    if log10_value == -numpy.inf:
        return "0"
    exponent = int(numpy.floor(log10_value))
    mantissa = 10 ** (log10_value - exponent)
    if round(mantissa, 2) >= 10:
        mantissa, exponent = mantissa / 10, exponent + 1
    return f"{mantissa:.2f}e{exponent:+03d}"


def decision_distances(held_mv, sigma_mv, thresholds_mv, bits, taps):
    """For each bit, the least distance in sigma from one of its three samples to a threshold
    whose crossing alone turns the decision wrong; zero where the noise-free decision is already wrong."""
    held_mv, sigma_mv, bits = numpy.asarray(held_mv, float), numpy.asarray(sigma_mv, float), numpy.asarray(bits)
    ordered = numpy.sort(thresholds_mv, axis=1)
    codes = (held_mv[:, None] > ordered).sum(axis=1)
    values = LEVELS[codes]
    output = taps.pre * numpy.roll(values, -1) + taps.main * values + taps.post * numpy.roll(values, 1)
    limit = taps.h1 * (2 * numpy.roll(bits, 1) - 1)
    distances = numpy.where(((output - limit) > 0) != (bits == 1), 0.0, numpy.inf)
    for shift, weight in ((1, taps.post), (0, taps.main), (-1, taps.pre)):
        sample = numpy.roll(numpy.arange(len(bits)), shift)
        for code in range(8):
            moved = output + weight * (LEVELS[code] - values[sample])
            flips = (((moved - limit) > 0) != (bits == 1)) & (code != codes[sample])
            edge = numpy.where(code > codes[sample], ordered[sample, max(code - 1, 0)], ordered[sample, min(code, 6)])
            distance = numpy.abs(edge - held_mv[sample]) / sigma_mv[sample]
            distances = numpy.where(flips, numpy.minimum(distances, distance), distances)
    return distances


def gaussian_ber(half_height_mv, sigma_mv):
    """Error rate of one slicer on a two-level eye."""
    return float(stats.norm.sf(half_height_mv / sigma_mv))


def eye_height(held_mv, bits):
    """Least gap between held ones and zeros that follow the same bit, over a cyclic pattern."""
    held_mv, bits = numpy.asarray(held_mv, dtype=float), numpy.asarray(bits)
    previous = numpy.roll(bits, 1)
    gaps = []
    for before in (0, 1):
        ones = held_mv[(bits == 1) & (previous == before)]
        zeros = held_mv[(bits == 0) & (previous == before)]
        if not ones.size or not zeros.size:
            raise ValueError(f"the pattern has no ones and zeros after a {before}")
        gaps.append(ones.min() - zeros.max())
    return float(min(gaps))


class Transfer:
    """The CTLE's large-signal transfer, applied to what a linear front end would give."""

    def __init__(self, input_mv, output_mv):
        self.input_mv = numpy.asarray(input_mv, dtype=float)
        self.output_mv = numpy.asarray(output_mv, dtype=float) - numpy.interp(0.0, input_mv, output_mv)
        near = numpy.abs(self.input_mv) <= max(20.0, 2.5 * numpy.min(numpy.abs(numpy.diff(self.input_mv))))
        if near.sum() < 2:
            raise ValueError("the transfer has too few points around zero")
        self.gain = float(numpy.polyfit(self.input_mv[near], self.output_mv[near], 1)[0])
        if self.gain <= 0:
            raise ValueError("the transfer does not rise through zero")

    def __call__(self, linear_mv):
        return numpy.interp(numpy.asarray(linear_mv) / self.gain, self.input_mv, self.output_mv)


class Link:
    def __init__(self, figures, mode, settings):
        if mode not in block_figures.MODES:
            raise ValueError(f"no channel mode {mode!r}")
        self.figures, self.mode, self.settings = figures, mode, settings
        self.boost = block_figures.MODES[mode]
        window = figures["pulse"][mode]
        self.phase_ps = figures["sample_phase_ps"][mode]
        if "front_end_ac" in figures:
            self.whole = pulse.whole_pulse(window, self.phase_ps, figures["front_end_ac"][self.boost], mode)
            self.pulse_mv, step_ps = self.whole.mv, self.whole.step_ps
        else:
            self.whole = None
            self.pulse_mv, step_ps = numpy.asarray(window["mv"]), window["step_ps"]
        self.pulse_ps = numpy.arange(len(self.pulse_mv)) * step_ps
        transfer = figures["ctle_transfer"][self.boost]
        self.transfer = Transfer(transfer["input_mv"], transfer["output_mv"])
        self.ctle_offset_mv = block_figures.ctle_offset(figures, self.boost, settings.ctle_word)
        self.thresholds_mv = numpy.array(
            [[threshold + block_figures.comparator_offset(figures, k, j, settings.trims[k][j])
              for j, threshold in enumerate(equalizer.THRESHOLDS_MV)] for k in range(SLICES)])

    def instants_ps(self):
        settings = self.settings
        return clock_instants_ps(self.figures, settings.fine, settings.coarse_i, settings.coarse_q, settings.duty_i,
                                 settings.duty_q, settings.bench_skew_ps)

    def tail_share(self):
        """Sum of the cursors past the transient window, over the main cursor, at slice 0's instant."""
        window_ps = (len(self.figures["pulse"][self.mode]["mv"]) - 1) * self.figures["pulse"][self.mode]["step_ps"]
        first = int(numpy.floor((window_ps - self.phase_ps) / UI_PS)) + 1
        last = int(numpy.floor((self.pulse_ps[-1] - self.phase_ps) / UI_PS))
        moments = self.phase_ps + numpy.arange(first, last + 1) * UI_PS
        return float(numpy.interp(moments, self.pulse_ps, self.pulse_mv).sum() / self.main_cursor_mv)

    @property
    def main_cursor_mv(self):
        return float(numpy.interp(self.phase_ps, self.pulse_ps, self.pulse_mv))

    def linear(self, bits, shift_ps=0.0):
        """Hold-node voltage of a linear front end at each bit's sampling instant, cyclic pattern.

        Each slice samples the pulse at its own instant. A cursor longer than the pattern folds onto
        it, as it would with the pattern repeated, so the sum is a cyclic convolution.
        """
        symbols = 2 * numpy.asarray(bits) - 1
        count = len(symbols)
        if count % SLICES:
            raise ValueError("a cyclic pattern must fill every slice equally")
        spectrum = self.pattern_spectrum(symbols)
        span = self.pulse_ps[-1]
        value = numpy.empty(count)
        for k, instant in enumerate(self.instants_ps()):
            moment = self.phase_ps + shift_ps + instant
            cursor = numpy.arange(int(numpy.floor(-moment / UI_PS)), int(numpy.ceil((span - moment) / UI_PS)) + 1)
            weight = numpy.interp(moment + cursor * UI_PS, self.pulse_ps, self.pulse_mv, left=0.0, right=0.0)
            folded = numpy.bincount(cursor % count, weights=weight, minlength=count)
            value[k::SLICES] = numpy.fft.irfft(spectrum * numpy.fft.rfft(folded), count)[k::SLICES]
        return value

    def pattern_spectrum(self, symbols):
        # the phase scan asks for the same pattern dozens of times
        key = symbols.tobytes()
        if getattr(self, "_pattern", (None,))[0] != key:
            self._pattern = (key, numpy.fft.rfft(symbols))
        return self._pattern[1]

    def front(self, bits, shift_ps=0.0):
        """CTLE output as a tracking T/H follows it, at each bit's sampling instant."""
        return self.transfer(self.linear(bits, shift_ps)) + self.ctle_offset_mv

    def held(self, bits, shift_ps=0.0):
        # Each slice opens one window before its sample and keeps a share of its own old sample. The old charge
        # also kicks the CTLE output, and the slice that samples one UI before it keeps a share of that kick.
        window = self.figures["track_hold_window_ps"]
        terms = [(distance, share, self.front(bits, shift_ps - window + uis * UI_PS))
                 for distance, share, uis in track_hold_terms(self.figures)]
        return with_carry(self.front(bits, shift_ps), terms)

    def effective_cursors(self, count):
        """Each slice's held response to one symbol, with the T/H carry, on a cyclic pattern of count bits.

        Row k, column m is what a sample held in slice k moves for a symbol m bits earlier. We take
        it from a twin of the link with a linear CTLE and no offset, one isolated one a slice.
        """
        twin = copy.copy(self)
        twin.transfer, twin.ctle_offset_mv = (lambda linear_mv: numpy.asarray(linear_mv)), 0.0
        quiet = twin.held(numpy.zeros(count, dtype=int))
        found = numpy.empty((SLICES, count))
        for position in range(SLICES):
            bits = numpy.zeros(count, dtype=int)
            bits[position] = 1
            moved = (twin.held(bits) - quiet) / 2
            for k in range(SLICES):
                samples = numpy.arange(k, count, SLICES)
                found[k, (samples - position) % count] = moved[samples]
        return found

    def worst_eye_mv(self):
        """Peak-distortion eye: the least gap between the worst one and the worst zero after the same bit.

        For each slice and previous bit every other symbol is set against its cursor, and the held
        value of that pattern comes from the whole model, CTLE transfer and carry included.
        """
        count = SLICES * (int(numpy.ceil(self.pulse_ps[-1] / UI_PS)) // SLICES + 4)
        effective = self.effective_cursors(count)
        gaps = []
        for previous in (0, 1):
            ones, zeros = [], []
            for k in range(SLICES):
                target = count - SLICES + k
                for bit, worst in ((1, ones), (0, zeros)):
                    against = (effective[k] < 0) if bit else (effective[k] > 0)
                    bits = numpy.empty(count, dtype=int)
                    bits[(target - numpy.arange(count)) % count] = against
                    bits[target], bits[target - 1] = bit, previous
                    worst.append(self.held(bits)[target])
            gaps.append(min(ones) - max(zeros))
        return float(min(gaps))

    def slice_thresholds(self, count):
        return self.thresholds_mv[numpy.arange(count) % SLICES]

    def codes(self, bits, shift_ps=0.0, noise_mv=None):
        held = self.held(bits, shift_ps)
        if noise_mv is not None:
            held = held + noise_mv
        return flash_codes(held, self.slice_thresholds(len(held)))

    def decide(self, bits, shift_ps=0.0, noise_mv=None):
        """The logic's decisions on a cyclic pattern, in bit order."""
        codes = self.codes(bits, shift_ps, noise_mv)
        taps = self.active_taps()
        wrapped = numpy.concatenate(([codes[-1]], codes, [codes[0]]))
        output = equalizer.ffe(wrapped, taps.pre, taps.main, taps.post)[1:-1]
        return equalizer.dfe(output, taps.h1, first_previous=int(bits[-1]))

    def log_error_probabilities(self, bits, shift_ps=0.0, **noise):
        held = self.held(bits, shift_ps)
        sigma = self.sigma_mv(bits, shift_ps, **noise)
        log_probabilities = log_code_probabilities(held, sigma, self.slice_thresholds(len(held)))
        return log_error_probabilities(log_probabilities, bits, self.active_taps())

    def sigma_mv(self, bits, shift_ps=0.0, noise_mv=NOISE_MV, jitter_ps=JITTER_PS):
        """Noise on each held sample, the jitter taken through the held signal's slope."""
        slope = self.held(bits, shift_ps + 0.5) - self.held(bits, shift_ps - 0.5)
        return numpy.sqrt(noise_mv ** 2 + (slope * jitter_ps) ** 2)

    def active_taps(self):
        taps = self.settings.taps
        return taps if self.settings.three_taps else dataclasses.replace(taps, pre=0)

    def decision_distances(self, bits, shift_ps=0.0, **noise):
        held = self.held(bits, shift_ps)
        sigma = self.sigma_mv(bits, shift_ps, **noise)
        return decision_distances(held, sigma, self.slice_thresholds(len(held)), bits, self.active_taps())

    def log10_ber(self, bits, shift_ps=0.0, **noise):
        return log10_mean(self.log_error_probabilities(bits, shift_ps, **noise))

    def ber(self, bits, shift_ps=0.0, **noise):
        return 10 ** self.log10_ber(bits, shift_ps, **noise)

    def phase_margin(self, bits, target=TARGET_BER, step_ps=1.0, stride=8):
        """Early and late distance from the sampling point over which the estimate stays at target or below.

        Each side is walked out in strides of several steps, and the stride that fails is halved down
        to one step. Where the estimate rises steadily away from the eye's center, this lands on the
        same step as a walk of single steps.
        """
        def passes(distance):
            return self.log10_ber(bits, distance) <= numpy.log10(target)

        if not passes(0.0):
            return 0.0, 0.0
        reach = []
        for direction in (-1, 1):
            inside, size = 0.0, stride * step_ps
            while inside + size <= UI_PS / 2 and passes(direction * (inside + size)):
                inside += size
            while size > step_ps:
                size /= 2
                if inside + size <= UI_PS / 2 and passes(direction * (inside + size)):
                    inside += size
            reach.append(inside)
        return reach[0], reach[1]


def report(figures, mode, settings, bits=None, random_bits=None, window_only=False):
    """The model's figures for one mode, noise-free and statistical, over PRBS7 and over PRBS15.

    The BER and phase margin under the plain names are the worse of the two patterns. Without the
    front end's AC table the pulse stops at its transient window, which only a test may ask for.
    """
    bits = numpy.array(prbs7(PATTERN) if bits is None else bits)
    random_bits = numpy.array(prbs15(RANDOM_PATTERN) if random_bits is None else random_bits)
    link = Link(figures, mode, settings)
    if link.whole is None and not window_only:
        raise pulse.PulseError("the figures hold no front-end AC table, so the pulse cannot be continued")
    held = link.held(bits)
    codes = flash_codes(held, link.slice_thresholds(len(held)))
    decisions = link.decide(bits)
    found = {
        "mode": mode,
        "main_cursor_mv": link.main_cursor_mv,
        "clipped_share": float(numpy.mean((codes == 0) | (codes == 7))),
        "eye_height_mv": eye_height(held, bits),
        "worst_eye_mv": link.worst_eye_mv(),
        "bit_errors": int(numpy.sum(decisions != bits)),
        "bits": len(bits),
        "least_decision_sigma": float(link.decision_distances(bits).min()),
        "instants_ps": [float(value) for value in link.instants_ps()],
    }
    for name, pattern in (("prbs7", bits), ("random", random_bits)):
        early, late = link.phase_margin(pattern)
        found.update({f"log10_ber_{name}": link.log10_ber(pattern), f"phase_margin_early_ps_{name}": early,
                      f"phase_margin_late_ps_{name}": late})
    found["log10_ber"] = max(found["log10_ber_prbs7"], found["log10_ber_random"])
    for side in ("early", "late"):
        found[f"phase_margin_{side}_ps"] = min(found[f"phase_margin_{side}_ps_prbs7"],
                                               found[f"phase_margin_{side}_ps_random"])
    if link.whole is not None:
        whole = link.whole
        found.update(tail_end_ui=whole.end_ui, tail_exponent=whole.exponent,
                     tail_remainder_share=whole.remainder_share, join_ps=whole.join_ps,
                     join_difference_mv=whole.join_difference_mv, overlap_rms_mv=whole.overlap_rms_mv,
                     tail_share=link.tail_share())
    return found
