"""Quadrature generator alone: transistor tables at each corner and wire scale, the RTL loop closed on them."""

import argparse
import concurrent.futures
import json
import math
import re
import sys
from pathlib import Path

import numpy

from benches.blocks import clock_path, detector_comparator, qbuf, quad_detector
from simulation import kit

CORNERS = ("tt", "ss_hot", "ff_cold")
WIRE_SCALES = (1.0, 2.0)
SKEWS_PS = [float(skew) for skew in range(-10, 11, 2)]
DETECTOR_SKEWS_PS = (2.0, -2.0)
TABLE_KINDS = ["edge", "followers"] + [f"{skew:g}" for skew in DETECTOR_SKEWS_PS]
FOLDER = kit.ROOT / "build" / "sweep"
JOBS = 3
# The tables run at a 2 ps step, as the quad bench's deck does, for half the CPU of 1 ps. At tt and
# ss_hot that moved the sampled-edge table by at most 0.07 ps against 1 ps. ff_cold's edges are the
# fastest, and there 2 ps moved a path skew by 0.14 ps and the detector null by 0.07 ps, so ff_cold
# keeps the block runs' 1 ps.
STEP = 2e-12
CORNER_STEPS = {"ff_cold": 1e-12}
RESET_CODES = (32, 4, 4)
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


def edge_table(context, folder):
    """The sampled-edge table of qbuf.sampled_edge_table, from the same schedule at the sweep's step."""
    fine, coarse = qbuf.edge_schedule()
    schedule = fine + coarse
    starts = [(qbuf.EDGE_WARMUP_PERIODS + qbuf.EDGE_HOLD_PERIODS * index) * qbuf.PERIOD + qbuf.EDGE_CODE_CHANGE
              for index in range(len(schedule))]
    stop = starts[-1] + qbuf.EDGE_HOLD_PERIODS * qbuf.PERIOD
    body = clock_path.deck(0.0, schedule, starts[1:], comparator=False)
    text = clock_path.deck_text(context, "quadrature sweep, sampled-edge table", body, stop,
                                [f"ck{k}" for k in range(4)], step_s=step_for(context.corner.name), start_s=starts[0],
                                alters=clock_path.alters(context, comparator=False))
    folder = Path(folder)
    kit.run(text, folder, "sampled_edge", timeout_s=7200)
    time_axis, waves = kit.read_wrdata(folder / "waves.txt", 4)
    offs = [clock_path.turn_off_times(time_axis, wave, context.corner.vdd, starts[0], stop) for wave in waves]
    return qbuf.edge_figures(qbuf.path_delays(offs, starts), len(fine))


def detector_point(context, folder, skew_ps):
    """One run of quad_detector's bench at the sweep's step: spacing error (ps) and comparator input (mV)."""
    body = clock_path.deck(skew_ps * 1e-12, [RESET_CODES])
    body.append(quad_detector.initial_conditions(context.corner.vdd, skew_ps * 1e-12))
    name = f"detector_{'m' if skew_ps < 0 else 'p'}{abs(skew_ps):g}"
    text = clock_path.deck_text(context, "quadrature sweep, detector", body, quad_detector.STOP, quad_detector.SAVED,
                                step_s=step_for(context.corner.name), alters=clock_path.alters(context))
    kit.run(text, Path(folder) / name, name, timeout_s=7200)
    time_axis, waves = kit.read_wrdata(Path(folder) / name / "waves.txt", len(quad_detector.SAVED))
    found = quad_detector.measure(time_axis, waves, context.corner.vdd)
    return {"skew_ps": skew_ps, "error_ps": found["spacing_error"] * 1e12, "input_mv": found["input"] * 1e3,
            "drift_mv": found["drift"] * 1e3}


def table_task(corner, wire_scale, kind, folder):
    """One transistor run in a worker process, with the CPU seconds it took."""
    started = kit.cpu_seconds()
    context = context_for(corner, wire_scale, folder)
    if kind == "edge":
        found = edge_table(context, Path(folder) / "sampled_edge")
    elif kind == "followers":
        found = followers_offset_mv(context, folder)
    else:
        found = detector_point(context, folder, float(kind))
    return found, kit.cpu_seconds() - started


def followers_offset_mv(context, folder):
    """What the comparator sees across its inputs with DETCAL asserted and the fixed-seed mismatch, in mV."""
    _, differential, _ = detector_comparator.follower_outputs(context, Path(folder) / "followers")
    return differential * 1e3


