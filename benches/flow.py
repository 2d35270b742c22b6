#!/usr/bin/env python3
"""Bench flow: the lane logic through OpenROAD-flow-scripts on asap7, with its slack, route and netlist checks."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from simulation import kit, slots  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
CONNECTIVITY = ROOT / "flow" / "connectivity.tcl"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
FLOW_CORES = 3
# Twice the slowest stage seen, the route stage in the clean-clone sign-off run of b9b47f3 (1,794 s on
# three cores, on a machine that takes about 2.0 times the flow CPU of that of a0abc22)
STAGE_TIME_OUT_S = 3600
NUMBER = r"[-+]?\d+(?:\.\d+)?"


class FlowError(RuntimeError):
    pass


# Report parsing

def corner_slacks(text, corners=CORNERS):
    """Setup and hold slack in ps for each corner, and the register counts, from the final corner report."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].strip() != "time unit ps":
        raise FlowError("corner report: first line is not 'time unit ps'")
    slacks, registers = {}, None
    for line in lines[1:]:
        slack = re.fullmatch(rf"(\w+) (setup|hold)_slack ({NUMBER})", line.strip())
        count = re.fullmatch(r"registers (\d+) clocked (\d+)", line.strip())
        if slack:
            corner, kind, value = slack.groups()
            if (corner, kind) in slacks:
                raise FlowError(f"corner report: {corner} {kind} given twice")
            slacks[corner, kind] = float(value)
        elif count:
            registers = tuple(int(value) for value in count.groups())
        else:
            raise FlowError(f"corner report: unparsed line '{line.strip()}'")
    for corner in corners:
        for kind in ("setup", "hold"):
            if (corner, kind) not in slacks:
                raise FlowError(f"corner report: no {kind} slack at the {corner} corner")
    if registers is None:
        raise FlowError("corner report: no register count")
    return slacks, registers


def all_clocked(counts):
    """The register count, when a clock reaches every register."""
    registers, clocked = counts
    if clocked != registers:
        raise FlowError(f"{registers - clocked} of {registers} registers have no clock")
    return registers


def worst_slack(slacks, kind):
    """Least slack of one kind over the corners, with the corner it was found at."""
    found = [(value, corner) for (corner, each), value in slacks.items() if each == kind]
    if not found:
        raise FlowError(f"no {kind} slack to judge")
    return min(found)


