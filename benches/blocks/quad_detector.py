"""Block run of the quadrature detector: gain, null, ripple and offset of its three pairs."""

import argparse
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from benches import lane_deck
from benches.blocks import clock_path
from benches.blocks.qbuf import MeasurementError
from simulation import kit, mismatch

SKEWS_PS = [0.0, 2.0, -2.0]
STOP = 12e-9
WINDOW = 1e-9
PAIRS = ("fine", "duty_i", "duty_q")
# comparator pins in the bench and the last averager stage of each pair
PAIR_PINS = {"fine": ("avgfp", "avgfn"), "duty_i": ("avgip", "avgin"), "duty_q": ("avgqp", "avgqn")}
PAIR_LAST = {"fine": ("f3p", "f3n"), "duty_i": ("i4p", "i4n"), "duty_q": ("q4p", "q4n")}
PAIR_STAGES = {"fine": ("f", 3), "duty_i": ("i", 4), "duty_q": ("q", 4)}
SAVED = ["ck0", "ck1", "ck2", "ck3"] + [f"{pin}" for pair in PAIRS for pin in PAIR_PINS[pair]] + \
    [f"xdet.{node}" for pair in PAIRS for node in PAIR_LAST[pair]]
TOGGLES = ("i", "q", "ib", "qb")
NULL_BUDGET_PS = 0.3
GAIN_FLOOR_MV_PER_PS = 5.0
RIPPLE_BUDGET_MV = 0.2
# from the tt block run of the toggle detector: averagers' common mode as a share of VDD, and the gain
# at the averagers per ps of each pair's own error
COMMON_MODE_SHARE = {"fine": 0.482, "duty_i": 0.485, "duty_q": 0.485}
EXPECTED_GAIN_V_PER_S = {"fine": 5.9e9, "duty_i": 2.8e9, "duty_q": 2.8e9}
# The detector alone on ideal clocks gives every pair's gain, null and common mode for a few CPU seconds a
# run. One run moves Q, Ib and Qb together, so each pair reads its own error from the same two runs.
IDEAL_SKEWS_PS = (-2.0, 2.0)
IDEAL_STOP = 30e-9
# fitted runs assert the clear at IDEAL_STOP, and the held levels are read at the end of IDEAL_HOLD
IDEAL_HOLD = 0.8e-9
HELD_READ = 0.2e-9
IDEAL_FIT_START = 8e-9
IDEAL_WINDOW = 4e-9
IDEAL_EDGE = 25e-12
# ideal clocks start low and rise in the order I, Q, Ib, Qb, so the first fall is I's
IDEAL_FIRST_RISE = 10e-12
# step runs of the nominal detector for the averagers' time constants and ripple
AVERAGER_STOP = 50e-9
# The run on the real clock path, at zero bench skew and the quad deck's 2 ps step, starts every averager
# capacitor where the ideal-clock runs' final clear left it, moved to the path's own errors, and DETCLR
# holds it there until the clock path has settled. Only the path's own null and the release's kick are
# then left to settle, and two poles fit them. A start at the mean of each stage instead misses the
# first capacitor's ripple, some 25 mV peak to peak, and the duty pairs then swing by 5 mV.
PATH_STOP = 14e-9
PATH_RELEASE = 1.2e-9
# the short run for the path's errors reads the period that starts at the third fall of I
ERROR_STOP = 1.7e-9
PATH_FIT_DELAY = 1.5e-9
# Every run of the clock path kicks the first averager stage by about 6 mV in its first nanosecond, and
# the averagers' common mode settles with them, so a restart from a run's end state settles no better
# than the first run. The settled null comes from one long run instead.
SETTLED_STOP = 40e-9
SETTLED_FIT_START = 12e-9
PATH_STEP = 2e-12
TAU_GRID = numpy.arange(1e-9, 20e-9, 0.05e-9)
# Two poles for the quiet averagers. A held start at the tt common mode leaves the duty pairs at ss_hot
# some 25 mV above their own, and the ladder's common-mode settling reaches the differential as a hump
# of a few mV, which no single pole follows.
POLE_GRID = numpy.geomspace(0.3e-9, 40e-9, 90)
POLE_RATIO = 1.3
# one word of DETCLR once the averagers have settled, the loop's decision four words after its release
HOLD_CLEAR = (28.03e-9, 30.03e-9)
HOLD_AFTER = 8e-9
HOLD_STOP = 39e-9
# With a start close to the final value, the fit's time constant means nothing; the final value then
# comes from the mean of the last periods.
LAST_PERIODS = 4


