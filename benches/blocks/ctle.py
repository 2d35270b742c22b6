"""CTLE block run: gain and peaking at both boosts, linear range, common mode, offset DAC and current."""

import argparse
import math
from pathlib import Path

import numpy

from benches import frontend_pulse
from simulation import kit, mismatch

FRONT_END = ["rx_term", "bias", "ctle", "ref_ladder"]
LOAD_CELLS = ["track_hold", "strongarm"]
SLICES = 4
PLACEHOLDER_LOAD = "30f"
COMPRESSION_DB = 1.0
NYQUIST = 4e9
DAC_BITS = 5
DAC_FULL_SCALE = 2 ** DAC_BITS - 1
DAC_CODES = range(-DAC_FULL_SCALE, DAC_FULL_SCALE + 1)
MISMATCH_SAMPLES = 40
RANGE_OVER_SIGMA = 4.5
RESIDUAL_BUDGET = 3e-3
LANE_PATHS = {"xctle": ("ctle", "xlane.xctle"), "xbias": ("bias", "xlane.xbias")}
BOOSTS = ((1, "high"), (0, "low"))
TAPS = ["m3", "m2", "m1", "r0", "p1", "p2", "p3"]


def real_loads_present(folder=kit.ROOT / "lane"):
    return all(Path(folder, f"{name}.sp").is_file() for name in LOAD_CELLS)


def cell_names():
    """The cells a front-end deck needs, with the slice loads when their files exist."""
    return FRONT_END + (LOAD_CELLS if real_loads_present() else [])


def slice_loads(references):
    """Four track-and-holds on outp/outn, each with seven comparators on its hold nodes.

    All four track, and the comparators sit in evaluation. A holding switch leaves its hold node
    with no DC path, and comparators in reset leave 28 SR latches to pick a state. Either kept the
    operating point from converging for minutes. Tracking is also the heavier load."""
    lines = ["Vckon ckon 0 {vdd}"]
    for slice_index in range(SLICES):
        holdp, holdn = f"holdp{slice_index}", f"holdn{slice_index}"
        lines.append(f"Xth{slice_index} outp outn {holdp} {holdn} ckon 0 vdd 0 track_hold")
        lines += [f"Cw_{hold} {hold} 0 {{0.15f*cap_scale*wire_scale}}" for hold in (holdp, holdn)]
        for index, (refp, refn) in enumerate(references):
            lines.append(f"Xcmp{slice_index}_{index} {holdp} {holdn} {refp} {refn} ckon 0 0 0 0 0 0 0"
                         f" cmpp{slice_index}_{index} cmpn{slice_index}_{index} vdd 0 strongarm")
    return "\n".join(lines) + "\n"


def slice_load(context, folder, output_cm):
    """Series R and C a side with the real slice loads' impedance at 4 GHz, at the CTLE's common mode.

    With the CTLE in the same deck the operating point took over ten minutes at ff_cold, so the AC runs
    use this equivalent in place of the cells."""
    levels = dict(zip(TAPS, [-0.06, -0.04, -0.02, 0.0, 0.02, 0.04, 0.06]))
    references = [("m3", "p3"), ("m2", "p2"), ("m1", "p1"), ("r0", "r0"), ("p1", "m1"), ("p2", "m2"), ("p3", "m3")]
    deck = header_for(context) + context.netlist + f"""
Vsupply vdd 0 {{vdd}}
Vp outp 0 dc {output_cm:.4f} ac 0.5
Vn outn 0 dc {output_cm:.4f} ac 0.5 180
""" + "".join(f"Vtap_{tap} {tap} 0 {output_cm + level:.4f}\n" for tap, level in levels.items()) + \
        slice_loads(references) + f"""
.control
ac lin 3 3.9e9 4.1e9
let current_real = -real(i(vp))
let current_imag = -imag(i(vp))
meas ac load_current_real find current_real at={NYQUIST}
meas ac load_current_imag find current_imag at={NYQUIST}
.endc
"""
    values = kit.measures(kit.run(deck, folder, "slice_load", 600, ["load_current_real", "load_current_imag"]))
    return series_rc(0.5 / complex(values["load_current_real"], values["load_current_imag"]), NYQUIST)


