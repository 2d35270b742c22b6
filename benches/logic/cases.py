"""Training cases of the logic against the stand-in lane."""

import json
import os

import cocotb

from benches.logic import checks
from benches.logic.driver import CONTROL, TRAINING_LIMIT_US, Bench, ends_when_decided, figures_path, worst_steps
from benches.logic.lane import Partner
from model import figures as block_figures

CTLE_TRIM_STATE, PRBS_CHECK_STATE = 5, 10
STEP_CTLE, STEP_PRESETS, STEP_PRBS, STEP_TRAINED = 3, 5, 6, 7
RETRAIN = 0x10
QUAD_LIMIT_US = 4096 * 0.002

# The measured CTLE offsets of the two boosts lie well within one DAC step of each other, so the
# mode change case puts the low boost's 15 mV above the high boost's to see the word follow the boost.
BOOST_OFFSET_APART_MV = 15.0

# Requests during training: every comparator drifts by 6 mV (two trim steps or more) first, and each
# request comes this many words into its step, which in step 1 is at comparator 3 and in step 3 is
# counted from the start of the CTLE trim's job.
DRIFT_MV = 6.0
REQUEST_WORDS = {1: 600, 2: 50, 3: 50}


def load(corner):
    return block_figures.load(figures_path(corner))


def record_training(bench, mode, status, codes):
    """Training time of a passing case, for the bench's summary."""
    path = os.environ.get("LOGIC_TIMES")
    if path and status == 0x17:
        with open(path, "a") as stream:
            stream.write(json.dumps({"case": bench.name, "mode": mode, "training_us": codes["train_words"] * 0.002}) + "\n")


async def trained(bench, boost, mode="long"):
    status = await bench.settle(TRAINING_LIMIT_US)
    elapsed = bench.elapsed_us()
    bench.check("training passes", status == 0x17, f"{bench.describe(status)} after {elapsed:.2f} us")
    codes = await bench.codes()
    bench.check("training time within 200 us", codes["train_words"] * 0.002 <= TRAINING_LIMIT_US,
                f"{codes['train_words'] * 0.002:.2f} us")
    bench.check_codes(codes, boost)
    record_training(bench, mode, status, codes)
    return status, codes


@cocotb.test()
@cocotb.parametrize(corner=("tt", "ss_hot", "ff_cold"), skew_ps=(-8.0, 0.0, 8.0))
@ends_when_decided
async def acquisition(dut, corner, skew_ps):
    """Whole training in long mode at each corner's figures and bench skew."""
    bench = Bench(dut, f"acquisition {corner} {skew_ps:+.0f} ps", ends_early=True)
    await bench.start(load(corner), skew_ps=skew_ps)
    await trained(bench, "high")
    bench.check_hold_and_cal()
    bench.check("partner asked for idle and for PRBS7", bench.requests["idle"] > 0 and bench.requests["prbs"] > 0,
                bench.requests)
    await bench.stop()
    bench.finish()


# Two sigma of the buffers' untrimmed duty error, and an error that no duty code can take out
DUTY_ERROR_PS = 2.8
DUTY_BEYOND_PS = 8.0


@cocotb.test()
@cocotb.parametrize(skew_ps=(-8.0, 0.0, 8.0), duty=("+i-q", "-i+q"))
@ends_when_decided
async def duty_acquisition(dut, skew_ps, duty):
    """Whole training at tt with the I and Q buffers' duty errors at two sigma, of opposite signs."""
    errors = {"i": DUTY_ERROR_PS, "q": -DUTY_ERROR_PS} if duty == "+i-q" else {"i": -DUTY_ERROR_PS, "q": DUTY_ERROR_PS}
    bench = Bench(dut, f"acquisition tt {skew_ps:+.0f} ps, duty I {errors['i']:+.1f} ps, Q {errors['q']:+.1f} ps",
                  ends_early=True)
    await bench.start(load("tt"), skew_ps=skew_ps, duty_error_ps=errors)
    status, codes = await trained(bench, "high")
    moved = {name: codes[f"duty_{name}"] - 32 for name in ("i", "q")}
    bench.check("each duty code moved against its buffer's error",
                all(moved[name] * errors[name] > 0 for name in moved), moved)
    await bench.stop()
    bench.finish()