def window_mean(time_axis, wave, start, stop):
    """Time average of a wave over [start, stop], trapezoidal."""
    time_axis = numpy.asarray(time_axis, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    inside = (time_axis >= start) & (time_axis <= stop)
    if numpy.count_nonzero(inside) < 2 or not numpy.all(numpy.isfinite(wave[inside])):
        raise MeasurementError(f"no usable samples between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    span = time_axis[inside][-1] - time_axis[inside][0]
    return float(numpy.trapezoid(wave[inside], time_axis[inside]) / span)


def detrended_span(time_axis, wave):
    """Peak-to-peak of a wave after taking out its straight-line fit, so settling is not counted as ripple."""
    time_axis = numpy.asarray(time_axis, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time_axis.size < 3 or time_axis.shape != wave.shape:
        raise MeasurementError("need three or more samples of equal length for a ripple")
    slope, intercept = numpy.polyfit(time_axis - time_axis[0], wave, 1)
    return float(numpy.ptp(wave - slope * (time_axis - time_axis[0]) - intercept))


def spacing_error(rows):
    """The fine pair's error, ((I-to-Q less Q-to-Ib) + (Ib-to-Qb less Qb-to-I)) / 4, mean over periods:
    positive when Q and Qb are late."""
    return pair_errors(rows)["fine"]


def pair_errors(rows):
    """Each pair's own error from rows of the four spacings, mean over periods: the fine one as in
    spacing_error, and the I-to-Ib and Q-to-Qb spacings less half a period."""
    rows = numpy.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] == 0:
        raise MeasurementError(f"spacings must be rows of four, got shape {rows.shape}")
    half = clock_path.PERIOD / 2
    return {"fine": float(numpy.mean((rows[:, 0] - rows[:, 1] + rows[:, 2] - rows[:, 3]) / 4)),
            "duty_i": float(numpy.mean(rows[:, 0] + rows[:, 1] - half)),
            "duty_q": float(numpy.mean(rows[:, 1] + rows[:, 2] - half))}


def detector_line(points):
    """Gain (V/s) from the two outer points of (spacing error, comparator input) pairs, and each point's null.

    A point's null is the spacing error at which the input would be zero, on the line through it with
    that gain."""
    if len(points) < 2:
        raise MeasurementError("need two or more points for a gain")
    errors = [point[0] for point in points]
    low, high = min(points), max(points)
    if high[0] - low[0] < 1e-13:
        raise MeasurementError("points span less than 0.1 ps of spacing error")
    gain = (high[1] - low[1]) / (high[0] - low[0])
    if gain <= 0:
        raise MeasurementError(f"detector gain {gain:.3g} V/s has the wrong sign")
    return gain, [error - value / gain for error, value in points], errors


def period_means(time_axis, wave, start, stop):
    """Centres and means of the whole periods of the 2 GHz clock between start and stop."""
    edges = numpy.arange(start, stop - clock_path.PERIOD / 2, clock_path.PERIOD)
    if edges.size < 3:
        raise MeasurementError(f"fewer than three periods between {start * 1e9:g} and {stop * 1e9:g} ns")
    return edges + clock_path.PERIOD / 2, numpy.array([window_mean(time_axis, wave, edge, edge + clock_path.PERIOD)
                                                      for edge in edges])


def settled_value(centres, means, ripple=None):
    """Final value of a + b exp(-t / tau) fitted to means, with the best tau of TAU_GRID. Returns (a, tau).

    When the fitted amplitude b is within the ripple (by default the spread of the fit's residuals), the
    means hold no settling to fit, so the final value is the mean of the last LAST_PERIODS and tau is nan."""
    centres, means = numpy.asarray(centres, dtype=float), numpy.asarray(means, dtype=float)
    if centres.size < 3 or centres.shape != means.shape or not numpy.all(numpy.isfinite(means)):
        raise MeasurementError("need three or more finite means to fit a settling")
    if ripple is not None and not ripple >= 0:
        raise MeasurementError(f"ripple must be a nonnegative number, not {ripple}")
    best = None
    for candidate in TAU_GRID:
        basis = numpy.vstack([numpy.ones_like(centres), numpy.exp(-(centres - centres[0]) / candidate)]).T
        solution, _, _, _ = numpy.linalg.lstsq(basis, means, rcond=None)
        fitted = basis @ solution
        residual = float(numpy.sum((fitted - means) ** 2))
        if best is None or residual < best[0]:
            best = (residual, candidate, solution[0], solution[1], float(numpy.ptp(means - fitted)))
    _, tau, final, amplitude, spread = best
    if abs(amplitude) <= (spread if ripple is None else ripple):
        return float(numpy.mean(means[-LAST_PERIODS:])), float("nan")
    if tau in (TAU_GRID[0], TAU_GRID[-1]):
        raise MeasurementError(f"the settling fit ended at the grid's edge, {tau * 1e9:.2f} ns")
    return float(final), float(tau)


def settled_two_poles(centres, means, ripple=None, poles=None):
    """Final value of a + b exp(-t / fast) + c exp(-t / slow) fitted to means. Returns (a, fast, slow).

    poles, a (fast, slow) pair in s, fixes both time constants; otherwise both come from POLE_GRID, slow
    at least POLE_RATIO times fast. A fit whose curve stays within the ripple (by default the spread of
    its residuals) holds no settling, so the final value is then the mean of the last LAST_PERIODS and
    both poles are nan. A wave that one pole fits better returns that pole as fast and nan as slow."""
    centres, means = numpy.asarray(centres, dtype=float), numpy.asarray(means, dtype=float)
    if centres.size < 6 or centres.shape != means.shape or not numpy.all(numpy.isfinite(means)):
        raise MeasurementError("need six or more finite means to fit two poles")
    if ripple is not None and not ripple >= 0:
        raise MeasurementError(f"ripple must be a nonnegative number, not {ripple}")
    if poles is not None and not (numpy.all(numpy.isfinite(poles)) and 0 < poles[0] < poles[1]):
        raise MeasurementError(f"fixed poles must be finite, positive and in order, not {poles}")
    grid = POLE_GRID if poles is None else numpy.asarray(poles, dtype=float)
    offset = centres - centres[0]
    decays = numpy.exp(-offset[None, :] / grid[:, None])
    best = None
    for first, fast in enumerate(grid):
        for second in range(first + 1, grid.size):
            if poles is None and grid[second] < POLE_RATIO * fast:
                continue
            basis = numpy.vstack([numpy.ones_like(offset), decays[first], decays[second]]).T
            solution, _, _, _ = numpy.linalg.lstsq(basis, means, rcond=None)
            fitted = basis @ solution
            residual = float(numpy.sum((fitted - means) ** 2))
            if best is None or residual < best[0]:
                best = (residual, first, second, solution[0], fitted)
    _, first, second, final, fitted = best
    spread = float(numpy.ptp(means - fitted))
    if numpy.max(numpy.abs(fitted - final)) <= (spread if ripple is None else ripple):
        return float(numpy.mean(means[-LAST_PERIODS:])), float("nan"), float("nan")
    if poles is None and second == grid.size - 1:
        # A pair that has settled inside the window keeps only the microsecond drift of cmavg, which the
        # slow pole then chases to the grid's edge. One pole still fits such a wave.
        try:
            final, tau = settled_value(centres, means, ripple)
        except MeasurementError:
            raise MeasurementError(f"the slow pole ended at the grid's edge, {grid[-1] * 1e9:.1f} ns") from None
        return final, tau, float("nan")
    return float(final), float(grid[first]), float(grid[second])


def toggle_state(cleared):
    """Node -> level (share of VDD) for the toggles just after a clear: every q low, every slave holding it.
    cleared also holds the clear asserted until the first fall of CKQB; otherwise it is released."""
    values = {}
    for slot in TOGGLES:
        values.update({f"a_{slot}": 0, f"b_{slot}": 1, f"bb_{slot}": 0, f"c_{slot}": 1, f"d_{slot}": 0,
                       f"tq_{slot}": 0, f"tqb_{slot}": 1})
    values.update({"rd": 1, "rm": 0 if cleared else 1, "rmb": 1 if cleared else 0,
                   "rst": 1 if cleared else 0, "rstb": 0 if cleared else 1})
    return values


def initial_conditions(vdd, skew_s=0.0, differential=None, prefix="xdet", common=None, cleared=True, pins=True,
                       held=None):
    """Averagers start near where they settle and the toggles in their cleared state, so only the guess's
    error is left to settle. skew_s is every pair's own error and differential, a number or a dict by
    pair, overrides the expected gain times it; common likewise overrides each pair's tt share of VDD.
    held, levels (V) by stage node as a clear leaves them, overrides both for every stage."""
    lines = []
    for pair in PAIRS:
        level = common.get(pair) if isinstance(common, dict) else common
        level = COMMON_MODE_SHARE[pair] * vdd if level is None else level
        split = differential.get(pair) if isinstance(differential, dict) else differential
        split = EXPECTED_GAIN_V_PER_S[pair] * skew_s * vdd / 0.7 if split is None else split
        letter, count = PAIR_STAGES[pair]
        for stage in range(1, count + 1):
            if held is None:
                lines += [f"v({prefix}.{letter}{stage}p)={level + split / 2:.5f}",
                          f"v({prefix}.{letter}{stage}n)={level - split / 2:.5f}"]
            else:
                lines += [f"v({prefix}.{letter}{stage}{side})={held[f'{letter}{stage}{side}']:.5f}" for side in "pn"]
        if pins:
            positive, negative = PAIR_PINS[pair]
            lines += [f"v({positive})={level + split / 2:.5f}", f"v({negative})={level - split / 2:.5f}"]
    level = common.get("fine") if isinstance(common, dict) else common
    lines.append(f"v({prefix}.cmavg)={COMMON_MODE_SHARE['fine'] * vdd if level is None else level:.5f}")
    lines += [f"v({prefix}.{node})={share * vdd:.4f}" for node, share in toggle_state(cleared).items()]
    return ".ic " + " ".join(lines)


def run_point(context, folder, skew_ps, mismatched):
    """One skew on the real clock path: the fine pair's figures as measure gives them."""
    alters = clock_path.alters(context) if mismatched else []
    body = clock_path.deck(skew_ps * 1e-12, [(32, 4, 4)]) + [initial_conditions(context.corner.vdd, skew_ps * 1e-12)]
    name = f"detector_{'m' if skew_ps < 0 else 'p'}{abs(skew_ps):g}"
    text = clock_path.deck_text(context, "quad_detector bench", body, STOP, SAVED, alters=alters)
    kit.run(text, Path(folder) / name, name, timeout_s=7200)
    time_axis, waves = kit.read_wrdata(Path(folder) / name / "waves.txt", len(SAVED))
    return measure(time_axis, waves, context.corner.vdd)


def measure(time_axis, waves, vdd, stop=STOP, pair="fine"):
    """A pair's figures over the last WINDOW of a clock-path run saved as SAVED: its own error (s), the
    comparator input and its drift over the window before (V), the averagers' differential (V), the
    ripple at the comparator and at the averagers (V) and the averagers' common mode (V)."""
    if len(waves) != len(SAVED):
        raise MeasurementError(f"{len(waves)} waves, expected {len(SAVED)}")
    clocks = waves[:4]
    index = PAIRS.index(pair)
    positive, negative = waves[4 + 2 * index], waves[5 + 2 * index]
    last_p, last_n = waves[10 + 2 * index], waves[11 + 2 * index]
    start = stop - WINDOW
    offs = [clock_path.turn_off_times(time_axis, wave, vdd, start - clock_path.PERIOD, stop) for wave in clocks]
    rows = clock_path.spacings(offs)
    inside = (time_axis >= start) & (time_axis <= stop)
    comparator = numpy.asarray(positive) - numpy.asarray(negative)
    averager = numpy.asarray(last_p) - numpy.asarray(last_n)
    early = window_mean(time_axis, comparator, start - WINDOW, start)
    late = window_mean(time_axis, comparator, start, stop)
    return {"spacing_error": pair_errors(rows)[pair], "input": late, "drift": late - early,
            "averager_input": window_mean(time_axis, averager, start, stop),
            "ripple_comparator": detrended_span(time_axis[inside], comparator[inside]),
            "ripple_averager": detrended_span(time_axis[inside], averager[inside]),
            "common_mode": window_mean(time_axis, (numpy.asarray(last_p) + numpy.asarray(last_n)) / 2, start, stop)}


def characterize(context, folder, mismatched, skews=SKEWS_PS, workers=2):
    context = clock_path.cell_context(context)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda skew: run_point(context, folder, skew, mismatched), skews))
    gain, nulls, errors = detector_line([(result["spacing_error"], result["input"]) for result in results])
    return gain, nulls, results


