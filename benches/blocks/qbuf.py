"""Block run of the quadrature buffer against its fine and coarse codes."""

import argparse
from pathlib import Path

import numpy

from simulation import kit

PERIOD = 500e-12
EDGE = 25e-12
SOURCE_OHMS = 200
WARMUP_PERIODS = 2
FINE_MAX = 63
COARSE_CELLS = 8
CENTER_COARSE = 4
DUTY_MAX = 63
CENTER_DUTY = 32
DETECTOR_INPUT_FF = 1.0
SWITCH_GATE_FF = 1.5
COMPARATOR_CLOCK_FF = 10.5
TABLE_CODES = [0, 1, 31, 32, 62, 63]

# the bench clock starts its rise at 100 ps; codes change 60 ps before that, when both tuned nodes are settled
SOURCE_DELAY = 100e-12
CODE_CHANGE = 40e-12


class MeasurementError(ValueError):
    pass


def crossings(time, wave, level, direction):
    """Times at which wave crosses level going up ("rise") or down ("fall"), linearly interpolated."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasurementError(f"time and wave must be equal 1-D arrays, got {time.shape} and {wave.shape}")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(wave))):
        raise MeasurementError("waveform holds NaN or infinity")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"direction must be rise or fall, not {direction!r}")

    above = wave >= level
    if direction == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(edges, start, limit):
    """The first edge in [start, start + limit); a missing edge is an error, never a default."""
    edges = numpy.asarray(edges, dtype=float)
    found = edges[(edges >= start) & (edges < start + limit)]
    if found.size == 0:
        raise MeasurementError(f"no edge within {limit * 1e12:.0f} ps after {start * 1e12:.1f} ps")
    return float(found[0])


def fine_bits(code):
    if not isinstance(code, (int, numpy.integer)) or not 0 <= code <= FINE_MAX:
        raise ValueError(f"fine code {code!r} outside 0..{FINE_MAX}")
    return {f"FINE{bit}": (int(code) >> bit) & 1 for bit in range(6)}


def coarse_bits(cells):
    if not isinstance(cells, (int, numpy.integer)) or not 0 <= cells <= COARSE_CELLS:
        raise ValueError(f"coarse count {cells!r} outside 0..{COARSE_CELLS}")
    return {f"COARSE{cell}": int(cell < cells) for cell in range(COARSE_CELLS)}


def duty_bits(code):
    if not isinstance(code, (int, numpy.integer)) or not 0 <= code <= DUTY_MAX:
        raise ValueError(f"duty code {code!r} outside 0..{DUTY_MAX}")
    return {f"DUTY{bit}": (int(code) >> bit) & 1 for bit in range(6)}


def control_sources(settings):
    """PWL sources that hold each (fine, coarse) or (fine, coarse, duty) setting for one period, switching
    while the buffer is quiet. The duty code is 32 where a setting leaves it out."""
    names = ([f"FINE{bit}" for bit in range(5, -1, -1)] + [f"COARSE{cell}" for cell in range(7, -1, -1)]
             + [f"DUTY{bit}" for bit in range(5, -1, -1)])
    levels = []
    for setting in settings:
        fine, coarse = setting[:2]
        duty = setting[2] if len(setting) > 2 else CENTER_DUTY
        bits = fine_bits(fine) | coarse_bits(coarse) | duty_bits(duty)
        levels.append([bits[name] for name in names])
    lines = []
    for column, name in enumerate(names):
        points = [f"0 {{{levels[0][column]}*vdd}}"]
        for index in range(1, len(settings)):
            at = (WARMUP_PERIODS + index) * PERIOD + CODE_CHANGE
            points += [f"{at * 1e12:.1f}p {{{levels[index - 1][column]}*vdd}}",
                       f"{at * 1e12 + 10:.1f}p {{{levels[index][column]}*vdd}}"]
        lines.append(f"V{name.lower()} {name.lower()} 0 PWL({' '.join(points)})")
    return lines, [name.lower() for name in names]


def bench(settings):
    """One buffer from the bench clock, each output loaded with a clkbuf and a detector input.

    The Q buffer is the same cell, so its delay at 63 - F is read from the same sweep."""
    width = PERIOD / 2 - EDGE
    lines = ["Vsupply vdd 0 {vdd}", "Vqbuf vdd_q 0 {vdd}", "Vhold hold 0 0",
             f"Vclkp src_p 0 PULSE(0 {{vdd}} {SOURCE_DELAY * 1e12:.1f}p 25p 25p {width * 1e12:.1f}p 500p)",
             f"Vclkn src_n 0 PULSE({{vdd}} 0 {SOURCE_DELAY * 1e12:.1f}p 25p 25p {width * 1e12:.1f}p 500p)",
             f"Rclkp src_p inp {SOURCE_OHMS}", f"Rclkn src_n inn {SOURCE_OHMS}"]
    sources, pins = control_sources(settings)
    lines += sources
    lines.append(f"Xdut inp inn outp outn {' '.join(pins)} vdd_q 0 qbuf")
    for output in ("outp", "outn"):
        lines += [f"Xck_{output} {output} hold ck_{output} ckb_{output} cmp_{output} vdd 0 clkbuf",
                  f"Cdet_{output} {output} 0 {{{DETECTOR_INPUT_FF}f*cap_scale}}",
                  f"Cth_{output} ck_{output} 0 {{{SWITCH_GATE_FF}f*cap_scale}}",
                  f"Cthb_{output} ckb_{output} 0 {{{SWITCH_GATE_FF}f*cap_scale}}",
                  f"Ccmp_{output} cmp_{output} 0 {{{COMPARATOR_CLOCK_FF}f*cap_scale}}"]
        for net in (output, f"ck_{output}", f"ckb_{output}", f"cmp_{output}"):
            lines.append(f"Cw_{net} {net} 0 {{0.15f*cap_scale*wire_scale}}")
    for net in ("inp", "inn") + tuple(pins):
        lines.append(f"Cw_{net} {net} 0 {{0.15f*cap_scale*wire_scale}}")
    return "\n".join(lines) + "\n"


def sweep(context, settings, folder, name, wire_scale, probes):
    """One transient through the settings; returns the time axis, the probed waves and the buffer's current."""
    stop = (WARMUP_PERIODS + len(settings)) * PERIOD + 300e-12
    start = (WARMUP_PERIODS - 1) * PERIOD
    vectors = " ".join(f"v({probe})" for probe in probes)
    deck = "\n".join([f"* qbuf code sweep, {context.corner.name}", context.deck_head(wire_scale), bench(settings),
                      f".tran 1p {stop * 1e12:.0f}p {start * 1e12:.0f}p 1p",
                      f".meas tran qbuf_current avg i(Vqbuf) from={start * 1e12:.0f}p to={stop * 1e12:.0f}p",
                      ".control", "run", f"wrdata qbuf_waves.txt {vectors}", ".endc"])
    folder = Path(folder)
    log = kit.run(deck, folder, name, 3600, ["qbuf_current"])
    time, waves = kit.read_wrdata(folder / "qbuf_waves.txt", len(probes))
    return time, waves, -kit.measures(log)["qbuf_current"]


