"""Checks of the logic bench on recorded port values, kept apart from cocotb so that tests can feed them."""

import re
import typing
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
REGISTER_TABLE = ROOT / "doc" / "logic.md"
PRESETS = ROOT / "rtl" / "presets.svh"

SLICES = 4
COMPARATORS = 7
WORD = 16

# Six search trials of 24 words at least for every comparator, and a few words at either
# end of the comparator trim while the sequencer starts and ends the job
TRIAL_WORDS = 24
LEAST_CAL_WORDS = 6 * TRIAL_WORDS
EDGE_WORDS = 4

# Unused addresses that must read 0
UNUSED = (0x0B, 0x1F, 0x3C, 0xFF)


class CheckError(ValueError):
    pass


class Word(typing.NamedTuple):
    """One word at the logic's ports: the step shown in STATUS, HOLD and CAL, the bits the partner
    sent (None unless PRBS7) and the decisions (None unless valid), both with the earliest in bit 0.

    A tuple of plain numbers, which the garbage collector stops tracking, so that the thousands a case
    records cost its collections nothing."""
    step: int
    hold: bool
    cal: int
    sent: int = None
    decided: int = None


def cal_index(cal):
    """The comparator under CAL, the same in every slice, or None when CAL is not one a slice."""
    indices = set()
    for k in range(SLICES):
        field = cal >> (COMPARATORS * k) & (1 << COMPARATORS) - 1
        if field == 0 or field & (field - 1):
            return None
        indices.add(field.bit_length() - 1)
    return indices.pop() if len(indices) == 1 else None


def hold_and_cal(words):
    """HOLD and CAL as the logic drives them: CAL only under HOLD and one comparator a slice, HOLD only
    in the comparator trim and through all of it, and CAL on comparators 0 to 6 in turn in its last pass.
    Returns (passed, detail)."""
    if not words:
        return False, "no words recorded"
    problems = []
    spans, previous = [], None
    for number, word in enumerate(words):
        if word.cal and not word.hold:
            problems.append(f"CAL without HOLD at word {number}")
        if word.hold and word.step != 1:
            problems.append(f"HOLD in step {word.step} at word {number}")
        if word.hold and cal_index(word.cal) is None:
            problems.append(f"CAL {word.cal:07x} under HOLD at word {number}")
        if word.step == 1:
            if previous != 1:
                spans.append([])
            spans[-1].append(word)
        previous = word.step
    if not spans:
        return False, "no comparator trim seen"

    trim = spans[-1]
    open_words = sum(not word.hold for word in trim)
    first = next((n for n, word in enumerate(trim) if word.hold), len(trim))
    last = max((n for n, word in enumerate(trim) if word.hold), default=-1)
    if open_words > 2 * EDGE_WORDS or first > EDGE_WORDS or last < len(trim) - 1 - EDGE_WORDS:
        problems.append(f"HOLD missing on {open_words} of {len(trim)} words of the comparator trim")

    # Last pass of CAL, from where the index last fell back
    indices = [cal_index(word.cal) for word in trim if word.hold]
    indices = [index for index in indices if index is not None]
    start = max((n for n in range(1, len(indices)) if indices[n] < indices[n - 1]), default=0)
    runs = []
    for index in indices[start:]:
        if runs and runs[-1][0] == index:
            runs[-1][1] += 1
        else:
            runs.append([index, 1])
    order = [index for index, _ in runs]
    if order != list(range(COMPARATORS)):
        problems.append(f"CAL went through comparators {order}")
    short = [index for index, count in runs if count < LEAST_CAL_WORDS]
    if short:
        problems.append(f"CAL too short on comparators {short}")

    if problems:
        return False, "; ".join(problems[:4]) + (f" and {len(problems) - 4} more" if len(problems) > 4 else "")
    return True, f"{len(trim) - open_words} of {len(trim)} words under HOLD, CAL 0 to 6 in turn"


# Register table
def steps_in_order(words, steps):
    """The STATUS step of the words shows each of steps, in that order. Returns (passed, detail)."""
    shown = []
    for word in words:
        if not shown or shown[-1] != word.step:
            shown.append(word.step)
    if not steps:
        raise CheckError("no steps to look for")
    position = 0
    for step in shown:
        if position < len(steps) and step == steps[position]:
            position += 1
    return position == len(steps), f"steps shown {shown}"


