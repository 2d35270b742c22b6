"""Bench lane: PRBS7 through the long channel into the whole lane on transistors, decided by the logic."""

import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy

from benches import frontend_pulse, lane_deck, lane_measure

from simulation import kit
from model.prbs import prbs7
from model import presets

ROOT = kit.ROOT
UI = lane_deck.UI
TX_START = 0.25e-9
RESET_RELEASE = 1.0e-9
HOLD_SAMPLE_DELAY = 30e-12  # held value read this long after the switch opens
CAPTURE_DELAY = 250e-12     # the logic captures a slice's comparators on the slice two phases later
FLUSH_PERIODS = 28          # clock periods replayed after the analog run to empty the logic's pipeline
RTL_SOURCES = ["capture", "deserializer", "equalizer", "prbs", "rx_datapath"]


def children_cpu():
    """CPU seconds of the finished ngspice and Icarus runs of this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def log(message):
    print(message, file=sys.stderr, flush=True)


def clock_delay(context, folder):
    """Delay from the bench clock's falling edge to slice 0's switch opening, in an idle lane."""
    period = lane_deck.CLOCK_PERIOD
    falling = 0.3e-9
    window = falling + period - UI
    lines = [f"* clock path delay, {context.corner.name}", context.deck_head(), lane_deck.OPTIONS]
    lines += lane_deck.clock_pair("i", "CKIP", "CKIN", falling)
    lines += lane_deck.clock_pair("q", "CKQP", "CKQN", falling + UI)
    lines += ["Vpadp PADP_src 0 0", "Vpadn PADN_src 0 0", "Cpadp PADP_src PADP 10n", "Cpadn PADN_src PADN 10n"]
    lines += lane_deck.lane_instance(lane_deck.control_levels())
    lines += [f".tran 1p {falling + period + 3 * UI:.4e} 0 {lane_deck.MAX_STEP:.0e}",
              f".meas tran clock_delay trig v(CKIP) val={{vdd/2}} fall=1 td={window:.4e} targ v(xlane.xs0.ck) val={{vdd/2}} fall=1 td={window:.4e}",
              f".meas tran slice1_delay trig v(CKIP) val={{vdd/2}} fall=1 td={window:.4e} targ v(xlane.xs1.ck) val={{vdd/2}} fall=1 td={window:.4e}", ".end"]
    log_text = kit.run("\n".join(lines), folder / "clock", "clock", timeout_s=1800, expect=["clock_delay", "slice1_delay"])
    values = kit.measures(log_text)
    return values["clock_delay"] % period, values["slice1_delay"] % period


def lane_deck_text(context, bits, clock_falling, controls, channel, stop):
    lines = [f"* thalweg-rx lane, PRBS7 through {channel}, {context.corner.name}", context.deck_head(), lane_deck.OPTIONS]
    lines += lane_deck.transmitter(bits, TX_START)
    lines += lane_deck.link(channel)
    lines += lane_deck.clock_pair("i", "CKIP", "CKIN", clock_falling)
    lines += lane_deck.clock_pair("q", "CKQP", "CKQN", clock_falling + UI)
    lines += lane_deck.lane_instance(controls)
    vectors = lane_deck.clock_nodes() + lane_deck.comparator_nodes() + [node for pair in lane_deck.hold_nodes() for node in pair]
    probes = [f"v({node})" for node in vectors] + ["i(vsupply)"]
    lines += [f".tran 1p {stop:.4e} 0 {lane_deck.MAX_STEP:.0e}", ".save " + " ".join(probes), ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata lane.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors + ["supply"]


def replay(folder, events, taps, three_taps):
    """Runs the comparator outputs through the logic in Icarus; returns the decided bits in time order."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise kit.SimulationError(f"{tool} is not installed")
    event_file = folder / "events.txt"
    with event_file.open("w") as handle:
        for moment, value in events:
            clocks = value & 0xF
            comparators = value >> 4
            handle.write(f"{moment} {clocks:x} {comparators:07x}\n")
    binary = folder / "replay.vvp"
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL_SOURCES] + [str(ROOT / "benches" / "rtl" / "lane_replay_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(binary), *sources], check=True,
                   capture_output=True, text=True)
    decisions_file = folder / "decisions.txt"
    arguments = [f"+events={event_file}", f"+decisions={decisions_file}", f"+reset_ps={int(RESET_RELEASE * 1e12)}",
                 f"+pre={taps.pre}", f"+main={taps.main}", f"+post={taps.post}", f"+h1={taps.h1}", f"+three_taps={int(three_taps)}"]
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=600)
    (folder / "replay.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout.upper():
        raise kit.SimulationError(f"the replay of the logic failed; see {folder / 'replay.log'}")
    decided = []
    for line in decisions_file.read_text().splitlines():
        _, bits = line.split()
        if len(bits) != 16 or set(bits) - {"0", "1"}:
            raise kit.SimulationError(f"garbled decision word: {line!r}")
        decided += [int(bit) for bit in bits]
    if not decided:
        raise kit.SimulationError("the logic decided no word")
    return decided


def run(arguments):
    started = clock.process_time()
    context = kit.Context.create(arguments.corner, arguments.folder, cells=[])
    if not context.from_signoff:
        behavioural = set(arguments.behavioural or [])
        context.netlist = "".join(kit.cell_netlist([cell], ROOT / "lane" / ("behavioural" if cell in behavioural else ""))
                                  for cell in kit.LEAF_CELLS)
    context.netlist += (ROOT / "lane" / "slice.sp").read_text() + (ROOT / "lane" / "lane.sp").read_text()
    folder = context.folder
    folder.mkdir(parents=True, exist_ok=True)
    corner = context.corner
    log(f"lane bench at {corner.name} in {folder}")

    # Pulse response and eye center
    time, response = frontend_pulse.pulse_response(context, "channel_long_ladder", boost=1)
    taps = presets.read_presets()
    phases, scores, _ = presets.margin_by_phase(time, response, taps=taps)
    phase, margin, _ = presets.eye_center(phases, scores)
    main_cursor_mv = float(numpy.interp(phase, time, response)) * 1e3
    log(f"pulse: main cursor {main_cursor_mv:.1f} mV at {phase * 1e12:.1f} ps, model margin {margin:.2f} LSB")

    # Clock alignment
    delay, slice1 = clock_delay(context, folder)
    falling = (TX_START + phase - delay) % lane_deck.CLOCK_PERIOD + lane_deck.CLOCK_PERIOD
    log(f"clock path {delay * 1e12:.1f} ps, slice 1 follows slice 0 by {(slice1 - delay) * 1e12:.1f} ps")

    # Transistor lane
    bits = prbs7(arguments.bits)
    stop = TX_START + (arguments.bits - 1) * UI + phase + CAPTURE_DELAY
    deck, names = lane_deck_text(context, bits, falling, lane_deck.control_levels(), "channel_long_ladder", stop)
    kit.run(deck, folder / "lane", "lane", timeout_s=arguments.minutes * 60)
    time, waves = lane_deck.read_table(folder / "lane" / "lane.dat", names)
    level = corner.vdd / 2

    # Logic
    signals = [waves[node] for node in lane_deck.clock_nodes()] + [waves[node] for node in lane_deck.comparator_nodes()]
    events, _ = lane_measure.digital_events(time, signals, level)
    period_ps = int(round(lane_deck.CLOCK_PERIOD * 1e12))
    events = lane_measure.extend_clocks(events, period_ps, FLUSH_PERIODS, clock_mask=0xF)
    decided = replay(folder / "lane", events, taps, three_taps=True)

    # The flushed periods decide frozen comparator outputs, so the latency is found on the decisions
    # before them, and only bits sampled and captured within the analog run are compared.
    real = decided[:len(decided) - 4 * FLUSH_PERIODS]
    _, _, latency = lane_measure.compare_bits(real, bits, len(bits) - len(real))
    last_bit = int(numpy.floor((time[-1] - CAPTURE_DELAY - TX_START - phase) / UI))
    decided = decided[:last_bit + 1 - latency]
    errors, compared, latency = lane_measure.compare_bits(decided, bits, len(bits) - len(decided))

    # Eye at the comparator inputs over the compared bits
    held, carried = [], []
    for k, (positive, negative) in enumerate(lane_deck.hold_nodes()):
        for moment in lane_measure.crossings(time, waves[lane_deck.clock_nodes()[k]], level, rising=False):
            index = int(round((moment - TX_START - phase) / UI))
            if latency <= index < latency + compared and moment + HOLD_SAMPLE_DELAY < time[-1]:
                held.append(numpy.interp(moment + HOLD_SAMPLE_DELAY, time, waves[positive] - waves[negative]))
                carried.append(index)
    order = numpy.argsort(carried)
    if len(carried) != compared or len(set(carried)) != compared:
        raise lane_measure.MeasurementError(f"{len(carried)} samples for {compared} compared bits")
    held_sorted = numpy.array(held)[order]
    carried_bits = numpy.array(bits)[numpy.array(carried)[order]]
    eye_mv = lane_measure.eye_height(held_sorted, carried_bits) * 1e3

    # Energy over the compared bits
    first = TX_START + latency * UI + phase
    energy = lane_measure.supply_energy(time, -waves["supply"], corner.vdd, first - UI / 2, first + (compared - 0.5) * UI)
    energy_pj = energy / compared * 1e12

    summary = {"corner": corner.name, "errors": errors, "bits": compared, "latency_ui": latency, "eye_height_mv": eye_mv,
               "energy_pj_per_bit": energy_pj, "main_cursor_mv": main_cursor_mv, "sample_phase_ps": phase * 1e12,
               "clock_delay_ps": delay * 1e12, "taps": [taps.pre, taps.main, taps.post, taps.h1],
               "behavioural_cells": sorted(arguments.behavioural or []),
               "cpu_s": clock.process_time() - started + children_cpu(),
               "held_mv": [round(value * 1e3, 2) for value in held_sorted], "held_bits": [int(bit) for bit in carried_bits]}
    (folder / "lane_summary.json").write_text(json.dumps(summary, indent=1))
    log(json.dumps(summary))
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"eye_height_mv = {eye_mv:.2f}")
    print(f"energy_pj_per_bit = {energy_pj:.4f}")
    print(f"main_cursor_mv = {main_cursor_mv:.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run at this corner outside the sign-off tool")
    parser.add_argument("--folder", type=Path, help="run folder (default build/runs/CORNER)")
    parser.add_argument("--bits", type=int, default=184)
    parser.add_argument("--minutes", type=int, default=55)
    parser.add_argument("--behavioural", nargs="*", choices=kit.LEAF_CELLS, metavar="CELL",
                        help="behavioural stand-ins for these cells (all if none is named), while closing the lane only")
    arguments = parser.parse_args(argv)
    if arguments.corner is None and "SIGNOFF_HEADER" not in os.environ:
        arguments.corner = "tt"
    if arguments.folder is None and arguments.corner:
        arguments.folder = ROOT / "build" / "runs" / (arguments.corner + ("_behavioural" if arguments.behavioural is not None else ""))
    if arguments.behavioural == []:
        arguments.behavioural = list(kit.LEAF_CELLS)
    try:
        return run(arguments)
    except (kit.SimulationError, lane_measure.MeasurementError, subprocess.CalledProcessError, OSError, ValueError) as error:
        detail = getattr(error, "stderr", "") or ""
        log(f"lane bench failed: {error} {detail}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
