"""Transistor lane stage: the whole lane with the fixed-seed mismatch and the codes that the logic trained."""

import argparse
import concurrent.futures
import dataclasses
import json
import re
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy

from benches import lane_deck, lane_measure, lane_windows
from lane import levels
from model import figures as block_figures
from model import presets
from simulation import kit, mismatch

ROOT = kit.ROOT
UI = lane_deck.UI
TX_START = 0.25e-9
RESET_RELEASE = 1.0e-9
CAPTURE_DELAY = 250e-12
FLUSH_PERIODS = 28

# Time-out of every lane deck in minutes. A mode's one 4 ps deck took up to 8.5 minutes under a light
# load, and the shorter two-deck windows took 21 to 22 minutes under the sign-off's load at nice 10,
# so 50 minutes only catches a hung run.
DECK_MINUTES = 50

# The lead of fill codes hands the logic over to the run half a UI ahead of this bit's sample, once
# the clocks repeat and well ahead of every compared bit and its equalizer neighbours.
HANDOVER_BIT = 8

# Comparator words of a clean one and zero in the lead, about +-100 mV against the +-120 mV flash
ONE_WORD = 0b0111111
ZERO_WORD = 0b0000001

RTL_SOURCES = ["capture", "deserializer", "equalizer", "prbs", "rx_datapath"]
MODES = {"long": ("channel_long_ladder", 1), "short": ("channel_short_ladder", 0)}
BOOST_NAMES = {"high": 1, "low": 0}
LOGIC_CLOCKS = ["xlane.clki", "xlane.clkq", "xlane.clkib", "xlane.clkqb"]
COMPARATOR_CLOCKS = [f"xlane.cmpck{k}" for k in range(4)]


class StageError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def bench_skew_ps(corner):
    """-8 ps at the slow corners and +8 ps elsewhere, as in the model stage."""
    return -8.0 if corner.process.lower().startswith("ss") else 8.0


# Codes to lane pins

def sign_magnitude(code):
    """Signed trim or offset code to the 6-bit word; bit 5 set means a positive code."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise StageError(f"code {code!r} is not an integer")
    if abs(code) > 31:
        raise StageError(f"code {code} lies outside +-31")
    return (32 if code > 0 else 0) | abs(code)


def thermometer(cells):
    if isinstance(cells, bool) or not isinstance(cells, int) or not 0 <= cells <= 8:
        raise StageError(f"{cells!r} coarse cells, expected 0 to 8")
    return (1 << cells) - 1


def boost_level(boost):
    if boost in BOOST_NAMES:
        return BOOST_NAMES[boost]
    if boost in (0, 1) and not isinstance(boost, float):
        return int(boost)
    raise StageError(f"boost {boost!r} is neither high nor low")


def word(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 63:
        raise StageError(f"{name} {value!r} is not a 6-bit word")
    return value


def detector_trims(codes):
    """The three detector comparators' signed trims (fine pair, duty I, duty Q) of a training result."""
    trims = codes["det_trims"]
    if not isinstance(trims, list) or len(trims) != 3:
        raise StageError(f"det_trims {trims!r} is not one trim for each of the three detector comparators")
    if trims[0] != codes["det_trim"]:
        raise StageError(f"det_trims {trims!r} disagrees with det_trim {codes['det_trim']!r}")
    return [sign_magnitude(code) for code in trims]


