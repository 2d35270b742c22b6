"""Quad bench: the clock path and four-phase detector on transistors, every loop closed by the RTL in Icarus."""

import argparse
import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from benches import lane_deck
from benches.blocks import clock_path, detector_comparator, quad_detector
from benches.blocks.qbuf import MeasurementError
from lane import levels
from simulation import kit, mismatch

ROOT = kit.ROOT
BENCH_RTL = ROOT / "benches" / "rtl" / "quad_bench.sv"
COMPARATORS_PER_SLICE = 7
LAST_CYCLES = 16
# the decks stop when the logic asserts DONE, so these are only limits
QUAD_LIMIT = 800e-9
TRIM_LIMIT = 440e-9
# The trim deck gave the same codes at a 5 ps step as at 2 ps at tt, ss_hot and ff_cold, in half the
# CPU. A longer step saves it nothing, since the comparators' own edges set its time points.
TRIM_STEP = 5e-12
# The quad deck's time points are set by its step. A 2.5 ps step saves 17 % of them, but it changed
# the tracking decisions at three of the six sign-off cells and error_ps by 0.12 ps at tt, +8 ps.
QUAD_STEP = 2e-12
CAPACITANCE_STOP = 2.0e-9
LIMIT_PS = 3.0
# averagers' common mode as a share of the supply, from the detector block run at tt (0.324 V at 0.70 V)
COMMON_MODE_SHARE = 0.463

# detector pairs: comparator, the slice whose comparator clock it shares, its averager outputs, its trim pins
PAIRS = ("fine", "duty_i", "duty_q")
COMPARATORS = {"fine": ("xdetcmp", 0, "avgfp", "avgfn", "dtrim"),
               "duty_i": ("xdetcmpi", 1, "avgip", "avgin", "dtrimi"),
               "duty_q": ("xdetcmpq", 2, "avgqp", "avgqn", "dtrimq")}

# Logic pins in quad_bench.sv's port order, most significant bit first within each port.
INPUT_BITS = ["togqb", "togib", "togq", "togi", "detq", "deti", "det", "clock"]
OUTPUT_BITS = (["detcal"] + [f"dtrim{pair}{bit}" for pair in ("q", "i", "") for bit in range(5, -1, -1)]
               + [f"finei{bit}" for bit in range(5, -1, -1)] + [f"fineq{bit}" for bit in range(5, -1, -1)]
               + [f"coarsei{cell}" for cell in range(7, -1, -1)] + [f"coarseq{cell}" for cell in range(7, -1, -1)]
               + [f"dutyi{bit}" for bit in range(5, -1, -1)] + [f"dutyq{bit}" for bit in range(5, -1, -1)]
               + ["detfast", "chop", "detclr", "done"])
TRIM_PARAMETERS = ("DET_TRIM", "DET_TRIM_I", "DET_TRIM_Q")
CODE_FIELDS = ("fine", "coarse_i", "coarse_q", "duty_i", "duty_q", "chop", "failed")

# After the trim each comparator sees a differential ramp from -RAMP_MV to +RAMP_MV, and the input at
# which its DET turns high is its trimmed offset. A 2 GHz decision every 0.2 mV resolves it, and the
# first and last RAMP_EDGE decisions must agree with the ramp's ends.
RAMP_MV = 6.0
RAMP_NS = 30.0
RAMP_EDGE = 3
# Near its offset a slow comparator can dither over a step or two of the ramp, so the offset is the
# middle of the band from the first high to the last low decision, which must stay this narrow.
RAMP_BAND_MV = 1.0
# The gains only turn the trimmed offsets into ps, so their ideal-clock runs stop early. At ff_cold,
# against 16 ns runs, 12 ns ones gave the fine gain within 1.1 % and the duty gains within 1.5 and
# 2.8 % for 60 instead of 88 CPU-s, and 8 ns ones were up to 7 % low.
GAIN_STOP = 12e-9


class QuadError(RuntimeError):
    pass


