"""CPU seconds of one bench run many times at once, with and without the simulator slots.

Runs COPIES copies of a bench, all started together, each in its own folder, and prints each copy's
own cpu_s and the wall time. Without slots every copy's ngspice starts at once, as benches did in the
sign-off before the slots; with them at most one ngspice a core runs at a time.

    python3 scripts/load_cpu.py --copies 16 --slots        # 16 copies, one ngspice a core
    python3 scripts/load_cpu.py --copies 16 --no-slots     # 16 copies, all at once
"""

import argparse
import concurrent.futures
import os
import re
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ["-m", "benches.blocks.detector_comparator", "--corner", "tt"]


def command(folder, use_slots):
    module = BENCH[1]
    arguments = BENCH[2:] + ["--folder", str(folder)]
    if use_slots:
        return [sys.executable, "-m", module, *arguments]
    code = ("import contextlib, runpy, sys\nfrom simulation import slots\n"
            "slots.held = lambda *a, **k: contextlib.nullcontext(0)\n"
            f"sys.argv = [{module!r}] + {arguments!r}\n"
            f"runpy.run_module({module!r}, run_name='__main__')\n")
    return [sys.executable, "-c", code]


def one(folder, use_slots):
    done = subprocess.run(command(folder, use_slots), cwd=ROOT, capture_output=True, text=True)
    found = re.findall(r"(?m)^cpu_s\s*[=:]?\s*([0-9.]+)", done.stdout)
    if done.returncode != 0 or not found:
        raise RuntimeError(f"copy in {folder} failed (exit {done.returncode}): {done.stdout[-400:]} {done.stderr[-400:]}")
    return float(found[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--copies", type=int, default=16)
    parser.add_argument("--slots", dest="use_slots", action="store_true")
    parser.add_argument("--no-slots", dest="use_slots", action="store_false")
    parser.set_defaults(use_slots=True)
    arguments = parser.parse_args()
    base = Path(tempfile.mkdtemp(prefix="load_cpu_", dir=ROOT / "build"))
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.copies) as pool:
        cpu = list(pool.map(lambda k: one(base / f"copy{k}", arguments.use_slots), range(arguments.copies)))
    wall = time.monotonic() - start
    print(f"copies {arguments.copies}, slots {'on' if arguments.use_slots else 'off'}, cores {os.cpu_count()}")
    print("cpu_s of each copy: " + ", ".join(f"{value:.1f}" for value in cpu))
    print(f"cpu_s mean {statistics.mean(cpu):.1f}, sum {sum(cpu):.0f}, wall {wall:.0f} s")


if __name__ == "__main__":
    main()