def lane_controls(codes, mode):
    """Pin levels of the lane for the codes of a training result, with HOLD, CAL and DETCAL low.

    The detector runs as it does while the loops track, toggles released (DETCLR low) and CHOP low. The lane
    decks hold every code still, so the detector's decisions reach nothing and only its loading counts."""
    missing = [key for key in ("trims", "det_trim", "det_trims", "ctle_word", "boost", "fine", "coarse_i", "coarse_q",
                               "duty_i", "duty_q") if key not in codes]
    if missing:
        raise StageError(f"codes without {missing}")
    trims = codes["trims"]
    if len(trims) != 4 or any(len(row) != 7 for row in trims):
        raise StageError("trims must be 4 x 7")
    boost = boost_level(codes["boost"])
    if boost != MODES[mode][1]:
        raise StageError(f"boost {codes['boost']!r} does not belong to {mode} mode")
    fine_trim, trim_i, trim_q = detector_trims(codes)
    controls = lane_deck.control_levels(
        boost=boost, offset=word(codes["ctle_word"], "ctle_word"), fine=word(codes["fine"], "fine"),
        coarse_i=thermometer(codes["coarse_i"]), coarse_q=thermometer(codes["coarse_q"]),
        trims={(k, j): sign_magnitude(trims[k][j]) for k in range(4) for j in range(7)},
        det_trim=fine_trim, hold=0, cal=0, detcal=0, duty_i=word(codes["duty_i"], "duty_i"),
        duty_q=word(codes["duty_q"], "duty_q"))
    controls.update(zip(levels.bus("DTRIMI", 6), lane_deck.code_bits(trim_i, 6)))
    controls.update(zip(levels.bus("DTRIMQ", 6), lane_deck.code_bits(trim_q, 6)))
    controls.update(DETCLR=0, CHOP=0)
    return controls


# Deck pieces

def lane_netlist(context):
    if not re.search(r"(?im)^\.subckt\s+lane\s", context.netlist):
        context.netlist += (ROOT / "lane" / "slice.sp").read_text() + (ROOT / "lane" / "lane.sp").read_text()
    return context.netlist


def bench_clocks(falling, skew_ps):
    """I falls at falling, Q one UI later plus the bench skew (positive skew makes Q late)."""
    return (lane_deck.clock_pair("i", "CKIP", "CKIN", falling)
            + lane_deck.clock_pair("q", "CKQP", "CKQN", falling + UI + skew_ps * 1e-12))


def control_block(alters, commands):
    return [".control", *alters, *commands, ".endc"]


def clock_delay_deck(context, controls, skew_ps, alters):
    period = lane_deck.CLOCK_PERIOD
    falling = 0.3e-9
    window = falling + period - UI
    lines = [f"* clock path delay with mismatch, {context.corner.name}", context.deck_head(), lane_deck.OPTIONS]
    lines += bench_clocks(falling, skew_ps)
    lines += ["Vpadp PADP_src 0 0", "Vpadn PADN_src 0 0", "Cpadp PADP_src PADP 10n", "Cpadn PADN_src PADN 10n"]
    lines += lane_deck.lane_instance(controls)
    lines.append(f".tran 1p {falling + period + 3 * UI:.4e} 0 {lane_deck.MAX_STEP:.0e}")

    # The measures go in the control block, because ngspice in batch mode runs a deck with .meas lines
    # once more after the control block's own run.
    level = context.corner.vdd / 2
    measures = [f"meas tran slice{k}_delay trig v(CKIP) val={level} fall=1 td={window:.4e} "
                f"targ v(xlane.xs{k}.ck) val={level} fall=1 td={window:.4e}" for k in range(4)]
    lines += control_block(alters, ["run", *measures]) + [".end"]
    return "\n".join(lines) + "\n"


def prbs_deck(context, bits, falling, skew_ps, controls, channel, stop, alters):
    lines = [f"* thalweg-rx lane with mismatch, PRBS7 through {channel}, {context.corner.name}",
             context.deck_head(), lane_deck.OPTIONS]
    lines += lane_deck.transmitter(bits, TX_START)
    lines += lane_deck.link(channel)
    lines += bench_clocks(falling, skew_ps)
    lines += lane_deck.lane_instance(controls)
    vectors = (lane_deck.clock_nodes() + LOGIC_CLOCKS + lane_deck.comparator_nodes()
               + [node for pair in lane_deck.hold_nodes() for node in pair] + COMPARATOR_CLOCKS)
    probes = [f"v({node})" for node in vectors] + ["i(vsupply)"]
    lines += [f".tran 1p {stop:.6e} 0 {lane_deck.PRBS_STEP:.0e}", ".save " + " ".join(probes)]
    lines += control_block(alters, ["set wr_singlescale", "set wr_vecnames", "run", "wrdata lane.dat " + " ".join(probes)])
    lines.append(".end")
    return "\n".join(lines) + "\n", vectors + ["supply"]


# Logic