def compile_logic(folder, mode, trims=None):
    """quad_bench and the RTL under it as an Icarus image, with the comparator trims given in MODE 1."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"quad_bench_{mode}.vvp"
    trims = trims or {pair: 0 for pair in PAIRS}
    words = [f"-Pquad_bench.{name}={trim_word(trims[pair])}" for pair, name in zip(PAIRS, TRIM_PARAMETERS)]
    command = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "quad_bench", f"-Pquad_bench.MODE={mode}",
               *words, "-o", str(vvp)] + [str(path) for path in logic_sources()]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise QuadError(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def logic_sources():
    """quad_bench.sv and every module of rtl/, since the toggle latch and the loops live there."""
    return [BENCH_RTL] + sorted((ROOT / "rtl").glob("*.sv"))


def trim_word(code):
    """Signed trim code -> the 6-bit pin word, sign bit set for a positive code."""
    if not -31 <= code <= 31:
        raise ValueError(f"trim code {code} outside -31..31")
    return (32 if code > 0 else 0) | abs(code)


def trim_code(word):
    if not 0 <= word <= 63:
        raise ValueError(f"trim word {word} outside 0..63")
    return (word & 31) if word & 32 else -(word & 31)


def trim_pins(code):
    """Sign-magnitude trim pins, TRIM5 first, as supply nets."""
    word = trim_word(code)
    return ["vdd" if (word >> bit) & 1 else "0" for bit in range(5, -1, -1)]


def bridges(vdd, sensed, vvp, driven):
    """Analog nodes into the logic in INPUT_BITS order (ground for an input the deck lacks), and every
    logic output onto its named net through 100 ohm if the deck uses it. DONE stays on its own node,
    x_done, for the deck's stop condition."""
    inputs = [f"d_{name}" for name in INPUT_BITS]
    digital = [f"d_{name}" for name in OUTPUT_BITS]
    lines = [f"asense [{' '.join(sensed.get(name, '0') for name in INPUT_BITS)}] [{' '.join(inputs)}] sense",
             f".model sense adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12",
             f"alogic [{' '.join(inputs)}] [{' '.join(digital)}] logic",
             f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
             f"adrive [{' '.join(digital)}] [{' '.join(f'x_{name}' for name in OUTPUT_BITS)}] rail",
             f".model rail dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} t_rise=20p t_fall=20p"]
    for name in OUTPUT_BITS:
        if name in driven:
            lines.append(f"Rdrive_{name} x_{name} {name} 100")
        else:
            lines.append(f"Rdrive_{name} x_{name} 0 1meg")
    return lines


def stop_line(vdd):
    """Pause the transient once DONE is high; the .tran stop is then only a limit."""
    return f"stop when v(x_done) > {0.75 * vdd:.4f}"


def stop_time(log, limit):
    """Where the run stopped, in s, from the logic's own report; raises if it ran to the limit unfinished."""
    found = re.findall(r"(?m)^quad_bench (?:settled|trim done) at (\d+) ps", log)
    if not found:
        raise QuadError(f"the logic did not finish within {limit * 1e9:g} ns")
    return float(found[0]) * 1e-12


def trace_summary(log):
    """When the acquisition ended (s), how many tracking decisions fell and why the logic stopped."""
    acquired = re.findall(r"(?m)^quad_bench acquired at (\d+) ps\s*$", log)
    settled = re.findall(r"(?m)^quad_bench settled at (\d+) ps decisions (\d+) reason (turns|holds)\s*$", log)
    if len(acquired) != 1 or len(settled) != 1:
        raise QuadError(f"the logic reported {len(acquired)} acquisitions and {len(settled)} stops, expected one each")
    return float(acquired[0]) * 1e-12, int(settled[0][1]), settled[0][2]


def coarse_moves(rows):
    """Coarse cell moves in the code trace, after the reset value has been loaded."""
    cells = [(row[1]["coarse_i"], row[1]["coarse_q"]) for row in rows if row[1]["coarse_i"] or row[1]["coarse_q"]]
    return sum(1 for before, after in zip(cells, cells[1:]) if before != after)


def fields(text):
    """'name value name value ...' -> {name: int}; raises on anything else."""
    words = text.split()
    if len(words) % 2 or not words:
        raise QuadError(f"unpaired fields in the logic's line: {text!r}")
    found = {}
    for name, value in zip(words[0::2], words[1::2]):
        if not re.fullmatch(r"[a-z_]+", name) or not re.fullmatch(r"-?\d+", value) or name in found:
            raise QuadError(f"garbled field {name} {value} in the logic's line: {text!r}")
        found[name] = int(value)
    return found


def code_log(log):
    """(time in s, {field: value}) for every code change the logic printed, each with every CODE_FIELDS."""
    rows = []
    for at, rest in re.findall(r"(?m)^quad_bench codes at (\S+) ps(.*)$", log):
        if not at.isdigit():
            raise QuadError(f"garbled time {at!r} in the logic's code line")
        found = fields(rest)
        missing = [name for name in CODE_FIELDS if name not in found]
        if missing:
            raise QuadError(f"the logic's code line lacks {missing}: {rest.strip()!r}")
        rows.append((float(at) * 1e-12, found))
    if not rows:
        raise QuadError("the logic printed no codes")
    return rows