def series_rc(impedance, frequency):
    """Series resistance and capacitance with the given impedance at one frequency."""
    resistance = impedance.real
    if not (impedance.imag < 0 and resistance >= 0 and math.isfinite(abs(impedance))):
        raise ValueError(f"{impedance} ohm is not a resistor in series with a capacitor")
    return resistance, -1 / (2 * math.pi * frequency * impedance.imag)


def bench(boost=1, code=0, load=None, drive="ac"):
    """Front end with separate supplies for the CTLE with its bias, the ladder and the termination.

    load is (resistance, capacitance) a side in series, the placeholder capacitor when None."""
    if load is None:
        load_lines = f"Cload_p outp 0 {PLACEHOLDER_LOAD}\nCload_n outn 0 {PLACEHOLDER_LOAD}\n"
    else:
        resistance, capacitance = load
        load_lines = "".join(f"Rload_{side} out{side} load_{side} {resistance:.4g}\n"
                             f"Cload_{side} load_{side} 0 {capacitance:.4g}\n" for side in "pn")
    bits = code_bits(code)
    sources = "\n".join(f"Vofs{index} ofs{index} 0 {{{bit}*vdd}}" for index, bit in enumerate(bits))
    offset_pins = " ".join(f"ofs{index}" for index in range(DAC_BITS, -1, -1))
    # The 1 Gohm node shunt of the lane decks: at ff_cold the operating point of a few DAC codes
    # failed without it (codes 27 and 30), and it moves the outputs by under 1 uV.
    return f"""
.option rshunt=1e9
Vctle vdd_ctle 0 {{vdd}}
Vterm vdd_term 0 {{vdd}}
Vladder vdd_ladder 0 {{vdd}}
Vsupply vdd 0 {{vdd}}
Xterm padp padn vcm vdd_term 0 rx_term
Xbias nbias vdd_ctle 0 bias
Xctle padp padn outp outn boost {offset_pins} nbias vdd_ctle 0 ctle
Xladder nbias vcm m3 m2 m1 r0 p1 p2 p3 vdd_ladder 0 ref_ladder
Vboost boost 0 {{{boost}*vdd}}
{sources}
Vdrive padp vcm dc 0 {'ac 0.5' if drive == 'ac' else ''}
Emirror padn vcm padp vcm -1
Cw_padp padp 0 {{0.15f*cap_scale*wire_scale}}
Cw_padn padn 0 {{0.15f*cap_scale*wire_scale}}
Cw_outp outp 0 {{0.15f*cap_scale*wire_scale}}
Cw_outn outn 0 {{0.15f*cap_scale*wire_scale}}
Cw_nbias nbias 0 {{0.15f*cap_scale*wire_scale}}
Cw_vcm vcm 0 {{0.15f*cap_scale*wire_scale}}
""" + load_lines + "".join(f"Cw_{tap} {tap} 0 {{0.15f*cap_scale*wire_scale}}\n" for tap in TAPS)


def code_bits(code):
    """OFS0..OFS5 for a signed code: OFS5 is the sign (1 = negative), OFS4..OFS0 the magnitude."""
    if isinstance(code, bool) or not isinstance(code, int) or abs(code) > DAC_FULL_SCALE:
        raise ValueError(f"offset code {code!r} outside -{DAC_FULL_SCALE}..{DAC_FULL_SCALE}")
    magnitude = abs(code)
    return [(magnitude >> bit) & 1 for bit in range(DAC_BITS)] + [1 if code < 0 else 0]


def peaking_db(gain_dc, gain_nyquist):
    if not (gain_dc > 0 and gain_nyquist > 0) or not all(map(math.isfinite, (gain_dc, gain_nyquist))):
        raise ValueError(f"gains must be positive and finite, got {gain_dc}, {gain_nyquist}")
    return 20 * math.log10(gain_nyquist / gain_dc)