def phase_offsets(skew_ps):
    """Bench offsets (ps) of I, Q, Ib and Qb that give every pair the same error skew_ps: Q and Qb late by
    it for the fine pair, Ib late by it for duty I, and Qb by it again for duty Q."""
    return {"cki": 0.0, "ckq": skew_ps, "ckib": skew_ps, "ckqb": 2 * skew_ps}


IDEAL_COLUMNS = [f"v({pin})" for pair in PAIRS for pin in PAIR_PINS[pair]] + \
    [f"v(xdet.{node})" for pair in PAIRS for node in PAIR_LAST[pair]]
# every averager stage, true side then complement, after cmavg
STAGE_NODES = {pair: [f"{PAIR_STAGES[pair][0]}{stage}{side}" for stage in range(1, PAIR_STAGES[pair][1] + 1)
                      for side in "pn"] for pair in PAIRS}
STAGE_COLUMNS = [f"v(xdet.{node})" for pair in PAIRS for node in STAGE_NODES[pair]]


def step_source(name, node, start_level, events):
    """A PWL source from start_level (0 or 1, share of vdd) that flips at each time of events (s), 10 ps ramps."""
    points, level = [f"0 {{{start_level}*vdd}}"], start_level
    for at in sorted(events):
        points += [f"{at * 1e12:.1f}p {{{level}*vdd}}", f"{at * 1e12 + 10:.1f}p {{{1 - level}*vdd}}"]
        level = 1 - level
    return f"V{name} {node} 0 PWL({' '.join(points)})"