def code_changes(rows):
    """The last row the logic printed at each instant, since one clock edge can print several."""
    last = {}
    for row in rows:
        last[row[0]] = row
    return [last[at] for at in sorted(last)]


def trim_result(log):
    """Signed trim codes by pair from the logic's single trim report, its words in PAIRS order."""
    found = re.findall(r"(?m)^quad_bench trim done at (\d+) ps codes(.*)$", log)
    if len(found) != 1:
        raise QuadError(f"the detector trim finished {len(found)} times, expected once")
    words = found[0][1].split()
    if len(words) != len(PAIRS) or not all(word.isdigit() for word in words):
        raise QuadError(f"the trim report holds {found[0][1].strip()!r}, not {len(PAIRS)} words")
    return {pair: trim_code(int(word)) for pair, word in zip(PAIRS, words)}


def error_ps(turn_offs, last=LAST_CYCLES):
    """Worst deviation from a quarter period of the four spacings over the last cycles, in ps, and the
    deviations (s) of those cycles."""
    rows = clock_path.spacings(turn_offs)
    if rows.shape[0] < last:
        raise MeasurementError(f"only {rows.shape[0]} cycles, need {last}")
    deviation = rows[-last:] - clock_path.UI
    return float(numpy.max(numpy.abs(deviation)) * 1e12), deviation


def mean_spacings_ps(deviation):
    """Mean deviation of I-Q, Q-Ib, Ib-Qb and Qb-I over the cycles given, in ps."""
    deviation = numpy.asarray(deviation, dtype=float)
    if deviation.ndim != 2 or deviation.shape[1] != 4 or deviation.shape[0] == 0:
        raise MeasurementError(f"spacing deviations must be rows of four, got shape {deviation.shape}")
    if not numpy.all(numpy.isfinite(deviation)):
        raise MeasurementError("spacing deviations hold NaN or infinity")
    return [float(value) for value in numpy.mean(deviation, axis=0) * 1e12]


def offsets_ps(offsets_v, gains_v_per_s):
    """Each pair's trimmed offset over its gain, in ps; every pair needs both and a positive finite gain."""
    found = {}
    for pair in PAIRS:
        if pair not in offsets_v or pair not in gains_v_per_s:
            raise MeasurementError(f"no offset or no gain for the {pair} pair")
        offset, gain = offsets_v[pair], gains_v_per_s[pair]
        if not math.isfinite(offset) or not math.isfinite(gain) or gain <= 0:
            raise MeasurementError(f"{pair} pair: offset {offset} V and gain {gain} V/s do not give an offset in ps")
        found[pair] = offset / gain * 1e12
    return found


def worst_offset(offsets):
    """The pair whose offset in ps is largest in size, and that offset."""
    if not offsets:
        raise MeasurementError("no offsets to pick from")
    pair = max(offsets, key=lambda name: abs(offsets[name]))
    return pair, offsets[pair]


def clock_pin_capacitance(context, folder):
    """Charge a comparator's clock pin draws on a rising edge of its clock, over the swing, in fF."""
    vdd = context.corner.vdd
    lines = ["Vsupply vdd 0 {vdd}", f"Vcm cm 0 {vdd * COMMON_MODE_SHARE:.4f}",
             f"Vinp inp 0 {vdd * COMMON_MODE_SHARE + 0.005:.4f}", f"Vinn inn 0 {vdd * COMMON_MODE_SHARE - 0.005:.4f}"]
    lines += lane_deck.clock_pair("c", "ckp", "ckn", 600e-12)
    lines += ["Rckn ckn 0 1meg", "xclk0 ckp 0 ck ckb cmp vdd 0 clkbuf",
              f"Cck ck 0 {{1.5f*cap_scale}}", f"Cckb ckb 0 {{1.5f*cap_scale}}",
              "Vsense cmp cmp_pin 0", "xdetcmp inp inn cm cm cmp_pin 0 0 0 0 0 0 0 outp outn vdd 0 strongarm",
              f"Cflop outp 0 {{{levels.FLOP_INPUT_FF}f*cap_scale}}"]
    lines += [f"Cw_{net} {net} 0 {clock_path.WIRE}" for net in ("ckp", "ck", "ckb", "cmp", "cmp_pin", "outp", "outn")]
    alters = mismatch.alter_lines(context.netlist, {"xclk0": ("clkbuf", "xlane.xs0.xclk"),
                                                    "xdetcmp": ("strongarm", "xlane.xdetcmp")})
    control = [".control", *alters, "run", "wrdata clock_pin.txt v(cmp) i(Vsense)", ".endc"]
    text = "\n".join([f"* comparator clock pin, {context.corner.name}", context.deck_head(), lane_deck.OPTIONS, *lines,
                      f".tran 1p {CAPACITANCE_STOP * 1e12:.0f}p 0 1p", *control]) + "\n"
    folder = Path(folder) / "clock_pin"
    kit.run(text, folder, "clock_pin")
    data = numpy.loadtxt(folder / "clock_pin.txt", ndmin=2)
    if data.shape[1] != 4:
        raise QuadError(f"clock_pin.txt has {data.shape[1]} columns, expected 4")
    return rising_charge_ff(data[:, 0], data[:, 1], data[:, 3], vdd)


