"""Block run of the quadrature detector on the real clock path: null, gain and ripple at the comparator."""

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
SAVED = ["ck0", "ck1", "ck2", "ck3", "avgp", "avgn", "xdet.m3p", "xdet.m3n"]
AVERAGER_NODES = ["m1p", "m2p", "m3p", "m1n", "m2n", "m3n", "m13", "m14", "cmavg"]
NULL_BUDGET_PS = 0.3
GAIN_FLOOR_MV_PER_PS = 5.0
RIPPLE_BUDGET_MV = 0.2
# from the tt block run: 0.324 V common mode at 0.70 V, 5.9 mV/ps
COMMON_MODE_SHARE = 0.463
EXPECTED_GAIN_V_PER_S = 5.9e9
# The detector alone on ideal clocks, quiet averager, gives its gain, its own null, its common mode
# and its slowest time constant for a few CPU seconds. The settled value comes from a fit after 8 ns.
# Against runs of 30 ns, 20 ns runs gave the gain within 0.3 % and the null within 0.035 ps at tt, ss_hot
# and ff_cold, and 16 ns runs left the fit at the edge of its grid at ss_hot and ff_cold.
IDEAL_SKEWS_PS = (-2.0, 2.0)
IDEAL_STOP = 20e-9
IDEAL_FIT_START = 8e-9
IDEAL_WINDOW = 4e-9
IDEAL_EDGE = 25e-12
# step runs of the nominal detector for the averagers' time constants and ripple
AVERAGER_STOP = 50e-9
# The run on the real clock path, at zero bench skew and the quad deck's 2 ps step, starts from the
# ideal-clock null and common mode. Its input still drifts by about 0.2 mV/ns at 12 ns, because the
# clock path's own spacing settles too, and a fit over its first 6 ns did not find where it ends.
PATH_STOP = 12e-9
# Every run of the clock path kicks the first averager stage by about 6 mV in its first nanosecond, and
# the averagers' common mode settles with them, so a restart from a run's end state settles no better
# than the first run. The settled null comes from one long run instead.
SETTLED_STOP = 40e-9
SETTLED_FIT_START = 12e-9
PATH_STEP = 2e-12
TAU_GRID = numpy.arange(1e-9, 20e-9, 0.05e-9)
# mean of the last periods where the averagers started settled, which must hold within the ripple budget
LAST_PERIODS = 4
SETTLED_TAIL_V = 0.2e-3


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
    """Half of (I-to-Q spacing less Q-to-Ib spacing), mean over periods: positive when Q is late."""
    rows = numpy.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] == 0:
        raise MeasurementError(f"spacings must be rows of four, got shape {rows.shape}")
    return float(numpy.mean((rows[:, 0] - rows[:, 1]) / 2))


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


def settled_value(centres, means):
    """Final value of a + b exp(-t / tau) fitted to means, with the best tau of TAU_GRID. Returns (a, tau).

    Averagers that start at their final value leave nothing to fit, and the best tau is then arbitrary.
    When the fitted amplitude b is within the spread of the fit's residuals, or the best tau is the
    grid's shortest (the settling is over before the first mean), the final value is the mean of the
    last LAST_PERIODS means and tau is nan."""
    centres, means = numpy.asarray(centres, dtype=float), numpy.asarray(means, dtype=float)
    if centres.size < 3 or centres.shape != means.shape or not numpy.all(numpy.isfinite(means)):
        raise MeasurementError("need three or more finite means to fit a settling")
    best = None
    for candidate in TAU_GRID:
        basis = numpy.vstack([numpy.ones_like(centres), numpy.exp(-(centres - centres[0]) / candidate)]).T
        solution, _, _, _ = numpy.linalg.lstsq(basis, means, rcond=None)
        fitted = basis @ solution
        residual = float(numpy.sum((fitted - means) ** 2))
        if best is None or residual < best[0]:
            best = (residual, candidate, solution[0], solution[1], float(numpy.ptp(means - fitted)))
    _, tau, final, amplitude, spread = best
    if abs(amplitude) <= spread or tau == TAU_GRID[0]:
        tail = means[-LAST_PERIODS:]
        if numpy.ptp(tail) > SETTLED_TAIL_V:
            raise MeasurementError(f"the means move by {numpy.ptp(tail) * 1e3:.3f} mV over the last periods, "
                                   "with no settling to fit")
        return float(numpy.mean(tail)), float("nan")
    if tau == TAU_GRID[-1]:
        raise MeasurementError(f"the settling fit ended at the grid's edge, {tau * 1e9:.2f} ns")
    return float(final), float(tau)