def compression_point(vin, vout, drop_db=COMPRESSION_DB):
    """Output peak-to-peak where the static gain has fallen drop_db below its small-signal value.

    vin and vout are the differential input and output of a DC sweep through zero. The peak-to-peak
    is the sum of the two output excursions at the compression input of each polarity."""
    vin = numpy.asarray(vin, dtype=float)
    vout = numpy.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or len(vin) < 5:
        raise ValueError("need matching one-dimensional sweeps of at least 5 points")
    if not (numpy.all(numpy.isfinite(vin)) and numpy.all(numpy.isfinite(vout))):
        raise ValueError("sweep holds non-finite values")
    if not numpy.all(numpy.diff(vin) > 0) or not vin[0] < 0 < vin[-1]:
        raise ValueError("input sweep must rise through zero")
    centre = int(numpy.argmin(numpy.abs(vin)))
    slope = (vout[centre + 1] - vout[centre - 1]) / (vin[centre + 1] - vin[centre - 1])
    if slope == 0:
        raise ValueError("no small-signal gain")
    offset = numpy.interp(0.0, vin, vout)
    limit = 10 ** (-drop_db / 20)
    excursions = []
    for side in (slice(centre + 1, None), slice(centre - 1, None, -1)):
        inputs, outputs = vin[side], vout[side]
        ratio = (outputs - offset) / (slope * inputs)
        below = numpy.nonzero(ratio < limit)[0]
        if len(below) == 0:
            raise ValueError("the sweep ends before the gain compresses")
        first = below[0]
        if first == 0:
            point = outputs[0]
        else:
            fraction = (ratio[first - 1] - limit) / (ratio[first - 1] - ratio[first])
            point = outputs[first - 1] + fraction * (outputs[first] - outputs[first - 1])
        excursions.append(abs(point - offset))
    return sum(excursions)