def simulate(context, settings, folder, name="qbuf_codes", wire_scale=None):
    """One transient through the (fine, coarse) or (fine, coarse, duty) settings; returns the edge delays of
    each in seconds and the buffer's supply current."""
    time, waves, current = sweep(context, settings, folder, name, wire_scale, ["outp", "outn"])
    return edge_table(time, waves, len(settings), context.corner.vdd), current


def simulate_duty(context, settings, folder, wire_scale=None):
    """As simulate, with the edge delays of the buffer outputs and of the clkbufs' CK outputs, whose fall
    turns the T/H switch off."""
    time, waves, current = sweep(context, settings, folder, "qbuf_duty", wire_scale,
                                 ["outp", "outn", "ck_outp", "ck_outn"])
    vdd = context.corner.vdd
    return edge_table(time, waves[:2], len(settings), vdd), edge_table(time, waves[2:], len(settings), vdd), current


def edge_table(time, waves, entries, vdd):
    """Rise and fall delay of both outputs for each setting, from the bench source midpoints.

    OUTP rises after the source rise and OUTN after the source fall."""
    half = vdd / 2
    edges = {(output, direction): crossings(time, wave, half, direction)
             for output, wave in zip(("p", "n"), waves) for direction in ("rise", "fall")}
    table = []
    for index in range(entries):
        source_rise = (WARMUP_PERIODS + index) * PERIOD + SOURCE_DELAY + EDGE / 2
        source_fall = source_rise + PERIOD / 2
        row = {}
        for side, (up_at, down_at) in (("p", (source_rise, source_fall)), ("n", (source_fall, source_rise))):
            row[f"{side}_rise"] = first_after(edges[(side, "rise")], up_at, PERIOD / 2) - up_at
            row[f"{side}_fall"] = first_after(edges[(side, "fall")], down_at, PERIOD / 2) - down_at
        table.append(row)
    return table


def fine_settings():
    """Every fine code at the center coarse setting. A code that switches three or more bits is held for a
    second period, because a bank node that was off for many periods has drifted and its charge moves the
    first edge after the switch by up to 0.08 ps at ss_hot."""
    settings = []
    for code in range(FINE_MAX + 1):
        if code and (code ^ (code - 1)).bit_count() >= 3:
            settings.append((code, CENTER_COARSE))
        settings.append((code, CENTER_COARSE))
    return settings


