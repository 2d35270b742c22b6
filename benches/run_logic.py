#!/usr/bin/env python3
"""Bench logic: the training cases on the stand-in lane and the reset test of the whole logic."""

import argparse
import concurrent.futures
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# One BLAS thread in this process and in every group: idle BLAS threads spin on a busy machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from benches.logic import checks, harness  # noqa: E402
from benches.logic.lane import require_duty  # noqa: E402
from model import figures as block_figures  # noqa: E402
from simulation import kit  # noqa: E402

RESET_BENCH = ROOT / "tests" / "rtl" / "logic_reset_tb.sv"

# Cases by group, each group one Icarus process, balanced on their CPU time at tt. The last group
# takes every case that no other names, so that a new case always runs.
GROUPS = (r"partner_time_out/.*|mode_change|coarse_exhaustion|duty_out_of_range|toggle_out_of_step|chop_offsets",
          r"request_during_training/.*",
          r"prbs_check_patterns/.*|short_mode_from_reset|acquisition/corner=tt/.*",
          r"duty_acquisition/.*")
CASE_NAME = r"^benches\.logic\.cases\.(?:{})$"


def group_filters(groups=GROUPS):
    """One cocotb test filter a group, and last the filter of every case that the groups leave."""
    named = "|".join(groups)
    return [CASE_NAME.format(group) for group in groups] + [rf"^(?!{CASE_NAME.format(named)[1:]})"]