def rising_charge_ff(time_axis, clock, current, vdd):
    """Charge into the pin from 10 % before the last rising edge to 100 ps after its 90 % point, over vdd."""
    lows = clock_path.crossings(time_axis, clock, 0.1 * vdd, "rise")
    highs = clock_path.crossings(time_axis, clock, 0.9 * vdd, "rise")
    if lows.size == 0 or highs.size == 0:
        raise MeasurementError("the comparator clock never rises")
    start = lows[-1] - 20e-12
    stop = clock_path.first_after(highs, lows[-1], 200e-12) + 100e-12
    inside = (time_axis >= start) & (time_axis <= stop)
    charge = numpy.trapezoid(current[inside], time_axis[inside])
    return float(charge / vdd * 1e15)


def follower_levels(context, folder):
    """pair -> (reference level, differential across the inputs, inputs' common mode less the reference's),
    in V, as the detector's followers put them with DETCAL asserted and the fixed-seed mismatch."""
    found = detector_comparator.follower_outputs(context, Path(folder) / "followers")
    missing = [pair for pair in PAIRS if pair not in found.get("pairs", {})]
    if missing or "reference_level" not in found:
        raise QuadError(f"no follower outputs for {missing or 'the reference pair'}")
    return {pair: (found["reference_level"], found["pairs"][pair]["differential"],
                   found["pairs"][pair]["inputs_less_reference"]) for pair in PAIRS}


def pair_gains(context, folder):
    """pair -> gain at its comparator's inputs (V/s) from the detector alone on ideal clocks, quiet averagers."""
    found = quad_detector.ideal_clock_pairs(context, folder, stop=GAIN_STOP)
    missing = [pair for pair in PAIRS if pair not in found]
    if missing:
        raise QuadError(f"no detector gain for {missing}")
    return {pair: found[pair]["gain"] for pair in PAIRS}


def detector_start(vdd, skew_s):
    """The averagers started where the bench skew puts the fine pair and the duty pairs at their null,
    the toggles cleared."""
    fine = quad_detector.EXPECTED_GAIN_V_PER_S["fine"] * skew_s * vdd / 0.7
    return quad_detector.initial_conditions(vdd, differential={"fine": fine, "duty_i": 0.0, "duty_q": 0.0})


def comparator_clock(slice_index):
    """Slice k's comparator clock pair: the I clock's timing delayed by k quarter periods."""
    return lane_deck.clock_pair(f"c{slice_index}", f"ckp{slice_index}", f"ckn{slice_index}",
                                300e-12 + slice_index * clock_path.UI)


