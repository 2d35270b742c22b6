"""Detector comparator block run: its input common mode behind the level shift, and its delay at 1 mV there."""

import argparse
from pathlib import Path

from benches import lane_deck
from benches.blocks import quad_detector, strongarm
from benches.blocks.qbuf import MeasurementError
from simulation import kit, mismatch

RUNS = kit.ROOT / "build" / "blocks" / "detector_comparator"
CELLS = ["quad_detector", "strongarm"]
PERIOD_PS = 500.0
EDGE_PS = 25.0
# Both decks start the averagers near their settled values. The slowest pole is 3.2 ns at tt and 4.2 ns at
# ss_hot, so a start 30 mV off is within 1 mV after 12 ns, and a differential start within 5 % of the
# final one is within 0.1 % after 10 ns.
AVERAGER_SETTLE_NS = 12
SHIFT_SETTLE_NS = 10
MEAN_NS = 2
# The followers settle in well under a nanosecond, and cmavg starts where it stays.
OFFSET_SETTLE_NS = 6
SKEW_PS = 2.0
# pair -> its comparator pins' suffix in these decks and its last averager nodes
PAIR_PINS = {"fine": ("AVGP", "AVGN"), "duty_i": ("AVGIP", "AVGIN"), "duty_q": ("AVGQP", "AVGQN")}
PAIR_SUFFIX = {"fine": "", "duty_i": "_i", "duty_q": "_q"}
# Each comparator input sees a follower, about 5 kohm at tt, and the cell's 20 fF.
SOURCE_OHMS = 5000
INPUT_FF = 20
BRACKET_MV = 10.0
THRESHOLD_STEPS = 8
DISTANCE_BUDGET_MV = 30
DECK_TIMEOUT_S = 1800
DELAY_MEASURES = ["clk2", "clk3", "fallp2", "risen2", "risep3", "falln3"]


def quadrature_clocks(tag, skew_ps):
    """Bench clocks I, Q, Ib, Qb, 25 ps edges through 200 ohm, with Q and Qb late by skew_ps."""
    lines = []
    for k, phase in enumerate(["CKI", "CKQ", "CKIB", "CKQB"]):
        delay = k * PERIOD_PS / 4 + (skew_ps if k % 2 else 0.0)
        high = PERIOD_PS / 2 - EDGE_PS
        lines += [f"V{phase}{tag} {phase}{tag}_src 0 PULSE(0 {{vdd}} {delay:g}p {EDGE_PS:g}p {EDGE_PS:g}p {high:g}p {PERIOD_PS:g}p)",
                  f"R{phase}{tag} {phase}{tag}_src {phase}{tag} 200"]
    return lines


def detector(tag):
    pins = " ".join(f"{pin}{tag}" for pair in quad_detector.PAIRS for pin in PAIR_PINS[pair])
    toggles = " ".join(f"TOG{slot.upper()}{tag}" for slot in quad_detector.TOGGLES)
    return (f"xdet{tag} CKI{tag} CKIB{tag} CKQ{tag} CKQB{tag} 0 0 DETCAL 0 {pins} AVGCM{tag} {toggles} VDD 0 "
            "quad_detector")


def averager_deck(context):
    """The nominal detector in exact quadrature, its averagers started at their tt share of the supply; their
    mean output at the end."""
    stop = AVERAGER_SETTLE_NS
    vdd = context.corner.vdd
    start = averager_start("", quad_detector.COMMON_MODE_SHARE["fine"] * vdd, 0.0, vdd)
    lines = ["detector averagers", context.deck_head(), lane_deck.OPTIONS, "Vdd VDD 0 {vdd}", "Vdetcal DETCAL 0 0"]
    window = f"FROM={stop - MEAN_NS}n TO={stop}n"
    lines += quadrature_clocks("", 0.0) + [detector(""), ".ic " + " ".join(start), f".tran 1p {stop}n 0 2p",
                                            f".meas tran averager_common AVG par('(v(xdet.f3p)+v(xdet.f3n))/2') {window}",
                                            *[f".meas tran input_common{PAIR_SUFFIX[pair]} AVG "
                                              f"par('(v({PAIR_PINS[pair][0]})+v({PAIR_PINS[pair][1]}))/2') {window}"
                                              for pair in quad_detector.PAIRS],
                                            f".meas tran reference_common AVG v(AVGCM) {window}",
                                            ".save v(xdet.f3p) v(xdet.f3n) v(AVGP) v(AVGN) v(AVGIP) v(AVGIN) v(AVGQP) v(AVGQN) v(AVGCM)"]
    return "\n".join(lines) + "\n"