def ideal_clock_deck(context, skew_ps, differential=None, detfast=0, stop=IDEAL_STOP, mismatched=True, chop=0,
                     common=None, clear=(), chop_flips=()):
    """The detector alone on ideal clocks, every pair's own error skew_ps, by default with its lane mismatch
    and the quiet averagers. The clocks start low and the toggles and averagers held by the clear, which
    the first fall of CKQB releases. clear and chop_flips are times (s) at which DETCLR and CHOP flip."""
    vdd = context.corner.vdd
    lines = ["Vsupply vdd 0 {vdd}", "Vdetcal detcal 0 0", f"Vdetfast detfast 0 {{{detfast}*vdd}}",
             step_source("detclr", "detclr", 0, clear), step_source("chop", "chop", chop, chop_flips)]
    offsets = phase_offsets(skew_ps)
    for k, phase in enumerate(["cki", "ckq", "ckib", "ckqb"]):
        delay = IDEAL_FIRST_RISE + k * clock_path.UI + offsets[phase] * 1e-12
        high = clock_path.PERIOD / 2 - IDEAL_EDGE
        lines += [f"V{phase} {phase}_src 0 PULSE(0 {{vdd}} {delay * 1e12:.3f}p {IDEAL_EDGE * 1e12:g}p {IDEAL_EDGE * 1e12:g}p "
                  f"{high * 1e12:g}p {clock_path.PERIOD * 1e12:g}p)", f"R{phase} {phase}_src {phase} 200"]
    pins = " ".join(pin for pair in PAIRS for pin in PAIR_PINS[pair])
    lines += [f"xdet cki ckib ckq ckqb detclr chop detcal detfast {pins} avgcm togi togq togib togqb vdd 0 quad_detector"]
    lines += [f"C{pin} {pin} 0 {{2f*cap_scale}}" for pair in PAIRS for pin in PAIR_PINS[pair]]
    lines += [f"Ctog{slot} tog{slot} 0 {{0.6f*cap_scale}}" for slot in TOGGLES]
    split = differential
    if split is None:
        split = {pair: EXPECTED_GAIN_V_PER_S[pair] * skew_ps * 1e-12 * vdd / 0.7 for pair in PAIRS}
    # The clear is held until the first fall of CKQB, so the averagers stay at their start through the
    # clocks' first partial period, which kicked the duty pairs by some 15 mV at ss_hot.
    lines.append(initial_conditions(vdd, differential=split, common=common, cleared=True, pins=False))
    alters = mismatch.alter_lines(context.netlist, {"xdet": ("quad_detector", "xlane.xdet")}) if mismatched else []
    columns = IDEAL_COLUMNS + ["v(xdet.cmavg)"] + STAGE_COLUMNS
    return "\n".join([f"* detector on ideal clocks, skew {skew_ps:+g} ps, chop {chop}, {context.corner.name}",
                      context.deck_head(), lane_deck.OPTIONS, *lines, f".tran 2p {stop * 1e12:.0f}p 0 2p",
                      ".save " + " ".join(columns), ".control", *alters, "run",
                      "wrdata ideal.txt " + " ".join(columns), ".endc"]) + "\n"


def ideal_waves(folder, name):
    """Per pair: comparator differential, averager differential, true and complement averager nodes and
    every stage node by name; and cmavg."""
    time_axis, waves = kit.read_wrdata(Path(folder) / name / "ideal.txt",
                                       len(IDEAL_COLUMNS) + 1 + len(STAGE_COLUMNS))
    stages = iter(waves[len(IDEAL_COLUMNS) + 1:])
    found = {}
    for index, pair in enumerate(PAIRS):
        positive, negative = waves[2 * index], waves[2 * index + 1]
        true, complement = waves[6 + 2 * index], waves[7 + 2 * index]
        nodes = {node: next(stages) for node in STAGE_NODES[pair]}
        found[pair] = {"comparator": positive - negative, "averager": true - complement, "true": true,
                       "complement": complement, "nodes": nodes}
    return time_axis, found, waves[len(IDEAL_COLUMNS)]