def initial_conditions(vdd, skew_s=0.0, differential=None, prefix="xdet", common=None):
    """Averagers start near where they settle: the common mode at its tt share of the supply, and the
    differential at the expected gain times the bench skew, or as given. Only the guess's error is left
    to settle."""
    common = COMMON_MODE_SHARE * vdd if common is None else common
    if differential is None:
        differential = EXPECTED_GAIN_V_PER_S * skew_s * vdd / 0.7
    half = 0.5 * differential
    values = {node: common for node in AVERAGER_NODES}
    for stage in ("m1", "m2", "m3"):
        values[f"{stage}p"] = common + half
        values[f"{stage}n"] = common - half
    nodes = [f"v({prefix}.{node})={value:.5f}" for node, value in values.items()]
    return ".ic " + " ".join(nodes + [f"v(avgp)={common + half:.5f}", f"v(avgn)={common - half:.5f}"])


def run_point(context, folder, skew_ps, mismatched):
    """One skew: returns spacing error (s), comparator input (V), ripple at the comparator and before the switches."""
    alters = clock_path.alters(context) if mismatched else []
    body = clock_path.deck(skew_ps * 1e-12, [(32, 4, 4)]) + [initial_conditions(context.corner.vdd, skew_ps * 1e-12)]
    name = f"detector_{'m' if skew_ps < 0 else 'p'}{abs(skew_ps):g}"
    text = clock_path.deck_text(context, "quad_detector bench", body, STOP, SAVED, alters=alters)
    kit.run(text, Path(folder) / name, name, timeout_s=7200)
    time_axis, waves = kit.read_wrdata(Path(folder) / name / "waves.txt", len(SAVED))
    return measure(time_axis, waves, context.corner.vdd)


def measure(time_axis, waves, vdd, stop=STOP):
    clocks, (avgp, avgn, m3p, m3n) = waves[:4], waves[4:]
    start = stop - WINDOW
    offs = [clock_path.turn_off_times(time_axis, wave, vdd, start - clock_path.PERIOD, stop) for wave in clocks]
    rows = clock_path.spacings(offs)
    inside = (time_axis >= start) & (time_axis <= stop)
    comparator = numpy.asarray(avgp) - numpy.asarray(avgn)
    averager = numpy.asarray(m3p) - numpy.asarray(m3n)
    early = window_mean(time_axis, comparator, start - WINDOW, start)
    late = window_mean(time_axis, comparator, start, stop)
    return {"spacing_error": spacing_error(rows), "input": late, "drift": late - early,
            "averager_input": window_mean(time_axis, averager, start, stop),
            "ripple_comparator": detrended_span(time_axis[inside], comparator[inside]),
            "ripple_averager": detrended_span(time_axis[inside], averager[inside]),
            "common_mode": window_mean(time_axis, m3p, start, stop)}


def characterize(context, folder, mismatched, skews=SKEWS_PS, workers=2):
    context = clock_path.cell_context(context)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda skew: run_point(context, folder, skew, mismatched), skews))
    gain, nulls, errors = detector_line([(result["spacing_error"], result["input"]) for result in results])
    return gain, nulls, results