def dac_figures(outputs):
    """Mean step and the smaller reach each way from a dict of code -> differential output (V)."""
    codes = sorted(outputs)
    if codes != list(DAC_CODES):
        raise ValueError(f"need every code from -{DAC_FULL_SCALE} to {DAC_FULL_SCALE}, got {codes}")
    values = numpy.array([outputs[code] for code in codes], dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("non-finite DAC output")
    steps = numpy.diff(values)
    if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        raise ValueError("DAC output is not monotonic")
    zero = outputs[0]
    top, bottom = outputs[DAC_FULL_SCALE], outputs[-DAC_FULL_SCALE]
    reach = min(abs(top - zero), abs(bottom - zero))
    return {"step": abs(top - bottom) / (2 * DAC_FULL_SCALE), "largest_step": float(numpy.max(numpy.abs(steps))),
            "range": reach, "positive_raises": top > bottom}


def header_for(context):
    return f"ctle block run\n{context.header}.param wire_scale={context.wire_scale:g}\n"


def run_ac(context, boost, folder, load=None):
    deck = header_for(context) + context.netlist + bench(boost, load=load) + """
.control
ac dec 40 1e7 2e10
let gain = mag(v(outp)-v(outn))/mag(v(padp)-v(padn))
meas ac gain_dc find gain at=1e7
meas ac gain_nyquist find gain at=4e9
.endc
"""
    return kit.measures(kit.run(deck, folder, f"ctle_ac_{boost}", 600, ["gain_dc", "gain_nyquist"]))


# The DC runs below use the capacitor placeholder. Capacitors do not change their results, and the
# real comparators cost seconds to minutes an operating point.

def run_operating_point(context, folder):
    deck = header_for(context) + context.netlist + bench(1, load=None) + """
.control
op
let output_cm = (v(outp)+v(outn))/2
let supply_current = -i(vctle)
print output_cm supply_current
.endc
"""
    return kit.measures(kit.run(deck, folder, "ctle_op", 300, ["output_cm", "supply_current"]))


def run_sweep(context, boost, folder, span=1.0, step=0.004):
    deck = header_for(context) + context.netlist + bench(boost, load=None, drive="dc") + f"""
.control
dc vdrive {-span / 2} {span / 2} {step}
wrdata transfer_{boost}.txt v(padp)-v(padn) v(outp)-v(outn)
.endc
"""
    kit.run(deck, folder, f"ctle_dc_{boost}", 600)
    _, (vin, vout) = kit.read_wrdata(Path(folder) / f"transfer_{boost}.txt", 2)
    return vin, vout


def run_dac(context, boost, folder, vdd):
    lines = []
    for code in DAC_CODES:
        for index, bit in enumerate(code_bits(code)):
            lines.append(f"alter vofs{index} dc = {bit * vdd}")
        label = f"dac_{'m' if code < 0 else 'p'}{abs(code):02d}"
        lines += ["op", f"let {label} = v(outp)-v(outn)", f"print {label}"]
    deck = header_for(context) + context.netlist + bench(boost, load=None) + \
        ".control\n" + "\n".join(lines) + "\n.endc\n"
    labels = [f"dac_{'m' if code < 0 else 'p'}{abs(code):02d}" for code in DAC_CODES]
    values = kit.measures(kit.run(deck, folder, f"ctle_dac_{boost}", 600, labels))
    return {code: values[label] for code, label in zip(DAC_CODES, labels)}


def run_startup(context, folder, ramp=2e-6):
    """NBIAS and the CTLE current after a slow supply ramp, the case where a beta multiplier can stay off."""
    deck = header_for(context) + context.netlist + f"""
Vctle vdd_ctle 0 pwl(0 0 {ramp} {{vdd}})
Xterm padp padn vcm vdd_ctle 0 rx_term
Xbias nbias vdd_ctle 0 bias
Xctle padp padn outp outn vdd_ctle 0 0 0 0 0 0 nbias vdd_ctle 0 ctle
Cload_p outp 0 {PLACEHOLDER_LOAD}
Cload_n outn 0 {PLACEHOLDER_LOAD}
.control
tran 2n {2 * ramp}
meas tran startup_nbias find v(nbias) at={2 * ramp}
meas tran startup_current find i(vctle) at={2 * ramp}
.endc
"""
    values = kit.measures(kit.run(deck, folder, "bias_startup", 600, ["startup_nbias", "startup_current"]))
    return values["startup_nbias"], -values["startup_current"]


def code_levels(code, vdd):
    return [f"alter vofs{index} dc = {bit * vdd}" for index, bit in enumerate(code_bits(code))]


def sample_seed(sample):
    return f"{mismatch.SEED}/ctle{sample}"


def offset_steps(label, code, vdd):
    """Control lines that set one code at both boosts and print the output as label_high and label_low."""
    lines = code_levels(code, vdd)
    for boost, name in BOOSTS:
        lines += [f"alter vboost dc = {boost * vdd}", "op", f"let {label}_{name} = v(outp)-v(outn)",
                  f"print {label}_{name}"]
    return lines


def run_offsets(context, folder, samples=MISMATCH_SAMPLES):
    """Output offset at code 0 and both boosts, one draw a sample over every device of the CTLE and its bias."""
    lines = []
    for sample in range(samples):
        lines += mismatch.alter_lines(context.netlist, LANE_PATHS, seed=sample_seed(sample))
        lines += offset_steps(f"offset{sample}", 0, context.corner.vdd)
    deck = header_for(context) + context.netlist + bench(1, load=None) + ".control\n" + "\n".join(lines) + "\n.endc\n"
    labels = {name: [f"offset{sample}_{name}" for sample in range(samples)] for _, name in BOOSTS}
    values = kit.measures(kit.run(deck, folder, "ctle_offsets", 1200, sum(labels.values(), [])))
    return {name: numpy.array([values[label] for label in labels[name]]) for _, name in BOOSTS}


def table_codes():
    """Code 0, then each magnitude bit alone with the sign clear and with it set."""
    single = [1 << bit for bit in range(DAC_BITS)]
    return [0] + single + [-code for code in single]


def offset_table(context, folder):
    """Fixed-seed CTLE output offset at code 0 and the shift of every DAC bit for each sign, in mV at both boosts."""
    vdd = context.corner.vdd
    lines = mismatch.alter_lines(context.netlist, LANE_PATHS)
    codes = table_codes()
    for code in codes:
        lines += offset_steps(code_label(code), code, vdd)
    deck = header_for(context) + context.netlist + bench(1, load=None) + ".control\n" + "\n".join(lines) + "\n.endc\n"
    expect = [f"{code_label(code)}_{name}" for code in codes for _, name in BOOSTS]
    values = kit.measures(kit.run(deck, folder, "ctle_offset_table", 600, expect))
    return table_from_outputs({name: {code: values[f"{code_label(code)}_{name}"] for code in codes} for _, name in BOOSTS})


def code_label(code):
    return f"code_{'m' if code < 0 else 'p'}{abs(code):02d}"


def table_from_outputs(outputs):
    """offset_table's dict from boost name -> {code: differential output in V} for the codes of table_codes()."""
    table = {}
    for _, name in BOOSTS:
        found = outputs[name]
        values = [found[code] for code in table_codes()]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"non-finite output at {name} boost")
        zero = found[0]
        table[name] = {"offset_mv": 1e3 * zero,
                       "bits": [1e3 * (found[1 << bit] - zero) for bit in range(DAC_BITS)],
                       "bits_negative": [1e3 * (found[-(1 << bit)] - zero) for bit in range(DAC_BITS)]}
    return table


