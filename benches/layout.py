#!/usr/bin/env python3
"""Bench layout: the lane logic through the flow's global routing, with its overflow and slack."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import flow  # noqa: E402
from benches.flow import FlowError  # noqa: E402

CONFIG = ROOT / "flow" / "layout.mk"
STAGES = ("synth", "floorplan", "place", "cts", "grt")
LAYOUT_CORES = 2
# twice the slowest whole run seen (972 s, the layout fault's copy in the clean-clone sign-off run of
# b9b47f3), for all stages together
TIME_OUT_S = 1950


# Global route log

def congestion_reports(log):
    """Every final congestion report in a global route log, as ({layer: overflow}, total overflow)."""
    reports, lines = [], log.splitlines()
    for start, line in enumerate(lines):
        if "Final congestion report" in line:
            reports.append(congestion_table(lines[start + 1:]))
    if not reports:
        raise FlowError("global route log: no final congestion report")
    return reports


def congestion_table(lines):
    """One congestion table: a header, a rule, a row a layer, a rule and the total."""
    if len(lines) < 4 or not lines[0].split() or lines[0].split()[0] != "Layer" or "Overflow" not in lines[0]:
        raise FlowError("global route log: congestion report without its header")
    if not re.fullmatch(r"-+", lines[1].strip()):
        raise FlowError("global route log: congestion report without its rule")
    layers = {}
    for line in lines[2:]:
        text = line.strip()
        if re.fullmatch(r"-+", text):
            continue
        row = re.fullmatch(r"(\S+)\s+(\d+)\s+(\d+)\s+(\d+(?:\.\d+)?)%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)", text)
        if not row:
            raise FlowError(f"global route log: unparsed congestion line '{text}'")
        name, overflow = row.group(1), int(row.group(7))
        if name == "Total":
            if overflow != sum(layers.values()):
                raise FlowError(f"global route log: total overflow {overflow} is not the sum of its layers")
            return layers, overflow
        if name in layers:
            raise FlowError(f"global route log: layer {name} given twice")
        layers[name] = overflow
    raise FlowError("global route log: congestion report cut short")


def route_overflow(log):
    """Total overflow of the one global route in the log, with its layers."""
    reports = congestion_reports(log)
    if len(reports) != 1:
        raise FlowError(f"global route log: {len(reports)} congestion reports where the bench routes once")
    return reports[0]


# Bench

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR or build/layout_run)")
    parser.add_argument("--cores", type=int, default=LAYOUT_CORES)
    args = parser.parse_args(argv)
    folder = (args.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "layout_run"))).resolve()

    try:
        work, make = flow.prepare(folder, CONFIG, args.cores)

        cpu, wall = {}, {}
        deadline = time.monotonic() + TIME_OUT_S
        for stage in STAGES:
            left = deadline - time.monotonic()
            if left <= 0:
                raise FlowError(f"the bench ran past {TIME_OUT_S} s before stage {stage}")
            cpu[stage], wall[stage] = flow.run_stage(make, stage, folder / f"{stage}.log", left, threads=args.cores)
            print(f"cpu_s_{stage} = {cpu[stage]:.1f}", flush=True)

        reports = work / "reports" / "asap7" / "thalweg" / "base"
        logs = work / "logs" / "asap7" / "thalweg" / "base"
        layers, total = route_overflow(flow.read_report(logs / "5_1_grt.log"))
        slacks, counts = flow.corner_slacks(flow.read_report(reports / "5_1_corners.rpt"))
        registers = flow.all_clocked(counts)
    except FlowError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1

    setup, setup_corner = flow.worst_slack(slacks, "setup")
    hold, hold_corner = flow.worst_slack(slacks, "hold")
    for layer, value in layers.items():
        if value:
            print(f"overflow on {layer}: {value}")
    for (corner, kind), value in sorted(slacks.items()):
        print(f"{kind}_slack_{corner}_ps = {value:.2f}")
    print(f"least setup slack at the {setup_corner} corner, least hold slack at the {hold_corner} corner")
    print(f"registers = {registers}")
    print(f"wall_s = {sum(wall.values()):.0f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    print(f"overflow = {total}")
    print(f"setup_slack_ps = {setup:.2f}")
    print(f"hold_slack_ps = {hold:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