def lead_events(events, window, phase):
    """The run's events led by the fill and the deck's bits before the handover, as clean codes."""
    if window.warmup < HANDOVER_BIT + 2:
        raise StageError(f"deck {window.name}: a warm-up of {window.warmup} bits leaves no run ahead of the "
                         f"compared bits after the handover at bit {HANDOVER_BIT}")
    pivot = int(round((TX_START + phase + (HANDOVER_BIT - 0.5) * UI) * 1e12))
    bits = lane_windows.replayed(window)[:window.fill + HANDOVER_BIT]
    words = [ONE_WORD if bit else ZERO_WORD for bit in bits]
    return lane_measure.filled_events(events, pivot, int(round(UI * 1e12)), words)[0]


def replay(folder, events, taps, three_taps):
    """Runs the comparator outputs through the logic in Icarus; returns the decided bits in time order."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise kit.SimulationError(f"{tool} is not installed")
    event_file = folder / "events.txt"
    with event_file.open("w") as handle:
        for moment, value in events:
            handle.write(f"{moment} {value & 0xF:x} {value >> 4:07x}\n")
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


def logic_decisions(folder, events, window, phase, taps, three_taps):
    """The logic's decisions on a run's events, flushed after the run and filled ahead of it."""
    events = lane_measure.extend_clocks(events, int(round(lane_deck.CLOCK_PERIOD * 1e12)), FLUSH_PERIODS, clock_mask=0xF)
    if window.fill:
        events = lead_events(events, window, phase)
    return replay(folder, events, taps, three_taps)


# Model stage

def model_result(summary_file, mode, corner):
    """Codes and eye height of one mode from the model stage's summary at the same corner."""
    path = Path(summary_file)
    if not path.is_file():
        raise StageError(f"{path}: no model summary; run the model stage first")
    summary = json.loads(path.read_text())
    if summary.get("corner") != corner:
        raise StageError(f"{path} is for corner {summary.get('corner')!r}, not {corner}")
    result = summary.get(mode)
    if not isinstance(result, dict) or not isinstance(result.get("codes"), dict):
        raise StageError(f"{path} has no codes for {mode} mode")
    eye = result.get("eye_height_mv")
    if isinstance(eye, bool) or not isinstance(eye, (int, float)) or not numpy.isfinite(eye):
        raise StageError(f"{path}: {mode} eye height {eye!r} is not a number")
    return result["codes"], float(eye), result.get("codes_source", "unknown")


def model_pulse(summary_file, mode, corner):
    """The front end's pulse response and sampling phase that the model stage measured, in seconds and volts."""
    path = Path(summary_file)
    summary = json.loads(path.read_text())
    if not isinstance(summary.get("figures"), str):
        raise StageError(f"{path} names no block figures file")
    found = block_figures.load(summary["figures"])
    if found["corner"] != corner:
        raise StageError(f"the block figures are for corner {found['corner']!r}, not {corner}")
    pulse = found["pulse"][mode]
    response = numpy.array(pulse["mv"]) * 1e-3
    time = numpy.arange(len(response)) * pulse["step_ps"] * 1e-12
    return time, response, found["sample_phase_ps"][mode] * 1e-12


# Stage

def simulate(deck, folder, name, timeout_s, expect=()):
    """One deck in a worker process; returns its log and the CPU seconds that it took."""
    begun = kit.cpu_seconds()
    text = kit.run(deck, folder, name, timeout_s=timeout_s, expect=expect)
    return text, kit.cpu_seconds() - begun