def predicted_mv(entry, code):
    shifts = entry["bits_negative"] if code < 0 else entry["bits"]
    return entry["offset_mv"] + sum(shift for bit, shift in enumerate(shifts) if abs(code) >> bit & 1)


def best_code(entry):
    """The code whose predicted output is nearest zero; on a tie the smaller magnitude, then the positive code."""
    for key, size in (("bits", DAC_BITS), ("bits_negative", DAC_BITS)):
        if len(entry[key]) != size or not all(math.isfinite(value) for value in entry[key]):
            raise ValueError(f"{key} must hold {size} finite shifts")
    if not math.isfinite(entry["offset_mv"]):
        raise ValueError("offset_mv is not finite")
    return min(DAC_CODES, key=lambda code: (abs(predicted_mv(entry, code)), abs(code), code < 0))


def run_residuals(context, folder, codes):
    """Fixed-seed output at the given code for each boost name, in V."""
    vdd = context.corner.vdd
    lines = mismatch.alter_lines(context.netlist, LANE_PATHS)
    for boost, name in BOOSTS:
        lines += code_levels(codes[name], vdd)
        lines += [f"alter vboost dc = {boost * vdd}", "op", f"let residual_{name} = v(outp)-v(outn)", f"print residual_{name}"]
    deck = header_for(context) + context.netlist + bench(1, load=None) + ".control\n" + "\n".join(lines) + "\n.endc\n"
    values = kit.measures(kit.run(deck, folder, "ctle_residual", 600, [f"residual_{name}" for _, name in BOOSTS]))
    return {name: values[f"residual_{name}"] for _, name in BOOSTS}


def run_draw_residuals(context, folder, samples=MISMATCH_SAMPLES):
    """Residual at high boost after trim for each of the offset draws: bit table, best code, then a DC run there."""
    vdd = context.corner.vdd
    draws = [mismatch.alter_lines(context.netlist, LANE_PATHS, seed=sample_seed(sample)) for sample in range(samples)]
    head = header_for(context) + context.netlist + bench(1, load=None) + ".control\n"

    lines = []
    for sample, alters in enumerate(draws):
        lines += alters
        for code in table_codes():
            label = f"draw{sample}_{code_label(code)}"
            lines += code_levels(code, vdd) + ["op", f"let {label} = v(outp)-v(outn)", f"print {label}"]
    labels = [f"draw{sample}_{code_label(code)}" for sample in range(samples) for code in table_codes()]
    values = kit.measures(kit.run(head + "\n".join(lines) + "\n.endc\n", folder, "ctle_draw_tables", 1200, labels))
    codes = []
    for sample in range(samples):
        outputs = {code: values[f"draw{sample}_{code_label(code)}"] for code in table_codes()}
        codes.append(best_code(table_from_outputs({name: outputs for _, name in BOOSTS})["high"]))

    lines = []
    for sample, alters in enumerate(draws):
        lines += alters + code_levels(codes[sample], vdd)
        lines += ["op", f"let trimmed{sample} = v(outp)-v(outn)", f"print trimmed{sample}"]
    labels = [f"trimmed{sample}" for sample in range(samples)]
    values = kit.measures(kit.run(head + "\n".join(lines) + "\n.endc\n", folder, "ctle_draw_residuals", 1200, labels))
    return numpy.array([values[label] for label in labels]), codes


