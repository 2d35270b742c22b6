"""The quad bench at ss_hot on several mismatch seeds and both skews, outside the sign-off, one run folder each."""

import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
from pathlib import Path

from benches import quad
from simulation import kit

CORNER = "ss_hot"
SKEWS_PS = (-8.0, 8.0)
SEEDS = tuple(f"thalweg-rx-{index}" for index in range(1, 6))
FIGURES = ("spacings_ps", "error_ps", "duty_codes", "cpu_s")


def run_one(corner, seed, skew, folder):
    """One quad cell in its own folder, one ngspice process at a time. Returns its exit code and figures."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [sys.executable, "-m", "benches.quad", "--corner", corner, "--skew-ps", f"{skew:g}", "--seed", seed,
               "--folder", str(folder), "--jobs", "1"]
    done = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    return done.returncode, figures(done.stdout), last_error(done.stderr)


def figures(text):
    """The figures the table shows, as printed by the bench; a figure it did not print is left out."""
    found = {}
    for name, value in re.findall(rf"(?m)^({'|'.join(FIGURES)}) = (.+?)(?:\s{{3}}\(.*)?$", text):
        found[name] = value.strip()
    return found


def last_error(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else ""


def verdict(code, found, error, limit=quad.LIMIT_PS):
    """'pass', or the reason the cell misses."""
    if code != 0:
        return f"bench failed (exit {code}): {error or 'no message'}"
    missing = [name for name in FIGURES if name not in found]
    if missing:
        return f"bench printed no {', '.join(missing)}"
    try:
        value = float(found["error_ps"])
    except ValueError:
        return f"error_ps unreadable: {found['error_ps']!r}"
    if not value <= limit:
        return f"error_ps {value:.3f} above {limit:g}"
    return "pass"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--seeds", nargs="+", default=SEEDS)
    parser.add_argument("--skews", nargs="+", type=float, default=SKEWS_PS)
    parser.add_argument("--jobs", type=int, default=2, help="quad cells at a time")
    parser.add_argument("--folder", type=Path, default=kit.ROOT / "build" / "quad_seeds")
    arguments = parser.parse_args(argv)

    cells = [(seed, skew) for seed in arguments.seeds for skew in arguments.skews]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {cell: pool.submit(run_one, arguments.corner, *cell,
                                     arguments.folder / f"{cell[0]}_{'m' if cell[1] < 0 else 'p'}{abs(cell[1]):g}")
                   for cell in cells}
        results = {cell: future.result() for cell, future in futures.items()}

    # table
    print(f"corner {arguments.corner}, schematic, limit {quad.LIMIT_PS:g} ps")
    print(f"{'seed':14} {'skew_ps':>7} {'I-Q':>7} {'Q-Ib':>7} {'Ib-Qb':>7} {'Qb-I':>7} {'error_ps':>8} "
          f"{'duty I, Q':>9} {'cpu_s':>7}  result")
    misses = 0
    for (seed, skew), (code, found, error) in results.items():
        spacings = found.get("spacings_ps", "").split()
        if len(spacings) != 4:
            spacings = ["-"] * 4
        result = verdict(code, found, error)
        misses += result != "pass"
        print(f"{seed:14} {skew:+7g} {spacings[0]:>7} {spacings[1]:>7} {spacings[2]:>7} {spacings[3]:>7} "
              f"{found.get('error_ps', '-'):>8} {found.get('duty_codes', '-').replace(' ', ', '):>9} "
              f"{found.get('cpu_s', '-'):>7}  {result}")
    print(f"misses = {misses} of {len(results)}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