def averager_step(context, folder, detfast, skew_ps=8.0):
    """Nominal detector on ideal clocks from zero differential to the skew's value. Per pair: the slowest time
    constant (s) fitted after 8 ns, the time (s) until the one-period mean stays within 1 % of the settled
    value, and the ripple (V) peak to peak at the comparator over the last nanosecond."""
    name = f"averager_{'fast' if detfast else 'quiet'}"
    kit.run(ideal_clock_deck(clock_path.cell_context(context), skew_ps, differential=0.0, detfast=detfast,
                             stop=AVERAGER_STOP, mismatched=False), Path(folder) / name, name, timeout_s=3600)
    time_axis, waves, _ = ideal_waves(folder, name)
    found = {}
    for pair in PAIRS:
        differential = waves[pair]["comparator"]
        centres, means = period_means(time_axis, differential, 0.0, AVERAGER_STOP)
        late = centres >= IDEAL_FIT_START
        final, tau = settled_value(centres[late], means[late])
        outside = numpy.nonzero(numpy.abs(means - final) > 0.01 * abs(final))[0]
        settle = centres[outside[-1] + 1] if outside.size and outside[-1] + 1 < centres.size else centres[0]
        last = time_axis >= AVERAGER_STOP - 1e-9
        found[pair] = (tau, settle, detrended_span(time_axis[last], differential[last]))
    return found


def hold_error(reference, cleared, clear, after=HOLD_AFTER, sense=1):
    """How far a run with the averagers held over clear = (assert, release) strays from a reference run
    without the clear. A seamless hold only delays the averagers by the clear's length, so each period mean
    up to after (s) past the release is set against the reference's that much earlier. Each run is a
    pair of time axis and wave, and the cleared run's wave counts times sense. Returns (V) the largest
    difference after the release and the largest move of the held wave while the clear lasts."""
    begin, end = clear
    _, kept = period_means(*reference, begin, begin + after)
    _, held = period_means(cleared[0], sense * numpy.asarray(cleared[1]), end, end + after)
    time_axis, wave = numpy.asarray(cleared[0]), sense * numpy.asarray(cleared[1])
    inside = (time_axis >= begin + clock_path.PERIOD) & (time_axis <= end)
    if numpy.count_nonzero(inside) < 2:
        raise MeasurementError("no samples while the clear lasts")
    at_open = numpy.interp(begin + clock_path.PERIOD / 2, time_axis, wave)
    return float(numpy.max(numpy.abs(held - kept))), float(numpy.max(numpy.abs(wave[inside] - at_open)))


def clear_hold(context, folder, skew_ps=2.0, workers=3):
    """DETCLR held for one word once the averagers have settled, alone and with a CHOP flip inside it, on
    the nominal detector at skew_ps, and once more a period later, where the toggles stand the other way
    up. Per case and pair: the averagers' and comparator's largest difference after the release and the
    averagers' largest move while held (V), as hold_error gives them."""
    context = clock_path.cell_context(context)
    start, release = HOLD_CLEAR
    late = clock_path.PERIOD
    cases = {"reference": ((), ()), "clear": ((start, release), ()),
             "clear_chop": ((start, release), ((start + release) / 2,)),
             "late": ((start + late, release + late), ())}

    def run(case):
        clear, flips = cases[case]
        kit.run(ideal_clock_deck(context, skew_ps, stop=HOLD_STOP, mismatched=False, clear=clear, chop_flips=flips),
                Path(folder) / case, case, timeout_s=3600)
        return ideal_waves(folder, case)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = dict(zip(cases, pool.map(run, cases)))
    reference_time, reference, _ = runs["reference"]
    found = {}
    for case, (clear, flips) in cases.items():
        if case == "reference":
            continue
        time_axis, waves, _ = runs[case]
        sense = -1 if flips else 1
        for pair in PAIRS:
            after, held = hold_error((reference_time, reference[pair]["averager"]),
                                     (time_axis, waves[pair]["averager"]), clear)
            comparator, _ = hold_error((reference_time, reference[pair]["comparator"]),
                                       (time_axis, waves[pair]["comparator"]), clear, sense=sense)
            found[(case, pair)] = {"averager": after, "held": held, "comparator": comparator}
    return found


def product_nulls(points, half_supply):
    """The sum of the two products' own nulls (s), each where its averager node crosses half the supply, on
    the line through the two outer (error, true, complement) points. Zero for a complement that switches
    exactly as the true product does; a complement late by d on one edge gives about d."""
    if len(points) < 2:
        raise MeasurementError("need two or more points for the products' nulls")
    low, high = min(points), max(points)
    span = high[0] - low[0]
    if span < 1e-13:
        raise MeasurementError("points span less than 0.1 ps of error")
    true_slope, complement_slope = (high[1] - low[1]) / span, (high[2] - low[2]) / span
    if not true_slope > 0 or not complement_slope < 0:
        raise MeasurementError(f"product slopes {true_slope:.3g} and {complement_slope:.3g} V/s: wrong sign")
    true_null = low[0] + (half_supply - low[1]) / true_slope
    complement_null = low[0] + (half_supply - low[2]) / complement_slope
    return true_null + complement_null


