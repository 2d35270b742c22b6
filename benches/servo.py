"""Comparator offsets on transistors, found by a successive-approximation servo in Icarus through d_cosim."""

import argparse
import concurrent.futures
import dataclasses
import re
import subprocess
from pathlib import Path

from simulation import kit, mismatch
from benches.blocks import detector_comparator
from benches.blocks.strongarm import code_pins
from lane import levels

RUNS = kit.ROOT / "build" / "servo"
SOURCE = kit.ROOT / "benches" / "rtl" / "servo_sar.v"
CELLS = ["rx_term", "bias", "ctle", "track_hold", "ref_ladder", "strongarm", "clkbuf", "quad_detector"]

BITS = 9
LSB_MV = 1.0
# Four firings before a search with trim bits set. At ss_hot the floated trim plates take about 3 ns
# of firings to reach their running level, and with one firing the first decision of a trimmed search
# came out more than 13 mV wrong, which sent the whole search to the wrong half of the DAC. Six
# firings made the two-search decks 16.6 ns long, and one stopped at 15.85 ns (see LAW_PHASES).
SETTLE_CYCLES = 4
# The end search starts this far from the threshold at +0, toward the code's sign, and reaches 64 mV
# either way. The ranges from +0 to 31 seen so far lie between 56 mV (ff_cold, doubled wire loads)
# and 121 mV (ff_cold, toward -31).
END_SHIFT_MV = 90.0
START_PS = 600.0
# A 4 ps step gave the same codes as 2 ps in half the CPU at tt, 6 ps moved one code by one step,
# and 10 ps stopped with "timestep too small".
MAX_STEP_PS = 4
PERIOD_PS = 500.0
SOURCE_OHMS = 1500
# six neighbours on a hold node, 0.22 fF each in reset (benches.blocks.strongarm)
NEIGHBOUR_FF = 6 * 0.22
TOWARD = "~31"
PARALLEL = 4
MAX_CHANNELS = 8
# Servo decks that ran past 15 ns at ss_hot stopped with "timestep too small" at a clock edge between
# 15.6 and 25.9 ns, so a code-law sweep holds two searches a deck, which end at 14.6 ns.
LAW_PHASES = 2
DETECTOR = "xlane.xdetcmp"
# Each duty comparator shares a deck with the slice whose comparator clock fires it in the lane, so the
# two add a channel to two decks and no deck of their own.
DUTY_DETECTORS = {"i": ("xlane.xdetcmpi", 1), "q": ("xlane.xdetcmpq", 2)}
DETECTORS = {DETECTOR} | {path for path, _ in DUTY_DETECTORS.values()}
FRONT_END = {"xterm": ("rx_term", "xlane.xterm"), "xbias": ("bias", "xlane.xbias"), "xctle": ("ctle", "xlane.xctle")}


@dataclasses.dataclass(frozen=True)
class Search:
    """A servo search: DAC bits at LSB_MV, firings before the first decision, and the DAC's middle for
    each channel in mV (the channel's nominal threshold when None)."""
    bits: int = BITS
    settle: int = SETTLE_CYCLES
    centers_mv: tuple = None

    @property
    def span_mv(self):
        return 2 ** (self.bits - 1) * LSB_MV

    def center(self, channel, index):
        return channel.threshold_mv if self.centers_mv is None else self.centers_mv[index]


# The search at +0 sets no trim bit, so one firing after the shim's start settles it, and the untrimmed
# thresholds lie within 100 mV of nominal. The end search starts near its answer, and the trimmed search stays near nominal.
LAW = Search()
ZERO = Search(bits=8, settle=2)
TRIMMED = Search(bits=8)


def end_search(zeros, codes):
    """The search for the range ends, centred END_SHIFT_MV from each threshold at +0 toward its code's sign."""
    return Search(bits=7, centers_mv=tuple(zero + (END_SHIFT_MV if code.startswith("+") else -END_SHIFT_MV)
                                           for zero, code in zip(zeros, codes)))


