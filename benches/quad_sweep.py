"""Quadrature generator alone: transistor tables at each corner and wire scale, the RTL loop closed on them."""

import argparse
import concurrent.futures
import json
import math
import re
import sys
from pathlib import Path

import numpy

from benches import quad
from benches.blocks import clock_path, qbuf, quad_detector
from simulation import kit, mismatch

CORNERS = ("tt", "ss_hot", "ff_cold")
WIRE_SCALES = (1.0, 2.0)
SKEWS_PS = [float(skew) for skew in range(-10, 11, 2)]
PAIRS = quad.PAIRS
# Detector runs: bench skew, both buffers' duty code, CHOP. The two chop-low runs give each pair's gain
# and null, and the chopped one how much of that null turns over with CHOP.
DETECTOR_RUNS = {"late": (2.0, 42, 0), "early": (-2.0, 22, 0), "chopped": (2.0, 42, 1)}
TABLE_KINDS = ["edge", "followers", "detector"]
FOLDER = kit.ROOT / "build" / "sweep"
JOBS = 3
# The tables run at a 2 ps step, as the quad bench's deck does, for half the CPU of 1 ps. At tt and
# ss_hot that moved the sampled-edge table by at most 0.07 ps against 1 ps. ff_cold's edges are the
# fastest, and there 2 ps moved a path skew by 0.14 ps and the detector null by 0.07 ps, so ff_cold
# keeps the block runs' 1 ps.
STEP = 2e-12
CORNER_STEPS = {"ff_cold": 1e-12}
RESET_CODES = (32, 4, 4, qbuf.CENTER_DUTY, qbuf.CENTER_DUTY)
# duty codes of the edge run, both buffers together, beside code 32 from the fine schedule
DUTY_CODES = [0, 1, 2, 4, 8, 16, 63]
STRETCH_PS = 1.5
TRACK_DECISIONS = 32
# thalweg_logic passes DET through two flops on the word clock
DETECTOR_FLOPS = 2
WORD = 2e-9
AVERAGER = ["R1p", "C1p", "R2p", "C2p", "R3p", "C3p"]
FAST_BRANCHES = ["Rf2p", "Rf3p"]
# The XOR gates' output resistance adds to the first resistor in both modes, and each fast branch
# adds its transmission gate's. These values put the slowest poles at the 6 ns (quiet) and 3.3 ns
# (fast) that the averagers showed at tt on ideal clocks; they scale with the corner's res_scale.
GATE_OHM = 16e3
# the averager hold's transmission gates, in series with the first two stages in both modes
HOLD_OHM = 3e3
GATE_ON_OHM = {1: 1.5e3, 2: 3e3, 3: 6e3}
# Each pair's averager in the quad_detector cell, and its fast branches.
PAIR_AVERAGERS = {"fine": (AVERAGER, FAST_BRANCHES),
                  "duty_i": (["Ri1p", "Ci1p", "Ri2p", "Ci2p", "Ri3p", "Ci3p", "Ri4p", "Ci4p"], ["Rf2ip", "Rf3ip"]),
                  "duty_q": (["Rq1p", "Cq1p", "Rq2p", "Cq2p", "Rq3p", "Cq3p", "Rq4p", "Cq4p"], ["Rf2qp", "Rf3qp"])}