def settled(settings, rows):
    """The last row of each setting, in first-seen order."""
    found = {}
    for setting, row in zip(settings, rows):
        found[setting] = row
    return list(found.values())


def coarse_settings():
    return [(fine, cells) for cells in range(COARSE_CELLS + 1) for fine in (0, FINE_MAX)]


def worst_step(values):
    steps = numpy.diff(numpy.asarray(values, dtype=float))
    if steps.size == 0:
        raise MeasurementError("need at least two codes for a step")
    return float(numpy.max(numpy.abs(steps))), float(numpy.min(steps))


def mismatch_percent(rise_change, fall_change):
    """Difference of the rise and fall corrections in percent of their mean."""
    mean = (rise_change + fall_change) / 2
    if abs(mean) < 1e-15:
        raise MeasurementError("no correction to compare rise and fall against")
    return 100 * abs(rise_change - fall_change) / abs(mean)


def figures(fine_rows, coarse_rows):
    """I on (F, n) and Q on (63 - F, 8 - n); the relative skew is I late minus Q late, on OUTP edges."""
    results = {}
    for edge in ("rise", "fall"):
        delay = numpy.array([row[f"p_{edge}"] for row in fine_rows])
        skew = delay - delay[::-1]
        largest, least = worst_step(skew)
        results[f"relative_fine_step_{edge}_ps"] = 1e12 * largest
        results[f"least_fine_step_{edge}_ps"] = 1e12 * least
        results[f"fine_range_{edge}_ps"] = 1e12 * (skew[-1] - skew[0])

    coarse = {(fine, cells): row for (fine, cells), row in zip(coarse_settings(), coarse_rows)}

    def skew(fine, cells, edge):
        return coarse[(fine, cells)][f"p_{edge}"] - coarse[(FINE_MAX - fine, COARSE_CELLS - cells)][f"p_{edge}"]

    ratios = []
    for cells in range(COARSE_CELLS):
        span = skew(FINE_MAX, cells, "fall") - skew(0, cells, "fall")
        for fine in (0, FINE_MAX):
            ratios.append((skew(fine, cells + 1, "fall") - skew(fine, cells, "fall")) / span)
    results["coarse_to_fine_ratio"] = max(ratios)
    results["least_coarse_to_fine_ratio"] = min(ratios)

    center = (skew(0, CENTER_COARSE, "fall") + skew(FINE_MAX, CENTER_COARSE, "fall")) / 2
    early = skew(0, 0, "fall") - center
    late = skew(FINE_MAX, COARSE_CELLS, "fall") - center
    results["range_early_ps"] = 1e12 * early
    results["range_late_ps"] = 1e12 * late
    results["total_relative_range_ps"] = 1e12 * min(-early, late)

    results["mismatch_fine_pct"] = mismatch_percent(results["fine_range_rise_ps"], results["fine_range_fall_ps"])
    total = {edge: skew(FINE_MAX, COARSE_CELLS, edge) - skew(0, 0, edge) for edge in ("rise", "fall")}
    results["mismatch_total_pct"] = mismatch_percent(total["rise"], total["fall"])

    # OUTP high time, and the I fall to Ib fall spacing, each against half a period
    results["duty_error_ps"] = 1e12 * max((row["p_fall"] - row["p_rise"] for row in fine_rows), key=abs)
    results["i_to_ib_error_ps"] = 1e12 * max((row["n_fall"] - row["p_fall"] for row in fine_rows), key=abs)
    return results