def shifted_deck(context, averager_common):
    """Two nominal detectors, Q late and early by SKEW_PS, every averager node started at averager_common and the
    differential at its expected value. Measures each comparator input, and the reference pair, after the shift."""
    stop = SHIFT_SETTLE_NS
    half = 0.5 * quadrature_detector_gain(context) * SKEW_PS * 1e-12
    lines = ["detector level shift", context.deck_head(), lane_deck.OPTIONS, "Vdd VDD 0 {vdd}", "Vdetcal DETCAL 0 0"]
    start = []
    for tag, sign in (("late", 1), ("early", -1)):
        lines += quadrature_clocks(tag, sign * SKEW_PS) + [detector(tag)]
        start += averager_start(tag, averager_common, sign * half, context.corner.vdd)
        window = f"FROM={stop - MEAN_NS}n TO={stop}n"
        lines += [f".meas tran input_{tag} AVG par('(v(AVGP{tag})+v(AVGN{tag}))/2') {window}",
                  f".meas tran reference_{tag} AVG v(AVGCM{tag}) {window}",
                  f".meas tran differential_{tag} AVG par('v(AVGP{tag})-v(AVGN{tag})') {window}",
                  f".meas tran averager_{tag} AVG par('v(xdet{tag}.f3p)-v(xdet{tag}.f3n)') {window}"]
    lines += [".ic " + " ".join(start), f".tran 1p {stop}n 0 2p"]
    return "\n".join(lines) + "\n"


def averager_start(tag, common, half, vdd):
    """Initial values of every averager node, cmavg and the toggles: common, with half the fine pair's
    differential on each side of it. These clocks move Q and Qb together, which leaves the duty pairs at zero."""
    line = quad_detector.initial_conditions(vdd, differential={"fine": 2 * half, "duty_i": 0.0, "duty_q": 0.0},
                                            prefix=f"xdet{tag}", common=common, cleared=False, pins=False)
    return line.split()[1:]


def offset_deck(context, averager_common, seed=None):
    """One detector with the fixed-seed mismatch of xlane.xdet and DETCAL asserted, so all three followers
    take cmavg. Measures what the comparator then sees across its inputs, and its reference pair against them."""
    stop = OFFSET_SETTLE_NS
    alters = mismatch.alter_lines(context.netlist, {"xdet": ("quad_detector", "xlane.xdet")}, seed=seed)
    lines = ["detector level shift offset", context.deck_head(), lane_deck.OPTIONS, "Vdd VDD 0 {vdd}",
             "Vdetcal DETCAL 0 {vdd}"] + quadrature_clocks("", 0.0) + [detector("")]
    lines += [".ic " + " ".join(averager_start("", averager_common, 0.0, context.corner.vdd)), ".control", *alters, f"tran 1p {stop}n 0 2p",
              *[command for pair in quad_detector.PAIRS for command in offset_measures_of(pair, stop)],
              f"meas tran reference_level AVG v(AVGCM) FROM={stop - MEAN_NS}n TO={stop}n",
              ".endc"]
    return "\n".join(lines) + "\n"


def offset_measures_of(pair, stop):
    positive, negative = PAIR_PINS[pair]
    suffix = PAIR_SUFFIX[pair]
    return [f"let inputs{suffix} = v({positive})-v({negative})",
            f"let reference{suffix} = v(AVGCM)-(v({positive})+v({negative}))/2",
            f"meas tran shifter_offset{suffix} AVG inputs{suffix} FROM={stop - MEAN_NS}n TO={stop}n",
            f"meas tran reference_offset{suffix} AVG reference{suffix} FROM={stop - MEAN_NS}n TO={stop}n"]


def offset_measures(context, folder, averager_common):
    """The level shift's measures with DETCAL asserted and the fixed-seed mismatch, in V."""
    context = with_cells(context)
    log = kit.run(offset_deck(context, averager_common), Path(folder) / "offset", "offset", DECK_TIMEOUT_S,
                  expect=[f"{kind}{PAIR_SUFFIX[pair]}" for kind in ("shifter_offset", "reference_offset")
                          for pair in quad_detector.PAIRS] + ["reference_level"])
    return kit.measures(log)