def ideal_clock_pairs(context, folder, workers=1, stop=IDEAL_STOP, mismatched=True, chop=0):
    """Every pair on ideal clocks at IDEAL_SKEWS_PS: the gain at the comparator (V/s, in the sense of the
    signal), the averagers' null (s) and gain (V/s), the products' null sum (s) and the common mode (V).
    The null is read ahead of the followers, because the comparator trim covers their offset, and CHOP
    leaves the averagers' sense alone. A stop before IDEAL_STOP takes the mean of the last window instead
    of the fit, which leaves the gain within about 2 % and the null unsettled."""
    context = clock_path.cell_context(context)
    vdd = context.corner.vdd

    def settled(time_axis, wave):
        if stop < IDEAL_STOP:
            return window_mean(time_axis, wave, stop - IDEAL_WINDOW / 2, stop), (numpy.nan, numpy.nan)
        centres, means = period_means(time_axis, wave, IDEAL_FIT_START, stop)
        final, fast, slow = settled_two_poles(centres, means)
        return final, (fast, slow)

    fitted = stop >= IDEAL_STOP

    def point(skew):
        name = f"ideal{'_chop' if chop else ''}_{'m' if skew < 0 else 'p'}{abs(skew):g}"
        # A fitted run ends with the clear asserted, so its last samples hold every capacitor as a clear
        # leaves it, ripple included, for the clock-path run to start from.
        deck = ideal_clock_deck(context, skew, stop=stop + IDEAL_HOLD if fitted else stop, mismatched=mismatched,
                                chop=chop, clear=(stop,) if fitted else ())
        kit.run(deck, Path(folder) / name, name, timeout_s=3600)
        time_axis, waves, _ = ideal_waves(folder, name)
        found = {}
        for pair, wave in waves.items():
            # The common mode drifts for a microsecond through the 10 Mohm ties, so each product is read as
            # the common mode's late mean and half the fitted differential on either side of it.
            middle = window_mean(time_axis, (wave["true"] + wave["complement"]) / 2, stop - IDEAL_WINDOW / 2, stop)
            differential, poles = settled(time_axis, wave["averager"])
            # The followers' common-mode loop leaves the comparator input a slow drift at ss_hot that the fit
            # cannot place, so the comparator's gain is the settled averagers' times the level shift's gain
            # between the two skews over the late window.
            window = (stop - IDEAL_WINDOW / 2, stop)
            found[pair] = (skew * 1e-12, window_mean(time_axis, wave["comparator"], *window), differential,
                           middle + differential / 2, middle - differential / 2, middle,
                           window_mean(time_axis, wave["averager"], *window),
                           {node: window_mean(time_axis, level, stop + IDEAL_HOLD - HELD_READ, stop + IDEAL_HOLD)
                            for node, level in wave["nodes"].items()} if fitted else {}, poles)
        return found

    with ThreadPoolExecutor(max_workers=workers) as pool:
        points = list(pool.map(point, IDEAL_SKEWS_PS))
    sense = -1 if chop else 1
    figures = {}
    for pair in PAIRS:
        rows = [found[pair] for found in points]
        averager_gain, nulls, _ = detector_line([(row[0], row[2]) for row in rows])
        shift = detector_line([(row[0], sense * row[1]) for row in rows])[0] / \
            detector_line([(row[0], row[6]) for row in rows])[0]
        gain = shift * averager_gain
        figures[pair] = {"gain": gain, "null": float(numpy.mean(nulls)), "averager_gain": averager_gain,
                         "products": product_nulls([(row[0], row[3], row[4]) for row in rows], vdd / 2),
                         "common": float(numpy.mean([row[5] for row in rows])),
                         "held": {node: float(numpy.mean([row[7][node] for row in rows])) for node in rows[0][7]},
                         "held_slope": {node: float((max(rows)[7][node] - min(rows)[7][node]) / (max(rows)[0] - min(rows)[0]))
                                        for node in rows[0][7]},
                         "poles": tuple(float(value) for value in numpy.exp(numpy.mean(numpy.log([row[8] for row in rows]), axis=0)))}
    return figures


def ideal_clock_line(context, folder, workers=1, stop=IDEAL_STOP, mismatched=True):
    """The fine pair on ideal clocks: gain at the comparator (V/s), the averagers' null (s), common mode (V)
    and the averagers' gain (V/s)."""
    fine = ideal_clock_pairs(context, folder, workers, stop, mismatched)["fine"]
    return fine["gain"], fine["null"], fine["common"], fine["averager_gain"]


def path_null(context, folder, figures):
    """Every pair's null (s) on the real clock path with the fixed-seed mismatch, at zero bench skew. A short
    run held by the clear gives each pair's own error on the path, and the settling run starts every
    averager capacitor where a clear at that error leaves it, from the two ideal-clock runs' held levels,
    and holds it until PATH_RELEASE. The averagers' final value comes from a two-pole fit after the
    release. Returns the nulls and each pair's measures, with the fitted final value and slow pole."""
    vdd = context.corner.vdd
    body = clock_path.deck(0.0, [(32, 4, 4)], external_detector=True) + [
        "Vchop chop 0 0", step_source("detclr", "detclr", 1, (PATH_RELEASE,))]

    # path errors while held
    held = {node: level for pair in PAIRS for node, level in figures[pair]["held"].items()}
    text = clock_path.deck_text(context, "quad_detector held path", body + [initial_conditions(vdd, held=held, pins=False)],
                                ERROR_STOP, SAVED, step_s=PATH_STEP, alters=clock_path.alters(context), save_only=True)
    kit.run(text, Path(folder) / "path_held", "path_held", timeout_s=3600)
    time_axis, waves = kit.read_wrdata(Path(folder) / "path_held" / "waves.txt", len(SAVED))
    errors = held_errors(time_axis, waves, vdd)

    # settling run from the levels at those errors
    held = {node: level + figures[pair]["held_slope"][node] * errors[pair]
            for pair in PAIRS for node, level in figures[pair]["held"].items()}
    body.append(initial_conditions(vdd, held=held, pins=False))
    text = clock_path.deck_text(context, "quad_detector null", body, PATH_STOP, SAVED, step_s=PATH_STEP,
                                alters=clock_path.alters(context), save_only=True)
    kit.run(text, Path(folder) / "path", "path", timeout_s=7200)
    time_axis, waves = kit.read_wrdata(Path(folder) / "path" / "waves.txt", len(SAVED))
    return path_figures(time_axis, waves, vdd, figures)