class ServoError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Channel:
    """One comparator under the servo: its lane path, nominal threshold and reference taps."""
    lane_path: str
    threshold_mv: float
    references: tuple


def slice_channels(k):
    return [Channel(f"xlane.xs{k}.xc{j}", float(threshold), levels.reference_pair(threshold))
            for j, threshold in enumerate(levels.THRESHOLDS_MV)]


def detector_channel(path=DETECTOR):
    return Channel(path, 0.0, ("DETREF", "DETREF"))


def has_duty_pairs(netlist):
    """Whether the detector cell has the duty pairs' outputs, and so the lane their comparators."""
    match = re.search(r"(?im)^\.subckt\s+quad_detector\s+(.*)$", re.sub(r"\n\+", " ", netlist))
    return bool(match) and {"AVGIP", "AVGQP"} <= set(match.group(1).upper().split())


def slice_detectors(k, duty):
    """The detector comparators that share slice k's servo deck."""
    found = [DETECTOR] if k == 0 else []
    return found + [path for path, slice_index in DUTY_DETECTORS.values() if duty and slice_index == k]


def detector_common_deck(context):
    """The quadrature detector alone, its four phases from bench clocks in exact quadrature."""
    return detector_comparator.averager_deck(context)


def detector_common_mode(context, folder):
    """The detector comparator's input common mode in volts at this corner, behind the detector's level shift,
    from one run of the nominal detector cell, or None when the netlist holds no detector. It only biases the
    comparator's pairs, so mismatch is left out."""
    if ".subckt quad_detector" not in context.netlist.lower():
        return None
    return detector_comparator.comparator_common_mode(context, Path(folder) / "detector_common")


def offset_width(netlist):
    """Number of OFS pins on the ctle cell."""
    match = re.search(r"(?im)^\.subckt\s+ctle\s+(.*)$", netlist)
    if not match:
        raise ServoError("no ctle subcircuit in the netlist")
    return len([port for port in match.group(1).split() if re.fullmatch(r"OFS\d+", port, re.IGNORECASE)])


def code_word(code):
    """Seven-bit entry of the servo's code file: TRIM5..TRIM0, and bit 6 for the sign that trims the offset."""
    if code == TOWARD:
        return 0x40 | 31
    pins = code_pins(code)
    return sum(level << bit for level, bit in zip(pins, (5, 4, 3, 2, 1, 0)))


def signed_trim(word):
    """Signed magnitude of a TRIM5..TRIM0 word, positive when TRIM5 is set."""
    if not 0 <= word < 64:
        raise ServoError(f"trim word {word} is not six bits")
    return word & 31 if word & 32 else -(word & 31)


def parse_servo_log(log, channels, phases, bits=BITS):
    """(trim word, DAC code) as found[phase][channel]; raises unless every search reported once and the servo finished."""
    found = {}
    for phase, channel, trim, code in re.findall(r"(?m)^servo phase (\d+) channel (\d+) trim (\d+) code (\d+)\s*$", log):
        key = (int(phase), int(channel))
        if key in found:
            raise ServoError(f"servo reported phase {phase} channel {channel} twice")
        found[key] = (int(trim), int(code))
    if not re.search(r"(?m)^servo done\s*$", log):
        raise ServoError("the servo did not finish its searches")
    missing = [(phase, channel) for phase in range(phases) for channel in range(channels) if (phase, channel) not in found]
    if missing or len(found) != phases * channels:
        raise ServoError(f"servo results missing or extra: {missing[:4]}")
    rows = [[found[(phase, channel)] for channel in range(channels)] for phase in range(phases)]
    if any(not 0 <= code < 2 ** bits or not 0 <= trim < 64 for row in rows for trim, code in row):
        raise ServoError("servo code outside the DAC or trim word outside six bits")
    return rows