def shifter_offset_mv(context, folder, averager_common):
    """(differential offset across the comparator's inputs, their common mode less the reference pair's), in mV."""
    values = offset_measures(context, folder, averager_common)
    return values["shifter_offset"] * 1e3, values["reference_offset"] * 1e3


def follower_outputs(context, folder):
    """What the level shift puts before each detector comparator with DETCAL asserted and the fixed-seed
    mismatch, in V: {"reference_level": AVGCM, "pairs": {pair: {"differential": across the inputs,
    "inputs_less_reference": the inputs' common mode less the reference pair's}}} for fine, duty_i, duty_q."""
    values = offset_measures(context, folder, averager_common(with_cells(context), folder))
    pairs = {pair: {"differential": values[f"shifter_offset{PAIR_SUFFIX[pair]}"],
                    "inputs_less_reference": -values[f"reference_offset{PAIR_SUFFIX[pair]}"]}
             for pair in quad_detector.PAIRS}
    return {"reference_level": values["reference_level"], "pairs": pairs}


def quadrature_detector_gain(context):
    """The detector's expected gain before the shift, in V/s, scaled to this corner's supply."""
    return quad_detector.EXPECTED_GAIN_V_PER_S["fine"] * context.corner.vdd / 0.7


def shift_figures(values):
    """Common mode at the comparator's two pairs, and the gain before and after the shift, from the
    measures of shifted_deck (volts). Raises when a measure is missing or the gain has the wrong sign."""
    names = [f"{kind}_{tag}" for kind in ("input", "reference", "differential", "averager") for tag in ("late", "early")]
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"level-shift measures missing: {missing}")
    span_ps = 2 * SKEW_PS
    after = (values["differential_late"] - values["differential_early"]) / span_ps * 1e3
    before = (values["averager_late"] - values["averager_early"]) / span_ps * 1e3
    if not after > 0 or not before > 0:
        raise MeasurementError(f"detector gain {before:.3g} before and {after:.3g} mV/ps after the shift: wrong sign")
    return {"input_common": (values["input_late"] + values["input_early"]) / 2,
            "reference_common": (values["reference_late"] + values["reference_early"]) / 2,
            "gain_mv_per_ps": after, "averager_gain_mv_per_ps": before, "shift_gain": after / before}


def common_mode_distance_mv(shift, data_common):
    """The comparator pair, inputs or reference, that sits farther from the data comparators' common mode, in mV."""
    return max(abs(shift[name] - data_common) for name in ("input_common", "reference_common")) * 1e3


def operating_point(context, folder):
    """The averagers' common mode, then the comparator's inputs behind the level shift, both nominal. The duty
    pairs' input common modes come from the averager deck in exact quadrature, under "pair_inputs"."""
    context = with_cells(context)
    names = ["averager_common"] + [f"input_common{PAIR_SUFFIX[pair]}" for pair in quad_detector.PAIRS]
    averagers = averager_measures(context, folder, names)
    common = averagers["averager_common"]
    log = kit.run(shifted_deck(context, common), Path(folder) / "shift", "shift", DECK_TIMEOUT_S)
    figures = shift_figures(kit.measures(log))
    figures["averager_common"] = common
    figures["pair_inputs"] = {pair: averagers[f"input_common{PAIR_SUFFIX[pair]}"] for pair in quad_detector.PAIRS}
    figures["pair_inputs"]["fine"] = figures["input_common"]
    return figures


def worst_pair(shift, data_common):
    """The pair whose inputs or reference sit farthest from the data comparators' common mode, with that
    distance in mV and the shift figures as that pair sees them."""
    distances = {}
    for pair, inputs in shift["pair_inputs"].items():
        seen = dict(shift, input_common=inputs)
        distances[pair] = (common_mode_distance_mv(seen, data_common), seen)
    pair = max(distances, key=lambda name: distances[name][0])
    return pair, distances[pair][0], distances[pair][1]


def averager_measures(context, folder, names):
    """The nominal averager deck's measures in exact quadrature, in V."""
    log = kit.run(averager_deck(context), Path(folder) / "averagers", "averagers", DECK_TIMEOUT_S, expect=names)
    return kit.measures(log)


def averager_common(context, folder):
    """The nominal averagers' output common mode in exact quadrature, in V."""
    return averager_measures(context, folder, ["averager_common"])["averager_common"]