def measure(context, folder):
    figures = {}
    point = run_operating_point(context, folder)
    load = slice_load(context, folder, point["output_cm"]) if real_loads_present() else None
    if load is not None:
        figures["slice_load_ohm"], figures["slice_load_ff"] = load[0], load[1] * 1e15
    for boost, name in ((1, "high"), (0, "low")):
        ac = run_ac(context, boost, folder, load)
        figures[f"dc_gain_{name}"] = ac["gain_dc"]
        figures[f"gain_4ghz_{name}"] = ac["gain_nyquist"]
        figures[f"peaking_{name}_db"] = peaking_db(ac["gain_dc"], ac["gain_nyquist"])
        figures[f"linear_range_{name}_mvpp"] = 1e3 * compression_point(*run_sweep(context, boost, folder))
    figures["output_cm_v"] = point["output_cm"]
    figures["supply_current_ma"] = 1e3 * point["supply_current"]
    figures["power_mw"] = point["supply_current"] * context.corner.vdd * 1e3
    nbias, current = run_startup(context, folder)
    figures["startup_nbias_v"] = nbias
    figures["startup_current_ma"] = 1e3 * current
    dac = {}
    for boost, name in BOOSTS:
        dac[name] = dac_figures(run_dac(context, boost, folder, context.corner.vdd))
        if not dac[name]["positive_raises"]:
            raise kit.SimulationError(f"offset DAC sign is inverted at {name} boost: positive codes lower OUTP-OUTN")
        figures[f"dac_step_{name}_mv"] = 1e3 * dac[name]["step"]
        figures[f"dac_largest_step_{name}_mv"] = 1e3 * dac[name]["largest_step"]
        figures[f"dac_range_{name}_mv"] = 1e3 * dac[name]["range"]

    offsets = run_offsets(context, folder)
    for _, name in BOOSTS:
        sigma = float(numpy.std(offsets[name]))
        figures[f"offset_sigma_{name}_mv"] = 1e3 * sigma
        figures[f"offset_worst_{name}_mv"] = 1e3 * float(numpy.max(numpy.abs(offsets[name])))
        figures[f"range_over_sigma_{name}"] = dac[name]["range"] / sigma

    table = offset_table(context, folder)
    codes = {name: best_code(table[name]) for _, name in BOOSTS}
    residuals = run_residuals(context, folder, codes)
    for _, name in BOOSTS:
        figures[f"fixed_seed_offset_{name}_mv"] = table[name]["offset_mv"]
        figures[f"fixed_seed_code_{name}"] = codes[name]
        figures[f"fixed_seed_predicted_{name}_mv"] = predicted_mv(table[name], codes[name])
        figures[f"fixed_seed_residual_{name}_mv"] = 1e3 * residuals[name]

    trimmed, _ = run_draw_residuals(context, folder)
    figures["draw_residual_worst_mv"] = 1e3 * float(numpy.max(numpy.abs(trimmed)))
    figures["draw_residual_within_pct"] = 100 * float(numpy.mean(numpy.abs(trimmed) <= RESIDUAL_BUDGET))
    return figures, table


MODES = (("long", "channel_long_ladder", 1), ("short", "channel_short_ladder", 0))
MAIN_CURSOR_MV = (75, 125)


def main_cursors(context):
    """Peak of the pulse response at the hold node in mV, for long mode and short mode."""
    peaks = {}
    for mode, channel, boost in MODES:
        _, response = frontend_pulse.pulse_response(context, channel, boost, name=f"pulse_{mode}")
        peaks[mode] = 1e3 * float(numpy.max(response))
    return peaks


