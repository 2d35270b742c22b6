"""Pulse response of the front end at the hold node, with every track-and-hold tracking."""

import numpy

from benches import lane_deck

from simulation import kit
from lane import levels

PULSE_START = 1e-9
TAIL_UI = 16


def deck(context, channel, boost):
    symbols = [0] * 8 + [1] + [0] * (TAIL_UI + 8)
    start = PULSE_START - 8 * lane_deck.UI
    stop = PULSE_START + TAIL_UI * lane_deck.UI
    lines = [f"* front-end pulse response, {channel}, boost {boost}", context.deck_head(), lane_deck.OPTIONS]
    lines += lane_deck.transmitter(None, start, symbols=symbols)
    lines += lane_deck.link(channel)
    lines += ["Vvdd VDD 0 {vdd}", f"Vboost boost 0 {{{boost}*vdd}}",
              "xterm PADP PADN VCM VDD 0 rx_term",
              "xbias NBIAS VDD 0 bias",
              "xctle PADP PADN CTP CTN boost 0 0 0 0 0 0 NBIAS VDD 0 ctle",
              f"xladder NBIAS VCM {' '.join(levels.TAPS)} VDD 0 ref_ladder"]
    for k in range(4):
        lines.append(f"xth{k} CTP CTN hp{k} hn{k} VDD 0 VDD 0 track_hold")
        for j, threshold in enumerate(levels.THRESHOLDS_MV):
            refp, refn = levels.reference_pair(threshold)
            lines.append(f"xc{k}_{j} hp{k} hn{k} {refp} {refn} 0 0 0 0 0 0 0 0 q{k}_{j} qb{k}_{j} VDD 0 strongarm")
    wire = "{0.15f*cap_scale*wire_scale}"
    nets = ["PADP", "PADN", "VCM", "NBIAS", "CTP", "CTN"] + levels.TAPS + [f"h{side}{k}" for k in range(4) for side in "pn"]
    lines += [f"Cw_{net} {net} 0 {wire}" for net in nets]
    lines += [f".tran 1p {stop:.4e} 0 {lane_deck.MAX_STEP:.0e}", ".save v(hp0) v(hn0)", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata pulse.dat v(hp0) v(hn0)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_response(context, channel="channel_long_ladder", boost=1, name="pulse"):
    """Returns (time from the start of the pulse's bit, response to one symbol of +1 from an idle line, in volts)."""
    folder = context.folder / name
    kit.run(deck(context, channel, boost), folder, name, timeout_s=1800)
    time, waves = lane_deck.read_table(folder / "pulse.dat", ["holdp", "holdn"])
    differential = waves["holdp"] - waves["holdn"]
    before = (time > PULSE_START - 4 * lane_deck.UI) & (time < PULSE_START)
    if not numpy.any(before):
        raise kit.SimulationError("no samples before the pulse")
    baseline = float(numpy.mean(differential[before]))
    grid = numpy.arange(0.0, TAIL_UI * lane_deck.UI, 1e-12)
    response = numpy.interp(PULSE_START + grid, time, differential) - baseline
    return grid, response