def comparator_common_mode(context, folder):
    """The comparator's operating common mode in V, midway between its inputs and its reference pair, from the
    averager deck alone. At zero skew the two detectors of the level-shift deck add nothing to it."""
    return pair_midpoint(averager_measures(with_cells(context), folder, ["input_common", "reference_common"]))


def pair_midpoint(values):
    """Midway between the input and reference common modes (V); raises when either is missing."""
    missing = [name for name in ("input_common", "reference_common") if name not in values]
    if missing:
        raise MeasurementError(f"common-mode measures missing: {missing}")
    return (values["input_common"] + values["reference_common"]) / 2


def with_cells(context):
    """The context with the detector and comparator cells, whatever the caller built it with."""
    if context.from_signoff:
        return context
    return kit.Context(context.corner, context.header, kit.cell_netlist(CELLS), context.folder, False, context.wire_scale)


def comparator(common, positive, negative):
    """The detector comparator at code +0, its inputs and its reference pair each behind a follower's impedance."""
    trim = " ".join("VDD" if level else "0" for level in strongarm.code_pins("+0"))
    lines = [f"{strongarm.source_kind(positive)}sp SP 0 {positive}", f"{strongarm.source_kind(negative)}sn SN 0 {negative}",
             f"Vref SR 0 {common:.6f}"]
    for source, node in (("SP", "AVGP"), ("SN", "AVGN"), ("SR", "AVGCM")):
        lines += [f"R{node} {source} {node} {{{SOURCE_OHMS}*res_scale}}", f"C{node} {node} 0 {{{INPUT_FF}f*cap_scale}}"]
    return lines + [f"xdetcmp AVGP AVGN AVGCM AVGCM CLK 0 {trim} DET DETN VDD 0 strongarm",
                    f"Cdet DET 0 {strongarm.LOAD_FF}f", f"Cdetn DETN 0 {strongarm.LOAD_FF}f"]


def clock():
    high = PERIOD_PS / 2 - 20
    return [f"Vclk CLKS 0 PULSE(0 {{vdd}} {strongarm.FIRE_PS}p 20p 20p {high}p {PERIOD_PS}p)", "Rclk CLKS CLK 100"]


def threshold_mv(context, common, folder):
    """Input-referred threshold at code +0, one firing a run, by bisection over ±BRACKET_MV."""
    sample = strongarm.FIRE_PS + 240

    def decide(points):
        volts = points[0] / 1000
        lines = ["detector comparator threshold", context.deck_head(), "Vdd VDD 0 {vdd}"] + clock()
        lines += comparator(common, f"{common + volts / 2:.6f}", f"{common - volts / 2:.6f}")
        lines += [f".meas tran out FIND v(DET) AT={sample}p", f".tran 1p {sample + 10}p"]
        log = kit.run("\n".join(lines), folder, "threshold", DECK_TIMEOUT_S, expect=["out"])
        return [kit.measures(log)["out"] > context.corner.vdd / 2]

    return strongarm.bisect(decide, [-BRACKET_MV], [BRACKET_MV], THRESHOLD_STEPS)[0]


def delay_deck(context, common, threshold):
    """The input walked onto the running threshold from threshold (mV), then three firings at 1 mV above,
    below and above it; the last two flip the SR latch."""
    search, differential, first = strongarm.search_and_overdrive(threshold, ("DET", "DETN"))
    lines = ["detector comparator delay", context.deck_head(), "Vdd VDD 0 {vdd}"] + clock() + search
    lines += comparator(common, f"V={common:.6f}+{differential}/2", f"V={common:.6f}-{differential}/2")
    lines += strongarm.delay_measures(first, ("DET", "DETN"))
    lines += [f".tran 0.5p {strongarm.FIRE_PS + (first + 3) * PERIOD_PS}p"]
    return "\n".join(lines) + "\n"


def delay_figures(values):
    """Clock edge to the first and to the later SR output at VDD/2, worst of the two decisions, in ps.

    Each output must move after its own clock edge and within that evaluation phase."""
    missing = [name for name in DELAY_MEASURES if name not in values]
    if missing:
        raise MeasurementError(f"delay measures missing, so the comparator made no decision: {missing}")
    pairs = [(values["clk2"], values["fallp2"], values["risen2"]), (values["clk3"], values["risep3"], values["falln3"])]
    firsts, lasts = [], []
    for edge, one, other in pairs:
        delays = [(one - edge) * 1e12, (other - edge) * 1e12]
        if min(delays) <= 0 or max(delays) >= PERIOD_PS / 2:
            raise MeasurementError(f"SR outputs at {delays[0]:.1f} and {delays[1]:.1f} ps from their clock edge")
        firsts.append(min(delays))
        lasts.append(max(delays))
    return {"first_ps": max(firsts), "last_ps": max(lasts)}