UNITS = {"": 1.0, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# the error is the worst over the codes of the last decisions, as the loop dithers about its null
DITHER_DECISIONS = 8


class SweepError(RuntimeError):
    pass


# transistor tables

def step_for(corner):
    return CORNER_STEPS.get(corner, STEP)


def context_for(corner, wire_scale, folder):
    context = kit.Context.create(corner, folder, wire_scale=wire_scale)
    return clock_path.cell_context(context)


def detector_controls(chop):
    """CHOP held, DETFAST low (quiet averagers) and DETCLR low. The toggles start cleared from their
    initial conditions, since asserting DETCLR would pull the averagers away from their start."""
    return [f"Vchop chop 0 {{{chop}*vdd}}", "Vdetfast detfast 0 0", "Vdetclr detclr 0 0"]


def edge_schedule():
    """The sampled-edge schedule of the qbuf block run, then each of DUTY_CODES on both buffers at F 32."""
    fine, coarse = qbuf.edge_schedule()
    duty = [(32, qbuf.CENTER_COARSE, qbuf.CENTER_COARSE, code, code) for code in DUTY_CODES]
    return fine, coarse, duty


def edge_table(context, folder):
    """The sampled-edge table of qbuf.sampled_edge_table, and each buffer's duty table, from one run at the
    sweep's step."""
    fine, coarse, duty = edge_schedule()
    schedule = fine + coarse + duty
    starts = [(qbuf.EDGE_WARMUP_PERIODS + qbuf.EDGE_HOLD_PERIODS * index) * qbuf.PERIOD + qbuf.EDGE_CODE_CHANGE
              for index in range(len(schedule))]
    stop = starts[-1] + qbuf.EDGE_HOLD_PERIODS * qbuf.PERIOD
    body = quad.quad_body(0.0, {pair: 0 for pair in PAIRS}, clock_path.COMPARATOR_CLOCK_FF, comparators=False)
    body += clock_path.code_sources(schedule, starts[1:]) + detector_controls(0)
    text = clock_path.deck_text(context, "quadrature sweep, sampled-edge and duty tables", body, stop,
                                [f"ck{k}" for k in range(4)], step_s=step_for(context.corner.name), start_s=starts[0],
                                alters=mismatch.alter_lines(context.netlist, quad.lane_paths(comparators=False)),
                                save_only=True)
    folder = Path(folder)
    kit.run(text, folder, "sampled_edge", timeout_s=7200)
    time_axis, waves = kit.read_wrdata(folder / "waves.txt", 4)
    offs = [clock_path.turn_off_times(time_axis, wave, context.corner.vdd, starts[0], stop) for wave in waves]
    delays = qbuf.path_delays(offs, starts)
    edges = len(fine) + len(coarse)
    found = qbuf.edge_figures(delays[:edges], len(fine))
    center = delays[fine.index((32, qbuf.CENTER_COARSE, qbuf.CENTER_COARSE))]
    found["duty_ps"] = {buffer: duty_curve(center, delays[edges:], slices) for buffer, slices in (("i", (0, 2)), ("q", (1, 3)))}
    return found


def duty_curve(center, rows, slices):
    """A buffer's change of its P-to-N turn-off spacing at every duty code against code 32, in ps, from the
    rows at DUTY_CODES. The duty bank is binary like the fine bank, so the same bit-weight law fills it in."""
    first, second = slices
    samples = {code: row[second] - row[first] for code, row in zip(DUTY_CODES, rows)}
    samples[qbuf.CENTER_DUTY] = center[second] - center[first]
    curve, _ = qbuf.bit_weight_curve(samples)
    return [1e12 * (value - curve[qbuf.CENTER_DUTY]) for value in curve]


def detector_points(context, folder):
    """The detector alone on ideal clocks, then every one of DETECTOR_RUNS started from its figures."""
    figures = quad_detector.ideal_clock_pairs(context, Path(folder) / "ideal")
    return [detector_point(context, folder, kind, figures) for kind in DETECTOR_RUNS]


def averager_start(vdd, skew_ps, figures):
    """The averagers where the ideal-clock line puts them for the fine pair's error skew_ps and the duty
    pairs' zero, the toggles cleared. CHOP swaps only the outputs, so the start holds in both states."""
    errors = {"fine": skew_ps * 1e-12, "duty_i": 0.0, "duty_q": 0.0}
    split = {pair: figures[pair]["averager_gain"] * (errors[pair] - figures[pair]["null"]) for pair in PAIRS}
    common = {pair: figures[pair]["common"] for pair in PAIRS}
    return quad_detector.initial_conditions(vdd, differential=split, common=common, pins=False)


def detector_point(context, folder, kind, figures):
    """One run of the clock path with the detector and its untrimmed comparators, held at one bench skew,
    duty code and chop state: the four spacing deviations (ps) and each pair's comparator input (mV)."""
    skew_ps, duty, chop = DETECTOR_RUNS[kind]
    vdd = context.corner.vdd
    body = quad.quad_body(skew_ps * 1e-12, {pair: 0 for pair in PAIRS}, clock_path.COMPARATOR_CLOCK_FF)
    body += clock_path.code_sources([(32, 4, 4, duty, duty)], []) + detector_controls(chop)
    body.append(averager_start(vdd, skew_ps, figures))
    saved = [f"ck{k}" for k in range(4)] + [net for pair in PAIRS for net in quad.COMPARATORS[pair][2:4]]
    name = f"detector_{kind}"
    text = clock_path.deck_text(context, "quadrature sweep, detector", body, quad_detector.STOP, saved,
                                step_s=step_for(context.corner.name),
                                alters=mismatch.alter_lines(context.netlist, quad.lane_paths()))
    kit.run(text, Path(folder) / name, name, timeout_s=7200)
    time_axis, waves = kit.read_wrdata(Path(folder) / name / "waves.txt", len(saved))
    return point_figures(time_axis, waves, vdd, kind)


def point_figures(time_axis, waves, vdd, kind, stop=None):
    """Spacing deviations over the last WINDOW and each pair's comparator input there and its change
    from the window before."""
    stop = quad_detector.STOP if stop is None else stop
    start = stop - quad_detector.WINDOW
    offs = [clock_path.turn_off_times(time_axis, wave, vdd, start - clock_path.PERIOD, stop) for wave in waves[:4]]
    rows = clock_path.spacings(offs)
    deviations = quad.mean_spacings_ps(rows - clock_path.UI)
    inputs, drift = {}, {}
    for index, pair in enumerate(PAIRS):
        differential = numpy.asarray(waves[4 + 2 * index]) - numpy.asarray(waves[5 + 2 * index])
        late = quad_detector.window_mean(time_axis, differential, start, stop)
        early = quad_detector.window_mean(time_axis, differential, start - quad_detector.WINDOW, start)
        inputs[pair], drift[pair] = late * 1e3, (late - early) * 1e3
    skew_ps, duty, chop = DETECTOR_RUNS[kind]
    return {"kind": kind, "skew_ps": skew_ps, "duty": duty, "chop": chop, "deviations_ps": deviations,
            "input_mv": inputs, "drift_mv": drift}


def table_task(corner, wire_scale, kind, folder):
    """One transistor run in a worker process, with the CPU seconds it took."""
    started = kit.cpu_seconds()
    context = context_for(corner, wire_scale, folder)
    if kind == "edge":
        found = edge_table(context, Path(folder) / "sampled_edge")
    elif kind == "followers":
        found = followers_offset_mv(context, folder)
    else:
        found = detector_points(context, folder)
    return found, kit.cpu_seconds() - started


def followers_offset_mv(context, folder):
    """What each comparator sees across its inputs with DETCAL asserted and the fixed-seed mismatch, in mV."""
    return {pair: values[1] * 1e3 for pair, values in quad.follower_levels(context, folder).items()}


def pair_error_ps(deviations, pair):
    """What a pair nulls, from the four spacing deviations (I-Q, Q-Ib, Ib-Qb, Qb-I): the fine pair half of
    I-Q plus Ib-Qb, the duty pairs the I-to-Ib and Q-to-Qb spacings less half a period."""
    if len(deviations) != 4:
        raise SweepError(f"need four spacing deviations, got {len(deviations)}")
    if pair == "fine":
        return (deviations[0] + deviations[2]) / 2
    if pair == "duty_i":
        return deviations[0] + deviations[1]
    if pair == "duty_q":
        return deviations[1] + deviations[2]
    raise SweepError(f"no detector pair {pair!r}")


def detector_summary(points, trimmed_mv):
    """Each pair's gain (mV/ps) and its null split by CHOP, from the detector runs.

    The lane's comparators are trimmed with DETCAL asserted, which takes the followers' offset
    (trimmed_mv by pair) out of their inputs. The comparator input is taken as s g (e - n) + g o, with
    s = +1 for CHOP low and -1 for CHOP high, so a chop-low null of n - o and a chop-high one of n + o.
    Returns {pair: {gain_mv_per_ps, null_ps, fixed_null_ps, chopped_ps}}, null_ps the chop-low null."""
    plain = [point for point in points if point["chop"] == 0]
    chopped = [point for point in points if point["chop"] == 1]
    if not chopped:
        raise SweepError("no detector run with CHOP high")
    found = {}
    for pair in PAIRS:
        if pair not in trimmed_mv:
            raise SweepError(f"no followers' offset for the {pair} pair")
        line = [(pair_error_ps(point["deviations_ps"], pair) * 1e-12, (point["input_mv"][pair] - trimmed_mv[pair]) * 1e-3)
                for point in plain]
        gain, nulls, _ = quad_detector.detector_line(line)
        gain_mv_per_ps = gain * 1e-9
        low = float(numpy.mean(nulls)) * 1e12
        high = float(numpy.mean([pair_error_ps(point["deviations_ps"], pair)
                                 + (point["input_mv"][pair] - trimmed_mv[pair]) / gain_mv_per_ps for point in chopped]))
        found[pair] = {"gain_mv_per_ps": gain_mv_per_ps, "null_ps": low, "fixed_null_ps": (low + high) / 2,
                       "chopped_ps": (high - low) / 2}
    return found


def measure_tables(pairs, folder, jobs=JOBS, report=print):
    """Transistor tables for every (corner, wire scale): sampled-edge and duty tables, detector runs,
    each pair's gain and null. A (corner, wire scale) whose runs fail is reported and left out."""
    tasks = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        for corner, scale in sorted(pairs, key=lambda pair: step_for(pair[0])):
            where = Path(folder) / run_name(corner, scale)
            for kind in TABLE_KINDS:
                tasks[(corner, scale, kind)] = pool.submit(table_task, corner, scale, kind, where)
        results = {}
        for key, future in tasks.items():
            what = {"edge": "sampled-edge and duty tables", "followers": "followers' offsets",
                    "detector": "detector runs"}[key[2]]
            try:
                results[key] = future.result()
            except (kit.SimulationError, ValueError, OSError, RuntimeError) as error:
                report(f"# {key[0]} wire_scale {key[1]:g} {what}: failed, {type(error).__name__}: {error}")
                continue
            report(f"# {key[0]} wire_scale {key[1]:g} {what}: {results[key][1]:.0f} CPU-s")

    tables = {}
    for corner, scale in pairs:
        if any((corner, scale, kind) not in results for kind in TABLE_KINDS):
            continue
        edge, _ = results[(corner, scale, "edge")]
        followers, _ = results[(corner, scale, "followers")]
        points = results[(corner, scale, "detector")][0]
        cpu = sum(results[(corner, scale, kind)][1] for kind in TABLE_KINDS)
        try:
            detector = detector_summary(points, followers)
        except ValueError as error:
            report(f"# {corner} wire_scale {scale:g} detector lines: failed, {error}")
            continue
        table = {"corner": corner, "wire_scale": scale, "fine_ps": edge["fine_ps"], "coarse_ps": edge["coarse_ps"],
                 "path_skew_ps": edge["path_skew_ps"], "duty_ps": edge["duty_ps"],
                 "q_buffer_residual_ps": edge["q_buffer_residual_ps"], "detector_points": points,
                 "followers_offset_mv": followers, "pairs": detector, "step_ps": step_for(corner) * 1e12, "cpu_s": cpu}
        where = Path(folder) / run_name(corner, scale)
        where.mkdir(parents=True, exist_ok=True)
        (where / "tables.json").write_text(json.dumps(table, indent=1))
        tables[(corner, scale)] = table
    return tables


# figures from the tables

def finite_list(values, length):
    return isinstance(values, list) and len(values) == length and all(
        isinstance(value, (int, float)) and math.isfinite(value) for value in values)


def check_tables(tables):
    """Raises on a table that is missing, short, or holds a value that is not a finite number."""
    lengths = {"fine_ps": qbuf.FINE_MAX + 1, "coarse_ps": qbuf.COARSE_CELLS + 1, "path_skew_ps": 4}
    for key, length in lengths.items():
        if not finite_list(tables.get(key), length):
            raise SweepError(f"{key} must be a list of {length} finite numbers")
    duty = tables.get("duty_ps")
    if not isinstance(duty, dict) or not all(finite_list(duty.get(buffer), qbuf.DUTY_MAX + 1) for buffer in ("i", "q")):
        raise SweepError(f"duty_ps must hold a list of {qbuf.DUTY_MAX + 1} finite numbers for each of i and q")
    detector = tables.get("pairs")
    if not isinstance(detector, dict):
        raise SweepError("no detector pairs in the tables")
    for pair in PAIRS:
        values = detector.get(pair)
        if not isinstance(values, dict):
            raise SweepError(f"no figures for the {pair} pair")
        for key in ("gain_mv_per_ps", "fixed_null_ps", "chopped_ps"):
            value = values.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SweepError(f"{pair} {key} must be a finite number")
        if values["gain_mv_per_ps"] <= 0:
            raise SweepError(f"{pair} gain {values['gain_mv_per_ps']} mV/ps has the wrong sign")


def buffer_delay_ps(tables, fine, cells):
    if not 0 <= fine <= qbuf.FINE_MAX or not 0 <= cells <= qbuf.COARSE_CELLS:
        raise SweepError(f"fine code {fine} or coarse count {cells} out of range")
    return tables["fine_ps"][fine] + tables["coarse_ps"][cells]


def duty_shift_ps(tables, buffer, code):
    if not 0 <= code <= qbuf.DUTY_MAX:
        raise SweepError(f"duty code {code} out of range")
    return tables["duty_ps"][buffer][code]


def deviations_ps(tables, skew_ps, fine, coarse_i, coarse_q, duty_i=qbuf.CENTER_DUTY, duty_q=qbuf.CENTER_DUTY):
    """Each of the four T/H turn-off spacings (I-Q, Q-Ib, Ib-Qb, Qb-I) less a quarter period.

    Slices 1 and 3 move by the bench skew (Q late for a positive skew) and the Q buffer's delay at
    63 - F, slices 0 and 2 by the I buffer's at F, and every slice by its static path skew. A duty
    code moves its buffer's P-to-N spacing by its table's value, taken as half on each edge, since
    the bank loads the two chains against each other."""
    late = skew_ps + buffer_delay_ps(tables, qbuf.FINE_MAX - fine, coarse_q) - buffer_delay_ps(tables, fine, coarse_i)
    shift_i, shift_q = duty_shift_ps(tables, "i", duty_i) / 2, duty_shift_ps(tables, "q", duty_q) / 2
    path = tables["path_skew_ps"]
    instants = [path[0] - shift_i, late + path[1] - shift_q, path[2] + shift_i, late + path[3] + shift_q]
    return [instants[(k + 1) % 4] - instants[k] for k in range(4)]


def averager_input_mv(tables, skew_ps, codes, pair, chop=0):
    """What a pair's averagers integrate, referred to its trimmed comparator: g (e - n) + s g o. CHOP
    swaps the phases ahead of the toggles, which turns the toggles' share o against the signal, and
    swaps the averagers' outputs, which the comparator input then carries as s times this."""
    figures = tables["pairs"][pair]
    error = pair_error_ps(deviations_ps(tables, skew_ps, *codes), pair)
    sense = -1 if chop else 1
    return figures["gain_mv_per_ps"] * (error - figures["fixed_null_ps"] + sense * figures["chopped_ps"])


def detector_input_mv(tables, skew_ps, codes, pair, chop=0):
    """A pair's settled comparator input after its trim: s g (e - n) + g o, positive (CHOP low) when the
    pair asks for more delay in I."""
    return (-1 if chop else 1) * averager_input_mv(tables, skew_ps, codes, pair, chop)


def error_ps(tables, skew_ps, settings):
    """Worst spacing deviation over the given (F, coarse I, coarse Q, duty I, duty Q) settings, in ps."""
    if not settings:
        raise SweepError("no codes to take the error at")
    return max(max(abs(value) for value in deviations_ps(tables, skew_ps, *setting)) for setting in settings)


def budget_terms(tables, skew_ps, codes):
    """The error's parts at one setting, in ps: the detector's nulls that CHOP leaves, and what the
    codes leave beyond them on the fine pair and on the worse duty pair."""
    deviations = deviations_ps(tables, skew_ps, *codes)
    left = {pair: pair_error_ps(deviations, pair) - tables["pairs"][pair]["fixed_null_ps"] for pair in PAIRS}
    return {"detector nulls after chopping": max(abs(tables["pairs"][pair]["fixed_null_ps"]) for pair in PAIRS),
            "fine step": abs(left["fine"]), "duty steps": max(abs(left["duty_i"]), abs(left["duty_q"]))}


def sweep_points(tables_by_pair, ladders, skews=SKEWS_PS):
    points = []
    for (corner, scale), tables in tables_by_pair.items():
        check_tables(tables)
        for skew in skews:
            points.append({"key": [corner, scale], "skew_ps": skew, "averagers": ladders[(corner, scale)],
                           "tables": {key: tables[key] for key in ("fine_ps", "coarse_ps", "path_skew_ps", "duty_ps",
                                                                  "pairs")}})
    return points


def rows_from(points, results):
    """One row a point: the fine pair's input at the reset codes, the end codes and the error after calibration."""
    if len(results) != len(points):
        raise SweepError(f"the loop returned {len(results)} points for {len(points)}")
    rows = []
    for point, result in zip(points, results):
        if result["key"] != point["key"] or result["skew_ps"] != point["skew_ps"]:
            raise SweepError(f"loop result {result['key']} {result['skew_ps']} out of order")
        tables, skew = point["tables"], point["skew_ps"]
        row = {"corner": point["key"][0], "wire_scale": point["key"][1], "skew_ps": skew,
               "detector_mv": detector_input_mv(tables, skew, RESET_CODES, "fine"), "failed": result["failed"],
               "failure": result.get("failure", 0)}
        row["fine"], row["coarse_i"], row["coarse_q"], row["duty_i"], row["duty_q"] = result["codes"]
        if result["failed"]:
            row["error_ps"] = None
        else:
            settings = [tuple(entry) for entry in result["dither"]]
            row["error_ps"] = error_ps(tables, skew, settings)
            worst = max(settings, key=lambda setting: max(abs(value) for value in deviations_ps(tables, skew, *setting)))
            row["terms"] = budget_terms(tables, skew, worst)
        rows.append(row)
    return rows


# the averager as the loop sees it

def averager_ladder(netlist, corner, wire_scale, names=AVERAGER):
    """Series resistors (ohm) and shunt capacitors (F) of one detector averager at the corner, from the
    quad_detector cell, each node with its wire load."""
    values = {}
    for name in names:
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)(meg|[kmunpf]?)\*(res_scale|cap_scale)\}}",
                          netlist, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SweepError(f"no {name} in the quad_detector cell")
        number, unit, scale = found.groups()
        values[name] = float(number) * UNITS[unit.lower()] * corner.param(scale)
        if name.startswith("C"):
            values[name] += 0.15e-15 * corner.param("cap_scale") * wire_scale
    return {"resistors_ohm": [values[name] for name in names[0::2]],
            "capacitors_f": [values[name] for name in names[1::2]]}