def long_presets():
    """ACTIVE_TAPS after reset: the long-mode presets of the presets file with three taps."""
    values = dict(re.findall(r"localparam signed \[\d+:0\] PRESET_LONG_(\w+) = (-?\d+);", PRESETS.read_text()))
    if set(values) != {"PRE", "MAIN", "POST", "H1"}:
        raise CheckError(f"{PRESETS.name} does not hold the four long-mode presets")
    taps = {name: int(value) for name, value in values.items()}
    return ((taps["H1"] & 255) << 24 | 1 << 22 | (taps["POST"] & 63) << 16 | (taps["MAIN"] & 63) << 8
            | taps["PRE"] & 63)


def register_resets(text):
    """Reset values by address from the register table of the logic's document."""
    section = re.search(r"^## Registers\n(.*?)(?=^## )", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise CheckError("no Registers section")
    rows = [line for line in section.group(1).splitlines() if line.startswith("|")]
    if len(rows) < 3:
        raise CheckError("no register table")
    header = [cell.strip() for cell in rows[0].strip("|").split("|")]
    if "Address" not in header or "Reset" not in header:
        raise CheckError(f"register table has no Address or Reset column: {header}")
    at, reset_at = header.index("Address"), header.index("Reset")

    resets = {}
    for row in rows[2:]:
        cells = [cell.strip().strip("`") for cell in row.strip("|").split("|")]
        if len(cells) != len(header):
            raise CheckError(f"register row with {len(cells)} cells: {row}")
        address, reset = cells[at], cells[reset_at]
        if reset == "long-mode presets":
            value = long_presets()
        elif re.fullmatch(r"0x[0-9A-Fa-f]{1,8}", reset):
            value = int(reset, 16)
        else:
            raise CheckError(f"reset value {reset!r} of {address} is not a hexadecimal word")
        if re.fullmatch(r"0x[0-9A-Fa-f]{2}", address):
            addresses = [int(address, 16)]
        elif found := re.fullmatch(r"(0x[0-9A-Fa-f]{2}) \+ 7k \+ j", address):
            addresses = [int(found.group(1), 16) + n for n in range(SLICES * COMPARATORS)]
        else:
            raise CheckError(f"register address {address!r} not understood")
        for number in addresses:
            if number in resets:
                raise CheckError(f"address 0x{number:02x} given twice")
            resets[number] = value
    for number in UNUSED:
        resets.setdefault(number, 0)
    return resets


def compare_resets(expected, readings):
    """Registers whose value read after reset differs from the table, or that were not read."""
    misses = []
    for address in sorted(expected):
        if address not in readings:
            misses.append(f"0x{address:02x} not read")
        elif readings[address] != expected[address]:
            misses.append(f"0x{address:02x} reads 0x{readings[address]:08x}, table 0x{expected[address]:08x}")
    return misses


def parse_reset_reads(text):
    """Register values that the Icarus reset test prints as 'reset_read AA VVVVVVVV'."""
    readings = {}
    for address, value in re.findall(r"^reset_read (\S+) (\S+)$", text, re.MULTILINE):
        if not re.fullmatch(r"[0-9a-f]{2}", address) or not re.fullmatch(r"[0-9a-f]{8}", value):
            raise CheckError(f"reset read not understood: {address} {value}")
        readings[int(address, 16)] = int(value, 16)
    return readings


# Decisions against the partner's bits
def partner_match(words, latencies=range(0, 16 * WORD)):
    """Decisions compared with the bits the partner sent, at the latency (in bits) where they agree best.
    Returns (latency, bits compared, errors); raises CheckError when nothing can be compared."""
    length = WORD * len(words)
    sent, decided = numpy.full(length, -1), numpy.full(length, -1)
    bits = numpy.arange(WORD)
    for number, word in enumerate(words):
        if word.sent is not None:
            sent[WORD * number:WORD * (number + 1)] = word.sent >> bits & 1
        if word.decided is not None:
            decided[WORD * number:WORD * (number + 1)] = word.decided >> bits & 1
    best = None
    for latency in latencies:
        if not 0 <= latency < length:
            continue
        ours, theirs = decided[latency:], sent[:length - latency]
        both = (ours >= 0) & (theirs >= 0)
        compared = int(both.sum())
        errors = int((ours[both] != theirs[both]).sum())
        if compared and (best is None or (errors / compared, -compared) < (best[2] / best[1], -best[1])):
            best = (latency, compared, errors)
    if best is None:
        raise CheckError("no decision lines up with a bit the partner sent")
    return best


def decisions_agree(words, least_bits=1024):
    """At least least_bits decisions, and every one equal to the bit the partner sent at the matched
    latency. Returns (passed, detail)."""
    try:
        latency, compared, errors = partner_match(words)
    except CheckError as error:
        return False, str(error)
    return compared >= least_bits and errors == 0, f"{compared} bits at {latency} bits of latency, {errors} errors"
