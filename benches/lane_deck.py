"""Decks around the lane: bench transmitter, channel, clocks, control codes."""

from pathlib import Path

import numpy

from lane import levels

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12
CLOCK_PERIOD = 4 * UI
TX_SWING = 0.45            # Vppd into 100 ohm
TX_EDGE = 25e-12
CLOCK_EDGE = 25e-12
CLOCK_SOURCE_OHM = 200
BLOCKING_CAP = "10n"
MAX_STEP = 3e-12           # edges still get the steps that the truncation error asks for

# The PRBS decks take a coarser step of their own. At 4 ps both modes keep their errors, their eyes
# within 0.8 mV and their held values within 0.31 mV rms of the 3 ps decks at every corner, where 5 ps
# moved the long-mode eye at ss_hot by 1.3 mV (doc/failures/lane-deck-step.md).
PRBS_STEP = 4e-12

# A 1 Gohm shunt on every node lets the operating point of the whole lane converge at ff_cold, where
# bank plates and held nodes leak too little for gmin stepping. It draws under a nanoampere a node.
# KLU solves a 6 ns tt lane deck in 381 CPU-s against 486 with the default solver, with the same
# supply charge and edges within 0.005 ps (benches/klu_check.py).
OPTIONS = ".option rshunt=1e9 klu"


def channel_include(channel):
    """channel_long and channel_long_ladder both live in channel/long.sp."""
    return f'.include "{ROOT / "channel" / (channel.split("_")[1] + ".sp")}"'


def transmitter(bits, start, ui=UI, swing=TX_SWING, edge=TX_EDGE, symbols=None):
    """Bench transmitter: 50 ohm a side, so the open-circuit swing is twice the swing into 100 ohm.

    Bits map to symbols of -1 and +1; symbols, if given, may also hold 0. The line idles at zero
    before start, so the blocking capacitors hold no pattern-dependent charge at the operating point.
    """
    symbols = [2 * bit - 1 for bit in bits] if symbols is None else list(symbols)
    level = swing / 2
    points = [(0.0, 0.0)]
    for index, symbol in enumerate(symbols):
        value = symbol * level
        if value != points[-1][1]:
            moment = start + index * ui
            points += [(moment, points[-1][1]), (moment + edge, value)]
    positive = " ".join(f"{moment:.4e} {value:.4f}" for moment, value in points)
    negative = " ".join(f"{moment:.4e} {-value:.4f}" for moment, value in points)
    return [f"Vtxp txp_open 0 PWL({positive})", f"Vtxn txn_open 0 PWL({negative})",
            "Rtxp txp_open txp 50", "Rtxn txn_open txn 50"]


def link(channel):
    """Channel, then the board's blocking capacitors, so the termination sets the pads' common mode."""
    return [channel_include(channel), f"xchannel txp txn chp chn {channel}",
            f"Cblockp chp PADP {BLOCKING_CAP}", f"Cblockn chn PADN {BLOCKING_CAP}"]


def clock_pair(name, positive, negative, falling, period=CLOCK_PERIOD, edge=CLOCK_EDGE):
    """Rail-to-rail clock pair through 200 ohm; the positive side's falling edge crosses mid-rail at falling.

    The negative side is the positive one inverted, not delayed, so the pair is complementary from the
    operating point on and the buffers never start from equal inputs.
    """
    delay = (falling - period / 2 - edge / 2) % period
    width = period / 2 - edge
    timing = f"{delay:.4e} {edge:.4e} {edge:.4e} {width:.4e} {period:.4e}"
    return [f"V{name}{positive} {positive}_src 0 PULSE(0 {{vdd}} {timing})",
            f"R{name}{positive} {positive}_src {positive} {CLOCK_SOURCE_OHM}",
            f"V{name}{negative} {negative}_src 0 PULSE({{vdd}} 0 {timing})",
            f"R{name}{negative} {negative}_src {negative} {CLOCK_SOURCE_OHM}"]


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def control_levels(boost=1, offset=0, fine=32, coarse_i=0x0F, coarse_q=0x0F, hold=0, cal=0, trims=None,
                   detcal=0, det_trim=0, duty_i=32, duty_q=32):
    """Port name -> 0 or 1 for every control pin of the lane. offset, det_trim and trims[(k, j)] are 6-bit sign-magnitude codes."""
    trims = trims or {}
    value = {"BOOST": boost, "HOLD": hold, "DETCAL": detcal, "DETFAST": 0}
    value.update(zip(levels.bus("DTRIM", 6), code_bits(det_trim, 6)))
    value.update({"DETCLR": 0, "CHOP": 0})
    value.update(zip(levels.bus("DTRIMI", 6) + levels.bus("DTRIMQ", 6), [0] * 12))
    value.update(zip(levels.bus("OFS", 6), code_bits(offset, 6)))
    value.update(zip(levels.bus("FINEI", 6), code_bits(fine, 6)))
    value.update(zip(levels.bus("FINEQ", 6), code_bits(63 - fine, 6)))
    value.update(zip(levels.bus("COARSEI", 8), code_bits(coarse_i, 8)))
    value.update(zip(levels.bus("COARSEQ", 8), code_bits(coarse_q, 8)))
    value.update(zip(levels.bus("DUTYI", 6), code_bits(duty_i, 6)))
    value.update(zip(levels.bus("DUTYQ", 6), code_bits(duty_q, 6)))
    for k in range(4):
        for j in range(7):
            value[f"CAL{k}_{j}"] = cal
            value.update(zip([f"TRIM{k}_{j}_{bit}" for bit in range(5, -1, -1)], code_bits(trims.get((k, j), 0), 6)))
    return value


def lane_instance(controls):
    """The lane with its controls tied to ctl_hi (vdd through its own source) or ground.

    The supply net is not called vdd: on an instance line of 100 or more nodes, ngspice 45 takes a
    node named like a parameter for that parameter and leaves the lane unpowered.
    """
    nets = []
    for port in levels.lane_ports():
        if port in controls:
            nets.append("ctl_hi" if controls[port] else "0")
        elif port == "VSS":
            nets.append("0")
        elif port == "VDD":
            nets.append("vsupply")
        else:
            nets.append(port.lower() if port.startswith("D") else port)
    return [f"xlane {levels.wrap(nets)} lane", "Vctl ctl_hi 0 {vdd}", "Vsupply vsupply 0 {vdd}"]


def comparator_nodes():
    return [f"d{k}_{j}" for k in range(4) for j in range(7)]


def clock_nodes():
    return [f"xlane.xs{k}.ck" for k in range(4)]


def hold_nodes():
    return [(f"xlane.xs{k}.holdp", f"xlane.xs{k}.holdn") for k in range(4)]


def read_table(path, names):
    """wrdata with a single scale and vector names: time, then one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no waveform table")
    with path.open() as handle:
        header = handle.readline().split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    expected = len(names) + 1
    if data.shape[1] != expected or len(header) != expected:
        raise ValueError(f"{path}: {data.shape[1]} columns and {len(header)} names, expected {expected}")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}
