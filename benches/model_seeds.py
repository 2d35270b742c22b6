"""The model bench on several mismatch seeds and corners, outside the sign-off, one run folder each."""

import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
from pathlib import Path

from simulation import kit

CORNERS = ("tt", "ss_hot", "ff_cold")
SEEDS = tuple(f"thalweg-rx-{index}" for index in range(1, 6))
FIGURES = ("ber_long", "ber_short", "training_us_long", "training_us_short")


def run_one(corner, seed, folder):
    """One model bench in its own folder, one ngspice process at a time. Returns its figures, CPU and log."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [sys.executable, "-m", "benches.run_lane", "--model-only", "--corner", corner, "--seed", seed,
               "--folder", str(folder), "--workers", "1", "--servo-parallel", "1"]
    done = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    found = dict(re.findall(rf"(?m)^({'|'.join(FIGURES)}|cpu_s) = (\S+)$", done.stdout))
    restarted = sorted(path.name[:-len("_klu.log")] for path in folder.rglob("*_klu.log"))
    return done.returncode, found, restarted


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--seeds", nargs="+", default=SEEDS)
    parser.add_argument("--jobs", type=int, default=2, help="model benches at a time")
    parser.add_argument("--folder", type=Path, default=kit.ROOT / "build" / "model_seeds")
    arguments = parser.parse_args(argv)

    cells = [(corner, seed) for corner in arguments.corners for seed in arguments.seeds]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {cell: pool.submit(run_one, *cell, arguments.folder / f"{cell[0]}_{cell[1]}") for cell in cells}
        results = {cell: future.result() for cell, future in futures.items()}

    # table
    print(f"{'corner':8} {'seed':14} {'ber_long':>10} {'ber_short':>10} {'train_us_long':>13} {'train_us_short':>14} "
          f"{'cpu_s':>7}  restarted decks")
    failed = 0
    for (corner, seed), (code, found, restarted) in results.items():
        values = [found.get(name, "missing") for name in FIGURES]
        print(f"{corner:8} {seed:14} {values[0]:>10} {values[1]:>10} {values[2]:>13} {values[3]:>14} "
              f"{found.get('cpu_s', '-'):>7}  {', '.join(restarted) or '-'}")
        if code != 0 or "missing" in values:
            failed += 1
            print(f"  failed with exit {code}; see {arguments.folder / f'{corner}_{seed}' / 'bench.log'}")
    for (corner, seed), (_, found, _) in results.items():
        print(f"cpu_s_{corner}_{seed.replace('-', '_')} = {found.get('cpu_s', 'missing')}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
