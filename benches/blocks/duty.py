"""Duty error of I against Ib and of Q against Qb at the T/H switches, over seeded mismatch draws."""

import argparse
import statistics
from pathlib import Path

import numpy

from benches import lane_deck
from benches.blocks import clock_path
from benches.blocks.qbuf import MeasurementError
from simulation import kit, mismatch

SEEDS = 40
BATCH = 10
STOP = 2.3e-9
MEASURE_FROM = 1.0e-9
DRAWN = ["xqi", "xqq"] + [f"xclk{k}" for k in range(4)]
LIMIT_PS = 0.3


def seed_name(index):
    return f"{mismatch.SEED}/duty{index}"


def duty_errors(turn_offs):
    """(eI, eQ) in seconds: Ib's turn-off after I's, and Qb's after Q's, less half a period, mean over periods."""
    rows = clock_path.spacings(turn_offs)
    half = clock_path.PERIOD / 2
    i_error = rows[:, 0] + rows[:, 1] - half
    q_error = rows[:, 1] + rows[:, 2] - half
    return float(numpy.mean(i_error)), float(numpy.mean(q_error))


def sigma(values):
    values = [float(value) for value in values]
    if len(values) < 2 or not all(numpy.isfinite(values)):
        raise MeasurementError(f"need two or more finite values for a sigma, got {values!r}")
    return statistics.stdev(values)


def batch_deck(context, seeds):
    """One deck that redraws the buffers' mismatch and reruns the transient for each seed."""
    paths = {name: path for name, path in clock_path.lane_paths(detector=True, comparator=False).items()
             if name in DRAWN}
    body = clock_path.deck(0.0, [(32, 4, 4)], comparator=False)
    vectors = " ".join(f"v(ck{k})" for k in range(4))
    control = [".control"]
    for index in seeds:
        control += mismatch.alter_lines(context.netlist, paths, seed=seed_name(index))
        control += [f"tran 1p {STOP * 1e12:.0f}p {MEASURE_FROM * 1e12:.0f}p 1p", f"wrdata duty{index}.txt {vectors}",
                    "destroy all"]
    control.append(".endc")
    return "\n".join([f"* clock path duty over seeds, {context.corner.name}", context.deck_head(),
                      lane_deck.OPTIONS, *body, *control]) + "\n"


def run(context, folder, seeds=range(SEEDS)):
    folder = Path(folder)
    errors = {}
    seeds = list(seeds)
    for start in range(0, len(seeds), BATCH):
        chunk = seeds[start:start + BATCH]
        kit.run(batch_deck(context, chunk), folder, f"duty_{chunk[0]}")
        for index in chunk:
            time_axis, waves = kit.read_wrdata(folder / f"duty{index}.txt", 4)
            offs = [clock_path.turn_off_times(time_axis, wave, context.corner.vdd, MEASURE_FROM, STOP)
                    for wave in waves]
            errors[index] = duty_errors(offs)
    return errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--seeds", type=int, default=SEEDS)
    arguments = parser.parse_args()
    started = kit.cpu_seconds()
    context = clock_path.cell_context(kit.Context.create(arguments.corner, arguments.folder))
    folder = Path(arguments.folder or kit.ROOT / "build" / "clocking" / f"duty_{context.corner.name}")

    errors = run(context, folder, range(arguments.seeds))
    print(f"corner {context.corner.name}, schematic, {len(errors)} seeds {seed_name(0)} .. "
          f"{seed_name(len(errors) - 1)}, both qbufs and four clkbufs drawn, F = 32, four coarse cells and "
          "D = 32 a buffer")
    print(f"{'seed':>5} {'eI ps':>8} {'eQ ps':>8}")
    for index, (i_error, q_error) in errors.items():
        print(f"{index:5d} {i_error * 1e12:8.3f} {q_error * 1e12:8.3f}")
    i_values = [value[0] * 1e12 for value in errors.values()]
    q_values = [value[1] * 1e12 for value in errors.values()]
    print(f"mean_i_duty_ps = {statistics.fmean(i_values):.4f}")
    print(f"mean_q_duty_ps = {statistics.fmean(q_values):.4f}")
    print(f"sigma_i_duty_ps = {sigma(i_values):.4f}   (duty trim needed above {LIMIT_PS})")
    print(f"sigma_q_duty_ps = {sigma(q_values):.4f}   (duty trim needed above {LIMIT_PS})")
    print(f"cpu_s = {kit.cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    main()
