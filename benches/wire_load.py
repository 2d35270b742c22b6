"""Wire-load study: the quad, offset and model benches, and the lane at tt, with every wire load doubled."""

import argparse
import concurrent.futures
import subprocess
import sys
from pathlib import Path

from simulation import kit

FOLDER = kit.ROOT / "build" / "wire"
CORNERS = ("tt", "ss_hot", "ff_cold")


def runs(corners, scale):
    """(log name, command) for every run of the study at these corners, longest first."""
    python, wire = sys.executable, ["--wire-scale", f"{scale:g}"]
    found = []
    for corner in corners:
        lane = ["-m", "benches.run_lane", "--corner", corner, *wire] + ([] if corner == "tt" else ["--model-only"])
        found.append((f"lane_{corner}" if corner == "tt" else f"model_{corner}", [python, *lane]))
    for corner in corners:
        for skew in (-8, 8):
            found.append((f"quad_{corner}_{'m' if skew < 0 else 'p'}{abs(skew)}",
                          [python, "-m", "benches.quad", "--corner", corner, "--skew-ps", str(skew), *wire]))
    for corner in corners:
        found.append((f"offset_{corner}", [python, "-m", "benches.offset", "--corner", corner, *wire]))
    return found


def run_one(name, command, folder):
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=kit.ROOT, stdout=stream, stderr=subprocess.STDOUT)
    return name, done.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: all three")
    parser.add_argument("--wire-scale", type=float, default=2.0)
    parser.add_argument("--jobs", type=int, default=4, help="benches at a time")
    parser.add_argument("--only", action="append", choices=("lane", "model", "quad", "offset"))
    arguments = parser.parse_args(argv)
    folder = FOLDER / f"w{arguments.wire_scale:g}"
    folder.mkdir(parents=True, exist_ok=True)
    chosen = [(name, command) for name, command in runs(arguments.corner or CORNERS, arguments.wire_scale)
              if not arguments.only or name.split("_")[0] in arguments.only]

    failed = []
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        for name, code in pool.map(lambda pair: run_one(*pair, folder), chosen):
            print(f"{name}: exit {code}, log {folder / name}.log", flush=True)
            if code:
                failed.append(name)
    if failed:
        print(f"failed: {' '.join(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