def held_errors(time_axis, waves, vdd):
    """Each pair's own error (s) over the last period of a held clock-path run saved as SAVED."""
    if len(waves) != len(SAVED):
        raise MeasurementError(f"{len(waves)} waves, expected {len(SAVED)}")
    stop = float(time_axis[-1])
    offs = [clock_path.turn_off_times(time_axis, wave, vdd, stop - 2 * clock_path.PERIOD, stop) for wave in waves[:4]]
    return pair_errors(clock_path.spacings(offs))


def path_figures(time_axis, waves, vdd, figures):
    """The nulls and measures of path_null from its saved waves."""
    nulls, found = {}, {}
    for index, pair in enumerate(PAIRS):
        found[pair] = measure(time_axis, waves, vdd, PATH_STOP, pair)
        averager = numpy.asarray(waves[10 + 2 * index]) - numpy.asarray(waves[11 + 2 * index])
        centres, means = period_means(time_axis, averager, PATH_RELEASE + PATH_FIT_DELAY, PATH_STOP)
        # The run ends within two slow poles of the release at ss_hot, too soon for a free fit, so it
        # takes the two poles that the same detector showed on ideal clocks when it has both.
        poles = figures[pair].get("poles")
        poles = poles if poles is not None and numpy.all(numpy.isfinite(poles)) else None
        final, _, slow = settled_two_poles(centres, means, poles=poles)
        found[pair].update(settled=final, slow_pole=slow)
        nulls[pair] = found[pair]["spacing_error"] - final / figures[pair]["averager_gain"]
    return nulls, found


def detector_figures(context, folder):
    """Gain in mV per ps of each pair's own error and its null in ps, with the fixed-seed mismatch of the
    detector, both qbufs, the clkbufs and the detector comparators.

    The gains and first nulls come from the detector alone on ideal clocks, fitted with two poles, which
    costs little. The nulls then come from one run of the whole clock path at zero skew, started with
    every averager capacitor where the ideal-clock runs' final clear left it."""
    context = clock_path.cell_context(context)
    folder = Path(folder) / "detector_mismatch"
    figures = ideal_clock_pairs(context, folder, workers=2)
    nulls, found = path_null(context, folder, figures)
    pairs = {pair: {"gain_mv_per_ps": figures[pair]["gain"] * 1e-9, "null_ps": nulls[pair] * 1e12,
                    "ideal_null_ps": figures[pair]["null"] * 1e12, "slow_pole_ns": found[pair]["slow_pole"] * 1e9,
                    "ripple_mv": found[pair]["ripple_comparator"] * 1e3} for pair in PAIRS}
    return {"gain_mv_per_ps": pairs["fine"]["gain_mv_per_ps"], "null_ps": pairs["fine"]["null_ps"],
            "ideal_null_ps": figures["fine"]["null"] * 1e12, "drift_mv": found["fine"]["drift"] * 1e3, "pairs": pairs}


def settled_null(context, folder, workers=2):
    """The fine pair's null at zero skew, nominal devices, from one SETTLED_STOP run of the clock path and a
    fit of its comparator input's settling after SETTLED_FIT_START. The gain comes from the nominal detector
    alone on ideal clocks. Returns the gain (V/s), the settled null and time constant (s), and the null the
    block run's last-nanosecond reading gives at STOP and at the end of this run (s)."""
    context = clock_path.cell_context(context)
    folder = Path(folder) / "settled"
    gain = ideal_clock_line(context, folder, workers=workers, mismatched=False)[0]
    body = clock_path.deck(0.0, [(32, 4, 4)]) + [initial_conditions(context.corner.vdd)]
    text = clock_path.deck_text(context, "quad_detector settled null", body, SETTLED_STOP, SAVED, save_only=True)
    kit.run(text, folder / "long", "long", timeout_s=7200)
    time_axis, waves = kit.read_wrdata(folder / "long" / "waves.txt", len(SAVED))
    at_stop, at_end = measure(time_axis, waves, context.corner.vdd, STOP), measure(time_axis, waves, context.corner.vdd, SETTLED_STOP)
    centres, means = period_means(time_axis, numpy.asarray(waves[4]) - numpy.asarray(waves[5]), 0.0, SETTLED_STOP)
    settled, tau = settled_value(centres[centres >= SETTLED_FIT_START], means[centres >= SETTLED_FIT_START])
    return {"gain": gain, "null": at_end["spacing_error"] - settled / gain, "tau": tau,
            "null_at_stop": at_stop["spacing_error"] - at_stop["input"] / gain,
            "null_at_end": at_end["spacing_error"] - at_end["input"] / gain, "drift_at_end": at_end["drift"]}