def deck_result(context, window, folder, phase, taps, three_taps, names):
    """Replays one deck through the logic and takes its compared bits, held values and energy."""
    corner = context.corner
    time, waves = lane_deck.read_table(folder / "lane.dat", names)
    level = corner.vdd / 2

    # Logic on the quadrature buffers' clocks
    signals = [waves[node] for node in LOGIC_CLOCKS] + [waves[node] for node in lane_deck.comparator_nodes()]
    events, _ = lane_measure.digital_events(time, signals, level)
    begun = kit.cpu_seconds()
    decided = logic_decisions(folder, events, window, phase, taps, three_taps)
    replay_s = kit.cpu_seconds() - begun

    # Every compared bit must be sampled and captured within the analog run, because the flushed
    # periods decide frozen comparator outputs. The run ends exactly a capture delay after the last
    # sample, so a thousandth of a UI keeps rounding from dropping that bit.
    lane_windows.check_end(window, int(numpy.floor((time[-1] - CAPTURE_DELAY - TX_START - phase) / UI + 1e-3)))
    latency, decisions = lane_windows.match(window, decided)

    # Held values at the comparator inputs
    samples = []
    for k, (positive, negative) in enumerate(lane_deck.hold_nodes()):
        switch, firing = waves[lane_deck.clock_nodes()[k]], waves[COMPARATOR_CLOCKS[k]]
        edges, values = lane_measure.held_at_firing(time, switch, firing, waves[positive] - waves[negative],
                                                    corner.vdd, lane_measure.FIRING_WINDOW)
        samples += [(int(round((moment - TX_START - phase) / UI)), value) for moment, value in zip(edges, values)]
    held = lane_windows.held_values(window, samples)

    # Energy over the compared bits
    first = TX_START + window.warmup * UI + phase
    energy = lane_measure.supply_energy(time, -waves["supply"], corner.vdd, first - UI / 2,
                                        first + (window.compared - 0.5) * UI)
    result = lane_windows.DeckResult(window, latency, decisions, lane_windows.sequence(window)[window.warmup:],
                                     held, energy)
    return result, replay_s


@dataclasses.dataclass
class Mode:
    """One mode's share of the stage: its codes and pulse from the model stage, then its decks."""
    name: str
    folder: Path
    codes: dict
    model_eye_mv: float
    source: str
    controls: dict
    taps: object
    phase: float
    main_cursor_mv: float
    windows: list
    delays: list = None
    decks: list = None
    names: list = None
    cpu: dict = dataclasses.field(default_factory=dict)
    transient_wall_s: float = 0.0


def prepare(context, mode, summary_file, windows):
    """One mode's codes, pulse and windows; windows may be a list or a function of the mode."""
    if mode not in MODES:
        raise StageError(f"no mode {mode!r}")
    folder = Path(context.folder) / f"lane_{mode}"
    folder.mkdir(parents=True, exist_ok=True)
    codes, model_eye_mv, source = model_result(summary_file, mode, context.corner.name)
    controls = lane_controls(codes, mode)
    time, response, phase = model_pulse(summary_file, mode, context.corner.name)
    main_cursor_mv = float(numpy.interp(phase, time, response)) * 1e3
    log(f"lane stage at {context.corner.name}, {mode} mode, codes {source}, "
        f"pulse main cursor {main_cursor_mv:.1f} mV at {phase * 1e12:.1f} ps")
    return Mode(mode, folder, codes, model_eye_mv, source, controls, presets.read_presets(mode=mode), phase,
                main_cursor_mv, list((windows(mode) if callable(windows) else windows) or lane_windows.deck_plan(mode)))


def prbs_decks(context, stage, skew, alters):
    """Aligns slice 0 on the model's sampling phase and writes one transient deck a window."""
    period = lane_deck.CLOCK_PERIOD
    falling = (TX_START + stage.phase - stage.delays[0]) % period + period
    spacing = [((stage.delays[(k + 1) % 4] - stage.delays[k]) % period) * 1e12 for k in range(4)]
    log(f"{stage.name}: clock path {stage.delays[0] * 1e12:.1f} ps, slice spacings "
        f"{', '.join(f'{value:.1f}' for value in spacing)} ps")
    stage.decks = []
    for window in stage.windows:
        stop = TX_START + (window.sent - 1) * UI + stage.phase + CAPTURE_DELAY
        deck, stage.names = prbs_deck(context, lane_windows.sequence(window), falling, skew, stage.controls,
                                      MODES[stage.name][0], stop, alters)
        stage.decks.append(deck)
        log(f"{stage.name} deck {window.name}: bits {window.start} to {window.start + window.sent - 1} sent, "
            f"{window.first} to {window.first + window.compared - 1} compared, {stop * 1e9:.2f} ns")
    return spacing


