"""Block run of the quadrature detector on the real clock path: null, gain and ripple at the comparator."""

import argparse
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from benches.blocks import clock_path
from benches.blocks.qbuf import MeasurementError
from simulation import kit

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


def initial_conditions(vdd, skew_s=0.0):
    """Averagers start near where they settle: the common mode at its tt share of the supply, and the
    differential at the expected gain times the bench skew. Only the guess's error is left to settle."""
    common = COMMON_MODE_SHARE * vdd
    half = 0.5 * EXPECTED_GAIN_V_PER_S * skew_s * vdd / 0.7
    values = {node: common for node in AVERAGER_NODES}
    for stage in ("m1", "m2", "m3"):
        values[f"{stage}p"] = common + half
        values[f"{stage}n"] = common - half
    nodes = [f"v(xdet.{node})={value:.5f}" for node, value in values.items()]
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


def measure(time_axis, waves, vdd):
    clocks, (avgp, avgn, m3p, m3n) = waves[:4], waves[4:]
    start, stop = STOP - WINDOW, STOP
    offs = [clock_path.turn_off_times(time_axis, wave, vdd, start - clock_path.PERIOD, stop) for wave in clocks]
    rows = clock_path.spacings(offs)
    inside = (time_axis >= start) & (time_axis <= stop)
    comparator = numpy.asarray(avgp) - numpy.asarray(avgn)
    averager = numpy.asarray(m3p) - numpy.asarray(m3n)
    early = window_mean(time_axis, comparator, start - WINDOW, start)
    late = window_mean(time_axis, comparator, start, stop)
    return {"spacing_error": spacing_error(rows), "input": late, "drift": late - early,
            "ripple_comparator": detrended_span(time_axis[inside], comparator[inside]),
            "ripple_averager": detrended_span(time_axis[inside], averager[inside]),
            "common_mode": window_mean(time_axis, m3p, start, stop)}


def characterize(context, folder, mismatched, skews=SKEWS_PS, workers=2):
    context = clock_path.cell_context(context)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda skew: run_point(context, folder, skew, mismatched), skews))
    gain, nulls, errors = detector_line([(result["spacing_error"], result["input"]) for result in results])
    return gain, nulls, results


def detector_figures(context, folder):
    """Gain in mV per ps of spacing error and the null in ps, with the fixed-seed mismatch of the detector,
    both qbufs, the clkbufs and the detector comparator."""
    # Two points on the line give both figures, so no run is made at zero skew
    gain, nulls, _ = characterize(context, Path(folder) / "detector_mismatch", True, skews=[2.0, -2.0])
    return {"gain_mv_per_ps": gain * 1e3 * 1e-12, "null_ps": float(numpy.mean(nulls)) * 1e12}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--wire-scale", type=float, default=1.0, help="every wire load times this (2 in the wire-load study)")
    parser.add_argument("--mismatch", action="store_true", help="fixed-seed mismatch of the lane instances")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time")
    arguments = parser.parse_args()
    started = kit.cpu_seconds()
    context = kit.Context.create(arguments.corner, arguments.folder, wire_scale=arguments.wire_scale)
    folder = Path(arguments.folder or kit.ROOT / "build" / "clocking" / f"detector_{context.run_name}")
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
