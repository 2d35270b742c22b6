"""The link model stage of the lane bench, from block figures and the logic's training at the lane's corner."""

import concurrent.futures
import json
import sys
import time
from pathlib import Path

from benches import model_figures
from model import codes as ideal_codes
from model import figures, link, presets, pulse
from simulation import kit

MODES = ("long", "short")


def bench_skew_ps(corner):
    """The lane's bench I/Q skew: -8 ps at the slow corners and +8 ps elsewhere."""
    return -8.0 if corner.process.lower().startswith("ss") else 8.0


def log(message):
    print(message, file=sys.stderr, flush=True)


def settings_from(found, mode, skew_ps):
    three_taps = mode == "long"
    return link.Settings(taps=presets.read_presets(mode=mode), trims=tuple(tuple(row) for row in found["trims"]),
                         ctle_word=found["ctle_word"], fine=found["fine"], coarse_i=found["coarse_i"],
                         coarse_q=found["coarse_q"], duty_i=found["duty_i"], duty_q=found["duty_q"],
                         bench_skew_ps=skew_ps, three_taps=three_taps)


def train(figures_file, mode, skew_ps, folder):
    """Codes and training time from the logic's harness; None and the reason when it cannot run."""
    try:
        from benches.logic import harness
    except ImportError as error:
        return None, f"the logic's harness cannot be imported ({error})"
    try:
        found = harness.train(figures_file, mode, skew_ps, folder)
    except Exception as error:  # the harness raises whatever cocotb or Icarus gives
        return None, f"the logic's training did not run: {type(error).__name__}: {error}"
    if not isinstance(found, dict) or not isinstance(found.get("passed"), bool):
        return None, f"the logic's training gave no verdict: {str(found)[:200]}"
    if not found["passed"]:
        return found, f"the logic's training ended with status {found.get('described', found.get('status'))}"
    return found, None


def mode_report(loaded, mode, settings):
    """The link model's figures of one mode and the CPU seconds they took, in a worker process."""
    begun = time.process_time()
    return link.report(loaded, mode, settings), time.process_time() - begun


