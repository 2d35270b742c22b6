"""One short lane deck solved with and without KLU, to show the two give the same figures."""

import argparse
import resource
import sys
from pathlib import Path

import numpy

from benches import lane_deck, lane_measure, lane_stage
from model.prbs import prbs7
from simulation import kit

STOP = 6e-9
CLOCK_FALLING = 0.8e-9
SETTLED = 1e-9              # before the first bench clock edge the comparators decide from their power-up state


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def solve(context, folder, klu):
    deck, names = lane_stage.prbs_deck(context, prbs7(48), CLOCK_FALLING, 0.0, lane_deck.control_levels(),
                                       "channel_long_ladder", STOP, alters=[])
    if " klu" not in lane_deck.OPTIONS:
        raise kit.SimulationError("the lane decks no longer select KLU")
    if not klu:
        deck = deck.replace(lane_deck.OPTIONS, lane_deck.OPTIONS.replace(" klu", ""), 1)
    name = "klu" if klu else "sparse"
    before = cpu_of_children()
    log = kit.run(deck, folder / name, name, timeout_s=3600)
    solver = "KLU" if klu else "SPARSE"
    if f"Using {solver}" not in log:
        raise kit.SimulationError(f"{name}: ngspice did not report the {solver} solver")
    time, waves = lane_deck.read_table(folder / name / "lane.dat", names)
    return cpu_of_children() - before, time, waves


def differences(time_first, first_waves, time_second, second_waves, level):
    """Worst edge difference (ps) of the clocks and comparator outputs, and worst held-value difference (mV),
    after the first bench clock edge."""
    # edges of the clocks and comparator outputs
    worst_edge_ps = 0.0
    for node in lane_deck.clock_nodes() + lane_deck.comparator_nodes():
        for rising in (True, False):
            first = lane_measure.crossings(time_first, first_waves[node], level, rising)
            second = lane_measure.crossings(time_second, second_waves[node], level, rising)
            first, second = first[first > SETTLED], second[second > SETTLED]
            if len(first) != len(second):
                raise kit.SimulationError(f"{node}: {len(first)} edges in the first run, {len(second)} in the second")
            if len(first):
                worst_edge_ps = max(worst_edge_ps, float(numpy.max(numpy.abs(first - second))) * 1e12)

    # held values at each switch opening
    worst_held_mv = 0.0
    for k, (positive, negative) in enumerate(lane_deck.hold_nodes()):
        moments = lane_measure.crossings(time_first, first_waves[lane_deck.clock_nodes()[k]], level, rising=False)
        moments = moments[(moments > SETTLED) & (moments + 30e-12 < min(time_first[-1], time_second[-1]))] + 30e-12
        held_first = numpy.interp(moments, time_first, first_waves[positive] - first_waves[negative])
        held_second = numpy.interp(moments, time_second, second_waves[positive] - second_waves[negative])
        worst_held_mv = max(worst_held_mv, float(numpy.max(numpy.abs(held_first - held_second))) * 1e3)
    return worst_edge_ps, worst_held_mv


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    arguments = parser.parse_args(argv)
    context = kit.Context.create(arguments.corner, arguments.folder or kit.ROOT / "build" / "klu" / arguments.corner)
    context.netlist += (kit.ROOT / "lane" / "slice.sp").read_text() + (kit.ROOT / "lane" / "lane.sp").read_text()
    results = {klu: solve(context, context.folder, klu) for klu in (False, True)}
    (cpu_sparse, time_sparse, sparse), (cpu_klu, time_klu, klu) = results[False], results[True]
    charge = {key: numpy.trapezoid(-waves["supply"], time) for key, (_, time, waves) in results.items()}
    level = context.corner.vdd / 2

    worst_edge_ps, worst_held_mv = differences(time_sparse, sparse, time_klu, klu, level)

    print(f"corner {context.corner.name}, schematic, {STOP * 1e9:.0f} ns lane deck, nominal devices")
    print(f"cpu_sparse_s = {cpu_sparse:.1f}")
    print(f"cpu_klu_s = {cpu_klu:.1f}")
    print(f"supply_charge_sparse_pc = {charge[False] * 1e12:.6f}")
    print(f"supply_charge_klu_pc = {charge[True] * 1e12:.6f}")
    print(f"worst_edge_difference_ps = {worst_edge_ps:.4f}")
    print(f"worst_held_difference_mv = {worst_held_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
