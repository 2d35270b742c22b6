"""Block figures of one corner for the link model, from block runs with the fixed-seed mismatch."""

import argparse
import concurrent.futures
import dataclasses
import json
import subprocess
import sys
from pathlib import Path

import numpy

from benches import frontend_ac, frontend_pulse, servo
from benches.blocks import ctle, qbuf, quad_detector, track_hold
from model import figures, presets
from simulation import kit, mismatch

MODES = {"long": ("channel_long_ladder", 1), "short": ("channel_short_ladder", 0)}
PAIRS = figures.PAIRS
BOOSTS = {"high": 1, "low": 0}
# The five long stages start together, so the lane bench's critical path is its longest stage and not
# the sum of all stages. Each worker runs one ngspice process at a time except the servo's, which runs
# the four slices' decks together.
WORKERS = 5
SERVO_PARALLEL = 4
servo_parallel = SERVO_PARALLEL


def in_folder(context, folder):
    return dataclasses.replace(context, folder=Path(folder))


# block runs

def comparators(context, folder):
    found = servo.comparator_offsets(context, folder, parallel=servo_parallel)
    result = {"comparator_offset_mv": found["offset_mv"], "comparator_trim_step_mv": found["trim_step_mv"],
              "comparator_trim_range_mv": found["trim_range_mv"]}
    if found.get("detector_offset_mv") is not None:
        result.update(detector_comparator_offset_mv=found["detector_offset_mv"],
                      detector_comparator_trim_step_mv=found["detector_trim_step_mv"])
    if found.get("duty_offset_mv") is not None:
        result.update(duty_comparator_offset_mv=found["duty_offset_mv"],
                      duty_comparator_trim_step_mv=found["duty_trim_step_mv"])
    if found.get("detector_offset_mv") is None or found.get("duty_offset_mv") is None:
        result["missing"] = found.get("missing", "the servo gave no offset for a detector comparator")
    return result


def ctle_offsets(context, folder):
    table = ctle.offset_table(context, folder)
    return {"ctle_offset_mv": {boost: table[boost]["offset_mv"] for boost in BOOSTS},
            "ctle_dac_mv": {boost: {"bits": table[boost]["bits"], "bits_negative": table[boost]["bits_negative"]}
                            for boost in BOOSTS}}


def clock_path(context, folder):
    table = qbuf.sampled_edge_table(context, folder)
    return {"qbuf_fine_ps": table["fine_ps"], "qbuf_coarse_ps": table["coarse_ps"],
            "clock_path_skew_ps": table["path_skew_ps"], "qbuf_duty_ps": {pair: table["duty_ps"][pair] for pair in PAIRS}}


def detector(context, folder):
    found = quad_detector.detector_figures(context, folder)
    pairs = found["pairs"]
    return {"detector_gain_mv_per_ps": found["gain_mv_per_ps"], "detector_null_ps": found["null_ps"],
            "duty_gain_mv_per_ps": {pair: pairs[f"duty_{pair}"]["gain_mv_per_ps"] for pair in PAIRS},
            "duty_null_ps": {pair: pairs[f"duty_{pair}"]["null_ps"] for pair in PAIRS}}


# the model's own runs

def pulses(context, folder):
    """Pulse response at the hold node in each mode, and the eye center with that mode's presets."""
    found = {"pulse": {}, "sample_phase_ps": {}}
    for mode, (channel, boost) in MODES.items():
        time, response = frontend_pulse.pulse_response(in_folder(context, folder), channel, boost, name=f"pulse_{mode}")
        taps = presets.read_presets(mode=mode)
        phases, scores, _ = presets.margin_by_phase(time, response, taps=taps)
        phase, _, _ = presets.eye_center(phases, scores)
        step_ps = float(time[1] - time[0]) * 1e12
        found["pulse"][mode] = {"step_ps": round(step_ps, 6), "mv": [round(value * 1e3, 4) for value in response]}
        found["sample_phase_ps"][mode] = phase * 1e12
    return found


def transfer(context, folder):
    """The CTLE's DC transfer at both boosts, differential in and out."""
    found = {}
    for boost, level in BOOSTS.items():
        inputs, outputs = ctle.run_sweep(context, level, folder)
        order = numpy.argsort(inputs)
        found[boost] = {"input_mv": [round(value * 1e3, 4) for value in inputs[order]],
                        "output_mv": [round(value * 1e3, 4) for value in outputs[order]]}
    return {"ctle_transfer": found}


def carry(context, folder):
    """Shares of earlier samples that a slice keeps, and its tracking window, in a front end clocked as in the lane."""
    return track_hold.carry(context, folder)


def front_end_ac(context, folder):
    """The front end's pad load and hold-node transfer in AC at both boosts, which continue the pulses."""
    return frontend_ac.front_end_ac(context, folder)


STAGES = {"comparators": comparators, "detector": detector, "clock_path": clock_path, "pulses": pulses,
          "carry": carry, "ctle_offsets": ctle_offsets, "transfer": transfer, "front_end_ac": front_end_ac}


class InProcess(concurrent.futures.Executor):
    """Runs each stage on submit, in this process."""

    def submit(self, function, *arguments):
        future = concurrent.futures.Future()
        try:
            future.set_result(function(*arguments))
        except Exception as error:  # handed to the caller through the future, as a pool would
            future.set_exception(error)
        return future


def timed(name, context, folder):
    """One stage in a worker process, with the CPU seconds that it and its simulations took."""
    start = kit.cpu_seconds()
    found = STAGES[name](context, folder)
    return found, kit.cpu_seconds() - start


def use_servo_parallel(count, seed=None):
    global servo_parallel
    servo_parallel = count
    if seed is not None:
        mismatch.use_seed(seed)