def finish(context, stage, skew, spacing):
    """Replays and combines one mode's decks into its figures."""
    begun = kit.cpu_seconds()
    results = []
    stage.cpu["replay"] = 0.0
    for window in stage.windows:
        result, replay_s = deck_result(context, window, stage.folder / window.name, stage.phase, stage.taps,
                                       stage.name == "long", stage.names)
        stage.cpu["replay"] += replay_s
        results.append(result)
        log(f"{stage.name} deck {window.name}: latency {result.latency} bits, "
            f"{sum(a != b for a, b in zip(result.decisions, result.sent))} errors in {window.compared}")
    combined = lane_windows.combine(results)
    stage.cpu["measure"] = kit.cpu_seconds() - begun - stage.cpu["replay"]
    eye_mv = combined["eye_height"] * 1e3
    taps = stage.taps
    figures = {"corner": context.corner.name, "mode": stage.name, "errors": combined["errors"], "bits": combined["bits"],
               "latency_ui": [result.latency for result in results],
               "windows": [{"name": w.name, "first_sent": w.start, "sent": w.sent, "first_compared": w.first,
                            "compared": w.compared, "fill": w.fill} for w in stage.windows],
               "eye_height_mv": eye_mv, "model_eye_height_mv": stage.model_eye_mv,
               "energy_pj_per_bit": combined["energy_per_bit"] * 1e12,
               "main_cursor_mv": stage.main_cursor_mv, "sample_phase_ps": stage.phase * 1e12,
               "clock_delay_ps": stage.delays[0] * 1e12, "slice_spacing_ps": spacing, "bench_skew_ps": skew,
               "codes_source": stage.source, "codes": stage.codes,
               "taps": [taps.pre, taps.main, taps.post, taps.h1], "held_positions": combined["positions"],
               "held_mv": [round(value * 1e3, 2) for value in combined["held"]], "held_bits": combined["held_bits"],
               "transient_wall_s": stage.transient_wall_s}
    try:
        figures["eye_error_pct"] = lane_measure.eye_error_pct(stage.model_eye_mv, eye_mv)
    except lane_measure.MeasurementError as error:
        figures["eye_error_pct"] = None
        log(f"{stage.name} eye error: {error}")
    figures["cpu_s"] = sum(stage.cpu.values())
    figures["cpu_s_by_stage"] = dict(stage.cpu)
    (stage.folder / "lane_summary.json").write_text(json.dumps(figures, indent=1))
    return figures


def run_modes(context, modes=tuple(MODES), minutes=DECK_MINUTES, summary_file=None, windows=None, workers=None):
    """Transistor lane at the context's corner in each mode, with the model stage's codes.

    Returns the figures of each mode, or the error that stopped it. The clock decks of every mode run
    side by side, then every transient deck of every mode in one pool.
    """
    corner = context.corner
    summary_file = Path(summary_file or Path(context.folder) / "model" / "model_summary.json")
    skew = bench_skew_ps(corner)
    alters = mismatch.alter_lines(lane_netlist(context), mismatch.lane_instances())
    log(f"lane stage at {corner.name}, modes {', '.join(modes)}, skew {skew:+.1f} ps, {len(alters)} devices altered")
    outcome, stages = {}, {}
    for mode in modes:
        try:
            stages[mode] = prepare(context, mode, summary_file, windows)
        except (StageError, OSError, ValueError, KeyError) as error:
            outcome[mode] = StageError(f"{mode} mode: {error}")

    # Clock alignment on slice 0, each mode with its own codes
    names = [f"slice{k}_delay" for k in range(4)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, len(stages))) as pool:
        futures = {mode: pool.submit(simulate, clock_delay_deck(context, stage.controls, skew, alters),
                                     stage.folder / "clock", "clock", minutes * 60, names) for mode, stage in stages.items()}
        for mode, future in futures.items():
            try:
                text, stages[mode].cpu["clock_path"] = future.result()
                values = kit.measures(text)
                stages[mode].delays = [values[name] % lane_deck.CLOCK_PERIOD for name in names]
            except kit.SimulationError as error:
                outcome[mode] = error
    spacings = {mode: prbs_decks(context, stage, skew, alters) for mode, stage in stages.items() if mode not in outcome}

    # Transient decks of every mode side by side, one window of the sequence each
    jobs = [(mode, window, deck) for mode in spacings for window, deck in zip(stages[mode].windows, stages[mode].decks)]
    wall = clock.monotonic()
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, min(workers or len(jobs), len(jobs)))) as pool:
        futures = [pool.submit(simulate, deck, stages[mode].folder / window.name, "lane", minutes * 60)
                   for mode, window, deck in jobs]
        for (mode, window, _), future in zip(jobs, futures):
            try:
                stages[mode].cpu[f"transient_{window.name}"] = future.result()[1]
            except kit.SimulationError as error:
                outcome.setdefault(mode, error)
    wall_s = clock.monotonic() - wall
    log(f"transient decks took {wall_s:.0f} s of wall time")

    for mode in spacings:
        if mode in outcome:
            continue
        stages[mode].transient_wall_s = wall_s
        try:
            outcome[mode] = finish(context, stages[mode], skew, spacings[mode])
        except (kit.SimulationError, lane_measure.MeasurementError, subprocess.CalledProcessError, OSError,
                ValueError) as error:
            outcome[mode] = error
    return {mode: outcome[mode] for mode in modes}