def ideal_clock_deck(context, skew_ps, differential=None, detfast=0, stop=IDEAL_STOP, mismatched=True):
    """The detector alone on ideal clocks (Q late by skew_ps), by default with its lane mismatch and the
    quiet averager."""
    vdd = context.corner.vdd
    lines = ["Vsupply vdd 0 {vdd}", "Vdetcal detcal 0 0", f"Vdetfast detfast 0 {{{detfast}*vdd}}"]
    for k, phase in enumerate(["cki", "ckq", "ckib", "ckqb"]):
        delay = clock_path.FIRST_FALL + k * clock_path.UI + (skew_ps * 1e-12 if phase in ("ckq", "ckqb") else 0.0)
        high = clock_path.PERIOD / 2 - IDEAL_EDGE
        lines += [f"V{phase} {phase}_src 0 PULSE(0 {{vdd}} {delay * 1e12:.3f}p {IDEAL_EDGE * 1e12:g}p {IDEAL_EDGE * 1e12:g}p "
                  f"{high * 1e12:g}p {clock_path.PERIOD * 1e12:g}p)", f"R{phase} {phase}_src {phase} 200"]
    lines += ["xdet cki ckib ckq ckqb detcal detfast avgp avgn avgcm vdd 0 quad_detector",
              "Cavgp avgp 0 {2f*cap_scale}", "Cavgn avgn 0 {2f*cap_scale}",
              initial_conditions(vdd, skew_ps * 1e-12, differential)]
    alters = mismatch.alter_lines(context.netlist, {"xdet": ("quad_detector", "xlane.xdet")}) if mismatched else []
    return "\n".join([f"* detector on ideal clocks, skew {skew_ps:+g} ps, {context.corner.name}", context.deck_head(),
                      lane_deck.OPTIONS, *lines, f".tran 2p {stop * 1e12:.0f}p 0 2p",
                      ".save v(avgp) v(avgn) v(xdet.m3p) v(xdet.m3n)", ".control", *alters, "run",
                      "wrdata ideal.txt v(avgp)-v(avgn) (v(xdet.m3p)+v(xdet.m3n))/2 v(xdet.m3p)-v(xdet.m3n)",
                      ".endc"]) + "\n"


def averager_step(context, folder, detfast, skew_ps=8.0):
    """Nominal detector on ideal clocks from zero differential to the skew's value: the slowest time
    constant (s) fitted after 8 ns, the time (s) until the one-period mean stays within 1 % of the
    settled value, and the ripple (V) peak to peak at the comparator inputs over the last nanosecond."""
    name = f"averager_{'fast' if detfast else 'quiet'}"
    kit.run(ideal_clock_deck(clock_path.cell_context(context), skew_ps, differential=0.0, detfast=detfast,
                             stop=AVERAGER_STOP, mismatched=False), Path(folder) / name, name, timeout_s=3600)
    time_axis, (differential, _, _) = kit.read_wrdata(Path(folder) / name / "ideal.txt", 3)
    centres, means = period_means(time_axis, differential, 0.0, AVERAGER_STOP)
    final, tau = settled_value(centres[centres >= IDEAL_FIT_START], means[centres >= IDEAL_FIT_START])
    outside = numpy.nonzero(numpy.abs(means - final) > 0.01 * abs(final))[0]
    settle = centres[outside[-1] + 1] if outside.size and outside[-1] + 1 < centres.size else centres[0]
    last = time_axis >= AVERAGER_STOP - 1e-9
    return tau, settle, detrended_span(time_axis[last], differential[last])