def trim_deck(context, vvp, followers):
    """Every detector comparator on its own slice's comparator clock, trimmed together by trim_fsm, then
    one differential ramp on all three once DONE rises."""
    vdd = context.corner.vdd
    slope = 2 * RAMP_MV * 1e-3 / (RAMP_NS * 1e-9)
    done = f"v(x_done) > {0.75 * vdd:.4f}"
    ramp = f"({done} ? (v(ramp) - {RAMP_MV * 1e-3:g}) / 2 : 0)"
    # The ramp is a capacitor charged once DONE rises, so it starts when the trims end.
    lines = ["Vsupply vdd 0 {vdd}", f"Bramp 0 ramp I={done} ? {slope * 1e-12:.6e} : 0", "Cramp ramp 0 1p"]
    nets = []
    for pair in PAIRS:
        instance, slice_index, positive, negative, trim = COMPARATORS[pair]
        level, differential, inputs_less_reference = followers[pair]
        common = level + inputs_less_reference
        reference = f"ref_{pair}"
        decision = {"fine": "det", "duty_i": "deti", "duty_q": "detq"}[pair]
        pins = " ".join(f"{trim}{bit}" for bit in range(5, -1, -1))
        lines += [f"Vref_{pair} {reference} 0 {level:.5f}",
                  f"E{positive} {positive} 0 vol='{common + differential / 2:.6f} + {ramp}'",
                  f"E{negative} {negative} 0 vol='{common - differential / 2:.6f} - {ramp}'"]
        lines += comparator_clock(slice_index)
        lines += [f"Rckn{slice_index} ckn{slice_index} 0 1meg",
                  f"xclk{slice_index} ckp{slice_index} 0 ck{slice_index} ckb{slice_index} cmp{slice_index} vdd 0 clkbuf",
                  f"Cck{slice_index} ck{slice_index} 0 {{1.5f*cap_scale}}",
                  f"Cckb{slice_index} ckb{slice_index} 0 {{1.5f*cap_scale}}",
                  f"Ccmp{slice_index} cmp{slice_index} 0 {{{clock_path.COMPARATOR_CLOCK_FF}f*cap_scale}}",
                  f"{instance} {positive} {negative} {reference} {reference} cmp{slice_index} 0 {pins} "
                  f"{decision} {decision}n vdd 0 strongarm",
                  f"Cflop_{decision} {decision} 0 {{{levels.FLOP_INPUT_FF}f*cap_scale}}"]
        nets += [f"ckp{slice_index}", f"ck{slice_index}", f"ckb{slice_index}", f"cmp{slice_index}", positive,
                 negative, reference, decision, f"{decision}n"]
    lines += [f"Cw_{net} {net} 0 {clock_path.WIRE}" for net in nets]
    trims = [f"{COMPARATORS[pair][4]}{bit}" for pair in PAIRS for bit in range(6)]
    lines += bridges(vdd, {"clock": "ckp0", "det": "det", "deti": "deti", "detq": "detq"}, vvp, trims)
    paths = {}
    for pair in PAIRS:
        instance, slice_index = COMPARATORS[pair][:2]
        paths[f"xclk{slice_index}"] = ("clkbuf", f"xlane.xs{slice_index}.xclk")
        paths[instance] = ("strongarm", f"xlane.{instance}")
    saved = ["ramp", "det", "deti", "detq", "cmp0", "cmp1", "cmp2"]
    return "\n".join([f"* detector comparator trims, {context.corner.name}", context.deck_head(), lane_deck.OPTIONS,
                      *lines, ".ic v(ramp)=0",
                      f".tran {TRIM_STEP * 1e12:g}p {(TRIM_LIMIT + RAMP_NS * 1e-9) * 1e12:.0f}p 0 {TRIM_STEP * 1e12:g}p",
                      ".control", *mismatch.alter_lines(context.netlist, paths),
                      f"stop when v(ramp) > {2 * RAMP_MV * 1e-3:.6f}", "run",
                      f"wrdata ramp.txt {' '.join(f'v({node})' for node in saved)}", ".endc"]) + "\n", saved


def trim_detectors(context, folder, vvp):
    """The three detector comparators trimmed by trim_fsm in one deck, their inputs and reference pairs
    where the followers put them with DETCAL asserted, so each trim covers its followers' offset as in the
    lane. The ramp after the trims finds what offset is left on each. Returns the signed codes, the stop
    time and the trimmed offsets in V, each by pair."""
    vdd = context.corner.vdd
    text, saved = trim_deck(context, vvp, follower_levels(context, folder))
    log = kit.run(text, Path(folder) / "trim", "trim", timeout_s=14400)
    codes = trim_result(log)
    time_axis, waves = kit.read_wrdata(Path(folder) / "trim" / "ramp.txt", len(saved))
    wave = dict(zip(saved, waves))
    differential = wave["ramp"] - RAMP_MV * 1e-3
    decisions = {"fine": ("det", "cmp0"), "duty_i": ("deti", "cmp1"), "duty_q": ("detq", "cmp2")}
    offsets = {pair: ramp_offset(time_axis, differential, wave[det], wave[clock], vdd)
               for pair, (det, clock) in decisions.items()}
    return codes, stop_time(log, TRIM_LIMIT), offsets