def detector_summary(points, trimmed_mv=0.0):
    """Gain (mV/ps) and null (ps) from the detector points, as quad_detector.detector_line takes them.

    The lane's comparator is trimmed with DETCAL asserted, which takes the followers' offset (trimmed_mv)
    out of its inputs, so the null is that of the inputs less it.
    """
    pairs = [(point["error_ps"] * 1e-12, (point["input_mv"] - trimmed_mv) * 1e-3) for point in points]
    gain, nulls, _ = quad_detector.detector_line(pairs)
    return gain * 1e-9, float(numpy.mean(nulls)) * 1e12


def measure_tables(pairs, folder, jobs=JOBS, report=print):
    """Transistor tables for every (corner, wire scale): sampled-edge table, detector points, gain and null.

    A pair whose runs fail is reported and left out."""
    tasks = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        for corner, scale in sorted(pairs, key=lambda pair: step_for(pair[0])):
            where = Path(folder) / run_name(corner, scale)
            for kind in TABLE_KINDS:
                tasks[(corner, scale, kind)] = pool.submit(table_task, corner, scale, kind, where)
        results = {}
        for key, future in tasks.items():
            what = {"edge": "sampled-edge table", "followers": "followers' offset"}.get(key[2], f"detector at {key[2]} ps")
            try:
                results[key] = future.result()
            except (kit.SimulationError, ValueError, OSError) as error:
                report(f"# {key[0]} wire_scale {key[1]:g} {what}: failed, {type(error).__name__}: {error}")
                continue
            report(f"# {key[0]} wire_scale {key[1]:g} {what}: {results[key][1]:.0f} CPU-s")

    tables = {}
    for corner, scale in pairs:
        if any((corner, scale, kind) not in results for kind in TABLE_KINDS):
            continue
        edge, _ = results[(corner, scale, "edge")]
        followers, _ = results[(corner, scale, "followers")]
        points = [results[(corner, scale, kind)][0] for kind in TABLE_KINDS[2:]]
        cpu = sum(results[(corner, scale, kind)][1] for kind in TABLE_KINDS)
        try:
            gain, null = detector_summary(points, followers)
        except ValueError as error:
            report(f"# {corner} wire_scale {scale:g} detector line: failed, {error}")
            continue
        table = {"corner": corner, "wire_scale": scale, "fine_ps": edge["fine_ps"], "coarse_ps": edge["coarse_ps"],
                 "path_skew_ps": edge["path_skew_ps"],
                 "q_buffer_residual_ps": edge["q_buffer_residual_ps"], "detector_points": points,
                 "followers_offset_mv": followers,
                 "gain_mv_per_ps": gain, "null_ps": null, "step_ps": step_for(corner) * 1e12, "cpu_s": cpu}
        where = Path(folder) / run_name(corner, scale)
        where.mkdir(parents=True, exist_ok=True)
        (where / "tables.json").write_text(json.dumps(table, indent=1))
        tables[(corner, scale)] = table
    return tables


# figures from the tables

def check_tables(tables):
    """Raises on a table that is missing, short, or holds a value that is not a finite number."""
    lengths = {"fine_ps": qbuf.FINE_MAX + 1, "coarse_ps": qbuf.COARSE_CELLS + 1, "path_skew_ps": 4}
    for key, length in lengths.items():
        values = tables.get(key)
        if not isinstance(values, list) or len(values) != length:
            raise SweepError(f"{key} must be a list of {length} values")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise SweepError(f"{key} holds a value that is not a finite number")
    for key in ("gain_mv_per_ps", "null_ps"):
        value = tables.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SweepError(f"{key} must be a finite number")
    if tables["gain_mv_per_ps"] <= 0:
        raise SweepError(f"detector gain {tables['gain_mv_per_ps']} mV/ps has the wrong sign")


def buffer_delay_ps(tables, fine, cells):
    if not 0 <= fine <= qbuf.FINE_MAX or not 0 <= cells <= qbuf.COARSE_CELLS:
        raise SweepError(f"fine code {fine} or coarse count {cells} out of range")
    return tables["fine_ps"][fine] + tables["coarse_ps"][cells]


def deviations_ps(tables, skew_ps, fine, coarse_i, coarse_q):
    """Each of the four T/H turn-off spacings (I-Q, Q-Ib, Ib-Qb, Qb-I) less a quarter period.

    Slices 1 and 3 move by the bench skew (Q late for a positive skew) and the Q buffer's delay at
    63 - F, slices 0 and 2 by the I buffer's at F, and every slice by its static path skew."""
    late = skew_ps + buffer_delay_ps(tables, qbuf.FINE_MAX - fine, coarse_q) - buffer_delay_ps(tables, fine, coarse_i)
    path = tables["path_skew_ps"]
    instants = [path[0], late + path[1], path[2], late + path[3]]
    return [instants[(k + 1) % 4] - instants[k] for k in range(4)]


