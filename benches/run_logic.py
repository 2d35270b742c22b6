#!/usr/bin/env python3
"""Bench logic: the training cases on the stand-in lane and the reset test of the whole logic."""

import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import checks, harness  # noqa: E402
from model import figures as block_figures  # noqa: E402
from simulation import kit  # noqa: E402

RESET_BENCH = ROOT / "tests" / "rtl" / "logic_reset_tb.sv"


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


def read_lines(path):
    if not path.exists():
        return []
    return [json.loads(line) for line in path.read_text().splitlines() if line.strip()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic" / "bench"))
    parser.add_argument("--figures", default=str(harness.MEASURED),
                        help="folder of block figures, one <corner>.json a corner (the measured ones by default)")
    parser.add_argument("--cases", help="run only these cases, names separated by commas, with the parameters of "
                                        "a parametrized one (request_during_training/request=start/step=1)")
    arguments = parser.parse_args()

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    checks_file, times = folder / "checks.jsonl", folder / "times.jsonl"
    checks_file.unlink(missing_ok=True)
    times.unlink(missing_ok=True)
    figures = Path(arguments.figures).resolve()
    environment = {"LOGIC_CHECKS": str(checks_file), "LOGIC_TIMES": str(times), "LOGIC_FIGURES_DIR": str(figures)}

    started = time.time()
    try:
        for corner in harness.CORNERS:
            loaded = block_figures.load(figures / f"{corner}.json")
            origin = "; ".join(loaded[key] for key in ("source", "run") if key in loaded)
            print(f"figures {corner}: {figures / (corner + '.json')} ({origin or 'no source given'})")
        unknown, readings = reset_test(folder)
        resets = reset_misses(readings)
        simulator = harness.build(folder)
        tests, failed = harness.run(simulator, folder, "cases", environment, testcase=arguments.cases)
    except (harness.HarnessError, block_figures.FiguresError) as error:
        print(f"logic bench cannot run: {error}")
        print(f"cpu_s = {kit.cpu_seconds():.1f}")
        return 2

    # Failed checks, and every case that failed without recording a missed check
    entries = read_lines(checks_file)
    missed = [entry for entry in entries if not entry["passed"]]
    cases = {entry["case"] for entry in entries}
    crashed = max(0, failed - len({entry["case"] for entry in missed}))
    for entry in entries:
        print(f"{'pass' if entry['passed'] else 'MISS'}  {entry['case']}: {entry['check']}  {entry['detail']}")
    if crashed:
        print(f"{crashed} case(s) failed without finishing their checks, see {folder / 'cases.log'}")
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
        values = [entry["training_us"] for entry in read_lines(times) if entry["mode"] == mode]
        if values:
            print(f"training_us_{mode} = {max(values):.2f}")
    print(f"failures = {len(missed) + crashed + len(resets)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