def ramp_offset(time_axis, differential, det, clock, vdd):
    """The input (V) midway between the first high and the last low decision of a rising ramp.

    Each rising comparator clock decides on the input at that edge, and its decision is DET just
    before the next rising edge, which leaves a slow decision near the offset its whole period. The
    ramp must start with low decisions and end with high ones, and any dither between them must lie
    within RAMP_BAND_MV."""
    time_axis, differential = numpy.asarray(time_axis, dtype=float), numpy.asarray(differential, dtype=float)
    edges = clock_path.crossings(time_axis, numpy.asarray(clock, dtype=float), vdd / 2, "rise")
    if edges.size < 2:
        raise MeasurementError("the comparator clock rises fewer than twice")
    inputs = numpy.interp(edges[:-1], time_axis, differential)
    ramping = inputs > differential[0] + 1e-6
    if numpy.count_nonzero(ramping) < 2 * RAMP_EDGE + 1:
        raise MeasurementError("the ramp after the trim holds too few decisions")
    decided = numpy.interp(edges[1:] - 10e-12, time_axis, numpy.asarray(det, dtype=float))[ramping] > vdd / 2
    inputs = inputs[ramping]
    if decided[:RAMP_EDGE].any() or not decided[-RAMP_EDGE:].all():
        raise MeasurementError(f"the comparator's offset lies outside the ramp of ±{RAMP_MV} mV")
    first_high = int(numpy.argmax(decided))
    last_low = int(numpy.flatnonzero(~decided)[-1])
    if inputs[last_low] - inputs[first_high] > RAMP_BAND_MV * 1e-3:
        raise MeasurementError(f"the decisions on the ramp dither over {(inputs[last_low] - inputs[first_high]) * 1e3:.2f} mV, "
                               f"more than {RAMP_BAND_MV} mV")
    return float((inputs[first_high] + inputs[last_low]) / 2)


def lane_paths(comparators=True):
    """Bench instance -> (cell, lane path) for the quad body, so every device takes its lane mismatch."""
    paths = clock_path.lane_paths(detector=True, comparator=False)
    if comparators:
        paths.update({COMPARATORS[pair][0]: ("strongarm", f"xlane.{COMPARATORS[pair][0]}") for pair in PAIRS})
    return paths


def quad_body(skew_s, trims, comparator_clock_ff, comparators=True):
    """Bench clocks with I-to-Q skew (Q late for a positive skew), both qbufs with their duty pins, the four
    clkbufs and T/H switches, the detector and, unless left out, its three comparators. The bank, duty, CHOP,
    DETCLR and DETFAST nets are left for the caller to drive."""
    lines = ["Vsupply vdd 0 {vdd}", "Vqbuf vdd_q 0 {vdd}", "Vclock vdd_ck 0 {vdd}", "Vdetector vdd_det 0 {vdd}",
             "Vhold hold 0 0", "Vdetcal detcal 0 0", f"Vcm cm 0 {clock_path.INPUT_COMMON_MODE}",
             f"Vinp in_p 0 {clock_path.INPUT_COMMON_MODE + clock_path.INPUT_SPLIT / 2}",
             f"Vinn in_n 0 {clock_path.INPUT_COMMON_MODE - clock_path.INPUT_SPLIT / 2}"]
    lines += lane_deck.clock_pair("i", "ckip", "ckin", clock_path.FIRST_FALL)
    lines += lane_deck.clock_pair("q", "ckqp", "ckqn", clock_path.FIRST_FALL + clock_path.UI + skew_s)
    nets = ["ckip", "ckin", "ckqp", "ckqn", "hold", "detcal", "detclr", "chop", "detfast"]
    for buffer in ("i", "q"):
        pins = clock_path.bank_pins(buffer)
        lines.append(f"xq{buffer} ck{buffer}p ck{buffer}n clk{buffer} clk{buffer}b {' '.join(pins)} vdd_q 0 qbuf")
        nets += pins
    for k, phase in enumerate(["clki", "clkq", "clkib", "clkqb"]):
        lines += [f"xclk{k} {phase} hold ck{k} ckb{k} cmp{k} vdd_ck 0 clkbuf",
                  f"xth{k} in_p in_n holdp{k} holdn{k} ck{k} ckb{k} vdd 0 track_hold",
                  f"Rleak_p{k} holdp{k} in_p 1G", f"Rleak_n{k} holdn{k} in_n 1G",
                  f"Ccmp{k} cmp{k} 0 {{{comparator_clock_ff}f*cap_scale}}",
                  f"Rtap{k} ck{k} tap{k} {{{levels.TAP_WIRE_OHM}*res_scale}}"]
        nets += [phase, f"ck{k}", f"ckb{k}", f"cmp{k}", f"holdp{k}", f"holdn{k}", f"tap{k}"]
    toggles = ["togi", "togq", "togib", "togqb"]
    lines.append("xdet tap0 tap2 tap1 tap3 detclr chop detcal detfast avgfp avgfn avgip avgin avgqp avgqn avgcm "
                 f"{' '.join(toggles)} vdd_det 0 quad_detector")
    lines += [f"Cflop_{toggle} {toggle} 0 {{{levels.FLOP_INPUT_FF}f*cap_scale}}" for toggle in toggles]
    nets += ["avgcm"] + toggles + [net for pair in PAIRS for net in COMPARATORS[pair][2:4]]
    for pair in PAIRS if comparators else ():
        instance, slice_index, positive, negative, _ = COMPARATORS[pair]
        decision = {"fine": "det", "duty_i": "deti", "duty_q": "detq"}[pair]
        lines += [f"{instance} {positive} {negative} avgcm avgcm cmp{slice_index} 0 {' '.join(trim_pins(trims[pair]))} "
                  f"{decision} {decision}n vdd_det 0 strongarm",
                  f"Cflop_{decision} {decision} 0 {{{levels.FLOP_INPUT_FF}f*cap_scale}}"]
        nets += [decision, f"{decision}n"]
    lines += [f"Cw_{net} {net} 0 {clock_path.WIRE}" for net in nets]
    return lines