def spacing_error_ps(tables, skew_ps, fine, coarse_i, coarse_q):
    """What the detector nulls: half of the I-to-Q spacing less the Q-to-Ib spacing, as quad_detector measures it."""
    deviations = deviations_ps(tables, skew_ps, fine, coarse_i, coarse_q)
    return (deviations[0] - deviations[1]) / 2


def detector_output_mv(tables, skew_ps, fine, coarse_i, coarse_q):
    """Comparator input on the detector's line, positive when Q is late."""
    error = spacing_error_ps(tables, skew_ps, fine, coarse_i, coarse_q)
    return tables["gain_mv_per_ps"] * (error - tables["null_ps"])


def error_ps(tables, skew_ps, settings):
    """Worst spacing deviation over the given (F, coarse I, coarse Q) settings, in ps."""
    if not settings:
        raise SweepError("no codes to take the error at")
    return max(max(abs(value) for value in deviations_ps(tables, skew_ps, *setting)) for setting in settings)


def budget_terms(tables, skew_ps, fine, coarse_i, coarse_q):
    """The error's parts at one setting, in ps: the detector's null, the fine step left over beyond the
    null, and the duty of the I and Q chains as they reach the worst spacing."""
    path = tables["path_skew_ps"]
    duty_i = path[2] - path[0]
    duty_q = path[3] - path[1]
    error = spacing_error_ps(tables, skew_ps, fine, coarse_i, coarse_q)
    return {"detector null with tap to switch": abs(tables["null_ps"]), "fine step": abs(error - tables["null_ps"]),
            "duty": max(abs(duty_i / 2), abs(duty_q - duty_i / 2))}


def sweep_points(tables_by_pair, ladders, skews=SKEWS_PS):
    points = []
    for (corner, scale), tables in tables_by_pair.items():
        check_tables(tables)
        for skew in skews:
            points.append({"key": [corner, scale], "skew_ps": skew, "averager": ladders[(corner, scale)],
                           "tables": {key: tables[key] for key in ("fine_ps", "coarse_ps", "path_skew_ps",
                                                                  "gain_mv_per_ps", "null_ps")}})
    return points


def rows_from(points, results):
    """One row a point: the detector output at the reset codes, the end codes and the error after calibration."""
    if len(results) != len(points):
        raise SweepError(f"the loop returned {len(results)} points for {len(points)}")
    rows = []
    for point, result in zip(points, results):
        if result["key"] != point["key"] or result["skew_ps"] != point["skew_ps"]:
            raise SweepError(f"loop result {result['key']} {result['skew_ps']} out of order")
        tables, skew = point["tables"], point["skew_ps"]
        row = {"corner": point["key"][0], "wire_scale": point["key"][1], "skew_ps": skew,
               "detector_mv": detector_output_mv(tables, skew, *RESET_CODES), "failed": result["failed"]}
        row["fine"], row["coarse_i"], row["coarse_q"] = result["codes"]
        if result["failed"]:
            row["error_ps"] = None
        else:
            settings = [tuple(entry) for entry in result["dither"]]
            row["error_ps"] = error_ps(tables, skew, settings)
            worst = max(settings, key=lambda setting: max(abs(value) for value in deviations_ps(tables, skew, *setting)))
            row["terms"] = budget_terms(tables, skew, *worst)
        rows.append(row)
    return rows


# the averager as the loop sees it

def averager_ladder(netlist, corner, wire_scale):
    """Series resistors (ohm) and shunt capacitors (F) of one detector averager at the corner, from the
    quad_detector cell, each node with its wire load."""
    values = {}
    for name in AVERAGER:
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)(meg|[kmunpf]?)\*(res_scale|cap_scale)\}}",
                          netlist, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SweepError(f"no {name} in the quad_detector cell")
        number, unit, scale = found.groups()
        values[name] = float(number) * UNITS[unit.lower()] * corner.param(scale)
        if name.startswith("C"):
            values[name] += 0.15e-15 * corner.param("cap_scale") * wire_scale
    return {"resistors_ohm": [values[name] for name in AVERAGER[0::2]],
            "capacitors_f": [values[name] for name in AVERAGER[1::2]]}