BUDGETS = {
    "slice_load_ohm": ("ohm", "none, series R of the slice loads a side at 4 GHz"),
    "slice_load_ff": ("fF", "none, series C of four tracking track_holds with 28 strongarms"),
    "dc_gain_high": ("", "about 0.5 to 1.2"),
    "gain_4ghz_high": ("", ""),
    "peaking_high_db": ("dB", "8 to 11 dB at 4 GHz over DC"),
    "linear_range_high_mvpp": ("mV", "at least 350 mVppd, 1 dB"),
    "dc_gain_low": ("", "about 0.5 to 1.2"),
    "gain_4ghz_low": ("", ""),
    "peaking_low_db": ("dB", "3 to 5 dB"),
    "linear_range_low_mvpp": ("mV", "at least 350 mVppd, 1 dB"),
    "output_cm_v": ("V", "about 0.42 to 0.50 V"),
    "supply_current_ma": ("mA", "CTLE and bias"),
    "power_mw": ("mW", "about 1.3 mW at tt"),
    "startup_nbias_v": ("V", "the working NBIAS after a 2 us supply ramp"),
    "startup_current_ma": ("mA", "the working current after the ramp"),
}
BUDGETS["draw_residual_worst_mv"] = ("mV", f"none, high boost, each of the {MISMATCH_SAMPLES} draws trimmed from its own bit table")
BUDGETS["draw_residual_within_pct"] = ("%", f"none, draws left within {RESIDUAL_BUDGET * 1e3:g} mV")
for _name in ("high", "low"):
    BUDGETS.update({
        f"dac_step_{_name}_mv": ("mV", "about 4 mV"),
        f"dac_largest_step_{_name}_mv": ("mV", "monotonic"),
        f"dac_range_{_name}_mv": ("mV", f"at least {RANGE_OVER_SIGMA} sigma of the CTLE's own offset"),
        f"offset_sigma_{_name}_mv": ("mV", f"none, {MISMATCH_SAMPLES} draws over every CTLE and bias device"),
        f"offset_worst_{_name}_mv": ("mV", "none, for reference"),
        f"range_over_sigma_{_name}": ("", f"at least {RANGE_OVER_SIGMA}"),
        f"fixed_seed_offset_{_name}_mv": ("mV", "none, at code 0 with the lane's draw"),
        f"fixed_seed_code_{_name}": ("", "none, best code from the bit table"),
        f"fixed_seed_predicted_{_name}_mv": ("mV", "none, the bit table's sum at that code"),
        f"fixed_seed_residual_{_name}_mv": ("mV", f"at most {RESIDUAL_BUDGET * 1e3:g} mV each way, DC run at that code"),
    })


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, choices=sorted(kit.corners(crossed=True)))
    parser.add_argument("--folder", default=None)
    parser.add_argument("--main-cursor", action="store_true", help="run only the pulse responses of both modes")
    arguments = parser.parse_args()
    context = kit.Context.create(arguments.corner, arguments.folder, cell_names())
    folder = Path(arguments.folder or context.folder) / "ctle"
    if arguments.main_cursor:
        started = kit.cpu_seconds()
        print(f"corner {context.corner.name}, schematic, pulse response at the hold node, nominal devices")
        low, high = MAIN_CURSOR_MV
        for mode, value in main_cursors(context).items():
            print(f"main_cursor_{mode}_mv = {value:.1f} mV   (budget {low} to {high} mV)")
        print(f"cpu_s = {kit.cpu_seconds() - started:.0f}")
        return
    loads = "the slice loads' series RC" if real_loads_present() else f"{PLACEHOLDER_LOAD} a side"
    print(f"corner {context.corner.name}, schematic, AC runs loaded with {loads}, DC runs with {PLACEHOLDER_LOAD} a side")
    started = kit.cpu_seconds()
    figures, table = measure(context, folder)
    for name, value in figures.items():
        unit, budget = BUDGETS[name]
        print(f"{name} = {value:.4g} {unit}   (budget {budget or 'none, for reference'})")
    for _, name in BOOSTS:
        entry = table[name]
        print(f"offset_table {name}: offset_mv {entry['offset_mv']:.3f}, "
              f"bits {' '.join(f'{value:.3f}' for value in entry['bits'])}, "
              f"bits_negative {' '.join(f'{value:.3f}' for value in entry['bits_negative'])}")
    print(f"cpu_s = {kit.cpu_seconds() - started:.0f}")


if __name__ == "__main__":
    main()