@cocotb.test()
@ends_when_decided
async def chop_offsets(dut):
    """Toggle offsets of 2 ps in every pair put the two chop states' nulls 4 ps apart, so only their mean
    meets the spacing checks."""
    bench = Bench(dut, "toggle offsets of 2 ps in every pair", ends_early=True)
    await bench.start(load("tt"), toggle_offset_ps={"fine": 2.0, "i": 2.0, "q": -2.0})

    # Tracking walks codes left at one chop state's null in toward the middle on comparator noise,
    # so the mean is checked at the ports as the acquisition hands over to the presets.
    while bench.read(dut.status) & 15 < STEP_PRESETS and bench.read(dut.status) >> 4 == 0:
        await bench.strobe()
    spacing = bench.lane.spacing_error_ps(bench.outputs_now)
    duty = bench.lane.duty_spacing_ps(bench.outputs_now)
    bench.check("spacings within 1.5 ps as the acquisition ends",
                max(abs(spacing), abs(duty["i"]), abs(duty["q"])) <= 1.5,
                f"I/Q {spacing:.2f} ps, I-Ib {duty['i']:.2f} ps, Q-Qb {duty['q']:.2f} ps")

    await trained(bench, "high")
    await bench.stop()
    bench.finish()


@cocotb.test()
@ends_when_decided
async def duty_out_of_range(dut):
    """A duty error beyond the bank's range must end in its own failure within the quadrature time-out."""
    bench = Bench(dut, f"duty error of {DUTY_BEYOND_PS:+.0f} ps on I", ends_early=True)
    await bench.start(load("tt"), duty_error_ps={"i": DUTY_BEYOND_PS, "q": 0.0})
    status = await bench.settle(TRAINING_LIMIT_US)
    bench.check("duty out of range in the quadrature step", status == 0x64,
                f"{bench.describe(status)} after {bench.elapsed_us():.2f} us")
    codes = await bench.codes()
    bench.check("duty I code at the end of its range", codes["duty_i"] == 63, f"code {codes['duty_i']}")
    bench.check("quadrature failure within its time-out of 8.2 us", quadrature_time(bench, 0x64) <= QUAD_LIMIT_US,
                f"{quadrature_time(bench, 0x64):.3f} us")
    await bench.stop()
    bench.finish()


@cocotb.test()
@ends_when_decided
async def toggle_out_of_step(dut):
    """A toggle that a release lets go one event late must end training with its own status."""
    bench = Bench(dut, "Ib toggle released out of step", ends_early=True)
    await bench.start(load("tt"))
    bench.lane.toggles_late = 0b0100
    status = await bench.settle(TRAINING_LIMIT_US)
    bench.check("toggles out of step in the quadrature step", status == 0x74,
                f"{bench.describe(status)} after {bench.elapsed_us():.2f} us")
    codes = await bench.codes()
    bench.check("no search decision taken", (codes["fine"], codes["duty_i"], codes["duty_q"]) == (32, 32, 32),
                f"F {codes['fine']}, duty {codes['duty_i']} and {codes['duty_q']}")
    bench.check("failure within the quadrature time-out of 8.2 us", quadrature_time(bench, 0x74) <= QUAD_LIMIT_US,
                f"{quadrature_time(bench, 0x74):.3f} us")
    await bench.stop()
    bench.finish()


def quadrature_time(bench, status):
    """Microseconds from the start of the quadrature step to the status, or infinity without either."""
    entered = [time for time, value in bench.status_log if value & 15 == 4]
    ended = [time for time, value in bench.status_log if value == status]
    return (ended[0] - entered[0]) / 1000 if entered and ended else float("inf")