def loop_ladders(ladder, netlist, corner, fast_branches=FAST_BRANCHES):
    """The quiet and fast ladders as the loop sees them: the cell's ladder with the gates' output
    resistance, and in the fast one each of the first three resistors shunted by its transmission gate branch."""
    scale = corner.param("res_scale")
    branches = [0.0]
    for name in fast_branches:
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)(meg|[kmunpf]?)\*res_scale\}}", netlist,
                          re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SweepError(f"no {name} in the quad_detector cell")
        branches.append(float(found.group(1)) * UNITS[found.group(2).lower()] * scale)
    quiet = list(ladder["resistors_ohm"])
    quiet[0] += (GATE_OHM + HOLD_OHM) * scale
    quiet[1] += HOLD_OHM * scale
    fast = []
    for stage, resistor in enumerate(ladder["resistors_ohm"], start=1):
        if stage > len(branches):
            fast.append(resistor)
            continue
        shunt = branches[stage - 1] + GATE_ON_OHM[stage] * scale
        fast.append(resistor * shunt / (resistor + shunt))
    fast[0] += (GATE_OHM + HOLD_OHM) * scale
    fast[1] += HOLD_OHM * scale
    capacitors = list(ladder["capacitors_f"])
    return {"quiet": {"resistors_ohm": quiet, "capacitors_f": capacitors},
            "fast": {"resistors_ohm": fast, "capacitors_f": capacitors}}