def loop_ladders(ladder, netlist, corner):
    """The quiet and fast ladders as the loop sees them: the cell's ladder with the gates' output
    resistance, and in the fast one every resistor shunted by its transmission gate branch."""
    scale = corner.param("res_scale")
    branches = [0.0]
    for name in FAST_BRANCHES:
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)(meg|[kmunpf]?)\*res_scale\}}", netlist,
                          re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SweepError(f"no {name} in the quad_detector cell")
        branches.append(float(found.group(1)) * UNITS[found.group(2).lower()] * scale)
    quiet = list(ladder["resistors_ohm"])
    quiet[0] += (GATE_OHM + HOLD_OHM) * scale
    quiet[1] += HOLD_OHM * scale
    fast = []
    for stage, (resistor, branch) in enumerate(zip(ladder["resistors_ohm"], branches), start=1):
        shunt = branch + GATE_ON_OHM[stage] * scale
        fast.append(resistor * shunt / (resistor + shunt))
    fast[0] += (GATE_OHM + HOLD_OHM) * scale
    fast[1] += HOLD_OHM * scale
    capacitors = list(ladder["capacitors_f"])
    return {"quiet": {"resistors_ohm": quiet, "capacitors_f": capacitors},
            "fast": {"resistors_ohm": fast, "capacitors_f": capacitors}}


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
              ("coarse_i", "coarse cells, I buffer"), ("coarse_q", "coarse cells, Q buffer")]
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
        missing = {"detector_points", "followers_offset_mv", "q_buffer_residual_ps", "step_ps", "cpu_s"} - set(table)
        if missing:
            raise SweepError(f"{saved} lacks {sorted(missing)}; run the sweep again without --reuse")
        tables[(corner, scale)] = table
    return tables


def detector_check_ps(tables):
    """Worst distance between the spacing error measured in the detector runs and the one the tables give."""
    return max((point["error_ps"] - spacing_error_ps(tables, point["skew_ps"], *RESET_CODES)
                for point in tables["detector_points"]), key=abs)


def report(rows, tables, say):
    say(f"{'corner':8} {'wire_scale':>10} {'skew_ps':>8} {'detector_mv':>12} {'fine':>5} {'coarse_i':>9} "
        f"{'coarse_q':>9} {'error_ps':>9}")
    for row in rows:
        error = "failed" if row["error_ps"] is None else f"{row['error_ps']:.3f}"
        say(f"{row['corner']:8} {row['wire_scale']:10g} {row['skew_ps']:+8.0f} {row['detector_mv']:12.2f} "
            f"{row['fine']:5d} {row['coarse_i']:9d} {row['coarse_q']:9d} {error:>9}")
    say()
    say(f"{'corner':8} {'wire_scale':>10} {'gain_mv_per_ps':>15} {'null_ps':>8} {'table_check_ps':>15} "
        f"{'q_residual_ps':>14} {'path_skew_ps, slices 1 to 3':>28} {'step_ps':>8} {'cpu_s':>7}")
    for (corner, scale), table in tables.items():
        skews = " ".join(f"{value:+.3f}" for value in table["path_skew_ps"][1:])
        say(f"{corner:8} {scale:10g} {table['gain_mv_per_ps']:15.3f} {table['null_ps']:+8.3f} "
            f"{detector_check_ps(table):+15.3f} {table['q_buffer_residual_ps']:14.3f} {skews:>28} "
            f"{table['step_ps']:8g} {table['cpu_s']:7.0f}")
    say()
    for (corner, scale), table in tables.items():
        for point in table["detector_points"]:
            say(f"detector run {corner} wire_scale {scale:g} skew {point['skew_ps']:+g} ps: spacing error "
                f"{point['error_ps']:+.3f} ps, comparator input {point['input_mv']:+.3f} mV, "
                f"moved {point['drift_mv']:+.3f} mV in its last ns")
        say(f"followers' offset {corner} wire_scale {scale:g}: {table['followers_offset_mv']:+.2f} mV with DETCAL "
            f"asserted, taken out of the comparator input as the trim takes it out")
    say()
    failed = [row for row in rows if row["error_ps"] is None]
    for row in failed:
        say(f"calibration failed: {row['corner']} wire_scale {row['wire_scale']:g} skew {row['skew_ps']:+g} ps")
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
    say("# transistor level (ngspice, 2 ps step, 1 ps at ff_cold): both qbufs, four clkbufs with their T/H switches and the detector;"
        " the sampled-edge table at skew 0 and the detector with its comparator at -2 and +2 ps")
    say("# tables: the buffers' delay at each code and the detector's line through those two points")
    say("# RTL: rtl/quad_loop.sv in Icarus from reset at each skew; DET is the sign of the detector's line through the"
        f" averager's three RC poles (the cell's R and C at the corner with the gates' output resistance), fast while the"
        f" loop searches and quiet while it tracks, an ideal comparator trimmed against the followers' offset with"
        f" DETCAL asserted, and {DETECTOR_FLOPS} flops;"
        f" {TRACK_DECISIONS} tracking decisions")
    say(f"# detector_mv at the reset codes F 32, four cells a buffer; error_ps the worst T/H spacing error at the"
        f" codes of the last {DITHER_DECISIONS} decisions, from the tables")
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
    ladders = {(corner, scale): loop_ladders(averager_ladder(netlist, kit.corners()[corner], scale), netlist,
                                             kit.corners()[corner]) for corner, scale in tables}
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
