"""Quad bench: the clock path and detector on transistors, the loop closed by the RTL in Icarus."""

import argparse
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
RTL = [ROOT / "benches" / "rtl" / "quad_bench.sv", ROOT / "rtl" / "trim_fsm.sv", ROOT / "rtl" / "quad_loop.sv"]
COMPARATORS_PER_SLICE = 7
LAST_CYCLES = 16
# the deck stops at the first decision after the loop's tracking has turned back this often
TURNS = 1
# the decks stop when the logic asserts DONE, so these are only limits
QUAD_LIMIT = 240e-9
TRIM_LIMIT = 440e-9
# The trim deck gave the same codes at a 5 ps step as at 2 ps at tt, ss_hot and ff_cold, in half the
# CPU. A longer step saves it nothing, since the comparator's own edges set its time points.
TRIM_STEP = 5e-12
# The quad deck's time points are set by its step. A 2.5 ps step saves 17 % of them, but it changed
# the tracking decisions at three of the six sign-off cells and error_ps by 0.12 ps at tt, +8 ps.
QUAD_STEP = 2e-12
CAPACITANCE_STOP = 2.0e-9
LIMIT_PS = 3.0
# averagers' common mode as a share of the supply, from the detector block run at tt (0.324 V at 0.70 V)
COMMON_MODE_SHARE = 0.463
OUTPUT_BITS = ["detcal"] + [f"dtrim{pair}{bit}" for pair in ("q", "i", "") for bit in range(5, -1, -1)] + \
    [f"finei{bit}" for bit in range(5, -1, -1)] + [f"fineq{bit}" for bit in range(5, -1, -1)] + \
    [f"coarsei{cell}" for cell in range(7, -1, -1)] + [f"coarseq{cell}" for cell in range(7, -1, -1)] + \
    [f"duty{buffer}{bit}" for buffer in ("i", "q") for bit in range(5, -1, -1)] + ["detfast", "chop", "detclr", "done"]
# After its trim the detector comparator sees a differential ramp from -RAMP_MV to +RAMP_MV, and the
# input at which DET turns high is its trimmed offset. A 2 GHz decision every 0.2 mV resolves it, and
# the first and last RAMP_EDGE decisions must agree with the ramp's ends.
RAMP_MV = 6.0
RAMP_NS = 30.0
RAMP_EDGE = 3
# Near its offset a slow comparator can dither over a step or two of the ramp, so the offset is the
# middle of the band from the first high to the last low decision, which must stay this narrow.
RAMP_BAND_MV = 1.0
# The gain only turns the trimmed offset into ps, so its ideal-clock runs stop after two of the quiet
# averager's slowest time constants.
GAIN_STOP = 16e-9


class QuadError(RuntimeError):
    pass