BUDGETS = {
    "relative_fine_step_rise_ps": ("ps", "<= 0.5 at ss_hot"),
    "least_fine_step_rise_ps": ("ps", "> 0, monotonic"),
    "fine_range_rise_ps": ("ps", "for reference"),
    "relative_fine_step_fall_ps": ("ps", "<= 0.5 at ss_hot"),
    "least_fine_step_fall_ps": ("ps", "> 0, monotonic"),
    "fine_range_fall_ps": ("ps", "for reference"),
    "coarse_to_fine_ratio": ("", "<= 0.45"),
    "least_coarse_to_fine_ratio": ("", "for reference"),
    "range_early_ps": ("ps", "for reference"),
    "range_late_ps": ("ps", "for reference"),
    "total_relative_range_ps": ("ps", ">= 20 each way at ff_cold, 24 planned"),
    "mismatch_fine_pct": ("%", "<= 5"),
    "mismatch_total_pct": ("%", "<= 5"),
    "duty_error_ps": ("ps", "<= 0.5"),
    "i_to_ib_error_ps": ("ps", "<= 0.5"),
    "qbuf_power_uw": ("uW", "about 1000 for both qbufs, four clkbufs, T/H and detector at tt"),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--wire-scale", type=float, default=1.0)
    parser.add_argument("--sampled-edge", action="store_true",
                        help="the T/H turn-off table with the fixed-seed mismatch, on the lane's clock path")
    parser.add_argument("--duty", action="store_true",
                        help="the duty bank: every duty code at F = 32 and four coarse cells, nominal devices")
    arguments = parser.parse_args()
    if arguments.sampled_edge:
        print_sampled_edge(arguments)
        return
    if arguments.duty:
        print_duty(arguments)
        return
    context = kit.Context.create(arguments.corner, arguments.folder, ["qbuf", "clkbuf"], wire_scale=arguments.wire_scale)
    folder = Path(arguments.folder or context.folder) / "qbuf"

    fine = fine_settings()
    rows, current = simulate(context, fine + coarse_settings(), folder, wire_scale=arguments.wire_scale)
    fine_rows, coarse_rows = settled(fine, rows[:len(fine)]), rows[len(fine):]

    print(f"corner {context.corner.name}, schematic, wire_scale {arguments.wire_scale:g}, outputs loaded with clkbufs, "
          f"{SWITCH_GATE_FF} fF switch gates and {COMPARATOR_CLOCK_FF} fF comparator clocks")
    print("delay from the bench clock midpoint to the output midpoint, ps")
    print(f"{'fine':>5} {'coarse':>7} {'OUTP rise':>10} {'OUTP fall':>10} {'OUTN rise':>10} {'OUTN fall':>10}")
    shown = [(code, CENTER_COARSE, fine_rows[code]) for code in TABLE_CODES]
    shown += [(fine, cells, row) for (fine, cells), row in zip(coarse_settings(), coarse_rows)]
    for fine, cells, row in shown:
        print(f"{fine:5d} {cells:7d} " + " ".join(f"{row[key] * 1e12:10.2f}" for key in
                                                 ("p_rise", "p_fall", "n_rise", "n_fall")))

    results = figures(fine_rows, coarse_rows)
    results["qbuf_power_uw"] = 1e6 * current * context.corner.vdd
    for name, value in results.items():
        unit, budget = BUDGETS[name]
        print(f"{name} = {value:.4g} {unit}   (budget {budget})")


# duty bank

def duty_settings():
    """Every duty code at F = 32 and four coarse cells, a code that switches three or more bits held twice."""
    settings = []
    for code in range(DUTY_MAX + 1):
        if code and (code ^ (code - 1)).bit_count() >= 3:
            settings.append((32, CENTER_COARSE, code))
        settings.append((32, CENTER_COARSE, code))
    return settings


def duty_skews(rows):
    """OUTP's edge less OUTN's edge, each from its own source edge, rising and falling, over the codes."""
    if len(rows) != DUTY_MAX + 1:
        raise MeasurementError(f"the duty figures need {DUTY_MAX + 1} codes, got {len(rows)}")
    return {edge: numpy.array([row[f"p_{edge}"] - row[f"n_{edge}"] for row in rows]) for edge in ("rise", "fall")}


def duty_figures(switch_rows, output_rows):
    """Figures in ps from the 64 settled rows of the duty sweep, codes 0 to 63.

    The range and steps are those of the falling-edge skew at the T/H switch clocks, whose change from
    D = 32 is the change of the I-to-Ib turn-off spacing with its sign turned. The rise and fall mismatch
    and the delay are taken at the buffer outputs, as for the fine bank."""
    results = {}
    skew = duty_skews(switch_rows)
    for edge in ("rise", "fall"):
        largest, least = worst_step(skew[edge])
        results[f"duty_step_{edge}_ps"] = 1e12 * largest
        results[f"least_duty_step_{edge}_ps"] = 1e12 * least
    fall = skew["fall"] - skew["fall"][CENTER_DUTY]
    results["duty_range_early_ps"] = 1e12 * fall[0]
    results["duty_range_late_ps"] = 1e12 * fall[-1]
    results["duty_range_each_way_ps"] = 1e12 * min(-fall[0], fall[-1])
    results["outp_fall_share"] = ((switch_rows[-1]["p_fall"] - switch_rows[0]["p_fall"])
                                  / (skew["fall"][-1] - skew["fall"][0]))

    output = duty_skews(output_rows)
    results["output_range_fall_ps"] = 1e12 * (output["fall"][-1] - output["fall"][0])
    results["output_range_rise_ps"] = 1e12 * (output["rise"][-1] - output["rise"][0])
    results["duty_mismatch_pct"] = mismatch_percent(output["rise"][-1] - output["rise"][0],
                                                    output["fall"][-1] - output["fall"][0])
    center = output_rows[CENTER_DUTY]
    results["delay_at_32_ps"] = 1e12 * numpy.mean([center[key] for key in ("p_rise", "p_fall", "n_rise", "n_fall")])
    results["i_to_ib_error_at_32_ps"] = 1e12 * (switch_rows[CENTER_DUTY]["n_fall"] - switch_rows[CENTER_DUTY]["p_fall"])
    return results


DUTY_BUDGETS = {
    "duty_step_rise_ps": ("ps", "for reference"),
    "least_duty_step_rise_ps": ("ps", "> 0, monotonic"),
    "duty_step_fall_ps": ("ps", "<= 0.3 at ss_hot"),
    "least_duty_step_fall_ps": ("ps", "> 0, monotonic"),
    "duty_range_early_ps": ("ps", "D = 0 against 32"),
    "duty_range_late_ps": ("ps", "D = 63 against 32"),
    "duty_range_each_way_ps": ("ps", ">= 4.5 duty sigmas of the corner, 6.3 at ss_hot"),
    "outp_fall_share": ("", "about 0.5, OUTP's part of the move"),
    "output_range_fall_ps": ("ps", "D = 0 to 63 at the buffer outputs"),
    "output_range_rise_ps": ("ps", "D = 0 to 63 at the buffer outputs"),
    "duty_mismatch_pct": ("%", "<= 5"),
    "delay_at_32_ps": ("ps", "mean of both edges of both outputs"),
    "i_to_ib_error_at_32_ps": ("ps", "T/H turn-offs, nominal devices"),
    "qbuf_power_uw": ("uW", "one buffer, over the sweep"),
}


def print_duty(arguments):
    started = kit.cpu_seconds()
    context = kit.Context.create(arguments.corner, arguments.folder, ["qbuf", "clkbuf"], wire_scale=arguments.wire_scale)
    folder = Path(arguments.folder or context.folder) / "qbuf_duty"
    settings = duty_settings()
    output_rows, switch_rows, current = simulate_duty(context, settings, folder, arguments.wire_scale)
    output_rows, switch_rows = settled(settings, output_rows), settled(settings, switch_rows)
    print(f"corner {context.corner.name}, schematic, nominal devices, wire_scale {arguments.wire_scale:g}, F = 32, "
          f"four coarse cells, outputs loaded with clkbufs, {SWITCH_GATE_FF} fF switch gates and "
          f"{COMPARATOR_CLOCK_FF} fF comparator clocks")
    print("delay from the bench clock midpoint to the buffer output and to the CK (T/H switch clock) midpoint, ps")
    print(f"{'duty':>5} {'OUTP rise':>10} {'OUTP fall':>10} {'OUTN rise':>10} {'OUTN fall':>10} "
          f"{'CKP fall':>10} {'CKN fall':>10}")
    for code in (0, 1, 2, 4, 8, 16, 31, 32, 33, 63):
        print(f"{code:5d} " + " ".join(f"{output_rows[code][key] * 1e12:10.2f}" for key in
                                       ("p_rise", "p_fall", "n_rise", "n_fall"))
              + " " + " ".join(f"{switch_rows[code][key] * 1e12:10.2f}" for key in ("p_fall", "n_fall")))
    results = duty_figures(switch_rows, output_rows)
    results["qbuf_power_uw"] = 1e6 * current * context.corner.vdd
    for name, value in results.items():
        unit, budget = DUTY_BUDGETS[name]
        print(f"{name} = {value:.4g} {unit}   (budget {budget})")
    print(f"cpu_s = {kit.cpu_seconds() - started:.1f}")



# sampled-edge table on the lane's clock path

# The single bits and code 63 fix the bit-weight curve. Code 31 moved it by at most 0.011 ps and cells 2 and
# 6 the coarse curve by at most 0.07 ps (ss_hot), against steps of 0.08 and 2.0 ps, so they were dropped.
EDGE_FINE_CODES = [0, 1, 2, 4, 8, 16, 32, 63]
# Fine code 32 runs at four cells a buffer, so it is also the coarse curve's middle point.
EDGE_COARSE_CELLS = [0, 8]
EDGE_WARMUP_PERIODS = 2
EDGE_HOLD_PERIODS = 2
# Codes change 130 ps into a period, after the I edges and before the Q edges, when every tuned node
# is quiet; each slice turns off exactly once in any one period.
EDGE_CODE_CHANGE = 130e-12
# A 2 ps step gave the tables of tt and ss_hot within 0.03 ps of the 1 ps ones (0.07 ps on the coarse
# cells). The fastest edges, at ff_cold and any other corner, keep 1 ps.
EDGE_STEPS = {"tt": 2e-12, "ss_hot": 2e-12}
EDGE_STEP = 1e-12


def edge_step(corner):
    return EDGE_STEPS.get(corner, EDGE_STEP)


def bench_falls(skew=0.0, first_fall=None):
    """Mid-rail falls of the bench edge that each slice samples on, slices 0 to 3, in the first period."""
    from benches.blocks import clock_path
    first = clock_path.FIRST_FALL if first_fall is None else first_fall
    return [first, first + PERIOD / 4 + skew, first + PERIOD / 2, first + 3 * PERIOD / 4 + skew]


def path_delays(turn_offs, starts, skew=0.0):
    """Per setting, the delay of each slice's turn-off after its bench edge, from the first turn-off in
    [start + one period, start + two periods). turn_offs holds the four slices' turn-off instants."""
    references = bench_falls(skew)
    table = []
    for start in starts:
        row = []
        for k in range(4):
            instant = first_after(turn_offs[k], start + PERIOD, PERIOD)
            delay = (instant - references[k]) % PERIOD
            if not 0 < delay < PERIOD / 2:
                raise MeasurementError(f"slice {k} delay {delay * 1e12:.1f} ps is not a clock path delay")
            row.append(delay)
        table.append(row)
    return numpy.array(table)


def bit_weight_curve(samples):
    """Delay against all 64 fine codes from single-bit codes and a few multi-bit ones.

    The delay is taken as a smooth function g(c) = c + k c^2 of the switched capacitance c, which is the
    sum of the set bits' own shares. Each bit's share comes from its single-bit delay through g, and k
    is fitted on the multi-bit codes. Returns the 64 delays and the worst residual of the fit."""
    from scipy.optimize import minimize_scalar
    needed = [0] + [1 << bit for bit in range(6)]
    missing = [code for code in needed if code not in samples]
    if missing:
        raise MeasurementError(f"sampled-edge table needs codes {missing}")
    single = numpy.array([samples[1 << bit] - samples[0] for bit in range(6)])
    checks = [code for code in samples if bin(code).count("1") >= 2]
    if not checks:
        raise MeasurementError("no multi-bit code to fit the compression on")
    scale = float(numpy.sum(numpy.abs(single)))
    if scale == 0:
        raise MeasurementError("the fine bank moves no edge")

    def curve(curvature):
        if abs(curvature) < 1e-9:
            shares = single
        else:
            root = numpy.sqrt(numpy.maximum(1 + 4 * curvature * single, 0))
            shares = (root - 1) / (2 * curvature)
        total = numpy.array([sum(shares[bit] for bit in range(6) if (code >> bit) & 1)
                             for code in range(FINE_MAX + 1)])
        return total + curvature * total ** 2

    def misfit(normalised):
        values = curve(normalised / scale)
        return sum((values[code] - (samples[code] - samples[0])) ** 2 for code in checks)

    best = minimize_scalar(misfit, bounds=(-0.24, 0.24), method="bounded", options={"xatol": 1e-6})
    values = curve(best.x / scale)
    residual = max(abs(values[code] - (samples[code] - samples[0])) for code in checks)
    return [float(value) for value in values], float(residual)


def edge_schedule():
    fine = [(code, CENTER_COARSE, CENTER_COARSE) for code in EDGE_FINE_CODES]
    coarse = [(32, cells, COARSE_CELLS - cells) for cells in EDGE_COARSE_CELLS]
    return fine, coarse


def duty_schedule():
    """Both buffers at each code of EDGE_DUTY_CODES, F = 32 and four coarse cells each."""
    return [(32, CENTER_COARSE, CENTER_COARSE, code, code) for code in EDGE_DUTY_CODES]


def inverse_curve(value, quadratic, cubic):
    """The u with u + quadratic u^2 + cubic u^3 = value, on the branch through zero."""
    from scipy.optimize import brentq
    reach = 4 * abs(value) + 1e-15

    def rest(u):
        return u + quadratic * u ** 2 + cubic * u ** 3 - value

    try:
        return brentq(rest, -reach, reach, xtol=1e-18)
    except ValueError as error:
        raise MeasurementError(f"the duty curve does not reach {value:.3g} near zero") from error


def duty_curve(samples):
    """Change against all 64 duty codes, from the changes {code: value} against D = 32 at the codes of
    EDGE_DUTY_CODES.

    The change is a smooth odd-leaning function g(u) = u + a u^2 + b u^3 of the load moved from the N chain
    to the P chain, u, which is the sum of each bit's own share with the sign of its change from 32. The
    shares come from the single-bit codes through g, and a and b are fitted on the multi-bit codes, because
    the keepers between the chains hold the edges together most near balance. Returns the 64 changes (the
    one at 32 is zero) and the worst residual of the fit."""
    from scipy.optimize import minimize
    singles = {bit: CENTER_DUTY ^ (1 << bit) for bit in range(6)}
    missing = [code for code in list(singles.values()) + DUTY_CHECK_CODES if code not in samples]
    if missing:
        raise MeasurementError(f"the duty curve needs codes {missing}")
    values = {code: float(value) for code, value in samples.items()}
    if not all(numpy.isfinite(list(values.values()))):
        raise MeasurementError("a duty sample is not finite")
    signs = {bit: 1.0 if (singles[bit] >> bit) & 1 else -1.0 for bit in range(6)}
    scale = sum(abs(values[singles[bit]]) for bit in range(6))
    if scale == 0:
        raise MeasurementError("the duty bank moves no edge")
    for bit in range(6):
        if values[singles[bit]] * signs[bit] * values[singles[5]] * signs[5] <= 0:
            raise MeasurementError(f"duty bit {bit} moves the edge against the others")

    def curve(parameters):
        quadratic, cubic = parameters[0] / scale, parameters[1] / scale ** 2
        shares = [signs[bit] * inverse_curve(values[singles[bit]], quadratic, cubic) for bit in range(6)]
        loads = numpy.array([sum(shares[bit] * (((code >> bit) & 1) - ((CENTER_DUTY >> bit) & 1)) for bit in range(6))
                             for code in range(DUTY_MAX + 1)])
        return loads + quadratic * loads ** 2 + cubic * loads ** 3

    def misfit(parameters):
        try:
            fitted = curve(parameters)
        except MeasurementError:
            return 1e6
        return sum((fitted[code] - values[code]) ** 2 for code in DUTY_CHECK_CODES) / scale ** 2

    best = minimize(misfit, [0.0, 0.0], method="Nelder-Mead",
                    options={"xatol": 1e-7, "fatol": 1e-14, "maxiter": 4000})
    fitted = curve(best.x)
    residual = max(abs(fitted[code] - values[code]) for code in DUTY_CHECK_CODES)
    return [float(value) for value in fitted], float(residual)


def duty_tables(center_delays, duty_delays):
    """{"i": 64 values, "q": 64 values} in seconds: the change of the I-to-Ib (Q-to-Qb) turn-off spacing at
    each code against D = 32, from the slice delays at D = 32 and at each code of EDGE_DUTY_CODES."""
    center_delays = numpy.asarray(center_delays, dtype=float)
    duty_delays = numpy.asarray(duty_delays, dtype=float)
    if center_delays.shape != (4,) or duty_delays.shape != (len(EDGE_DUTY_CODES), 4):
        raise MeasurementError(f"expected 4 slice delays at D = 32 and {len(EDGE_DUTY_CODES)} rows of 4, got "
                               f"{center_delays.shape} and {duty_delays.shape}")
    tables = {}
    for name, (early, late) in (("i", (0, 2)), ("q", (1, 3))):
        center = center_delays[late] - center_delays[early]
        samples = {code: row[late] - row[early] - center for code, row in zip(EDGE_DUTY_CODES, duty_delays)}
        tables[name], _ = duty_curve(samples)
    return tables


def coarse_curve(points):
    """Delay against 0 to COARSE_CELLS cells, from {cells: delay} at three or more settings. Returns the curve
    from 0 cells and the worst residual at the measured settings.

    The cells are equal capacitors, so the delay follows the fine bank's law c + k c^2 in the cell count,
    a quadratic. Three settings fix it exactly, and any more show how well that law holds."""
    if len(points) < 3:
        raise MeasurementError(f"the coarse curve needs three settings, not {len(points)}")
    cells = numpy.array(sorted(points), dtype=float)
    measured = numpy.array([points[count] for count in sorted(points)])
    fit = numpy.polyfit(cells, measured, 2)
    residual = float(numpy.max(numpy.abs(numpy.polyval(fit, cells) - measured)))
    values = numpy.polyval(fit, numpy.arange(COARSE_CELLS + 1))
    return [float(value - values[0]) for value in values], residual


# Single-bit codes about 32 fix each duty bit's share; 0, 16, 31 and 63 fit the keepers' compression.
DUTY_CHECK_CODES = [16, 31, 63]
EDGE_DUTY_CODES = [33, 34, 36, 40, 48, 0, 16, 31, 63]


def sampled_edge_table(context, folder):
    """The T/H turn-off delay against fine code (64, from code 0) and coarse cells (9, from 0 cells), the
    static skew of the four turn-offs (slice 0 is 0), and each buffer's duty table, with the fixed-seed
    mismatch, in ps.

    The fine curve is the I buffer's (slices 0 and 2), sampled at EDGE_FINE_CODES and filled in by bit
    weights, because its delay is smooth in bank capacitance, and the coarse curve is the quadratic through
    the cells of EDGE_COARSE_CELLS and four. The path skew is the spacing error at F = 32 and four cells a
    buffer that the tables do not explain. The duty tables ("duty_ps", {"i": 64, "q": 64}) are the change of
    the I-to-Ib and Q-to-Qb turn-off spacings against D = 32, from EDGE_DUTY_CODES through duty_curve."""
    from benches.blocks import clock_path
    context = clock_path.cell_context(context)
    fine, coarse = edge_schedule()
    duty = duty_schedule()
    schedule = fine + coarse + duty
    starts = [(EDGE_WARMUP_PERIODS + EDGE_HOLD_PERIODS * index) * PERIOD + EDGE_CODE_CHANGE
              for index in range(len(schedule))]
    stop = starts[-1] + EDGE_HOLD_PERIODS * PERIOD
    body = clock_path.deck(0.0, schedule, starts[1:], comparator=False)
    alters = clock_path.alters(context, comparator=False)
    folder = Path(folder) / "sampled_edge"
    text = clock_path.deck_text(context, "sampled-edge table", body, stop, [f"ck{k}" for k in range(4)],
                                step_s=edge_step(context.corner.name), start_s=starts[0], alters=alters, save_only=True)
    kit.run(text, folder, "sampled_edge", timeout_s=7200)
    time_axis, waves = kit.read_wrdata(folder / "waves.txt", 4)
    offs = [clock_path.turn_off_times(time_axis, wave, context.corner.vdd, starts[0], stop) for wave in waves]
    delays = path_delays(offs, starts)
    table = edge_figures(delays[:len(fine) + len(coarse)], len(fine))
    center = delays[fine.index((32, CENTER_COARSE, CENTER_COARSE))]
    duty_seconds = duty_tables(center, delays[len(fine) + len(coarse):])
    table["duty_ps"] = {name: [1e12 * value for value in values] for name, values in duty_seconds.items()}
    return table


def edge_figures(delays, fine_count):
    """Tables in ps from the per-setting slice delays of the edge schedule."""
    fine, coarse = edge_schedule()
    if fine_count != len(fine) or len(delays) != len(fine) + len(coarse):
        raise MeasurementError(f"expected {len(fine)} fine and {len(coarse)} coarse settings, got {fine_count} "
                               f"and {len(delays) - fine_count}")
    i_delay = (delays[:, 0] + delays[:, 2]) / 2
    q_delay = (delays[:, 1] + delays[:, 3]) / 2
    samples = {code: i_delay[index] for index, (code, _, _) in enumerate(fine)}
    curve, _ = bit_weight_curve(samples)
    center = fine.index((32, CENTER_COARSE, CENTER_COARSE))
    points = {CENTER_COARSE: i_delay[center]}
    points.update({cells: i_delay[fine_count + index] for index, (_, cells, _) in enumerate(coarse)})
    coarse_values, _ = coarse_curve(points)
    row = delays[center]
    fine_offset = curve[FINE_MAX - 32] - curve[32]
    skew = [0.0, row[1] - row[0] - fine_offset, row[2] - row[0], row[3] - row[0] - fine_offset]
    q_check = [q_delay[index] - q_delay[fine.index((63, 4, 4))] - (curve[FINE_MAX - code] - curve[0])
               for index, (code, _, _) in enumerate(fine)]
    return {"fine_ps": [1e12 * value for value in curve],
            "coarse_ps": [1e12 * value for value in coarse_values],
            "path_skew_ps": [1e12 * value for value in skew],
            "q_buffer_residual_ps": 1e12 * max(q_check, key=abs)}


def print_sampled_edge(arguments):
    started = kit.cpu_seconds()
    context = kit.Context.create(arguments.corner, arguments.folder)
    folder = Path(arguments.folder or kit.ROOT / "build" / "clocking" / f"edge_{context.corner.name}")
    table = sampled_edge_table(context, folder)
    print(f"corner {context.corner.name}, schematic, fixed-seed mismatch, T/H turn-off delay; fine codes "
          f"{EDGE_FINE_CODES} simulated, the rest from bit weights; coarse cells {sorted(EDGE_COARSE_CELLS + [4])} "
          "simulated, the rest from a quadratic")
    print("fine_ps = " + " ".join(f"{value:.3f}" for value in table["fine_ps"]))
    print("coarse_ps = " + " ".join(f"{value:.3f}" for value in table["coarse_ps"]))
    print("path_skew_ps = " + " ".join(f"{value:+.3f}" for value in table["path_skew_ps"]))
    print(f"q_buffer_residual_ps = {table['q_buffer_residual_ps']:.3f}")
    for name in ("i", "q"):
        print(f"duty_{name}_ps = " + " ".join(f"{value:+.3f}" for value in table["duty_ps"][name]))
    fine, coarse = edge_schedule()
    entries = len(fine) + len(coarse) + len(duty_schedule()) + EDGE_WARMUP_PERIODS / EDGE_HOLD_PERIODS
    share = len(duty_schedule()) / entries
    print(f"duty codes {EDGE_DUTY_CODES} simulated with both buffers at each, the rest from bit shares; "
          f"they are {100 * share:.0f} % of the simulated time")
    print(f"cpu_s = {kit.cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    main()