def threshold_mv(channel, dac_code, search=LAW, index=0):
    """Switching input of a comparator from its final SAR code, halfway between that code and the next."""
    center = search.center(channel, index)
    value = center + (dac_code + 0.5 - 2 ** (search.bits - 1)) * LSB_MV
    if abs(value - center) >= search.span_mv - LSB_MV:
        raise ServoError(f"{channel.lane_path}: threshold {value:.1f} mV at the end of the DAC range")
    return value


def bit_node(channel, bit, bits=BITS):
    return f"dac{channel}_{bit}" if bit < bits else f"trim{channel}_{bit - bits}"


def front_end_deck(context, mismatched=True):
    """Termination, bias and CTLE at their operating point, for the CTLE's output voltages."""
    ofs = " ".join(["0"] * offset_width(context.netlist))
    lines = ["servo front end", context.deck_head(), ".option rshunt=1e9", "Vdd VDD 0 {vdd}", "Vhigh HIGH 0 {vdd}",
             "xterm PADP PADN VCM VDD 0 rx_term", "xbias NBIAS VDD 0 bias",
             f"xctle PADP PADN CTP CTN HIGH {ofs} NBIAS VDD 0 ctle"]
    alters = mismatch.alter_lines(context.netlist, FRONT_END) if mismatched else []
    return "\n".join(lines + [".control", *alters, "op", "let front_ctp = v(CTP)", "let front_ctn = v(CTN)",
                               "print front_ctp", "print front_ctn", ".endc"]) + "\n"


def front_end_point(context, folder, mismatched=True):
    """The CTLE's output voltages (CTP, CTN) at the operating point with the fixed-seed mismatch."""
    log = kit.run(front_end_deck(context, mismatched), Path(folder) / "front_end", "front_end", timeout_s=600,
                  expect=["front_ctp", "front_ctn"])
    values = kit.measures(log)
    return values["front_ctp"], values["front_ctn"]


