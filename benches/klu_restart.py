"""KLU decks run directly and through the default solver's operating point, to show both give the same figures."""

import argparse
import concurrent.futures
import json
import re
import sys
from pathlib import Path

from benches import klu_check, lane_deck, lane_stage
from benches.blocks import track_hold
from model.prbs import prbs7
from simulation import kit, mismatch

# data comparators and the detector comparator, whose latches power up either way
COMPARATOR_NODE = re.compile(r"^(xlane\.xs\d\.xc\d\.|d\d_\d$|xlane\.xs\d\.dn\d$|det$|xlane\.detn$|xlane\.xdetcmp\.)")


def node_table(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(rf"\s*\.ic\s+v\(([^)\s]+)\)\s*=\s*({kit.NUMBER})\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise kit.SimulationError(f"{path}: no node voltages")
    return found


def restarted(deck, folder, name, timeout_s=3600, expect=()):
    """kit.run's signature, always through the default solver's operating point."""
    folder = kit.spiceinit(folder)
    log, route = kit.start_from_default_op(deck, folder, name, timeout_s)
    if route != "nodesets":
        raise kit.SimulationError(f"{name}: the restart ran {route}")
    return log


def ran_directly(folder, name):
    if (Path(folder) / f"{name}_klu.log").exists():
        raise kit.SimulationError(f"{name}: the operating point failed under KLU, so there is no direct run to compare")


def carry_both(context, folder):
    direct = track_hold.carry(context, folder / "carry_direct")
    ran_directly(folder / "carry_direct", "carry")
    plain = kit.run
    kit.run = restarted
    try:
        forced = track_hold.carry(context, folder / "carry_restarted")
    finally:
        kit.run = plain
    return direct, forced


def lane_operating_points(context, folder):
    """The lane deck's operating point with its mismatch under KLU, directly and from the default solver's."""
    netlist = lane_stage.lane_netlist(context)
    alters = mismatch.alter_lines(netlist, mismatch.lane_instances())
    deck, _ = lane_stage.prbs_deck(context, prbs7(16), 0.8e-9, 0.0, lane_deck.control_levels(),
                                   "channel_long_ladder", 1e-9, alters)
    body = deck[:deck.index(".control")]
    tables = {}
    for route in ("direct", "restarted"):
        table = f"lane_{route}.ic"
        text = body + "\n".join([".control", *alters, "op", f"wrnodev {table}", ".endc", ".end"]) + "\n"
        run_folder = kit.spiceinit(folder / f"lane_{route}")
        if route == "direct":
            kit.run(text, run_folder, "lane_op", timeout_s=3600)
            ran_directly(run_folder, "lane_op")
        else:
            restarted(text, run_folder, "lane_op")
        tables[route] = node_table(run_folder / table)
    direct, forced = tables["direct"], tables["restarted"]
    if direct.keys() != forced.keys():
        raise kit.SimulationError("the two operating points hold different nodes")
    latches = [node for node in direct if COMPARATOR_NODE.search(node)]
    others = [node for node in direct if node not in latches]
    moved = sum(1 for node in latches if abs(direct[node] - forced[node]) > 1e-3)
    return max(abs(direct[node] - forced[node]) for node in others), len(others), moved, len(latches)


def lane_operating_point_route(context, folder, seed):
    """How the lane deck with the seed's mismatch reaches its operating point through kit.run, and the CTLE output there."""
    mismatch.use_seed(seed)
    try:
        alters = mismatch.alter_lines(lane_stage.lane_netlist(context), mismatch.lane_instances())
    finally:
        mismatch.use_seed(mismatch.SEED)
    deck, _ = lane_stage.prbs_deck(context, prbs7(16), 0.8e-9, 0.0, lane_deck.control_levels(), "channel_long_ladder",
                                   1e-9, alters)
    body = [line for line in deck[:deck.index(".control")].splitlines() if not line.startswith(".save")]
    text = "\n".join(body + [".control", *alters, "op", "let output_level = v(xlane.ctp)", "print output_level",
                             ".endc", ".end"]) + "\n"
    run_folder = kit.spiceinit(folder / f"lane_op_{seed}")
    values = kit.measures(kit.run(text, run_folder, "lane_op", timeout_s=1200, expect=["output_level"]))
    route = "restarted" if (run_folder / "lane_op_klu.log").exists() else "direct"
    return route, values["output_level"]


def lane_transient(context, folder, route):
    deck, names = lane_stage.prbs_deck(context, prbs7(48), klu_check.CLOCK_FALLING, 0.0, lane_deck.control_levels(),
                                       "channel_long_ladder", klu_check.STOP,
                                       mismatch.alter_lines(lane_stage.lane_netlist(context), mismatch.lane_instances()))
    run_folder = kit.spiceinit(folder / f"transient_{route}")
    if route == "direct":
        kit.run(deck, run_folder, "lane", timeout_s=3600)
        ran_directly(run_folder, "lane")
    else:
        restarted(deck, run_folder, "lane")
    return lane_deck.read_table(run_folder / "lane.dat", names)


def lane_transients(context, folder):
    """The 6 ns lane deck of the solver comparison with the lane's mismatch, direct and restarted side by side."""
    lane_stage.lane_netlist(context)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {route: pool.submit(lane_transient, context, folder, route) for route in ("direct", "restarted")}
        (time_direct, direct), (time_forced, forced) = [runs[key].result() for key in runs]
    return klu_check.differences(time_direct, direct, time_forced, forced, context.corner.vdd / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", default=mismatch.SEED)
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--transient", action="store_true", help="also the 6 ns lane deck both ways, side by side")
    parser.add_argument("--lane-seeds", nargs="+", help="only the lane deck's operating point through kit.run on these seeds")
    arguments = parser.parse_args(argv)
    context = kit.Context.create(arguments.corner, arguments.folder or kit.ROOT / "build" / "klu_restart" / arguments.corner)
    folder = Path(context.folder)
    if arguments.lane_seeds:
        for seed in arguments.lane_seeds:
            begun = kit.cpu_seconds()
            route, level = lane_operating_point_route(context, folder, seed)
            print(f"{seed}: {route}, CTLE output {level:.4f} V, {kit.cpu_seconds() - begun:.1f} CPU-s")
        print(f"cpu_s = {kit.cpu_seconds():.1f}")
        return 0
    mismatch.use_seed(arguments.seed)
    print(f"corner {context.corner.name}, schematic, seed {arguments.seed}")

    begun = kit.cpu_seconds()
    direct, forced = carry_both(context, folder)
    print(f"cpu_s_carry = {kit.cpu_seconds() - begun:.1f}")
    for key in direct:
        print(f"{key}_direct = {direct[key]:.6g}")
        print(f"{key}_restarted = {forced[key]:.6g}")

    begun = kit.cpu_seconds()
    worst, count, moved, latches = lane_operating_points(context, folder)
    print(f"cpu_s_lane_operating_point = {kit.cpu_seconds() - begun:.1f}")
    print(f"lane_nodes_outside_comparators = {count}")
    print(f"lane_worst_node_difference_mv = {worst * 1e3:.4f}")
    print(f"lane_comparator_nodes_moved = {moved}   (of {latches}, power-up states of the latches)")
    found = {"direct": direct, "restarted": forced, "lane_worst_v": worst}

    if arguments.transient:
        begun = kit.cpu_seconds()
        edge_ps, held_mv = lane_transients(context, folder)
        print(f"cpu_s_lane_transients = {kit.cpu_seconds() - begun:.1f}")
        print(f"worst_edge_difference_ps = {edge_ps:.4f}")
        print(f"worst_held_difference_mv = {held_mv:.4f}")
        found.update(edge_ps=edge_ps, held_mv=held_mv)
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    (folder / "klu_restart.json").write_text(json.dumps(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
