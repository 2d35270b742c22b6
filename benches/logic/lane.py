"""The analog lane as the training logic sees it, built from one corner's block figures."""

import dataclasses
import math

import numpy

from model import figures as block_figures
from model.equalizer import THRESHOLDS_MV
from model.link import JITTER_PS, NOISE_MV, UI_PS, Transfer, track_hold_terms
from model.prbs import prbs7

SLICES = 4
COMPARATORS = 7
WORD = 16
PRBS7 = numpy.array(prbs7(127))
CAL_BITS = numpy.arange(SLICES * COMPARATORS).reshape(SLICES, COMPARATORS)

# Figures the block runs do not give yet, so the stand-in sets them itself. Each
# averager is one pole at its slowest, as measured at tt on ideal clocks with the
# gates' output resistance included: 6 ns quiet and 3.3 ns fast. Both take the
# quiet averager's gain, since the loop reads only the sign.
BOOST_SETTLE_NS = 100.0
QUIET_AVERAGER_NS = 6.0
FAST_AVERAGER_NS = 3.3
PARTNER_DELAY_NS = 300.0

# Detector pairs: the fine pair, then the duty pairs of I and Q, which get a second pole
# at a third of the first one's time constant. The averagers hold their charge while DETCLR
# is asserted, and CHOP leaves the products' sense alone and swaps only the outputs at the
# comparators. The toggles' own offset sits ahead of that swap, so it changes sign against
# the signal with CHOP.
PAIRS = ("fine", "i", "q")
TOGGLE_OFFSET_PS = {"fine": 0.3, "i": 0.4, "q": -0.4}


def require_duty(figures):
    """Raises FiguresError unless the figures carry the duty pairs and banks."""
    missing = [key for key in block_figures.DUTY_KEYS if key not in figures]
    if missing:
        raise block_figures.FiguresError(f"{figures.get('corner', 'figures')}: no {', '.join(missing)}, so the "
                                         f"stand-in cannot model the duty pairs")


@dataclasses.dataclass
class Outputs:
    """What the logic drives into the lane at one word."""
    hold: bool = False
    cal: int = 0
    trims: tuple = ((0,) * COMPARATORS,) * SLICES
    detcal: bool = False
    det_fast: bool = False
    det_trim: int = 0
    det_trim_i: int = 0
    det_trim_q: int = 0
    detclr: bool = False
    chop: bool = False
    ctle_word: int = 0
    boost: str = "high"
    fine: int = 32
    coarse_i: int = 4
    coarse_q: int = 4
    duty_i: int = 32
    duty_q: int = 32
    idle_req: bool = False
    prbs_req: bool = False


class Partner:
    """The link partner: its own traffic until asked, then idle or PRBS7 after a delay.

    follows is "both", "idle" (never sends PRBS7) or "none". A pattern ("zeros", "ones",
    "alternating" or "flip") replaces PRBS7 from the moment inject() is called.
    """

    def __init__(self, follows="both", delay_ns=PARTNER_DELAY_NS, start="traffic", seed=1):
        if follows not in ("both", "idle", "none"):
            raise ValueError(f"no partner behaviour {follows!r}")
        if start not in ("traffic", "idle"):
            raise ValueError(f"no partner start {start!r}")
        self.follows, self.delay_ns = follows, delay_ns
        self.sending, self.wanted, self.changed_ns = start, start, -math.inf
        self.random = numpy.random.default_rng(seed)
        self.position = 0
        self.pattern = None

    def inject(self, pattern):
        if pattern not in ("zeros", "ones", "alternating", "flip"):
            raise ValueError(f"no pattern {pattern!r}")
        self.pattern = pattern

    def symbols(self, time_ns, idle_req, prbs_req):
        """Sixteen line symbols (+1, -1, or 0 for an idle line)."""
        wanted = "traffic"
        if idle_req and self.follows in ("both", "idle"):
            wanted = "idle"
        elif prbs_req and self.follows == "both":
            wanted = "prbs"
        if wanted != self.wanted:
            self.wanted, self.changed_ns = wanted, time_ns
        if self.sending != self.wanted and time_ns - self.changed_ns >= self.delay_ns:
            self.sending = self.wanted

        if self.sending == "idle":
            return numpy.zeros(WORD)
        if self.sending == "traffic":
            return 2.0 * self.random.integers(0, 2, WORD) - 1

        bits = PRBS7[(self.position + numpy.arange(WORD)) % 127].copy()
        self.position = (self.position + WORD) % 127
        if self.pattern == "zeros":
            bits[:] = 0
        elif self.pattern == "ones":
            bits[:] = 1
        elif self.pattern == "alternating":
            bits = numpy.arange(WORD) % 2
        elif self.pattern == "flip":
            bits[5] ^= 1
            self.pattern = "flipped"
        return 2.0 * bits - 1