@cocotb.test()
@ends_when_decided
async def parked_hold_with_untrimmed_neighbour(dut):
    """Comparator trim with the T/H parked under HOLD and every +40 mV comparator at -45 mV."""
    bench = Bench(dut, "parked T/H, neighbour at -45 mV", ends_early=True)
    figures = load("tt")
    offsets = [list(row) for row in figures["comparator_offset_mv"]]
    for row in offsets:
        row[4] = -45.0
    await bench.start(figures, partner=Partner(start="idle"), offsets_mv=offsets)
    status, codes = await trained(bench, "high")
    bench.check_hold_and_cal()
    residual = bench.residuals(codes)["comparator_mv"]
    steps = figures["comparator_trim_step_mv"]
    worst = max(abs(residual[k][3]) / steps[k][3] for k in range(4))
    bench.check("0 mV comparators trimmed beside the -45 mV neighbour", worst <= 1.5, f"worst {worst:.2f} steps")
    await bench.stop()
    bench.finish()


async def into_step(bench, step, words):
    """Waits until the step has run for words (in step 3, from the CTLE trim's start); returns the status."""
    dut = bench.dut
    while True:
        await bench.strobe()
        status = bench.read(dut.status)
        if status & 15 == step and (step != 3 or int(dut.logic_top.sequencer.state.value) == CTLE_TRIM_STATE):
            break
        if status >> 4 or bench.elapsed_us() > TRAINING_LIMIT_US:
            return status
    await bench.words(words)
    return bench.read(dut.status)


@cocotb.test()
@cocotb.parametrize(request=("start", "mode"), step=(1, 2, 3))
@ends_when_decided
async def request_during_training(dut, request, step):
    """A start, or a mode request, in step 1, 2 or 3 after every comparator drifted by +6 mV.

    A start restarts training from the first comparator. The mode request comes during a retraining
    that a start began right after the drift, and it must wait for step 3, so both leave every
    comparator retrimmed."""
    bench = Bench(dut, f"{request} request in step {step} after a +6 mV drift", ends_early=True)
    await bench.start(load("tt"))
    if request == "start":
        status = await into_step(bench, step, REQUEST_WORDS[step])
        bench.lane.offsets_mv += DRIFT_MV
        await bench.write(CONTROL, RETRAIN)
    else:
        await into_step(bench, 1, 100)
        bench.lane.offsets_mv += DRIFT_MV
        await bench.write(CONTROL, RETRAIN)
        status = await into_step(bench, step, REQUEST_WORDS[step])
        bench.lane.channel = "short"
        await bench.write(CONTROL, 1)
    bench.check(f"request made in step {step}", status == step, bench.describe(status))

    boost = "low" if request == "mode" else "high"
    status = await bench.settle(TRAINING_LIMIT_US, since_ns=bench.lane.time_ns)
    bench.check("training passes", status == 0x17, f"{bench.describe(status)} after {bench.elapsed_us():.2f} us")
    codes = await bench.codes()
    worst = worst_steps(bench.check_codes(codes, boost)["comparator_mv"], bench.figures["comparator_trim_step_mv"])
    bench.check("every comparator retrimmed within one step", worst <= 1.0, f"worst {worst:.2f} steps")
    bench.check_hold_and_cal()
    await bench.stop()
    bench.finish()


@cocotb.test()
@ends_when_decided
async def coarse_exhaustion(dut):
    """A skew beyond the whole tuning range must end in calibration failure within the time-out."""
    bench = Bench(dut, "coarse cells exhausted, +60 ps at ff_cold", ends_early=True)
    await bench.start(load("ff_cold"), skew_ps=60.0)
    status = await bench.settle(TRAINING_LIMIT_US)
    bench.check("calibration failure in the quadrature step", status == 0x34,
                f"{bench.describe(status)} after {bench.elapsed_us():.2f} us")
    codes = await bench.codes()
    bench.check("every coarse cell moved to I", (codes["coarse_i"], codes["coarse_q"]) == (8, 0),
                f"{codes['coarse_i']}/{codes['coarse_q']}")
    took = quadrature_time(bench, 0x34)
    bench.check("failure within the quadrature time-out of 8.2 us", took <= QUAD_LIMIT_US, f"{took:.3f} us")
    await bench.stop()
    bench.finish()