def compile_logic(folder, mode, trim_code=0, turns=TURNS):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"quad_bench_{mode}.vvp"
    word = trim_word(trim_code)
    command = ["iverilog", "-g2012", f"-Pquad_bench.MODE={mode}", f"-Pquad_bench.DET_TRIM={word}",
               f"-Pquad_bench.TURNS={turns}", "-o", str(vvp)] + [str(path) for path in RTL]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise QuadError(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def trim_word(code):
    """Signed trim code -> the 6-bit pin word, sign bit set for a positive code."""
    if not -31 <= code <= 31:
        raise ValueError(f"trim code {code} outside -31..31")
    return (32 if code > 0 else 0) | abs(code)


def trim_code(word):
    if not 0 <= word <= 63:
        raise ValueError(f"trim word {word} outside 0..63")
    return (word & 31) if word & 32 else -(word & 31)


def bridges(vdd, clock_node, vvp, outputs):
    """The 2 GHz clock and DET into the logic, its outputs onto the named pins through 100 ohm.
    DONE stays on its own node, x_done, for the deck's stop condition."""
    digital = [f"d_{name}" for name in OUTPUT_BITS]
    lines = [f"asense [{clock_node} det] [dclock ddet] sense",
             f".model sense adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12",
             f"alogic [ddet dclock] [{' '.join(digital)}] logic",
             f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
             f"adrive [{' '.join(digital)}] [{' '.join(f'x_{name}' for name in OUTPUT_BITS)}] rail",
             f".model rail dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} t_rise=20p t_fall=20p"]
    for name in OUTPUT_BITS:
        if name in outputs:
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


def code_log(log):
    """(time in s, F, coarse I, coarse Q, failed) for every code change the logic printed."""
    rows = [(float(at) * 1e-12, int(fine), int(cells_i), int(cells_q), int(failed)) for at, fine, cells_i, cells_q, failed
            in re.findall(r"(?m)^quad_bench codes at (\d+) ps fine (\d+) coarse_i (\d+) coarse_q (\d+) failed (\d+)", log)]
    if not rows:
        raise QuadError("the logic printed no codes")
    return rows


def code_changes(rows):
    """The last row the logic printed at each instant, since one clock edge can print several."""
    last = {}
    for row in rows:
        last[row[0]] = row
    return [last[at] for at in sorted(last)]


def error_ps(turn_offs, last=LAST_CYCLES):
    """Worst deviation from a quarter period of the four spacings over the last cycles, in ps."""
    rows = clock_path.spacings(turn_offs)
    if rows.shape[0] < last:
        raise MeasurementError(f"only {rows.shape[0]} cycles, need {last}")
    deviation = rows[-last:] - clock_path.UI
    return float(numpy.max(numpy.abs(deviation)) * 1e12), deviation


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


def trim_detector(context, folder, vvp):
    """The detector comparator trimmed by trim_fsm in its own deck, on a real clock buffer. Its inputs and
    reference pair sit where the detector's followers put them with DETCAL asserted, from a run of the
    detector with its mismatch first, so the trim covers the followers' offset as in the lane. After the
    trim a ramp on its inputs finds what offset is left. Returns the signed code, the stop time and the
    trimmed offset in V."""
    vdd = context.corner.vdd
    level, differential, inputs_less_reference = detector_comparator.follower_outputs(context, Path(folder) / "followers")
    inputs_common = level + inputs_less_reference
    slope = 2 * RAMP_MV * 1e-3 / (RAMP_NS * 1e-9)
    done = f"v(x_done) > {0.75 * vdd:.4f}"
    ramp = f"({done} ? (v(ramp) - {RAMP_MV * 1e-3:g}) / 2 : 0)"
    lines = ["Vsupply vdd 0 {vdd}", f"Vref avgcm 0 {level:.5f}",
             # The ramp is a capacitor charged once DONE rises, so it starts when the trim ends.
             f"Bramp 0 ramp I={done} ? {slope * 1e-12:.6e} : 0", "Cramp ramp 0 1p",
             f"Eavgp avgp 0 vol='{inputs_common + differential / 2:.6f} + {ramp}'",
             f"Eavgn avgn 0 vol='{inputs_common - differential / 2:.6f} - {ramp}'"]
    lines += lane_deck.clock_pair("c", "ckp", "ckn", 300e-12)
    lines += ["Rckn ckn 0 1meg", "xclk0 ckp 0 ck ckb cmp vdd 0 clkbuf",
              f"Cck ck 0 {{1.5f*cap_scale}}", f"Cckb ckb 0 {{1.5f*cap_scale}}",
              f"Ccmp cmp 0 {{{clock_path.COMPARATOR_CLOCK_FF}f*cap_scale}}",
              "xdetcmp avgp avgn avgcm avgcm cmp 0 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 det detn vdd 0 strongarm",
              f"Cflop det 0 {{{levels.FLOP_INPUT_FF}f*cap_scale}}"]
    lines += [f"Cw_{net} {net} 0 {clock_path.WIRE}" for net in
              ("ckp", "ck", "ckb", "cmp", "avgp", "avgn", "avgcm", "det", "detn")]
    lines += bridges(vdd, "ckp", vvp, [f"dtrim{bit}" for bit in range(6)])
    alters = mismatch.alter_lines(context.netlist, {"xclk0": ("clkbuf", "xlane.xs0.xclk"),
                                                    "xdetcmp": ("strongarm", "xlane.xdetcmp")})
    text = "\n".join([f"* detector comparator trim, {context.corner.name}", context.deck_head(), lane_deck.OPTIONS,
                      *lines, ".ic v(ramp)=0",
                      f".tran {TRIM_STEP * 1e12:g}p {(TRIM_LIMIT + RAMP_NS * 1e-9) * 1e12:.0f}p 0 {TRIM_STEP * 1e12:g}p",
                      ".control", *alters, f"stop when v(ramp) > {2 * RAMP_MV * 1e-3:.6f}", "run",
                      "wrdata ramp.txt v(ramp) v(det) v(cmp)", ".endc"]) + "\n"
    log = kit.run(text, Path(folder) / "trim", "trim", timeout_s=14400)
    found = re.findall(r"(?m)^quad_bench trim done at (\d+) ps code (\d+)", log)
    if len(found) != 1:
        raise QuadError(f"detector trim finished {len(found)} times, expected once")
    time_axis, (ramp, det, clock) = kit.read_wrdata(Path(folder) / "trim" / "ramp.txt", 3)
    offset = ramp_offset(time_axis, ramp - RAMP_MV * 1e-3, det, clock, vdd)
    return trim_code(int(found[0][1])), stop_time(log, TRIM_LIMIT), offset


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


def quad_deck(context, skew_ps, vvp, trim, clock_pin_ff):
    vdd = context.corner.vdd
    body = clock_path.deck(skew_ps * 1e-12, [(32, 4, 4)], detector=True, comparator=True, dtrim=trim,
                           comparator_clock_ff=COMPARATORS_PER_SLICE * clock_pin_ff, external_codes=True)
    pins = [name for name in OUTPUT_BITS if name.startswith(("fine", "coarse"))] + ["detfast"]
    body += bridges(vdd, "clki", vvp, pins)
    body.append(quad_detector.initial_conditions(vdd, skew_ps * 1e-12))
    saved = [f"ck{k}" for k in range(4)] + ["det"]
    # ngspice lowers trtol to 1 when XSPICE devices are present. We keep the analog default of the
    # block runs, since the step, not the truncation error, sets the time points here.
    body.append(".option xtrtol=7")
    commands = [*clock_path.alters(context), stop_line(vdd)]
    return clock_path.deck_text(context, f"quad bench, skew {skew_ps:+g} ps", body, QUAD_LIMIT, saved,
                                step_s=QUAD_STEP,
                                alters=commands), saved


def skew_from(arguments):
    if arguments.skew_ps is not None:
        return arguments.skew_ps
    if "SIGNOFF_SKEW_PS" in os.environ:
        return float(os.environ["SIGNOFF_SKEW_PS"])
    raise QuadError("give --skew-ps or SIGNOFF_SKEW_PS")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--skew-ps", type=float, default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--wire-scale", type=float, default=1.0, help="every wire load times this (2 in the wire-load study)")
    parser.add_argument("--detector-trim", type=int, default=None,
                        help="skip the trim deck and use this signed code (design runs only)")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time for the small decks")
    arguments = parser.parse_args()
    started = time.time()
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
        gain_job = pool.submit(lambda: quad_detector.ideal_clock_line(context, folder, stop=GAIN_STOP)[0])
        trim_job = None
        if arguments.detector_trim is None:
            trim_job = pool.submit(lambda: trim_detector(context, folder, compile_logic(folder, 0)))
        clock_pin_ff, gain = pin_job.result(), gain_job.result()
        trim_result = trim_job.result() if trim_job else None
    stages["clock pin, detector gain and trim decks"] = kit.cpu_seconds()
    print(f"comparator clock pin, measured = {clock_pin_ff:.3f} fF")
    print(f"detector gain at the comparator, quiet averager, ideal clocks = {gain * 1e-9:.3f} mV/ps")
    simulated = CAPACITANCE_STOP + 2 * GAIN_STOP
    if trim_result is not None:
        trim, trim_stop, offset = trim_result
        simulated += trim_stop + RAMP_NS * 1e-9
        print(f"detector trim deck, {trim_stop * 1e9:.1f} ns and a {RAMP_NS:g} ns ramp")
        print(f"detector_offset_mv = {offset * 1e3:+.3f}   (after the trim, from the ramp)")
        print(f"detector_offset_ps = {offset / gain * 1e12:+.3f}   (trimmed offset over the gain)")
    else:
        trim = arguments.detector_trim
        print("detector trim given on the command line, trim deck not run")
    print(f"detector_trim_code = {trim}")

    vvp = compile_logic(folder, 1, trim)
    text, saved = quad_deck(context, skew, vvp, trim, clock_pin_ff)
    log = timed("quad deck", lambda: kit.run(text, folder, "quad", timeout_s=14400))
    codes = code_log(log)
    for at, fine, cells_i, cells_q, failed in code_changes(codes):
        print(f"codes at {at * 1e9:6.1f} ns: F {fine}, coarse I {cells_i}, coarse Q {cells_q}")
    if codes[-1][4]:
        raise QuadError(f"the quadrature loop failed at {codes[-1][0] * 1e9:.1f} ns with coarse I {codes[-1][2]}, "
                        f"coarse Q {codes[-1][3]}")
    settled = stop_time(log, QUAD_LIMIT)
    time_axis, waves = kit.read_wrdata(folder / "waves.txt", len(saved))
    stop = float(time_axis[-1])
    if stop < settled:
        raise QuadError(f"waves end at {stop * 1e9:.2f} ns, before the logic settled at {settled * 1e9:.2f} ns")
    simulated += stop
    window_start = stop - (LAST_CYCLES + 1) * clock_path.PERIOD
    offs = [clock_path.turn_off_times(time_axis, wave, context.corner.vdd, window_start, stop)
            for wave in waves[:4]]
    worst, deviation = error_ps(offs)

    print(f"wire_scale = {context.wire_scale:g}")
    print(f"corner {context.corner.name}, schematic, fixed-seed mismatch, skew {skew:+g} ps, "
          f"{COMPARATORS_PER_SLICE} x {clock_pin_ff:.3f} fF on each comparator clock")
    print(f"stopped at {stop * 1e9:.2f} ns, one decision after the tracking turned back {TURNS} time(s)")
    print("mean spacing deviation over the last 16 cycles, ps: " +
          " ".join(f"{value * 1e12:+.3f}" for value in numpy.mean(deviation, axis=0)))
    print(f"error_ps = {worst:.3f}   (at most {LIMIT_PS})")
    print(f"quad_deck_ns = {stop * 1e9:.1f}")
    print(f"quad deck CPU a simulated ns = {stages['quad deck'] / (stop * 1e9):.2f} s")
    print(f"simulated_ns = {simulated * 1e9:.0f}")
    print(f"code changes after reset = {len(code_changes(codes)) - 1}")
    for name, seconds in stages.items():
        print(f"cpu_s {name} = {seconds:.1f}")
    print(f"wall_s = {time.time() - started:.0f}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