def block_figures(context, folder, workers=2):
    """The block run on ideal clocks: per pair the nominal gain, null and products' null sum, the averagers'
    step figures in both modes, and the mismatched nulls in both chop states."""
    context = clock_path.cell_context(context)
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        quiet, fast = pool.map(lambda detfast: averager_step(context, folder / "steps", detfast), (0, 1))
    nominal = ideal_clock_pairs(context, folder / "nominal", workers, mismatched=False)
    chopped = [ideal_clock_pairs(context, folder / f"mismatch_chop{chop}", workers, chop=chop) for chop in (0, 1)]
    return {"nominal": nominal, "quiet": quiet, "fast": fast, "chop": chopped}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--wire-scale", type=float, default=1.0, help="every wire load times this (2 in the wire-load study)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--path", action="store_true",
                        help="also the nulls on the real clock path at zero skew with the fixed-seed mismatch")
    parser.add_argument("--settled", action="store_true",
                        help=f"only the fine null at zero skew from one {SETTLED_STOP * 1e9:g} ns run and a fit of its "
                             "settling, nominal devices")
    parser.add_argument("--hold", action="store_true",
                        help="only the averagers' hold through one word of DETCLR, alone and with a CHOP flip")
    arguments = parser.parse_args()
    started = kit.cpu_seconds()
    context = kit.Context.create(arguments.corner, arguments.folder, wire_scale=arguments.wire_scale)
    folder = Path(arguments.folder or kit.ROOT / "build" / "clocking" / f"detector_{context.run_name}")
    if arguments.hold:
        found = clear_hold(context, folder / "hold", workers=min(arguments.workers, 3))
        start, release = HOLD_CLEAR
        print(f"corner {context.corner.name}, schematic, nominal detector on ideal clocks at +2 ps, DETCLR from "
              f"{start * 1e9:g} to {release * 1e9:g} ns, against the same run without it, up to "
              f"{HOLD_AFTER * 1e9:g} ns after the release")
        print(f"{'case':>10} {'pair':>7} {'held mV':>8} {'after mV':>8} {'after ps':>8} {'comparator mV':>13}")
        for (case, pair), values in found.items():
            gain = EXPECTED_GAIN_V_PER_S[pair] * context.corner.vdd / 0.7
            print(f"{case:>10} {pair:>7} {values['held'] * 1e3:8.3f} {values['averager'] * 1e3:8.3f} "
                  f"{values['averager'] / gain * 1e12:8.3f} {values['comparator'] * 1e3:13.3f}")
        print(f"cpu_s = {kit.cpu_seconds() - started:.1f}")
        return
    if arguments.settled:
        found = settled_null(context, folder, arguments.workers)
        print(f"corner {context.corner.name}, schematic, nominal devices, zero bench skew, one {SETTLED_STOP * 1e9:g} ns run, "
              f"gain {found['gain'] * 1e-9:.3f} mV/ps from ideal clocks")
        print(f"settled_null_ps = {found['null'] * 1e12:.3f}   (fit after {SETTLED_FIT_START * 1e9:g} ns, "
              f"time constant {found['tau'] * 1e9:.1f} ns, budget ±{NULL_BUDGET_PS})")
        print(f"null_at_{STOP * 1e9:g}ns_ps = {found['null_at_stop'] * 1e12:.3f}   (the block run's reading)")
        print(f"cpu_s = {kit.cpu_seconds() - started:.1f}")
        return
    found = block_figures(context, folder, arguments.workers)
    print(f"corner {context.corner.name}, schematic, detector alone on ideal clocks ({IDEAL_EDGE * 1e12:g} ps edges), "
          f"each pair's own error at {IDEAL_SKEWS_PS[0]:g} and {IDEAL_SKEWS_PS[1]:g} ps, {IDEAL_STOP * 1e9:g} ns, "
          f"settled value fitted after {IDEAL_FIT_START * 1e9:g} ns; ripple and settling from +8 ps steps of "
          f"{AVERAGER_STOP * 1e9:g} ns from zero differential, nominal devices")
    print(f"{'pair':>7} {'gain mV/ps':>10} {'null ps':>8} {'xor+xnor ps':>11} {'quiet mV':>9} {'fast mV':>8} "
          f"{'quiet pole ns':>13} {'fast pole ns':>12} {'fast 1% ns':>10} {'offset0 ps':>10} {'offset1 ps':>10} "
          f"{'offset ps':>9} {'cm V':>6}")
    for pair in PAIRS:
        nominal, quiet, fast = found["nominal"][pair], found["quiet"][pair], found["fast"][pair]
        offsets = [chopped[pair]["null"] * 1e12 for chopped in found["chop"]]
        print(f"{pair:>7} {nominal['gain'] * 1e-9:10.3f} {nominal['null'] * 1e12:8.3f} {nominal['products'] * 1e12:11.3f} "
              f"{quiet[2] * 1e3:9.3f} {fast[2] * 1e3:8.3f} {quiet[0] * 1e9:13.2f} {fast[0] * 1e9:12.2f} "
              f"{fast[1] * 1e9:10.1f} {offsets[0]:10.3f} {offsets[1]:10.3f} {numpy.mean(offsets):9.3f} "
              f"{nominal['common']:6.3f}")
    print("offset0 and offset1: fixed-seed mismatch of xlane.xdet, CHOP low and high, read ahead of the followers; "
          "offset: their mean, which the loop holds")
    for pair in PAIRS:
        nominal = found["nominal"][pair]
        quiet_ripple = found["quiet"][pair][2] * 1e3
        print(f"{pair}_gain_mv_per_ps = {nominal['gain'] * 1e-9:.3f}   {pair}_null_ps = {nominal['null'] * 1e12:.3f}   "
              f"{pair}_quiet_ripple_mv = {quiet_ripple:.3f}   (at most {RIPPLE_BUDGET_MV})")
    if arguments.path:
        begun = kit.cpu_seconds()
        figures = detector_figures(context, folder)
        for pair, values in figures["pairs"].items():
            print(f"{pair}_path_null_ps = {values['null_ps']:.3f}   {pair}_path_gain_mv_per_ps = {values['gain_mv_per_ps']:.3f}"
                  f"   (real clock path, fixed-seed mismatch, zero skew; ideal-clock null {values['ideal_null_ps']:.3f} ps, "
                  f"slow pole {values['slow_pole_ns']:.2f} ns, ripple {values['ripple_mv']:.3f} mV)")
        print(f"detector_figures_cpu_s = {kit.cpu_seconds() - begun:.1f}")
    print(f"cpu_s = {kit.cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    main()
