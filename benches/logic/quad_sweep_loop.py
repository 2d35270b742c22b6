"""quad_loop in Icarus, closed on the sweep's transistor tables at each bench skew."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from benches import quad_sweep

WORD_NS = 2.0
# A search in each chop state is 25 words with its toggle clear, and the loop fails after at
# most eight coarse moves
SEARCH_LIMIT_WORDS = 2 * 25 * 10


def cells(thermometer):
    if thermometer & (thermometer + 1):
        raise ValueError(f"coarse word {thermometer:08b} is not a thermometer code")
    return bin(thermometer).count("1")


def codes(dut):
    fine, fine_q = int(dut.fine_i.value), int(dut.fine_q.value)
    if fine_q != 63 - fine:
        raise AssertionError(f"Q buffer on {fine_q} with F {fine}")
    return fine, cells(int(dut.coarse_i.value)), cells(int(dut.coarse_q.value))


async def close(dut, point):
    """One bench skew from reset: the loop acquires, then tracks for the sweep's count of decisions.

    DET is the sign of the averager's output, driven by the detector's line at the spacing error
    that the tables give for the codes on the pins, and reaches the loop through the logic's flops.
    The averager holds while DETCLR is asserted, and CHOP inverts its output. The duty pairs are not in the tables, so each answers as if
    its null sat between codes 31 and 32, and the toggles are always in step."""
    tables = point["tables"]
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.det.value = 0
    dut.tog.value = 0
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0

    averager = quad_sweep.SwitchedAverager(point["averager"], WORD_NS * 1e-9)
    averaged = 0.0
    flops = [0] * quad_sweep.DETECTOR_FLOPS
    history = []
    decided = []
    acquired_at = None
    words = 0
    while True:
        await FallingEdge(dut.clk)
        words += 1
        state = codes(dut)
        history.append(state)
        chop = int(dut.chop.value)
        target = quad_sweep.detector_output_mv(tables, point["skew_ps"], *state)
        if not int(dut.detclr.value):
            averaged = averager.step(target, bool(int(dut.det_fast.value)))
        fine = int((-averaged if chop else averaged) > 0)
        duty = [int(code < 32) ^ chop for code in (int(dut.duty_i.value), int(dut.duty_q.value))]
        flops.append(fine | duty[0] << 1 | duty[1] << 2)
        dut.det.value = flops.pop(0)
        if int(dut.failure.value):
            return {"failed": True, "words": words, "codes": list(state), "history": history[-1:]}
        if acquired_at is None and int(dut.acquired.value):
            acquired_at = words
        if int(dut.stepping.value):
            decided.append(words)
        if len(decided) >= quad_sweep.TRACK_DECISIONS:
            break
        if acquired_at is None and words > SEARCH_LIMIT_WORDS:
            raise AssertionError(f"no acquisition within {SEARCH_LIMIT_WORDS} words at {point['skew_ps']} ps")
    await RisingEdge(dut.clk)
    dither = history[decided[-quad_sweep.DITHER_DECISIONS] - 1:]
    return {"failed": False, "words": words, "acquired_words": acquired_at, "codes": list(codes(dut)),
            "dither": sorted({tuple(entry) for entry in dither})}


@cocotb.test()
async def sweep(dut):
    points = json.loads(open(os.environ["QUAD_SWEEP_POINTS"]).read())
    if not points:
        raise AssertionError("no sweep point given")
    cocotb.start_soon(Clock(dut.clk, WORD_NS, "ns").start())
    cocotb.start_soon(Clock(dut.clki, WORD_NS / 4, "ns").start())
    results = []
    for point in points:
        found = await close(dut, point)
        found.update(key=point["key"], skew_ps=point["skew_ps"])
        results.append(found)
    with open(os.environ["QUAD_SWEEP_RESULT"], "w") as stream:
        json.dump(results, stream)
