"""CTLE block run: gain and peaking at both boosts, linear range, common mode, offset DAC and current."""

import argparse
import math
import re
from pathlib import Path

import numpy

from simulation import kit

FRONT_END = ["rx_term", "bias", "ctle", "ref_ladder"]
LOAD_CELLS = ["track_hold", "strongarm"]
SLICES = 4
PLACEHOLDER_LOAD = "30f"
COMPRESSION_DB = 1.0
NYQUIST = 4e9
DAC_CODES = range(-15, 16)
MISMATCH_SIGMA = 10e-3
MISMATCH_SEED = 20261219
MISMATCH_SAMPLES = 40
MISMATCH_DEVICES = ["Nin_p", "Nin_n", "Ntail_p", "Ntail_n"]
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
    return f"""
Vctle vdd_ctle 0 {{vdd}}
Vterm vdd_term 0 {{vdd}}
Vladder vdd_ladder 0 {{vdd}}
Vsupply vdd 0 {{vdd}}
Xterm padp padn vcm vdd_term 0 rx_term
Xbias nbias vdd_ctle 0 bias
Xctle padp padn outp outn boost ofs4 ofs3 ofs2 ofs1 ofs0 nbias vdd_ctle 0 ctle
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
    """OFS0..OFS4 for a signed code: OFS4 is the sign (1 = negative), OFS3..OFS0 the magnitude."""
    if not isinstance(code, int) or not -15 <= code <= 15:
        raise ValueError(f"offset code {code!r} outside -15..15")
    magnitude = abs(code)
    return [(magnitude >> bit) & 1 for bit in range(4)] + [1 if code < 0 else 0]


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
        raise ValueError(f"need every code from -15 to 15, got {codes}")
    values = numpy.array([outputs[code] for code in codes], dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("non-finite DAC output")
    steps = numpy.diff(values)
    if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        raise ValueError("DAC output is not monotonic")
    zero = outputs[0]
    reach = min(abs(outputs[15] - zero), abs(outputs[-15] - zero))
    return {"step": abs(outputs[15] - outputs[-15]) / 30, "largest_step": float(numpy.max(numpy.abs(steps))),
            "range": reach, "positive_raises": outputs[15] > outputs[-15]}


def header_for(context, wire_scale=1.0):
    return f"ctle block run\n{context.header}.param wire_scale={wire_scale}\n"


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


def run_sweep(context, boost, folder, span=0.6, step=0.004):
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
Xctle padp padn outp outn vdd_ctle 0 0 0 0 0 nbias vdd_ctle 0 ctle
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


def with_mismatch(netlist, shifts):
    """The netlist with delvtrand (V) added to the named devices of the ctle subcircuit."""
    match = re.search(r"^\.subckt ctle\b.*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise ValueError("no ctle subcircuit in the netlist")
    body = match.group(0)
    for device, shift in shifts.items():
        body, count = re.subn(rf"^({device}\s.*?)(\s*\$.*)?$", rf"\1 delvtrand={shift:.6g}\2", body, count=1,
                              flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"{device} not in the ctle subcircuit")
    return netlist[:match.start()] + body + netlist[match.end():]


def run_offsets(context, folder, samples=MISMATCH_SAMPLES, seed=MISMATCH_SEED):
    """Output offset at both boosts for fixed-seed threshold shifts on the pair and the tails."""
    generator = numpy.random.default_rng(seed)
    offsets = {1: [], 0: []}
    for sample in range(samples):
        shifts = {device: generator.normal(0, MISMATCH_SIGMA) for device in MISMATCH_DEVICES}
        context_netlist = with_mismatch(context.netlist, shifts)
        deck = header_for(context) + context_netlist + bench(1, load=None) + f"""
.control
op
let offset_high = v(outp)-v(outn)
print offset_high
alter vboost dc = 0
op
let offset_low = v(outp)-v(outn)
print offset_low
.endc
"""
        values = kit.measures(kit.run(deck, folder, f"ctle_offset_{sample}", 300, ["offset_high", "offset_low"]))
        offsets[1].append(values["offset_high"])
        offsets[0].append(values["offset_low"])
    return {boost: numpy.array(values) for boost, values in offsets.items()}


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
    dac = dac_figures(run_dac(context, 1, folder, context.corner.vdd))
    if not dac["positive_raises"]:
        raise kit.SimulationError("offset DAC sign is inverted: positive codes lower OUTP-OUTN")
    figures["dac_step_mv"] = 1e3 * dac["step"]
    figures["dac_largest_step_mv"] = 1e3 * dac["largest_step"]
    figures["dac_range_mv"] = 1e3 * dac["range"]
    offsets = run_offsets(context, folder)
    for boost, name in ((1, "high"), (0, "low")):
        figures[f"offset_sigma_{name}_mv"] = 1e3 * float(numpy.std(offsets[boost]))
        figures[f"offset_worst_{name}_mv"] = 1e3 * float(numpy.max(numpy.abs(offsets[boost])))
    figures["offset_within_dac_pct"] = 100 * float(numpy.mean(numpy.abs(offsets[1]) <= dac["range"]))
    return figures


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
    "dac_step_mv": ("mV", "about 3 mV or less"),
    "dac_largest_step_mv": ("mV", "monotonic"),
    "dac_range_mv": ("mV", "at least +-40 mV"),
    "offset_sigma_high_mv": ("mV", f"about 24 mV, {MISMATCH_SAMPLES} samples of 10 mV on pair and tails"),
    "offset_worst_high_mv": ("mV", "none, for reference"),
    "offset_sigma_low_mv": ("mV", "none, for reference"),
    "offset_worst_low_mv": ("mV", "none, for reference"),
    "offset_within_dac_pct": ("%", "none, high-boost samples the DAC can cancel"),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, choices=sorted(kit.corners()))
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    context = kit.Context.create(arguments.corner, arguments.folder, cell_names())
    folder = Path(arguments.folder or context.folder) / "ctle"
    loads = "the slice loads' series RC" if real_loads_present() else f"{PLACEHOLDER_LOAD} a side"
    print(f"corner {context.corner.name}, schematic, AC runs loaded with {loads}, DC runs with {PLACEHOLDER_LOAD} a side")
    for name, value in measure(context, folder).items():
        unit, budget = BUDGETS[name]
        print(f"{name} = {value:.4g} {unit}   (budget {budget or 'none, for reference'})")


if __name__ == "__main__":
    main()