def collect(context, folder, run=None, reuse=False, report=print, workers=WORKERS, parallel=SERVO_PARALLEL):
    """Runs the named stages (all by default), and with reuse takes the others from their saved files.

    Returns the raw figures, the CPU seconds of each stage run and the reason for each stage missing.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw = {"corner": context.corner.name, "seed": mismatch.current_seed(), "wire_scale": context.wire_scale,
           "source": f"schematic block runs, python3 -m benches.model_figures --corner {context.corner.name}"
                     + ("" if context.wire_scale == 1 else f" --wire-scale {context.wire_scale:g}")}
    cpu, missing, fresh = {}, {}, []
    for name in STAGES:
        saved = folder / f"stage_{name}.json"
        if name in run if run is not None else not (reuse and saved.exists()):
            fresh.append(name)
        elif reuse and saved.exists():
            found = json.loads(saved.read_text())
            if "missing" in found:
                missing[name] = found.pop("missing")
            raw.update(found)
            report(f"{name}: reused {saved}")
        else:
            missing[name] = "not run"

    if workers > 1:
        pool = concurrent.futures.ProcessPoolExecutor(max_workers=min(workers, len(fresh) or 1),
                                                      initializer=use_servo_parallel,
                                                      initargs=(parallel, mismatch.current_seed()))
    else:
        use_servo_parallel(parallel)
        pool = InProcess()
    with pool:
        futures = {name: pool.submit(timed, name, context, folder / name) for name in fresh}
        for name, future in futures.items():
            try:
                found, seconds = future.result()
            except (kit.SimulationError, KeyError, TypeError, ValueError, OSError) as error:
                missing[name] = f"failed, {type(error).__name__}: {error}"
                report(f"{name}: {missing[name]}")
                continue
            (folder / f"stage_{name}.json").write_text(json.dumps(found))
            if "missing" in found:
                missing[name] = found.pop("missing")
            raw.update(found)
            cpu[name] = seconds
            report(f"{name}: done in {seconds:.0f} CPU-s" + (f", but {missing[name]}" if name in missing else ""))
    return raw, cpu, missing


def commit_name():
    """The checkout's short commit, marked when tracked files differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=kit.ROOT, capture_output=True, text=True)

    found = git("rev-parse", "--short", "HEAD")
    if found.returncode != 0:
        return "an unknown commit"
    changed = git("diff", "--quiet", "HEAD", "--").returncode != 0
    return found.stdout.strip() + (" with uncommitted changes" if changed else "")


def merged(old, raw, folder, stages, command):
    """The figures of an earlier file with the keys of the given stages taken from this run's stage files.

    The earlier file must be of the same corner, seed and wire scale, and its run note gains a line that
    names the stages taken and the command."""
    for key in ("corner", "seed", "wire_scale"):
        if old.get(key) != raw[key]:
            raise figures.FiguresError(f"the file to merge into has {key} {old.get(key)!r}, this run {raw[key]!r}")
    found = dict(old)
    for name in stages:
        taken = json.loads((Path(folder) / f"stage_{name}.json").read_text())
        taken.pop("missing", None)
        found.update(taken)
    found["source"] = raw["source"]
    note = f"stages {', '.join(stages)} taken from {command} at commit {commit_name()}"
    found["run"] = f"{old['run']}; {note}" if old.get("run") else note
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--wire-scale", type=float, default=1.0, help="every wire load times this (2 in the wire-load study)")
    parser.add_argument("--stage", action="append", choices=sorted(STAGES), help="run only these stages")
    parser.add_argument("--reuse", action="store_true", help="take stages already saved in the folder")
    parser.add_argument("--merge", type=Path, metavar="FILE",
                        help="take the stages of this run into an earlier figures file and write it back; "
                             "the stages neither run nor reused keep their keys from that file")
    parser.add_argument("--workers", type=int, default=WORKERS, help="stages at a time")
    parser.add_argument("--servo-parallel", type=int, default=SERVO_PARALLEL, help="servo decks at a time")
    arguments = parser.parse_args(argv)
    context = kit.Context.create(arguments.corner, arguments.folder, wire_scale=arguments.wire_scale)
    folder = arguments.folder or kit.ROOT / "build" / "model" / context.run_name
    context = in_folder(context, folder)
    old = None
    if arguments.merge:
        try:
            old = figures.read(arguments.merge)
        except (figures.FiguresError, OSError) as error:
            print(f"cannot merge into {arguments.merge}: {error}")
            return 1
    raw, cpu, missing = collect(context, folder, arguments.stage, arguments.reuse, workers=arguments.workers,
                                parallel=arguments.servo_parallel)
    for name, seconds in cpu.items():
        print(f"cpu_s_{name} = {seconds:.1f}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    if old is not None:
        missing = {name: reason for name, reason in missing.items() if reason != "not run"}
    if missing:
        for name, reason in missing.items():
            print(f"missing {name}: {reason}")
        return 1

    command = " ".join(["python3 -m benches.model_figures", *(argv if argv is not None else sys.argv[1:])])
    if old is None:
        raw["run"] = f"{command} at commit {commit_name()}"
        target = folder / "figures.json"
    else:
        taken = [name for name in STAGES if name in cpu or (arguments.reuse and name not in (arguments.stage or ())
                                                             and (Path(folder) / f"stage_{name}.json").exists())]
        try:
            raw = merged(old, raw, folder, taken, command)
        except (figures.FiguresError, OSError, ValueError) as error:
            print(f"cannot merge into {arguments.merge}: {error}")
            return 1
        target = arguments.merge
    try:
        figures.save(raw, target)
    except figures.FiguresError as error:
        print(f"figures incomplete: {error}")
        return 1
    print(f"figures written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
