"""quad_loop in Icarus, closed on the sweep's transistor tables at each bench skew."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from benches import quad_sweep

WORD_NS = 2.0
SLICE_CLOCK_PS = 500
# A search is 25 words with its toggle clear, twice for the two chop states, and the loop fails
# after at most eight coarse moves.
SEARCH_LIMIT_WORDS = 25 * 2 * 20
# A tracking decision takes a few words. A gap of this many words between swaps means the loop has
# stopped deciding.
TRACK_LIMIT_WORDS = 64


def cells(thermometer):
    if thermometer & (thermometer + 1):
        raise ValueError(f"coarse word {thermometer:08b} is not a thermometer code")
    return bin(thermometer).count("1")


def codes(dut):
    fine, fine_q = int(dut.fine_i.value), int(dut.fine_q.value)
    if fine_q != 63 - fine:
        raise AssertionError(f"Q buffer on {fine_q} with F {fine}")
    return (fine, cells(int(dut.coarse_i.value)), cells(int(dut.coarse_q.value)), int(dut.duty_i.value),
            int(dut.duty_q.value))


async def close(dut, point):
    """One bench skew from reset: the loops acquire, then track for the sweep's count of decisions.

    Each pair's DET is the sign of its averager's output, driven by the pair's line at the codes and
    chop state on the pins, and reaches the loop through the logic's flops. The averagers hold while
    DETCLR is asserted, CHOP turns their outputs, and the toggles stay in step."""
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

    averagers = {pair: quad_sweep.SwitchedAverager(point["averagers"][pair], WORD_NS * 1e-9) for pair in quad_sweep.PAIRS}
    averaged = {pair: 0.0 for pair in quad_sweep.PAIRS}
    flops = [0] * quad_sweep.DETECTOR_FLOPS
    history = []
    swaps = []
    acquired_at = None
    chop = 0
    words = 0
    while True:
        await FallingEdge(dut.clk)
        words += 1
        state = codes(dut)
        history.append(state)
        fast = bool(int(dut.det_fast.value))
        now = int(dut.chop.value)
        if acquired_at is not None and now != chop:
            swaps.append(words)
        chop = now
        bits = 0
        for index, pair in enumerate(quad_sweep.PAIRS):
            if not int(dut.detclr.value):
                averaged[pair] = averagers[pair].step(
                    quad_sweep.averager_input_mv(tables, point["skew_ps"], state, pair, chop), fast)
            bits |= int((-averaged[pair] if chop else averaged[pair]) > 0) << index
        flops.append(bits)
        dut.det.value = flops.pop(0)
        if int(dut.failure.value):
            return {"failed": True, "failure": int(dut.failure.value), "words": words, "codes": list(state),
                    "history": history[-1:]}
        if acquired_at is None and int(dut.acquired.value):
            acquired_at = words
        if acquired_at is not None and len(swaps) >= quad_sweep.TRACK_DECISIONS:
            break
        if acquired_at is None and words > SEARCH_LIMIT_WORDS:
            raise AssertionError(f"no acquisition within {SEARCH_LIMIT_WORDS} words at {point['skew_ps']} ps")
        if acquired_at is not None and words - (swaps[-1] if swaps else acquired_at) > TRACK_LIMIT_WORDS:
            raise AssertionError(f"no tracking decision for {TRACK_LIMIT_WORDS} words at {point['skew_ps']} ps")
    await RisingEdge(dut.clk)
    dither = history[swaps[-quad_sweep.DITHER_DECISIONS] - 1:]
    return {"failed": False, "failure": 0, "words": words, "acquired_words": acquired_at, "codes": list(codes(dut)),
            "dither": sorted({tuple(entry) for entry in dither})}


@cocotb.test()
async def sweep(dut):
    points = json.loads(open(os.environ["QUAD_SWEEP_POINTS"]).read())
    if not points:
        raise AssertionError("no sweep point given")
    cocotb.start_soon(Clock(dut.clk, WORD_NS, "ns").start())
    cocotb.start_soon(Clock(dut.clki, SLICE_CLOCK_PS, "ps").start())
    results = []
    for point in points:
        found = await close(dut, point)
        found.update(key=point["key"], skew_ps=point["skew_ps"])
        results.append(found)
    with open(os.environ["QUAD_SWEEP_RESULT"], "w") as stream:
        json.dump(results, stream)