def pair_ladders(netlist, corner, wire_scale):
    """Each pair's quiet and fast ladders as the loop sees them."""
    return {pair: loop_ladders(averager_ladder(netlist, corner, wire_scale, names), netlist, corner, branches)
            for pair, (names, branches) in PAIR_AVERAGERS.items()}


class Averager:
    """The RC ladder stepped one word at a time, its input held over the word. Returns the last node."""

    def __init__(self, ladder, step_s=WORD):
        from scipy.linalg import expm
        resistors = numpy.asarray(ladder["resistors_ohm"], dtype=float)
        capacitors = numpy.asarray(ladder["capacitors_f"], dtype=float)
        if resistors.size == 0 or resistors.shape != capacitors.shape or not numpy.all(resistors > 0) \
                or not numpy.all(capacitors > 0):
            raise SweepError("the averager needs as many positive resistors as capacitors")
        size = resistors.size
        system = numpy.zeros((size + 1, size + 1))
        for k in range(size):
            system[k, k] -= 1 / (resistors[k] * capacitors[k])
            if k == 0:
                system[k, size] += 1 / (resistors[k] * capacitors[k])
            else:
                system[k, k - 1] += 1 / (resistors[k] * capacitors[k])
            if k + 1 < size:
                system[k, k] -= 1 / (resistors[k + 1] * capacitors[k])
                system[k, k + 1] += 1 / (resistors[k + 1] * capacitors[k])
        # the input is the last state and does not move within a word
        exact = expm(system * step_s)
        self.carry, self.drive = exact[:size, :size], exact[:size, size]
        self.state = numpy.zeros(size)

    def step(self, value):
        self.state = self.carry @ self.state + self.drive * value
        return float(self.state[-1])