def deck(context, channels, phases, vvp_file, name, front_end, detector_common=None, mismatched=True, search=LAW):
    """Ladder with its bias and termination, the CTLE's outputs at their operating point (front_end, in V),
    the slice clock buffer with HOLD set, and for every channel a parked T/H, its comparator and a servo DAC
    that drives the hold node through the source resistance."""
    vdd = context.corner.vdd
    bits = search.bits
    lines = [f"servo {name}", context.deck_head(), ".option rshunt=1e9 klu", "Vdd VDD 0 {vdd}", "Vhigh HIGH 0 {vdd}",
             "xterm PADP PADN VCM VDD 0 rx_term", "xbias NBIAS VDD 0 bias",
             f"Vctp CTP 0 {front_end[0]:.6f}", f"Vctn CTN 0 {front_end[1]:.6f}",
             f"xladder NBIAS VCM {' '.join(levels.TAPS)} VDD 0 ref_ladder"]

    # The first firing comes 600 ps after the trim and DAC bits leave their operating-point values at
    # time zero. With a firing at 130 ps the first decision of a trimmed search once came out 20 mV wrong.
    high = PERIOD_PS / 2 - 25
    lines += [f"Vck CKSRC 0 PULSE({{vdd}} 0 {START_PS:g}p 25p 25p {high:g}p {PERIOD_PS:g}p)", "Rck CKSRC CKIN 200",
              "xclk CKIN HIGH CK CKB CKCMP VDD 0 clkbuf"]
    if detector_common is not None:
        lines += [f"Vdetref DETREFS 0 {detector_common}", "Rdetref DETREFS DETREF 200", "Cdetref DETREF 0 {1p*cap_scale}"]

    # comparators and their DACs
    common = "((v(CTP)+v(CTN))/2)"
    instances = {}
    slice_path = None
    for k, channel in enumerate(channels):
        refp, refn = channel.references
        trim = " ".join(f"TR{k}_{bit}" for bit in range(5, -1, -1))
        level = "+".join(f"v(dac{k}_{bit})*{2 ** bit}" for bit in range(bits))
        half = f"(({search.center(channel, k):.4f}+({level}-{2 ** (bits - 1)})*{LSB_MV:g})/2000)"
        center = f"{detector_common}" if channel.lane_path in DETECTORS else common
        lines += [f"Bdp{k} SP{k} 0 V={center}+{half}", f"Bdn{k} SN{k} 0 V={center}-{half}",
                  f"Rsp{k} SP{k} HP{k} {{{SOURCE_OHMS}*res_scale}}", f"Rsn{k} SN{k} HN{k} {{{SOURCE_OHMS}*res_scale}}",
                  f"xc{k} HP{k} HN{k} {refp} {refn} CKCMP 0 {trim} D{k} DN{k} VDD 0 strongarm",
                  f"Cflop{k} D{k} 0 {{{levels.FLOP_INPUT_FF}f*cap_scale}}"]
        lines += [f"Cw_{net}{k} {net}{k} 0 {{0.15f*cap_scale*wire_scale}}" for net in ("HP", "HN", "D", "DN")]
        instances[f"xc{k}"] = ("strongarm", channel.lane_path)
        if channel.lane_path not in DETECTORS:
            slice_path = channel.lane_path.rsplit(".", 1)[0]
            lines += [f"xth{k} CTP CTN HP{k} HN{k} CK CKB VDD 0 track_hold",
                      f"Cnbp{k} HP{k} 0 {{{NEIGHBOUR_FF:g}f*cap_scale}}", f"Cnbn{k} HN{k} 0 {{{NEIGHBOUR_FF:g}f*cap_scale}}"]
            instances[f"xth{k}"] = ("track_hold", f"{slice_path}.xth")
    instances["xclk"] = ("clkbuf", f"{slice_path or 'xlane.xs0'}.xclk")
    instances.update({"xterm": ("rx_term", "xlane.xterm"), "xbias": ("bias", "xlane.xbias"),
                      "xladder": ("ref_ladder", "xlane.xladder")})
    lines += [f"Cw_{net} {net} 0 {{0.15f*cap_scale*wire_scale}}"
              for net in ["VCM", "NBIAS", "CTP", "CTN", "CKIN", "CK", "CKB", "CKCMP"] + levels.TAPS]

    # servo: comparator outputs in, DAC and trim bits out
    count = len(channels)
    if not 0 < count <= MAX_CHANNELS:
        raise ServoError(f"a servo deck holds 1 to {MAX_CHANNELS} comparators, not {count}")
    outputs = [bit_node(k, bit, bits) for k in range(count) for bit in range(bits + 6)]
    dacs = [node for node in outputs if node.startswith("dac")]
    trims = [node for node in outputs if node.startswith("trim")]
    # The Icarus shim lists the output ports in their declared order, each most significant bit first
    ports = [f"d_{bit_node(k, bit, bits)}" if k < count else f"spare{k}_{bit}"
             for k in range(MAX_CHANNELS) for bit in reversed(range(bits + 6))]
    lines += [f"aclock [CKCMP {' '.join(f'D{k}' for k in range(count))}] "
              f"[dclock {' '.join(f'ddec{k}' for k in range(count))}] sense",
              f".model sense adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12",
              f"aservo [{' '.join(f'ddec{k}' for k in reversed(range(count)))} dclock] [{' '.join(ports)}] servo",
              f'.model servo d_cosim simulation="ivlng" sim_args=["{vvp_file}"] delay=1e-12',
              f"adac [{' '.join('d_' + node for node in dacs)}] [{' '.join(dacs)}] unit",
              ".model unit dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p",
              f"atrim [{' '.join('d_' + node for node in trims)}] [{' '.join(trims)}] rail",
              f".model rail dac_bridge out_low=0 out_high={vdd:.4f} t_rise=20p t_fall=20p"]
    lines += [f"Rdac_{node} {node} 0 1meg" for node in dacs]
    lines += [f"Rtrim{k}_{bit} trim{k}_{bit} TR{k}_{bit} 100" for k in range(count) for bit in range(6)]

    # only the measured nodes kept
    lines.append(".save " + " ".join(f"v({node})" for _, node in operating_measures()))
    alters = mismatch.alter_lines(context.netlist, instances) if mismatched else []
    lines += [".control", *alters, f"tran 1p {stop_ps(phases, search):g}p 0 {MAX_STEP_PS}p"]
    lines += [f"meas tran {name} FIND v({node}) AT=50p" for name, node in operating_measures()]
    return "\n".join(lines + [".endc"]) + "\n"