def delay_1mv(context, common, folder):
    """First-firing and running thresholds and the delay at 1 mV of the nominal detector comparator with every
    input at common (volts)."""
    context = with_cells(context)
    threshold = threshold_mv(context, common, Path(folder) / "threshold")
    log = kit.run(delay_deck(context, common, threshold), Path(folder) / "delay", "delay", DECK_TIMEOUT_S)
    values = kit.measures(log)
    return threshold, strongarm.running_threshold_mv(values, threshold), delay_figures(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--common-mode", type=float, default=None,
                        help="drive the comparator at this common mode (V) instead of the detector's own, for design runs")
    arguments = parser.parse_args()
    context = kit.Context.create(arguments.corner, arguments.folder or RUNS / (arguments.corner or "signoff"), cells=CELLS)
    folder = context.folder
    corner = context.corner.name
    spent = {}
    mark = kit.cpu_seconds()

    data_common = strongarm.ctle_common_mode(corner, str(folder / "ctle"))
    spent["ctle_operating_point"], mark = kit.cpu_seconds() - mark, kit.cpu_seconds()

    if arguments.common_mode is None:
        fine = operating_point(context, folder)
        pair, distance, shift = worst_pair(fine, data_common)
        common = pair_midpoint(shift)
        spent["detector_level_shift"], mark = kit.cpu_seconds() - mark, kit.cpu_seconds()
        offset, reference = shifter_offset_mv(context, folder, shift["averager_common"])
        spent["level_shift_offset"], mark = kit.cpu_seconds() - mark, kit.cpu_seconds()
    else:
        shift, common = None, arguments.common_mode

    threshold, running, timing = delay_1mv(context, common, folder)
    spent["threshold_and_delay"] = kit.cpu_seconds() - mark

    print(f"corner = {corner}   (schematic, nominal devices, benches.blocks.detector_comparator)")
    if shift is None:
        print(f"common_mode_given = {common:.4f} V   (design run: the detector's own common mode was not measured)")
    else:
        for name, inputs in shift["pair_inputs"].items():
            print(f"input_common_mode_{name} = {inputs:.4f} V")
        print(f"worst_pair = {pair}   (its inputs' common mode below, and the delay at its midpoint)")
        print(f"averager_common_mode = {shift['averager_common']:.4f} V   (last averager nodes, before the shift)")
        print(f"input_common_mode = {shift['input_common']:.4f} V   (comparator inputs of the worst pair)")
        print(f"reference_common_mode = {shift['reference_common']:.4f} V   (comparator reference pair AVGCM)")
        print(f"common_mode_distance_mv = {distance:.1f}   (worse pair against the data comparators', "
              f"at most {DISTANCE_BUDGET_MV})")
        print(f"gain_mv_per_ps = {shift['gain_mv_per_ps']:.3f}   (bench clocks at ±{SKEW_PS:g} ps, at the comparator)")
        print(f"shift_gain = {shift['shift_gain']:.3f}   (after the shift over before it)")
        print(f"shifter_offset_mv = {offset:.2f}   (fixed-seed mismatch of the detector, DETCAL asserted, "
              f"{offset / shift['gain_mv_per_ps']:.2f} ps; the comparator trim takes it out)")
        print(f"shifter_reference_offset_mv = {reference:.2f}   (reference pair against the inputs' common mode)")
    print(f"data_common_mode = {data_common:.4f} V   (CTLE output, operating point)")
    print(f"threshold_code0_mv = {threshold:.2f}   (first firing)")
    print(f"running_threshold_mv = {running:.2f}   (firing every period, the delay's reference)")
    print(f"delay_1mv = {timing['last_ps']:.1f} ps   (CLK to the later SR output at VDD/2, at most 150)")
    print(f"delay_1mv_first = {timing['first_ps']:.1f} ps   (first SR output)")
    for stage, seconds in spent.items():
        print(f"cpu_s_{stage} = {seconds:.1f}")
    print(f"cpu_s = {sum(spent.values()):.1f}")


if __name__ == "__main__":
    main()