@cocotb.test()
@ends_when_decided
async def mode_change(dut):
    """Long, then short, then long again: each switch retrims the CTLE offset and passes PRBS7."""
    bench = Bench(dut, "mode change long, short, long", ends_early=True)
    figures = load("tt")
    figures["ctle_offset_mv"]["low"] = figures["ctle_offset_mv"]["high"] + BOOST_OFFSET_APART_MV
    await bench.start(figures)
    _, long_codes = await trained(bench, "high")

    words = {"long": long_codes["ctle_word"]}
    for mode, boost, value in (("short", "low", 1), ("long", "high", 0)):
        since, first_word = bench.lane.time_ns, len(bench.ports)
        bench.lane.channel = mode
        await bench.write(CONTROL, value)
        status = await bench.settle(TRAINING_LIMIT_US, since_ns=since)
        bench.check(f"retraining for {mode} mode passes", status == 0x17, bench.describe(status))

        # A PRBS7 result left over from the training before the switch reads the same in the check
        # registers, so STATUS must show the CTLE offset and PRBS7 steps run again.
        passed, detail = checks.steps_in_order(bench.ports[first_word:], (STEP_CTLE, STEP_PRBS, STEP_TRAINED))
        bench.check(f"CTLE offset and PRBS7 check rerun for {mode} mode", passed, detail)
        codes = await bench.codes()
        residual = bench.check_codes(codes, boost)
        bench.check(f"{mode} mode retraining within 200 us", codes["train_words"] * 0.002 <= TRAINING_LIMIT_US,
                    f"{codes['train_words'] * 0.002:.2f} us")
        words[mode] = codes["ctle_word"]
        bench.check(f"CTLE offset retrimmed at {boost} boost", abs(residual["ctle_mv"]) <= 3.0,
                    f"word {codes['ctle_word']}")
    bench.check("the two boosts need different CTLE words", words["short"] != words["long"], words)
    await bench.stop()
    bench.finish()


@cocotb.test()
@ends_when_decided
async def short_mode_from_reset(dut):
    """Training in short mode from reset, on the short channel."""
    bench = Bench(dut, "short mode from reset", ends_early=True)
    await bench.start(load("tt"), channel="short", mode=1)
    await trained(bench, "low", mode="short")
    await bench.stop()
    bench.finish()


@cocotb.test()
@cocotb.parametrize(follows=("none", "idle"))
@ends_when_decided
async def partner_time_out(dut, follows):
    """A partner that never goes idle, or never sends PRBS7, ends in a partner time-out."""
    bench = Bench(dut, f"partner follows {follows}", ends_early=True)
    await bench.start(load("tt"), partner=Partner(follows=follows))
    status = await bench.settle(TRAINING_LIMIT_US)
    expected = 0x43 if follows == "none" else 0x46
    bench.check("partner time-out in the step that asked", status == expected,
                f"{bench.describe(status)} after {bench.elapsed_us():.2f} us")
    await bench.words(2)
    bench.check("requests dropped after the time-out",
                not bench.outputs_now.idle_req and not bench.outputs_now.prbs_req)
    await bench.stop()
    bench.finish()


@cocotb.test()
@cocotb.parametrize(pattern=("zeros", "ones", "alternating", "flip"))
@ends_when_decided
async def prbs_check_patterns(dut, pattern):
    """Words that a self-synchronizing checker could accept must fail the counted check."""
    bench = Bench(dut, f"PRBS7 check against {pattern}", ends_early=True)
    await bench.start(load("tt"))
    # A training that ends before the counted check cannot reach it, so the wait stops there
    while int(dut.logic_top.sequencer.state.value) != PRBS_CHECK_STATE:
        await bench.strobe()
        if bench.elapsed_us() > TRAINING_LIMIT_US or bench.read(dut.status) >> 4:
            break
    for _ in range(8):
        await bench.strobe()
    bench.lane.partner.inject(pattern)
    status = await bench.settle(TRAINING_LIMIT_US)
    bench.check("check failed in the PRBS7 step", status == 0x56, bench.describe(status))
    codes = await bench.codes()
    if pattern == "flip":
        bench.check("one line error counts three", codes["check_errors"] == 3, f"{codes['check_errors']} errors")
    await bench.stop()
    bench.finish()