def reset_test(folder):
    """Unknown outputs and the registers read right after reset in the Icarus reset test; raises when
    it cannot run."""
    for name in ("iverilog", "vvp"):
        if not shutil.which(name):
            raise harness.HarnessError(f"{name} is not installed")
    image = folder / "logic_reset_tb.vvp"
    sources = [str(harness.RTL / f"{name}.sv") for name in harness.MODULES]
    built = subprocess.run(["iverilog", "-g2012", "-I", str(harness.RTL), "-o", str(image), str(RESET_BENCH), *sources],
                           capture_output=True, text=True, timeout=300)
    if built.returncode != 0:
        raise harness.HarnessError(f"reset test does not build:\n{built.stdout}{built.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    found = re.search(r"^unknown_outputs = (\d+)$", ran.stdout, re.MULTILINE)
    if ran.returncode != 0 or not found:
        raise harness.HarnessError(f"reset test did not finish:\n{ran.stdout[-2000:]}{ran.stderr}")
    try:
        readings = checks.parse_reset_reads(ran.stdout)
    except checks.CheckError as error:
        raise harness.HarnessError(f"reset test printed a garbled read: {error}") from error
    return int(found.group(1)), readings


def reset_misses(readings, table=checks.REGISTER_TABLE):
    """Registers whose value after reset is not the one in the register table; raises when the table
    cannot be read."""
    try:
        return checks.compare_resets(checks.register_resets(Path(table).read_text()), readings)
    except (OSError, checks.CheckError) as error:
        raise harness.HarnessError(f"register table of {Path(table).name} cannot be read: {error}") from error


def run_group(simulator, folder, environment, test_filter=None, testcase=None):
    """Runs one group of cases in its own folder on the built logic; returns (tests, failed, CPU s)."""
    begun = kit.cpu_seconds()
    folder.mkdir(parents=True, exist_ok=True)
    files = {"LOGIC_CHECKS": folder / "checks.jsonl", "LOGIC_TIMES": folder / "times.jsonl"}
    for path in files.values():
        path.unlink(missing_ok=True)
    tests, failed = harness.run(simulator, folder, "cases", {**environment, **{key: str(path) for key, path in files.items()}},
                                testcase=testcase, test_filter=test_filter, build_dir=simulator.build_dir)
    return tests, failed, kit.cpu_seconds() - begun


def read_lines(path):
    if not path.exists():
        return []
    return [json.loads(line) for line in path.read_text().splitlines() if line.strip()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic" / "bench"))
    parser.add_argument("--figures", default=str(harness.MEASURED),
                        help="folder of block figures, one <corner>.json a corner (the measured ones by default)")
    parser.add_argument("--jobs", type=int, default=len(GROUPS) + 1, help="groups of cases run side by side")
    parser.add_argument("--cases", help="run only these cases, names separated by commas, with the parameters of "
                                        "a parametrized one (request_during_training/request=start/step=1)")
    arguments = parser.parse_args()

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = Path(arguments.figures).resolve()
    environment = {"LOGIC_FIGURES_DIR": str(figures)}
    if arguments.cases:
        groups = [{"testcase": arguments.cases}]
    else:
        groups = [{"test_filter": test_filter} for test_filter in group_filters()]
    folders = [folder / f"group{number}" for number in range(1, len(groups) + 1)]

    started, cpu = time.time(), {}
    try:
        for corner in harness.CORNERS:
            loaded = block_figures.load(figures / f"{corner}.json")
            require_duty(loaded)
            origin = "; ".join(loaded[key] for key in ("source", "run") if key in loaded)
            print(f"figures {corner}: {figures / (corner + '.json')} ({origin or 'no source given'})")
        begun = kit.cpu_seconds()
        unknown, readings = reset_test(folder)
        resets = reset_misses(readings)
        cpu["reset_test"] = kit.cpu_seconds() - begun
        begun = kit.cpu_seconds()
        simulator = harness.build(folder)
        cpu["build"] = kit.cpu_seconds() - begun
        with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, min(arguments.jobs, len(groups)))) as pool:
            runs = [pool.submit(run_group, simulator, path, environment, **group) for path, group in zip(folders, groups)]
            results = [run.result() for run in runs]
    except (harness.HarnessError, block_figures.FiguresError) as error:
        print(f"logic bench cannot run: {error}")
        print(f"cpu_s = {kit.cpu_seconds():.1f}")
        return 2
    tests, failed = sum(result[0] for result in results), sum(result[1] for result in results)
    for number, (path, result) in enumerate(zip(folders, results), start=1):
        cpu[f"group{number}"] = result[2]
        print(f"group {number}: {result[0]} cases, {result[1]} failed, see {path / 'cases.log'}")

    # Failed checks, and every case that failed without recording a missed check
    entries = [entry for path in folders for entry in read_lines(path / "checks.jsonl")]
    missed = [entry for entry in entries if not entry["passed"]]
    cases = {entry["case"] for entry in entries}
    crashed = max(0, failed - len({entry["case"] for entry in missed}))
    for entry in entries:
        print(f"{'pass' if entry['passed'] else 'MISS'}  {entry['case']}: {entry['check']}  {entry['detail']}")
    if crashed:
        print(f"{crashed} case(s) failed without finishing their checks, see the groups' cases.log")
    for miss in resets:
        print(f"MISS  reset test: register value after reset against the register table  {miss}")
    print(f"{'pass' if not resets else 'MISS'}  reset test: {len(readings)} registers read after reset "
          f"against the register table")
    if tests == 0 or not entries:
        print("logic bench cannot run: no case recorded a check")
        print(f"cpu_s = {kit.cpu_seconds():.1f}")
        return 2

    # Training time is the worst of the passing cases from reset in each mode
    print(f"{len(cases)} cases, {len(entries)} checks, {time.time() - started:.0f} s of wall time")
    for mode in ("long", "short"):
        values = [entry["training_us"] for path in folders for entry in read_lines(path / "times.jsonl")
                  if entry["mode"] == mode]
        if values:
            print(f"training_us_{mode} = {max(values):.2f}")
    print(f"failures = {len(missed) + crashed + len(resets)}")
    print(f"unknown_outputs = {unknown}")
    for stage, seconds in cpu.items():
        print(f"cpu_s_{stage} = {seconds:.1f}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