def run(arguments, context):
    started = kit.cpu_seconds()
    folder = Path(context.folder) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    skew = bench_skew_ps(context.corner)
    print(f"wire_scale = {context.wire_scale:g}")

    # Block figures
    if arguments.figures:
        figures_file = Path(arguments.figures)
        log(f"model: figures from {figures_file}")
    else:
        raw, cpu, missing = model_figures.collect(
            context, folder / "figures", reuse=arguments.reuse, report=log,
            workers=getattr(arguments, "workers", model_figures.WORKERS),
            parallel=getattr(arguments, "servo_parallel", model_figures.SERVO_PARALLEL))
        for name, seconds in cpu.items():
            print(f"cpu_s_figures_{name} = {seconds:.1f}")
        if missing:
            for name, reason in missing.items():
                log(f"model: block figures missing, {name}: {reason}")
            print(f"cpu_s = {kit.cpu_seconds() - started:.1f}")
            return 1
        figures_file = folder / "figures.json"
        figures.save(raw, figures_file)
    loaded = figures.load(figures_file)

    # Training and the link in each mode
    summary, problems, untrained = {"corner": context.corner.name, "figures": str(figures_file), "bench_skew_ps": skew}, [], []
    # both modes train side by side, each in its own Icarus run and folder
    begun = kit.cpu_seconds()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(MODES)) as pool:
        trainings = {mode: pool.submit(train, figures_file, mode, skew, folder / f"training_{mode}") for mode in MODES}
        trained = {mode: future.result() for mode, future in trainings.items()}
    stage_cpu = {"training": kit.cpu_seconds() - begun}
    chosen = {}
    for mode in MODES:
        found, problem = trained[mode]
        if problem:
            log(f"model: {mode}: {problem}; the link runs on the nearest codes instead")
            if found is None:
                problems.append(f"{mode}: {problem}")
            else:
                untrained.append(mode)
        if found is None or not found.get("passed"):
            chosen[mode] = ideal_codes.nearest(loaded, mode, skew), "nearest codes"
        else:
            chosen[mode] = found, "trained by the logic"

    # both modes side by side, each in a process of its own
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(MODES)) as pool:
        reports = {mode: pool.submit(mode_report, loaded, mode, settings_from(chosen[mode][0], mode, skew))
                   for mode in MODES}
        for mode, future in reports.items():
            try:
                result, stage_cpu[f"link_{mode}"] = future.result()
            except pulse.PulseError as error:
                problems.append(f"{mode}: no whole pulse response, {error}")
                continue
            found = trained[mode][0]
            result.update(codes_source=chosen[mode][1], codes=chosen[mode][0],
                          training_us=found.get("training_us") if found and found.get("passed") else None)
            summary[mode] = result

    for mode in [mode for mode in MODES if mode in summary]:
        result = summary[mode]
        print(f"ber_{mode} = {link.scientific(result['log10_ber'])}")
        print(f"log10_ber_{mode} = {result['log10_ber']:.2f}")
        for pattern in ("prbs7", "random"):
            print(f"ber_{pattern}_{mode} = {link.scientific(result[f'log10_ber_{pattern}'])}")
        print(f"least_decision_sigma_{mode} = {result['least_decision_sigma']:.2f}")
        print(f"eye_height_mv_{mode} = {result['eye_height_mv']:.2f}")
        print(f"worst_eye_mv_{mode} = {result['worst_eye_mv']:.2f}")
        print(f"main_cursor_mv_{mode} = {result['main_cursor_mv']:.2f}")
        print(f"tail_share_{mode} = {result['tail_share']:.4f}")
        print(f"tail_end_ui_{mode} = {result['tail_end_ui']}")
        print(f"tail_remainder_share_{mode} = {result['tail_remainder_share']:.5f}")
        print(f"pulse_join_ps_{mode} = {result['join_ps']:.0f}")
        print(f"pulse_join_difference_mv_{mode} = {result['join_difference_mv']:.4f}")
        print(f"clipped_share_{mode} = {result['clipped_share']:.3f}")
        for suffix in ("", "_prbs7", "_random"):
            for side in ("early", "late"):
                print(f"phase_margin_{side}_ps{suffix}_{mode} = {result[f'phase_margin_{side}_ps{suffix}']:.1f}")
        print(f"bit_errors_{mode} = {result['bit_errors']}")
        if result["training_us"] is not None:
            print(f"training_us_{mode} = {result['training_us']:.2f}")
        if mode in untrained:
            print(f"training_passed_{mode} = 0")
        elif result["training_us"] is not None:
            print(f"training_passed_{mode} = 1")
        log(f"model: {mode} ran on {result['codes_source']}")
    for name, seconds in stage_cpu.items():
        print(f"cpu_s_{name} = {seconds:.1f}")
    summary["cpu_s"] = kit.cpu_seconds() - started
    (folder / "model_summary.json").write_text(json.dumps(summary, indent=1))
    print(f"{'cpu_s' if getattr(arguments, 'model_only', True) else 'cpu_s_model_stage'} = {summary['cpu_s']:.1f}")
    for problem in problems:
        log(f"model: training figure missing, {problem}")

    # A training that ran and ended badly is a result of the model bench, whose training rows then
    # fail for want of a time. The lane stage must not run on codes that the logic never found.
    if untrained and not getattr(arguments, "model_only", True):
        log(f"model: no trained codes in {', '.join(untrained)} mode for the lane stage")
        return 1
    return 1 if problems else 0


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--figures", help="a figures file instead of the block runs")
    parser.add_argument("--reuse", action="store_true", help="take block figures already saved in the run folder")
    arguments = parser.parse_args(argv)
    context = kit.Context.create(arguments.corner, arguments.folder or kit.ROOT / "build" / "runs" / arguments.corner)
    return run(arguments, context)


if __name__ == "__main__":
    sys.exit(main())