def ideal_clock_line(context, folder, workers=1, stop=IDEAL_STOP, mismatched=True):
    """The detector alone on ideal clocks: gain at the comparator inputs (V/s), the null (s) and gain (V/s)
    of the averagers ahead of the level shift, from the settled inputs at two skews, and the common mode (V).
    The null is taken ahead of the followers because the comparator trim covers their offset. A stop before
    IDEAL_STOP takes the mean of the last window instead of the fit, which leaves the gain within about 2 %
    and the null unsettled."""
    context = clock_path.cell_context(context)

    def settled(time_axis, wave):
        if stop < IDEAL_STOP:
            return window_mean(time_axis, wave, stop - IDEAL_WINDOW / 2, stop)
        return settled_value(*period_means(time_axis, wave, IDEAL_FIT_START, stop))[0]

    def point(skew):
        name = f"ideal_{'m' if skew < 0 else 'p'}{abs(skew):g}"
        kit.run(ideal_clock_deck(context, skew, stop=stop, mismatched=mismatched), Path(folder) / name, name,
                timeout_s=3600)
        time_axis, (comparator, common, averager) = kit.read_wrdata(Path(folder) / name / "ideal.txt", 3)
        return (skew * 1e-12, settled(time_axis, comparator), settled(time_axis, averager),
                window_mean(time_axis, common, stop - IDEAL_WINDOW / 2, stop))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        points = list(pool.map(point, IDEAL_SKEWS_PS))
    gain, _, _ = detector_line([(point[0], point[1]) for point in points])
    averager_gain, nulls, _ = detector_line([(point[0], point[2]) for point in points])
    return gain, float(numpy.mean(nulls)), float(numpy.mean([point[3] for point in points])), averager_gain


def path_null(context, folder, averager_gain, ideal_null, common):
    """Null (s) of the averagers on the real clock path with the fixed-seed mismatch: one run at zero bench
    skew, the averagers started at the ideal-clock null and common mode."""
    vdd = context.corner.vdd
    body = clock_path.deck(0.0, [(32, 4, 4)]) + [initial_conditions(vdd, differential=-averager_gain * ideal_null,
                                                                    common=common)]
    text = clock_path.deck_text(context, "quad_detector null", body, PATH_STOP, SAVED, step_s=PATH_STEP,
                                alters=clock_path.alters(context), save_only=True)
    kit.run(text, Path(folder) / "path", "path", timeout_s=7200)
    time_axis, waves = kit.read_wrdata(Path(folder) / "path" / "waves.txt", len(SAVED))
    found = measure(time_axis, waves, vdd, PATH_STOP)
    return found["spacing_error"] - found["averager_input"] / averager_gain, found


def detector_figures(context, folder):
    """Gain in mV per ps of spacing error and the null in ps, with the fixed-seed mismatch of the detector,
    both qbufs, the clkbufs and the detector comparator.

    The gain, a first null and the common mode come from the detector alone on ideal clocks, which
    costs little. The null then comes from one run of the whole clock path at zero skew, started there."""
    context = clock_path.cell_context(context)
    folder = Path(folder) / "detector_mismatch"
    gain, ideal_null, common, averager_gain = ideal_clock_line(context, folder, workers=2)
    null, found = path_null(context, folder, averager_gain, ideal_null, common)
    return {"gain_mv_per_ps": gain * 1e3 * 1e-12, "null_ps": null * 1e12, "ideal_null_ps": ideal_null * 1e12,
            "drift_mv": found["drift"] * 1e3}