def quad_deck(context, skew_ps, vvp, trims, clock_pin_ff):
    vdd = context.corner.vdd
    body = quad_body(skew_ps * 1e-12, trims, COMPARATORS_PER_SLICE * clock_pin_ff)
    driven = [name for name in OUTPUT_BITS if name.startswith(("fine", "coarse", "duty"))]
    driven += ["chop", "detclr", "detfast"]
    sensed = {"clock": "clki", "det": "det", "deti": "deti", "detq": "detq",
              "togi": "togi", "togq": "togq", "togib": "togib", "togqb": "togqb"}
    body += bridges(vdd, sensed, vvp, driven)
    body.append(detector_start(vdd, skew_ps * 1e-12))
    saved = [f"ck{k}" for k in range(4)]
    # ngspice lowers trtol to 1 when XSPICE devices are present. We keep the analog default of the
    # block runs, since the step, not the truncation error, sets the time points here.
    body.append(".option xtrtol=7")
    commands = [*mismatch.alter_lines(context.netlist, lane_paths()), stop_line(vdd)]
    return clock_path.deck_text(context, f"quad bench, skew {skew_ps:+g} ps", body, QUAD_LIMIT, saved,
                                step_s=QUAD_STEP, alters=commands), saved


def skew_from(arguments):
    if arguments.skew_ps is not None:
        return arguments.skew_ps
    if "SIGNOFF_SKEW_PS" in os.environ:
        return float(os.environ["SIGNOFF_SKEW_PS"])
    raise QuadError("give --skew-ps or SIGNOFF_SKEW_PS")


def print_cost(stages, started):
    for name, seconds in stages.items():
        print(f"cpu_s {name} = {seconds:.1f}")
    print(f"wall_s = {time.time() - started:.0f}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")