def route_violations(log):
    """Violations left by the detailed router, from the last count in its log."""
    if "Complete detail routing" not in log and "Completing detail routing" not in log:
        raise FlowError("route log: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("route log: no violation count")
    return int(counts[-1])


# Netlist against layout

VERILOG_CELL = re.compile(r"^\s*(\S+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
VERILOG_PIN = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)")
VERILOG_KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule"}


def unescape(name):
    name = name.strip()
    return name[1:] if name.startswith("\\") else name


def verilog_connections(text):
    """{instance: (cell, {pin: net})} of a flat structural netlist; raises on a statement it cannot read."""
    body = text.split(";", 1)[1] if text.lstrip().startswith("module") else text
    cells = {}
    for match in VERILOG_CELL.finditer(body):
        cell, instance, pins = match.groups()
        if cell in VERILOG_KEYWORDS:
            continue
        connections = {}
        for pin, net in VERILOG_PIN.findall(pins):
            if net.strip():
                connections[pin] = unescape(net)
        if re.sub(VERILOG_PIN, "", pins).replace(",", "").strip():
            raise FlowError(f"netlist: unread pins of {unescape(instance)}")
        cells[unescape(instance)] = (cell, connections)
    if not cells:
        raise FlowError("netlist: no cell instance read")
    return cells


def database_name(name):
    """A database name as the netlist writes it: OpenDB escapes bus brackets in flat names."""
    return re.sub(r"\\(.)", r"\1", name)


def layout_connections(text):
    """{instance: (cell, {pin: net})} and the unrouted nets from the routed database's dump."""
    cells, unrouted, ended = {}, [], False
    for line in text.splitlines():
        fields = [database_name(field) for field in line.split()]
        if not fields:
            continue
        if fields[0] == "inst" and len(fields) == 3:
            cells[fields[1]] = (fields[2], {})
        elif fields[0] == "pin" and len(fields) == 4 and fields[1] in cells:
            cells[fields[1]][1][fields[2]] = fields[3]
        elif fields[0] == "unrouted" and len(fields) == 2:
            unrouted.append(fields[1])
        elif fields == ["end"]:
            ended = True
        else:
            raise FlowError(f"layout dump: unparsed line '{line.strip()}'")
    if not ended or not cells:
        raise FlowError("layout dump: cut short")
    return cells, unrouted


def netlist_mismatches(netlist, layout):
    """Differences between the final netlist and the routed database, as lines."""
    found = []
    for name in sorted(set(netlist) - set(layout)):
        found.append(f"{name} is in the netlist only")
    for name in sorted(set(layout) - set(netlist)):
        found.append(f"{name} is in the layout only")
    for name in sorted(set(netlist) & set(layout)):
        (netlist_cell, netlist_pins), (layout_cell, layout_pins) = netlist[name], layout[name]
        if netlist_cell != layout_cell:
            found.append(f"{name} is {netlist_cell} in the netlist and {layout_cell} in the layout")
        for pin in sorted(set(netlist_pins) | set(layout_pins)):
            if netlist_pins.get(pin) != layout_pins.get(pin):
                found.append(f"{name}/{pin} on {netlist_pins.get(pin)} in the netlist and "
                             f"{layout_pins.get(pin)} in the layout")
    return found


# Flow

def flow_environment():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME holds no OpenROAD-flow-scripts Makefile")
    for tool in ("openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    return Path(home)


def run_stage(make, stage, log_path, time_out_s=None, threads=1):
    """Runs one make target of the flow on a simulator slot a thread; returns its CPU and wall seconds
    (the wait for the slots not counted)."""
    time_out_s = STAGE_TIME_OUT_S if time_out_s is None else time_out_s
    # A stage runs in its own process group, so that a time-out also ends the tools under make
    with slots.held(needed=threads), open(log_path, "w") as log:
        cpu, wall = kit.cpu_seconds(), time.monotonic()
        done = subprocess.Popen([*make, stage], stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            done.wait(timeout=time_out_s)
        except subprocess.TimeoutExpired as error:
            os.killpg(done.pid, signal.SIGKILL)
            done.wait()
            raise FlowError(f"stage {stage} ran past {time_out_s:g} s") from error
    if done.returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"stage {stage} failed:\n" + "\n".join(tail))
    return kit.cpu_seconds() - cpu, time.monotonic() - wall


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"report {Path(path).name} is missing") from error


def layout_dump(results, folder):
    """The routed database's instances, pins and unrouted nets, written by OpenROAD."""
    dump = folder / "layout_connections.txt"
    environment = {**os.environ, "FLOW_ODB": str(results / "6_final.odb"), "FLOW_DUMP": str(dump)}
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(CONNECTIVITY)], env=environment,
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise FlowError(f"layout dump failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return read_report(dump)


def prepare(folder, config, cores):
    """An empty work folder in the run folder, and the flow's make command on config."""
    home = flow_environment()
    work = folder / "work"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    os.environ["TMPDIR"] = "/tmp"
    return work, ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
                  f"NUM_CORES={cores}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR or build/flow_run)")
    parser.add_argument("--cores", type=int, default=FLOW_CORES)
    args = parser.parse_args(argv)
    folder = (args.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_run"))).resolve()

    try:
        work, make = prepare(folder, CONFIG, args.cores)

        cpu, wall = {}, {}
        for stage in STAGES:
            cpu[stage], wall[stage] = run_stage(make, stage, folder / f"{stage}.log", threads=args.cores)
            print(f"cpu_s_{stage} = {cpu[stage]:.1f}", flush=True)

        results = work / "results" / "asap7" / "thalweg" / "base"
        reports = work / "reports" / "asap7" / "thalweg" / "base"
        logs = work / "logs" / "asap7" / "thalweg" / "base"
        slacks, counts = corner_slacks(read_report(reports / "6_corners.rpt"))
        registers = all_clocked(counts)
        violations = route_violations(read_report(logs / "5_2_route.log"))

        begun = kit.cpu_seconds()
        netlist = verilog_connections(read_report(results / "6_final.v"))
        layout, unrouted = layout_connections(layout_dump(results, folder))
        mismatches = netlist_mismatches(netlist, layout)
        cpu["netlist_check"] = kit.cpu_seconds() - begun
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for line in mismatches[:20] + [f"{net} is not routed" for net in unrouted[:20]]:
        print(f"netlist check: {line}")
    print(f"netlist_mismatches = {len(mismatches)}")
    print(f"unrouted_nets = {len(unrouted)}")
    print(f"cpu_s_netlist_check = {cpu['netlist_check']:.1f}")
    if mismatches or unrouted:
        print("flow: the routed database does not match the final netlist", file=sys.stderr)
        return 1

    setup, setup_corner = worst_slack(slacks, "setup")
    hold, hold_corner = worst_slack(slacks, "hold")
    for (corner, kind), value in sorted(slacks.items()):
        print(f"{kind}_slack_{corner}_ps = {value:.2f}")
    print(f"least setup slack at the {setup_corner} corner, least hold slack at the {hold_corner} corner")
    print(f"registers = {registers}")
    print(f"cells = {len(netlist)}")
    print(f"wall_s = {sum(wall.values()):.0f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    print(f"setup_slack_ps = {setup:.2f}")
    print(f"hold_slack_ps = {hold:.2f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