def settled_null(context, folder, workers=2):
    """The null at zero skew, nominal devices, from one SETTLED_STOP run of the clock path and a fit of its
    comparator input's settling after SETTLED_FIT_START. The gain comes from the nominal detector alone on
    ideal clocks. Returns the gain (V/s), the settled null and time constant (s), and the null the block
    run's last-nanosecond reading gives at STOP and at the end of this run (s)."""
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--wire-scale", type=float, default=1.0, help="every wire load times this (2 in the wire-load study)")
    parser.add_argument("--mismatch", action="store_true", help="fixed-seed mismatch of the lane instances")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--averagers", action="store_true",
                        help="only the fast and quiet averagers' step runs on ideal clocks, nominal devices")
    parser.add_argument("--settled", action="store_true",
                        help=f"only the null at zero skew from one {SETTLED_STOP * 1e9:g} ns run and a fit of its settling, "
                             "nominal devices")
    arguments = parser.parse_args()
    started = kit.cpu_seconds()
    context = kit.Context.create(arguments.corner, arguments.folder, wire_scale=arguments.wire_scale)
    folder = Path(arguments.folder or kit.ROOT / "build" / "clocking" / f"detector_{context.run_name}")
    if arguments.averagers:
        print(f"corner {context.corner.name}, schematic, nominal detector on ideal clocks ({IDEAL_EDGE * 1e12:g} ps "
              f"edges), +8 ps, averagers from zero differential, {AVERAGER_STOP * 1e9:g} ns")
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            found = dict(zip(("quiet", "fast"), pool.map(lambda fast: averager_step(context, folder, fast), (0, 1))))
        for mode, (tau, settle, ripple) in found.items():
            print(f"{mode}_slowest_pole_ns = {tau * 1e9:.2f}   {mode}_settle_1pct_ns = {settle * 1e9:.1f}   "
                  f"{mode}_ripple_mv = {ripple * 1e3:.3f}")
        print(f"cpu_s = {kit.cpu_seconds() - started:.1f}")
        return
    if arguments.settled:
        found = settled_null(context, folder, arguments.workers)
        print(f"corner {context.corner.name}, schematic, nominal devices, zero bench skew, one {SETTLED_STOP * 1e9:g} ns run, "
              f"gain {found['gain'] * 1e-9:.3f} mV/ps from ideal clocks")
        print(f"settled_null_ps = {found['null'] * 1e12:.3f}   (fit after {SETTLED_FIT_START * 1e9:g} ns, "
              f"time constant {found['tau'] * 1e9:.1f} ns, budget ±{NULL_BUDGET_PS})")
        print(f"null_at_{STOP * 1e9:g}ns_ps = {found['null_at_stop'] * 1e12:.3f}   (the block run's reading)")
        print(f"null_at_{SETTLED_STOP * 1e9:g}ns_ps = {found['null_at_end'] * 1e12:.3f}   "
              f"(input still moving {found['drift_at_end'] * 1e3:.3f} mV/ns)")
        print(f"cpu_s = {kit.cpu_seconds() - started:.1f}")
        return
    gain, nulls, results = characterize(context, folder, arguments.mismatch, workers=arguments.workers)

    drawn = "fixed-seed mismatch" if arguments.mismatch else "nominal devices"
    print(f"corner {context.corner.name}, schematic, {drawn}, qbufs at F = 32 with four coarse cells each, "
          f"{STOP * 1e9:g} ns with the averagers started near their final values, last {WINDOW * 1e9:g} ns measured")
    print(f"{'skew ps':>8} {'error ps':>9} {'input mV':>9} {'drift mV':>9} {'null ps':>8} {'ripple mV':>10} "
          f"{'before sw mV':>13} {'cm V':>6}")
    for skew, result, null in zip(SKEWS_PS, results, nulls):
        print(f"{skew:8.1f} {result['spacing_error'] * 1e12:9.3f} {result['input'] * 1e3:9.3f} "
              f"{result['drift'] * 1e3:9.3f} {null * 1e12:8.3f} {result['ripple_comparator'] * 1e3:10.3f} "
              f"{result['ripple_averager'] * 1e3:13.3f} {result['common_mode']:6.3f}")
    print(f"gain_mv_per_ps = {gain * 1e-9:.3f}   (at least {GAIN_FLOOR_MV_PER_PS})")
    print(f"null_ps = {max((null * 1e12 for null in nulls), key=abs):.3f}   (worst of the three, within ±{NULL_BUDGET_PS})")
    print(f"ripple_mv = {max(result['ripple_averager'] for result in results) * 1e3:.3f}   "
          f"(before the output switches, at most {RIPPLE_BUDGET_MV})")
    print(f"comparator_input_ripple_mv = {max(result['ripple_comparator'] for result in results) * 1e3:.3f}   "
          "(kickback included)")
    print(f"cpu_s = {kit.cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    main()