def run(context, mode="long", minutes=DECK_MINUTES, summary_file=None, windows=None, workers=None):
    """One mode of the transistor lane; returns its figures and raises what stopped it."""
    found = run_modes(context, (mode,), minutes, summary_file, windows, workers)[mode]
    if isinstance(found, Exception):
        raise found
    return found


def report(figures, prefix=""):
    """Prints the stage's figures, each name after prefix; returns 1 when one of them could not be made."""
    print(f"{prefix}errors = {figures['errors']}")
    print(f"{prefix}bits = {figures['bits']}")
    print(f"{prefix}eye_height_mv = {figures['eye_height_mv']:.2f}")
    print(f"{prefix}energy_pj_per_bit = {figures['energy_pj_per_bit']:.4f}")
    print(f"{prefix}main_cursor_mv = {figures['main_cursor_mv']:.2f}")
    if figures["eye_error_pct"] is not None:
        print(f"{prefix}eye_error_pct = {figures['eye_error_pct']:.1f}")
    for name, seconds in figures.get("cpu_s_by_stage", {}).items():
        print(f"{prefix}cpu_s_lane_{name} = {seconds:.1f}")
    print(f"{prefix}cpu_s_lane_stage = {figures['cpu_s']:.1f}")
    return 0 if figures["eye_error_pct"] is not None else 1


PREFIXES = {"long": "", "short": "short_"}


def report_modes(outcome):
    """Prints each mode's figures, long mode under the bare names; returns 1 when a mode failed or lacks a figure."""
    status = 0
    for mode, prefix in PREFIXES.items():
        found = outcome.get(mode, StageError(f"{mode} mode did not run"))
        if isinstance(found, Exception):
            log(f"lane stage failed in {mode} mode: {found} {getattr(found, 'stderr', '') or ''}")
            status = 1
        else:
            status |= report(found, prefix)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, help="run folder for the lane decks (default build/runs/CORNER)")
    parser.add_argument("--mode", choices=[*sorted(MODES), "both"], default="long")
    parser.add_argument("--minutes", type=float, default=DECK_MINUTES, help="time-out of each deck")
    parser.add_argument("--summary", type=Path, help="model stage summary (default FOLDER/model/model_summary.json)")
    parser.add_argument("--workers", type=int, help="transient decks at a time (default all of them)")
    parser.add_argument("--max-step-ps", type=int, help="another maximum time step for the PRBS decks, while designing")
    parser.add_argument("--two-decks", action="store_true",
                        help="the earlier two decks a mode, each with a 44-bit warm-up from reset, for comparisons")
    arguments = parser.parse_args(argv)
    windows = lane_windows.plan() if arguments.two_decks else None
    context = kit.Context.create(arguments.corner, arguments.folder or ROOT / "build" / "runs" / arguments.corner)
    if arguments.max_step_ps is not None:
        lane_deck.PRBS_STEP = arguments.max_step_ps * 1e-12
    try:
        if arguments.mode == "both":
            return report_modes(run_modes(context, tuple(PREFIXES), arguments.minutes, arguments.summary, windows,
                                          arguments.workers))
        return report(run(context, arguments.mode, arguments.minutes, arguments.summary, windows, arguments.workers))
    except (StageError, kit.SimulationError, lane_measure.MeasurementError, subprocess.CalledProcessError, OSError, ValueError) as error:
        log(f"lane stage failed: {error} {getattr(error, 'stderr', '') or ''}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