def stop_ps(phases, search):
    """End of a deck, 150 ps after the falling comparator clock edge of the last decision.

    The servo counts the shim's start at time zero as a falling edge, and the first real one comes half a
    period after START_PS. The stop leaves one period more than that count needs."""
    edges = phases * (search.bits + search.settle)
    return START_PS + PERIOD_PS / 2 + (edges - 1) * PERIOD_PS + 150.0


def operating_measures():
    """Ladder taps and CTLE outputs before the first firing, as (measure name, node)."""
    return [(f"op_{node.lower()}", node) for node in ["CTP", "CTN"] + levels.TAPS]


def operating_point(values):
    """Ladder center, CTLE output common mode and differential, and the tap pair of every threshold, in mV."""
    volts = {node: values[name] for name, node in operating_measures()}
    found = {"ladder_center": volts["REF0"], "ctle_cm": (volts["CTP"] + volts["CTN"]) / 2,
             "ctle_diff": volts["CTP"] - volts["CTN"]}
    for j, threshold in enumerate(levels.THRESHOLDS_MV):
        refp, refn = levels.reference_pair(threshold)
        found[f"tap{j}"] = volts[refp] - volts[refn]
    return {name: value * 1e3 for name, value in found.items()}


def compile_servo(folder, channels, codes, name, search=LAW):
    """Writes the code file and builds the servo for one deck; returns the vvp file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    codes_path = folder / f"{name}_codes.hex"
    codes_path.write_text("".join(f"{code_word(code):02x}\n" for row in codes for code in row))
    vvp = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", f"-DSERVO_CODES=\"{codes_path}\"", f"-Pservo_sar.CHANNELS={channels}",
               f"-Pservo_sar.BITS={search.bits}", f"-Pservo_sar.PHASES={len(codes)}", f"-Pservo_sar.SETTLE={search.settle}",
               "-o", str(vvp), str(SOURCE)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise ServoError(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def run_set(context, folder, channels, codes, name, front_end, detector_common=None, mismatched=True, search=LAW):
    """(signed trim code, threshold in mV) for every phase and channel, codes[phase][channel] as trim codes."""
    if not codes or any(len(row) != len(channels) for row in codes):
        raise ServoError("every phase needs one code a channel")
    if search.centers_mv is not None and len(search.centers_mv) != len(channels):
        raise ServoError("a search needs one DAC middle a channel")
    vvp = compile_servo(folder, len(channels), codes, name, search)
    text = deck(context, channels, len(codes), vvp, name, front_end, detector_common, mismatched, search)
    log = kit.run(text, folder, name, timeout_s=3600, expect=[measure for measure, _ in operating_measures()])
    rows = parse_servo_log(log, len(channels), len(codes), search.bits)
    found = [[(signed_trim(trim), threshold_mv(channel, code, search, index))
              for index, (channel, (trim, code)) in enumerate(zip(channels, row))] for row in rows]
    return found, operating_point(kit.measures(log))


def run_groups(context, folder, groups, parallel=PARALLEL, mismatched=True):
    """Runs several decks, at most parallel at a time, after the front end's operating point. groups maps a
    deck name to (channels, codes, detector cm, search)."""
    front_end = front_end_point(context, folder, mismatched)
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {name: pool.submit(run_set, context, Path(folder) / name, channels, codes, name, front_end, common,
                                     mismatched, search)
                   for name, (channels, codes, common, search) in groups.items()}
        return {name: future.result() for name, future in futures.items()}


def end_code(zero_mv, tap_mv):
    """The end of the trim range that moves a threshold at +0 toward its own tap: -31 for one above it."""
    return "-31" if zero_mv > tap_mv else "+31"


def summarize(channel, zero, toward, tap_mv=None):
    """Offset at code +0, and the mean step and range toward the sign that trims it, from (code, threshold) pairs.

    On the negative side the span from +0 to -31 also holds the step from +0 to -0, so that step reads about
    2 % high there, as the model's linear code law assumes.
    """
    (zero_code, zero_mv), (code, toward_mv) = zero, toward
    if zero_code != 0 or abs(code) != 31:
        raise ServoError(f"{channel.lane_path}: expected codes +0 and +-31, got {zero_code} and {code}")
    offset = zero_mv - channel.threshold_mv
    from_tap = zero_mv - (channel.threshold_mv if tap_mv is None else tap_mv)
    if (code > 0) != (from_tap < 0) and abs(from_tap) > LSB_MV:
        raise ServoError(f"{channel.lane_path}: the servo measured the range away from the offset")
    span = toward_mv - zero_mv
    if span * code <= 0:
        raise ServoError(f"{channel.lane_path}: trim code {code:+d} moved the threshold the wrong way ({span:+.1f} mV)")
    return {"offset_mv": offset, "trim_step_mv": abs(span) / 31, "range_mv": abs(span), "code": code}


def law_codes(text):
    """Trim codes of a code-law sweep from text such as "+0,-0,+4,-31"; +0 and both ends must be there."""
    codes = [code.strip() for code in text.split(",")]
    for code in codes:
        code_pins(code)
    if len(set(codes)) != len(codes):
        raise ServoError(f"a code appears twice in {text!r}")
    if not {"+0", "+31", "-31"} <= set(codes):
        raise ServoError("a code-law sweep needs +0, +31 and -31")
    return codes


def code_law(context, folder, slices, codes, parallel=PARALLEL):
    """Thresholds in mV of every comparator of the given slices at each code, {(k, j): {code: mV}}.

    Each code is one search of all seven comparators of a slice, LAW_PHASES codes a deck in the order given.
    """
    chunks = [codes[start:start + LAW_PHASES] for start in range(0, len(codes), LAW_PHASES)]
    groups = {f"slice{k}_{n}": (slice_channels(k), [[code] * 7 for code in chunk], None, LAW)
              for k in slices for n, chunk in enumerate(chunks)}
    found = run_groups(context, folder, groups, parallel)
    law = {(k, j): {} for k in slices for j in range(7)}
    for k in slices:
        for n, chunk in enumerate(chunks):
            for code, row in zip(chunk, found[f"slice{k}_{n}"][0]):
                for j in range(7):
                    law[(k, j)][code] = row[j][1]
    return law


def line_error(law):
    """Largest distance of one comparator's thresholds from the straight line through +0 and the end of the
    same sign (+31 or -31), as (code, mV). That line is the code law the trim runs on; -0 takes the negative one.
    """
    zero = law["+0"]
    worst = ("+0", 0.0)
    for code, value in law.items():
        magnitude = int(code[1:])
        end = law["+31"] if code.startswith("+") else law["-31"]
        error = value - (zero + (end - zero) * magnitude / 31)
        if abs(error) > abs(worst[1]):
            worst = (code, error)
    return worst


def comparator_offsets(context, folder, codes=None, parallel=PARALLEL):
    """Offsets of the 28 data comparators and the detector comparators that the netlist holds, at the fixed seed.

    Without codes each comparator is searched at trim code +0 and then, in a deck of its own, at magnitude 31
    with the sign that trims its offset. With codes ({(k, j): signed code}, optionally "detector", "detector_i"
    and "detector_q"), only the offsets at those codes are measured. offset_mv is taken from the nominal
    threshold and offset_to_tap_mv from the comparator's own reference pair as the ladder sets it. The duty
    comparators come as duty_offset_mv and duty_trim_step_mv, {"i": .., "q": ..}. The returned cpu_s covers
    ngspice and Icarus.
    """
    folder = Path(folder)
    detector_common = detector_common_mode(context, folder)
    duty = detector_common is not None and has_duty_pairs(context.netlist)
    trimmed = codes is not None
    code_names = {DETECTOR: "detector", **{path: f"detector_{pair}" for pair, (path, _) in DUTY_DETECTORS.items()}}
    groups = {}
    for k in range(4):
        channels = slice_channels(k)
        if detector_common is not None:
            channels += [detector_channel(path) for path in slice_detectors(k, duty)]
        if trimmed:
            row = [codes[(k, j)] for j in range(7)] + [codes.get(code_names[channel.lane_path], 0)
                                                       for channel in channels[7:]]
        else:
            row = ["+0"] * len(channels)
        groups[f"slice{k}"] = (channels, [row], detector_common, TRIMMED if trimmed else ZERO)

    start = kit.cpu_seconds()
    found = run_groups(context, folder, groups, parallel)

    # The end of the range gets its own decks, so that its code is applied at the operating point like
    # the +0 and trimmed codes, and its sign is the one that moves each comparator toward its own tap.
    # At ff_cold a negative code applied in the middle of a deck moved the threshold about a quarter
    # less than the same code from the operating point. The taps there also sit 27 % wider than the
    # nominal thresholds, so a sign taken from the nominal threshold measured the wrong end.
    if not trimmed:
        ends = {}
        for k, (channels, _, common, _) in enumerate(groups.values()):
            taps = [found[f"slice{k}"][1][f"tap{j}"] for j in range(7)] + [channel.threshold_mv for channel in channels[7:]]
            zeros = [zero for _, zero in found[f"slice{k}"][0][0]]
            codes_end = [end_code(zero, tap) for zero, tap in zip(zeros, taps)]
            ends[f"slice{k}_end"] = (channels, [codes_end], common, end_search(zeros, codes_end))
        for name, (rows, _) in run_groups(context, folder, ends, parallel).items():
            found[name.removesuffix("_end")][0].append(rows[0])
    cpu = kit.cpu_seconds() - start

    result = {"offset_mv": [], "offset_to_tap_mv": [], "cpu_s": cpu,
              "comparators": sum(len(group[0]) for group in groups.values())}
    if not trimmed:
        result.update(trim_step_mv=[], trim_range_by_comparator_mv=[], trim_code_used=[])
    result["operating_mv"] = found["slice0"][1]
    detectors = {}
    for k in range(4):
        channels = groups[f"slice{k}"][0]
        rows = found[f"slice{k}"][0]
        taps = [found[f"slice{k}"][1][f"tap{j}"] for j in range(7)]
        if trimmed:
            values = [rows[0][index][1] - channel.threshold_mv for index, channel in enumerate(channels)]
            result["offset_mv"].append(values[:7])
            result["offset_to_tap_mv"].append([rows[0][j][1] - taps[j] for j in range(7)])
            detectors.update({channel.lane_path: (value, None) for channel, value in zip(channels[7:], values[7:])})
            continue
        summaries = [summarize(channel, rows[0][index], rows[1][index], (taps + [None])[index])
                     for index, channel in enumerate(channels)]
        result["offset_mv"].append([summary["offset_mv"] for summary in summaries[:7]])
        result["offset_to_tap_mv"].append([rows[0][j][1] - taps[j] for j in range(7)])
        result["trim_step_mv"].append([summary["trim_step_mv"] for summary in summaries[:7]])
        result["trim_range_by_comparator_mv"].append([summary["range_mv"] for summary in summaries[:7]])
        result["trim_code_used"].append([summary["code"] for summary in summaries[:7]])
        detectors.update({channel.lane_path: (summary["offset_mv"], summary["trim_step_mv"])
                          for channel, summary in zip(channels[7:], summaries[7:])})
    if not trimmed:
        result["trim_range_mv"] = min(min(row) for row in result["trim_range_by_comparator_mv"])

    # detector comparators
    result["detector_offset_mv"], result["detector_trim_step_mv"] = detectors.get(DETECTOR, (None, None))
    if duty:
        result["duty_offset_mv"] = {pair: detectors[path][0] for pair, (path, _) in DUTY_DETECTORS.items()}
        result["duty_trim_step_mv"] = {pair: detectors[path][1] for pair, (path, _) in DUTY_DETECTORS.items()}
    else:
        result["duty_offset_mv"] = result["duty_trim_step_mv"] = None
    if detector_common is None:
        result["missing"] = "detector comparator: the netlist holds no quad_detector"
    elif not duty:
        result["missing"] = "duty comparators: the quad_detector cell has no duty pairs (AVGIP, AVGQP)"
    return result


def print_law(context, folder, slices, codes):
    start = kit.cpu_seconds()
    law = code_law(context, folder, slices, codes)
    print(f"corner = {context.corner.name}   (schematic, benches.servo code law, seed {mismatch.SEED})")
    print("codes = " + " ".join(codes))
    for (k, j), row in law.items():
        zero = row["+0"]
        code, error = line_error(row)
        print(f"law_slice{k}_{j} = " + " ".join(f"{row[step] - zero:+.1f}" for step in codes)
              + f" mV   (from +0, line error {error:+.1f} mV at {code})")
    code, error = max((line_error(row) for row in law.values()), key=lambda found: abs(found[1]))
    print(f"line_error_mv = {abs(error):.1f}   (worst of {len(law)}, at code {code})")
    print(f"cpu_s = {kit.cpu_seconds() - start:.0f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--law", default=None, help="codes of a code-law sweep, such as +0,-0,+1,-1,+31,-31")
    parser.add_argument("--slices", default="0,1,2,3", help="slices of the code-law sweep")
    args = parser.parse_args()
    context = kit.Context.create(args.corner, cells=CELLS)
    folder = Path(args.folder or RUNS / context.corner.name)
    if args.law:
        print_law(context, folder, [int(k) for k in args.slices.split(",")], law_codes(args.law))
        return
    result = comparator_offsets(context, folder)
    print(f"corner = {context.corner.name}   (schematic, benches.servo, seed {mismatch.SEED})")
    for k in range(4):
        print(f"offset_slice{k} = " + " ".join(f"{value:+.1f}" for value in result["offset_to_tap_mv"][k]) + " mV")
        print(f"trim_step_slice{k} = " + " ".join(f"{value:.3f}" for value in result["trim_step_mv"][k]) + " mV")
    worst = max((abs(value) for row in result["offset_to_tap_mv"] for value in row))
    print(f"untrimmed_mv = {worst:.1f}   (worst of 28 at code +0, against each comparator's reference pair)")
    print(f"trim_range_mv = {result['trim_range_mv']:.1f}   (least range toward the sign each comparator needs)")
    print(f"detector_offset_mv = {result['detector_offset_mv']}")
    for pair, value in (result["duty_offset_mv"] or {}).items():
        print(f"duty_{pair}_offset_mv = {value:+.1f}   trim step {result['duty_trim_step_mv'][pair]:.3f} mV")
    if "missing" in result:
        print(f"missing: {result['missing']}")
    print(f"cpu_s_per_comparator = {result['cpu_s'] / result['comparators']:.1f}")
    print(f"cpu_s = {result['cpu_s']:.0f}")


if __name__ == "__main__":
    main()