def code_text(row):
    values = row[1]
    return (f"F {values['fine']}, coarse I {values['coarse_i']}, coarse Q {values['coarse_q']}, "
            f"duty I {values['duty_i']}, duty Q {values['duty_q']}, chop {values['chop']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--skew-ps", type=float, default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--seed", default=None, help="mismatch seed instead of the named one, for runs outside the sign-off")
    parser.add_argument("--wire-scale", type=float, default=1.0, help="every wire load times this (2 in the wire-load study)")
    parser.add_argument("--detector-trim", type=int, nargs=3, default=None, metavar=("FINE", "DUTY_I", "DUTY_Q"),
                        help="skip the trim deck and use these signed codes (design runs only)")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time for the small decks")
    arguments = parser.parse_args(argv)
    started = time.time()
    if arguments.seed is not None:
        mismatch.use_seed(arguments.seed)
    skew = skew_from(arguments)
    context = clock_path.cell_context(kit.Context.create(arguments.corner, arguments.folder, wire_scale=arguments.wire_scale))
    folder = Path(arguments.folder or context.folder) / f"quad_{'m' if skew < 0 else 'p'}{abs(skew):g}"
    if not context.from_signoff and arguments.folder is None:
        folder = ROOT / "build" / "clocking" / f"quad_{context.run_name}_{'m' if skew < 0 else 'p'}{abs(skew):g}"

    stages = {}

    def timed(name, work):
        before = kit.cpu_seconds()
        result = work()
        stages[name] = kit.cpu_seconds() - before
        return result

    # The small decks run side by side; each is its own ngspice process, so the CPU of each is the
    # CPU of all children while it ran, and their sum is printed as the stage's.
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        pin_job = pool.submit(clock_pin_capacitance, context, folder)
        gain_job = pool.submit(pair_gains, context, folder)
        trim_job = None
        if arguments.detector_trim is None:
            trim_job = pool.submit(lambda: trim_detectors(context, folder, compile_logic(folder, 0)))
        clock_pin_ff, gains = pin_job.result(), gain_job.result()
        trimmed = trim_job.result() if trim_job else None
    stages["clock pin, detector gain and trim decks"] = kit.cpu_seconds()
    print(f"comparator clock pin, measured = {clock_pin_ff:.3f} fF")
    for pair in PAIRS:
        print(f"{pair} pair gain at its comparator, quiet averager, ideal clocks = {gains[pair] * 1e-9:.3f} mV/ps")
    simulated = CAPACITANCE_STOP + 2 * GAIN_STOP
    if trimmed is not None:
        trims, trim_stop, offsets = trimmed
        simulated += trim_stop + RAMP_NS * 1e-9
        in_ps = offsets_ps(offsets, gains)
        print(f"detector trim deck, {trim_stop * 1e9:.1f} ns and a {RAMP_NS:g} ns ramp")
        for pair in PAIRS:
            print(f"{pair}_offset_mv = {offsets[pair] * 1e3:+.3f}   {pair}_offset_ps = {in_ps[pair]:+.3f}   "
                  "(after the trim, from the ramp, over the pair's gain)")
        worst_pair, worst = worst_offset(in_ps)
        print(f"detector_offset_ps = {worst:+.3f}   (largest, the {worst_pair} pair)")
    else:
        trims = dict(zip(PAIRS, arguments.detector_trim))
        print("detector trims given on the command line, trim deck not run")
    print("detector_trim_codes = " + " ".join(f"{pair} {trims[pair]:+d}" for pair in PAIRS))

    vvp = compile_logic(folder, 1, trims)
    text, saved = quad_deck(context, skew, vvp, trims, clock_pin_ff)
    log = timed("quad deck", lambda: kit.run(text, folder, "quad", timeout_s=14400))
    codes = code_log(log)
    changes = code_changes(codes)
    for row in changes:
        print(f"codes at {row[0] * 1e9:6.1f} ns: {code_text(row)}")
    if codes[-1][1]["failed"]:
        print_cost(stages, started)
        raise QuadError(f"the quadrature loop failed (status {codes[-1][1]['failed']}) at {codes[-1][0] * 1e9:.1f} ns "
                        f"with {code_text(codes[-1])}")
    settled = stop_time(log, QUAD_LIMIT)
    acquired_at, decisions, reason = trace_summary(log)
    time_axis, waves = kit.read_wrdata(folder / "waves.txt", len(saved))
    stop = float(time_axis[-1])
    if stop < settled:
        raise QuadError(f"waves end at {stop * 1e9:.2f} ns, before the logic settled at {settled * 1e9:.2f} ns")
    simulated += stop
    window_start = stop - (LAST_CYCLES + 1) * clock_path.PERIOD
    offs = [clock_path.turn_off_times(time_axis, wave, context.corner.vdd, window_start, stop) for wave in waves[:4]]
    worst, deviation = error_ps(offs)
    spacings = mean_spacings_ps(deviation)
    final = codes[-1][1]

    print(f"wire_scale = {context.wire_scale:g}")
    print(f"corner {context.corner.name}, schematic, mismatch seed {mismatch.current_seed()}, skew {skew:+g} ps, "
          f"{COMPARATORS_PER_SLICE} x {clock_pin_ff:.3f} fF on each comparator clock")
    print(f"stopped at {stop * 1e9:.2f} ns, when the logic asserted DONE")
    print(f"acquisition_ns = {acquired_at * 1e9:.1f}   coarse_moves = {coarse_moves(changes)}")
    print(f"tracking_decisions = {decisions}   stop_reason = {reason}"
          f"   ({'every loop turned' if reason == 'turns' else 'four decisions held every code'})")
    print("spacings_ps = " + " ".join(f"{value:+.3f}" for value in spacings)
          + "   (I-Q, Q-Ib, Ib-Qb, Qb-I, mean deviation over the last 16 cycles)")
    print(f"error_ps = {worst:.3f}   (at most {LIMIT_PS})")
    print(f"duty_codes = {final['duty_i']} {final['duty_q']}   (I, Q)")
    print(f"fine_code = {final['fine']}   coarse_cells = {final['coarse_i']} {final['coarse_q']}")
    print(f"quad_deck_ns = {stop * 1e9:.1f}")
    print(f"quad deck CPU a simulated ns = {stages['quad deck'] / (stop * 1e9):.2f} s")
    print(f"simulated_ns = {simulated * 1e9:.0f}")
    print(f"code changes after reset = {len(changes) - 1}")
    print_cost(stages, started)


if __name__ == "__main__":
    main()