class SwitchedAverager:
    """Quiet and fast ladders on the same capacitors, so the charge carries over at a switch."""

    def __init__(self, ladders, step_s=WORD):
        self.quiet, self.fast = Averager(ladders["quiet"], step_s), Averager(ladders["fast"], step_s)
        if self.quiet.state.shape != self.fast.state.shape:
            raise SweepError("the quiet and fast ladders must have the same capacitors")

    def step(self, value, fast):
        chosen, other = (self.fast, self.quiet) if fast else (self.quiet, self.fast)
        output = chosen.step(value)
        other.state = chosen.state.copy()
        return output


# the loop in Icarus

def close_loops(points, folder):
    """Runs rtl/quad_loop.sv in Icarus under cocotb against the tables, one reset and acquisition a point."""
    from benches.logic import harness
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    simulator = harness.runner()
    try:
        simulator.build(sources=[harness.RTL / "quad_loop.sv"], hdl_toplevel="quad_loop",
                        build_dir=folder / "sim_build", timescale=("1ps", "1ps"), build_args=["-g2012"],
                        always=True, log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise SweepError(f"quad_loop does not build, see {folder / 'build.log'}: {error}") from error
    given, result = folder / "points.json", folder / "result.json"
    given.write_text(json.dumps(points))
    result.unlink(missing_ok=True)
    if str(kit.ROOT) not in sys.path:
        sys.path.insert(0, str(kit.ROOT))
    try:
        simulator.test(hdl_toplevel="quad_loop", test_module="benches.logic.quad_sweep_loop",
                       build_dir=folder / "sim_build", test_dir=folder, results_xml=str(folder / "results.xml"),
                       extra_env={"QUAD_SWEEP_POINTS": str(given), "QUAD_SWEEP_RESULT": str(result),
                                  "COCOTB_RANDOM_SEED": "1"},
                       log_file=folder / "loop.log")
    except (SystemExit, Exception) as error:
        if not result.exists():
            raise SweepError(f"the loop did not run, see {folder / 'loop.log'}: {error}") from error
    if not result.exists():
        raise SweepError(f"the loop wrote no result, see {folder / 'loop.log'}")
    return json.loads(result.read_text())


# plot

def plot(rows, path):
    """Error after calibration and end codes against bench skew, one colour a corner, dashed at wire scale 2."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(7.5, 5.6), sharex=True)
    panels = [("error_ps", "error after calibration (ps)"), ("fine", "fine code F"),
              ("duty_i", "duty code, I buffer"), ("duty_q", "duty code, Q buffer")]
    colours = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
    for axis, (key, label) in zip(axes.flat, panels):
        for corner in colours:
            for scale, style in ((1.0, "-"), (2.0, "--")):
                chosen = [row for row in rows if row["corner"] == corner and row["wire_scale"] == scale]
                if not chosen:
                    continue
                values = [numpy.nan if row[key] is None else row[key] for row in chosen]
                axis.plot([row["skew_ps"] for row in chosen], values, style, color=colours[corner], marker=".",
                          label=f"{corner}, wire x{scale:g}")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0][0].axhline(STRETCH_PS, color="grey", linewidth=0.8)
    for axis in axes[1]:
        axis.set_xlabel("bench I/Q skew (ps, Q late)")
    axes[0][0].legend(fontsize=6, ncol=3, loc="upper center")
    axes[0][0].set_ylim(0, 1.9)
    figure.text(0.01, 0.005, "Schematic tables with fixed-seed mismatch, loop in the RTL (python3 -m benches.quad_sweep). "
                "Solid: wire scale 1, dashed: 2.\nPlotted by benches.quad_sweep.plot.", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=72)
    pyplot.close(figure)


def run_name(corner, wire_scale):
    return corner if wire_scale == 1 else f"{corner}_w{wire_scale:g}"


class Printer:
    """Prints to the terminal and to the sweep log."""

    def __init__(self, path):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.stream = open(self.path, "w")

    def __call__(self, line=""):
        print(line, flush=True)
        self.stream.write(line + "\n")
        self.stream.flush()


def load_tables(pairs, folder):
    tables = {}
    for corner, scale in pairs:
        saved = Path(folder) / run_name(corner, scale) / "tables.json"
        if not saved.exists():
            raise SweepError(f"no saved tables at {saved}")
        table = json.loads(saved.read_text())
        missing = {"detector_points", "followers_offset_mv", "q_buffer_residual_ps", "duty_ps", "pairs", "step_ps",
                   "cpu_s"} - set(table)
        if missing:
            raise SweepError(f"{saved} lacks {sorted(missing)}; run the sweep again without --reuse")
        tables[(corner, scale)] = table
    return tables


def detector_check_ps(tables):
    """Worst distance between a spacing deviation measured in the detector runs and the one the tables give."""
    differences = []
    for point in tables["detector_points"]:
        expected = deviations_ps(tables, point["skew_ps"], 32, 4, 4, point["duty"], point["duty"])
        differences += [found - given for found, given in zip(point["deviations_ps"], expected)]
    return max(differences, key=abs)


def report(rows, tables, say):
    say(f"{'corner':8} {'wire_scale':>10} {'skew_ps':>8} {'detector_mv':>12} {'fine':>5} {'coarse_i':>9} "
        f"{'coarse_q':>9} {'duty_i':>7} {'duty_q':>7} {'error_ps':>9}")
    for row in rows:
        error = f"failed {row['failure']}" if row["error_ps"] is None else f"{row['error_ps']:.3f}"
        say(f"{row['corner']:8} {row['wire_scale']:10g} {row['skew_ps']:+8.0f} {row['detector_mv']:12.2f} "
            f"{row['fine']:5d} {row['coarse_i']:9d} {row['coarse_q']:9d} {row['duty_i']:7d} {row['duty_q']:7d} {error:>9}")
    say()
    say(f"{'corner':8} {'wire_scale':>10} {'table_check_ps':>15} {'q_residual_ps':>14} "
        f"{'path_skew_ps, slices 1 to 3':>28} {'duty_range_i_ps':>16} {'duty_range_q_ps':>16} {'step_ps':>8} {'cpu_s':>7}")
    for (corner, scale), table in tables.items():
        skews = " ".join(f"{value:+.3f}" for value in table["path_skew_ps"][1:])
        ranges = [f"{table['duty_ps'][buffer][-1]:+.2f}/{table['duty_ps'][buffer][0]:+.2f}" for buffer in ("i", "q")]
        say(f"{corner:8} {scale:10g} {detector_check_ps(table):+15.3f} {table['q_buffer_residual_ps']:14.3f} {skews:>28} "
            f"{ranges[0]:>16} {ranges[1]:>16} {table['step_ps']:8g} {table['cpu_s']:7.0f}")
    say()
    say(f"{'corner':8} {'wire_scale':>10} {'pair':>7} {'gain_mv_per_ps':>15} {'null_ps':>8} {'fixed_null_ps':>14} "
        f"{'chopped_ps':>11} {'followers_mv':>13}")
    for (corner, scale), table in tables.items():
        for pair in PAIRS:
            figures = table["pairs"][pair]
            say(f"{corner:8} {scale:10g} {pair:>7} {figures['gain_mv_per_ps']:15.3f} {figures['null_ps']:+8.3f} "
                f"{figures['fixed_null_ps']:+14.3f} {figures['chopped_ps']:+11.3f} {table['followers_offset_mv'][pair]:+13.2f}")
    say()
    for (corner, scale), table in tables.items():
        for point in table["detector_points"]:
            say(f"detector run {corner} wire_scale {scale:g} {point['kind']}: skew {point['skew_ps']:+g} ps, duty "
                f"{point['duty']}, chop {point['chop']}, spacings "
                + " ".join(f"{value:+.3f}" for value in point["deviations_ps"]) + " ps, inputs "
                + ", ".join(f"{pair} {point['input_mv'][pair]:+.2f} mV (moved {point['drift_mv'][pair]:+.3f})"
                            for pair in PAIRS))
    say()
    failed = [row for row in rows if row["error_ps"] is None]
    for row in failed:
        say(f"calibration failed: {row['corner']} wire_scale {row['wire_scale']:g} skew {row['skew_ps']:+g} ps, "
            f"failure code {row['failure']}")
    done = [row for row in rows if row["error_ps"] is not None]
    if done:
        worst = max(done, key=lambda row: row["error_ps"])
        say(f"worst error_ps = {worst['error_ps']:.3f} at {worst['corner']}, wire_scale {worst['wire_scale']:g}, "
            f"skew {worst['skew_ps']:+g} ps (limit 3, stretch {STRETCH_PS})")
    for row in done:
        if row["error_ps"] > STRETCH_PS:
            terms = row["terms"]
            largest = max(terms, key=terms.get)
            say(f"above {STRETCH_PS} ps: {row['corner']} wire_scale {row['wire_scale']:g} skew {row['skew_ps']:+g} ps, "
                + ", ".join(f"{name} {value:.2f} ps" for name, value in terms.items()) + f", largest {largest}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="repeatable; default all three")
    parser.add_argument("--wire-scale", action="append", type=float, help="repeatable; default 1 and 2")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    parser.add_argument("--reuse", action="store_true", help="take the tables that an earlier run saved in the folder")
    parser.add_argument("--plot", type=Path, default=kit.ROOT / "doc" / "plots" / "quad_sweep.png")
    arguments = parser.parse_args(argv)
    corners = list(dict.fromkeys(arguments.corner or CORNERS))
    scales = list(dict.fromkeys(arguments.wire_scale or WIRE_SCALES))
    if not all(scale > 0 for scale in scales):
        parser.error("wire scales must be positive")
    pairs = [(corner, scale) for corner in corners for scale in scales]
    folder = arguments.folder.resolve()
    say = Printer(folder / "sweep.log")

    say("# quadrature generator sweep, schematic, fixed-seed mismatch")
    say("# transistor level (ngspice, 2 ps step, 1 ps at ff_cold): both qbufs with their duty banks, four clkbufs with"
        " their T/H switches and the four-phase detector; the sampled-edge and duty tables at skew 0, and the detector"
        " with its three comparators at " + ", ".join(f"{skew:+g} ps, duty {duty}, chop {chop}"
                                                       for skew, duty, chop in DETECTOR_RUNS.values()))
    say("# tables: the buffers' delay at each code, each buffer's duty shift at each code, and each pair's line through"
        " the chop-low runs with the part of its null that turns over with CHOP")
    say("# RTL: rtl/quad_loop.sv in Icarus from reset at each skew; each pair's DET is the sign of its line through its"
        " averager's RC poles (the cell's R and C at the corner with the gates' output resistance), fast while the"
        " loop searches and quiet while it tracks, an ideal comparator trimmed against its followers' offset with"
        f" DETCAL asserted, and {DETECTOR_FLOPS} flops; toggles in step; {TRACK_DECISIONS} tracking decisions")
    say(f"# detector_mv the fine pair at the reset codes (F 32, four cells a buffer, duty 32); error_ps the worst T/H"
        f" spacing error at the codes of the last {DITHER_DECISIONS} tracking decisions, from the tables")
    if arguments.reuse:
        tables = load_tables(pairs, folder)
        say(f"# tables reused from {folder}, not simulated in this run")
    else:
        tables = measure_tables(pairs, folder, arguments.jobs, report=say)
    if not tables:
        say("no tables, so no loop was run")
        say(f"cpu_s = {kit.cpu_seconds():.1f}")
        return 1
    netlist = kit.cell_netlist(["quad_detector"])
    ladders = {(corner, scale): pair_ladders(netlist, kit.corners()[corner], scale) for corner, scale in tables}
    points = sweep_points(tables, ladders)
    results = close_loops(points, folder / "loop")
    rows = rows_from(points, results)
    (folder / "rows.json").write_text(json.dumps(rows, indent=1))
    status = report(rows, tables, say)
    for corner, scale in pairs:
        if (corner, scale) not in tables:
            say(f"missing: {corner} wire_scale {scale:g}, its transistor runs failed")
            status = 1
    if arguments.plot:
        plot(rows, arguments.plot)
        say(f"plot written to {arguments.plot}")
    say(f"cpu_s = {kit.cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