class Lane:
    """Comparator and detector outputs, one word (four samples a slice) at a time.

    The T/H stops sampling while HOLD is asserted, a comparator under CAL sees its own
    reference, and the detector comparators see zero under DETCAL. channel is the mode
    whose pulse response is on the line, and skew_ps is the bench's I/Q skew (Q late).
    duty_error_ps gives each buffer's I-to-Ib (Q-to-Qb) spacing minus 250 ps at duty
    code 32, toggle_offset_ps each pair's toggle offset against the signal in chop state 0,
    and toggles_late the toggles (bit k for slice k) that a release lets go one event late. Each held sample keeps the link model's T/H carry and kick, and samples
    holds the last word's held values before jitter and noise.
    """

    def __init__(self, figures, channel="long", skew_ps=0.0, partner=None, seed=7, offsets_mv=None,
                 duty_error_ps=None, toggle_offset_ps=None):
        require_duty(figures)
        self.figures = figures
        self.channel = channel
        self.skew_ps = skew_ps
        self.duty_error_ps = dict(duty_error_ps or {"i": 0.0, "q": 0.0})
        self.toggle_offset_ps = dict(toggle_offset_ps or TOGGLE_OFFSET_PS)
        self.toggles_late = 0
        self.partner = partner or Partner()
        self.random = numpy.random.default_rng(seed)
        self.offsets_mv = numpy.array(figures["comparator_offset_mv"] if offsets_mv is None else offsets_mv)
        self.steps_mv = numpy.array(figures["comparator_trim_step_mv"])
        self.transfers = {boost: Transfer(**figures["ctle_transfer"][boost]) for boost in block_figures.BOOSTS}
        self.terms = track_hold_terms(figures)

        # Instants of the front end that a word needs, against each sampling instant
        window = figures["track_hold_window_ps"]
        self.shifts_ps = numpy.array([0.0, -0.5, 0.5] + [uis * UI_PS - window for _, _, uis in self.terms])
        self.lead = int(math.ceil((max(figures["sample_phase_ps"].values()) + UI_PS) / UI_PS))
        span = max((len(pulse["mv"]) - 1) * pulse["step_ps"] for pulse in figures["pulse"].values())
        self.cursors = numpy.arange(-self.lead, int(math.ceil((span + window) / UI_PS)) + 2)

        self.held = numpy.zeros(SLICES)
        self.samples = numpy.zeros((WORD // SLICES, SLICES))
        self.stream = numpy.zeros(WORD + len(self.cursors))

        # Stream index of the symbol c UI back from each of the word's samples, the same every word
        positions = len(self.stream) - WORD - self.lead + numpy.arange(WORD)
        self.history_index = positions[:, None] + self.lead - numpy.arange(len(self.cursors))[None, :]
        self.thresholds_key, self.thresholds = None, None
        self.averagers_mv = {pair: [0.0, 0.0] for pair in PAIRS}
        self.boost, self.boost_from_mv, self.boost_changed_ns, self.offset_now_mv = None, 0.0, None, 0.0
        self.weights_key, self.weights = None, None
        self.time_ns = 0.0

    # Clock path
    def spacing_error_ps(self, outputs):
        """I-to-Q spacing minus 125 ps as the detector sees it (positive: Q late).

        The detector taps the quadrature buffers, so the clock buffers' path skews are not in it."""
        delay_i = block_figures.qbuf_delay(self.figures, outputs.fine, outputs.coarse_i)
        delay_q = block_figures.qbuf_delay(self.figures, 63 - outputs.fine, outputs.coarse_q)
        return delay_q - delay_i + self.skew_ps

    def duty_spacing_ps(self, outputs):
        """I-to-Ib and Q-to-Qb spacings minus 250 ps, with each buffer's duty code through its bank."""
        bank = self.figures["qbuf_duty_ps"]
        return {"i": self.duty_error_ps["i"] + bank["i"][outputs.duty_i],
                "q": self.duty_error_ps["q"] + bank["q"][outputs.duty_q]}

    def instants_ps(self, outputs):
        """Sampling instants of slices I, Q, Ib and Qb. A duty error moves a buffer's two edges apart
        by half of it each, so the fine pair's average does not see it."""
        error = self.spacing_error_ps(outputs)
        duty = self.duty_spacing_ps(outputs)
        skews = numpy.array(self.figures["clock_path_skew_ps"])
        moved = numpy.array([-duty["i"] / 2, error - duty["q"] / 2, duty["i"] / 2, error + duty["q"] / 2])
        return self.figures["sample_phase_ps"][self.channel] + skews + moved

    def pair_errors_ps(self, outputs):
        """What each detector pair measures, from each slice's sampling instant against its nominal one,
        without the clock paths' skews: the fine pair's mean I-to-Q spacing error and the two duty errors."""
        skews = numpy.array(self.figures["clock_path_skew_ps"])
        t_i, t_q, t_ib, t_qb = self.instants_ps(outputs) - skews
        return {"fine": ((t_q - t_i) + (t_qb - t_ib)) / 2, "i": t_ib - t_i, "q": t_qb - t_q}

    def cursor_weights(self, outputs):
        """Weight of the symbol c UI back at each shifted instant of each of the word's samples, indexed
        [shift, sample, c + lead]."""
        key = (self.channel, outputs.fine, outputs.coarse_i, outputs.coarse_q, outputs.duty_i, outputs.duty_q)
        if key != self.weights_key:
            pulse = self.figures["pulse"][self.channel]
            times = numpy.arange(len(pulse["mv"])) * pulse["step_ps"]
            moments = (self.instants_ps(outputs)[None, :, None] + self.shifts_ps[:, None, None]
                       + self.cursors[None, None, :] * UI_PS)
            weights = numpy.interp(moments, times, pulse["mv"], left=0.0, right=0.0)
            self.weights = weights[:, numpy.arange(WORD) % SLICES]
            self.weights_key = key
        return self.weights

    # CTLE offset, which follows a boost change with the stand-in's settling time
    def ctle_offset_mv(self, outputs):
        target = block_figures.ctle_offset(self.figures, outputs.boost, outputs.ctle_word)
        if self.boost is not None and outputs.boost != self.boost:
            self.boost_from_mv, self.boost_changed_ns = self.offset_now_mv, self.time_ns
        self.boost = outputs.boost
        if self.boost_changed_ns is None:
            self.offset_now_mv = target
        else:
            decay = math.exp(-(self.time_ns - self.boost_changed_ns) / BOOST_SETTLE_NS)
            self.offset_now_mv = target + (self.boost_from_mv - target) * decay
        return self.offset_now_mv

    def comparator_offsets_mv(self, trims):
        return self.offsets_mv + numpy.array(trims) * self.steps_mv

    def detector_offsets_mv(self, outputs):
        """Offsets of the three detector comparators at their trims, in mV."""
        step = self.figures["detector_comparator_trim_step_mv"]
        untrimmed = self.figures["duty_comparator_offset_mv"]
        return {"fine": block_figures.detector_offset(self.figures, outputs.det_trim),
                "i": untrimmed["i"] + outputs.det_trim_i * step, "q": untrimmed["q"] + outputs.det_trim_q * step}

    def detectors(self, outputs):
        """The three detector comparators' outputs as bits 0 (fine), 1 (duty I) and 2 (duty Q).

        CHOP inverts every pair's signal at its comparator, while the toggles' offset keeps its sign,
        and the logic turns the decision back. The averagers stand still for a word with DETCLR."""
        errors = self.pair_errors_ps(outputs)
        offsets = self.detector_offsets_mv(outputs)
        pole_ns = FAST_AVERAGER_NS if outputs.det_fast else QUIET_AVERAGER_NS
        share = 1 - math.exp(-2.0 / pole_ns)
        second_share = 1 - math.exp(-6.0 / pole_ns)
        bits = 0
        for number, pair in enumerate(PAIRS):
            if pair == "fine":
                gain, null = self.figures["detector_gain_mv_per_ps"], self.figures["detector_null_ps"]
            else:
                gain, null = self.figures["duty_gain_mv_per_ps"][pair], self.figures["duty_null_ps"][pair]
            sense = -1 if outputs.chop else 1
            poles = self.averagers_mv[pair]
            if not outputs.detclr:
                product = gain * (errors[pair] - null) + sense * gain * self.toggle_offset_ps[pair]
                poles[0] += (product - poles[0]) * share
                poles[1] += (poles[0] - poles[1]) * second_share
            averaged = poles[0] if pair == "fine" else poles[1]
            detector_input = 0.0 if outputs.detcal else sense * averaged
            bits |= int(detector_input + self.random.normal(0.0, NOISE_MV) > offsets[pair]) << number
        return bits

    def word(self, outputs, time_ns):
        """Comparator bits of one word as a 112-bit integer (sample m of slice k, comparator j at
        bit 28m + 7k + j) and the three detector comparators' outputs (bit 0 fine, 1 duty I, 2 duty Q)."""
        self.time_ns = time_ns
        offset_mv = self.ctle_offset_mv(outputs)
        symbols = self.partner.symbols(time_ns, outputs.idle_req, outputs.prbs_req)
        self.stream = numpy.concatenate((self.stream[WORD:], symbols))

        # Front end at the sampling instants, half a picosecond either side and the T/H openings
        # The sixteen samples take the symbols before the lead newest, which are their pre-cursors.
        history = self.stream[self.history_index]
        linear = numpy.einsum("snc,nc->sn", self.cursor_weights(outputs), history)
        front = self.transfers[outputs.boost](linear) + offset_mv
        fresh, openings = front[0], front[3:]

        # Held samples in time order, with the T/H carry and the jitter
        # The slices sample in turn, so slice n - distance still holds sample n - distance when n is taken.
        # This is the link model's carry on plain floats, summed in the same order so that it gives the
        # same numbers, because numpy scalars made it the costliest part of a word.
        if outputs.hold:
            self.samples = numpy.tile(self.held, (WORD // SLICES, 1))
            samples = self.samples
        else:
            held, fresh, openings, ordered = self.held.tolist(), fresh.tolist(), openings.tolist(), []
            terms = [(distance, share, openings[term]) for term, (distance, share, _) in enumerate(self.terms)]
            for n in range(WORD):
                k = n % SLICES
                kept = 0.0
                for distance, share, opening in terms:
                    kept += share * (held[(k - distance) % SLICES] - opening[n])
                held[k] = fresh[n] + kept
                ordered.append(held[k])
            self.held = numpy.array(held)
            self.samples = numpy.array(ordered).reshape(self.samples.shape)
            slope = (front[2] - front[1]).reshape(self.samples.shape)
            samples = self.samples + slope * self.random.normal(0.0, JITTER_PS, self.samples.shape)

        # Comparators
        thresholds = THRESHOLDS_MV[None, :] + self.comparator_offsets_mv(outputs.trims)
        calibrating = (outputs.cal >> CAL_BITS & 1).astype(bool) & outputs.hold
        inputs = numpy.where(calibrating[None, :, :], THRESHOLDS_MV[None, None, :], samples[:, :, None])
        noise = self.random.normal(0.0, NOISE_MV, inputs.shape)
        decisions = (inputs + noise > thresholds[None, :, :]).reshape(-1)
        value = int.from_bytes(numpy.packbits(decisions, bitorder="little").tobytes(), "little")

        return value, self.detectors(outputs)
