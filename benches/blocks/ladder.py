"""Ladder block run: center against the CTLE output common mode, tap spacing, current and kickback."""

import argparse
from pathlib import Path

import numpy

from simulation import kit
from benches.blocks import ctle

TAP_ORDER = ["m3", "m2", "m1", "r0", "p1", "p2", "p3"]
KICK_CHARGE = 2e-15
KICK_TAP = "p3"
SETTLE_AFTER = 250e-12


def tap_spacings(levels):
    """Differences between neighbouring taps, from REFM3 upwards; raises unless all seven rise."""
    missing = [tap for tap in TAP_ORDER if tap not in levels]
    if missing:
        raise ValueError(f"taps missing: {missing}")
    values = numpy.array([levels[tap] for tap in TAP_ORDER], dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("non-finite tap voltage")
    spacings = numpy.diff(values)
    if not numpy.all(spacings > 0):
        raise ValueError("taps do not rise from REFM3 to REFP3")
    return spacings


def kick_figures(time, deviation, kick_time, settle_after=SETTLE_AFTER):
    """Peak deviation of a tap after a charge kick, and what is left settle_after later."""
    time = numpy.asarray(time, dtype=float)
    deviation = numpy.asarray(deviation, dtype=float)
    if time.shape != deviation.shape or time.ndim != 1 or len(time) < 3:
        raise ValueError("need matching one-dimensional waveforms")
    if not (time[0] <= kick_time and kick_time + settle_after <= time[-1]):
        raise ValueError("waveform does not cover the kick and its settling window")
    after = time >= kick_time
    peak = float(numpy.max(numpy.abs(deviation[after])))
    left = float(abs(numpy.interp(kick_time + settle_after, time, deviation)))
    return peak, left


def run_levels(context, folder, code=0):
    deck = ctle.header_for(context) + context.netlist + ctle.bench(1, code) + """
.control
op
let ladder_center = v(r0)
let ctle_cm = (v(outp)+v(outn))/2
let ladder_current = -i(vladder)
let divider_current = -i(vterm)
print ladder_center ctle_cm ladder_current divider_current
""" + "\n".join(f"let tap_{tap} = v({tap})\nprint tap_{tap}" for tap in TAP_ORDER) + "\n.endc\n"
    names = ["ladder_center", "ctle_cm", "ladder_current", "divider_current"] + [f"tap_{tap}" for tap in TAP_ORDER]
    return kit.measures(kit.run(deck, folder, f"ladder_op_{code + 15}", 300, names))


def run_kick(context, folder):
    """A current pulse carrying KICK_CHARGE out of one tap, as a comparator's input pair pulls on it."""
    width = 20e-12
    start = 1e-9
    amplitude = KICK_CHARGE / width
    deck = ctle.header_for(context) + context.netlist + ctle.bench(1) + f"""
Ikick {KICK_TAP} 0 pulse(0 {amplitude} {start} 1p 1p {width - 1e-12} 1)
.control
tran 1p 2.5n
let relative = v({KICK_TAP}) - v(r0) - (v({KICK_TAP})[0] - v(r0)[0])
let absolute = v({KICK_TAP}) - v({KICK_TAP})[0]
wrdata kick.txt relative absolute
.endc
"""
    kit.run(deck, folder, "ladder_kick", 600)
    time, (relative, absolute) = kit.read_wrdata(Path(folder) / "kick.txt", 2)
    return kick_figures(time, relative, start), kick_figures(time, absolute, start)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, choices=sorted(kit.corners(crossed=True)))
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    context = kit.Context.create(arguments.corner, arguments.folder, ctle.cell_names())
    folder = Path(arguments.folder or context.folder) / "ladder"
    values = run_levels(context, folder)
    spacings = tap_spacings({tap: values[f"tap_{tap}"] for tap in TAP_ORDER})
    (peak, left), (peak_absolute, left_absolute) = run_kick(context, folder)
    vdd = context.corner.vdd
    print(f"corner {context.corner.name}, schematic, high boost, offset code 0")
    print(f"center_minus_ctle_cm = {1e3 * (values['ladder_center'] - values['ctle_cm']):.2f} mV   (budget within 10 mV)")
    trimmed = run_levels(context, folder, ctle.DAC_FULL_SCALE)
    print(f"center_minus_ctle_cm_full_scale = {1e3 * (trimmed['ladder_center'] - trimmed['ctle_cm']):.2f} mV"
          "   (budget within 10 mV, offset DAC at full scale)")
    print(f"ladder_center = {values['ladder_center']:.4f} V   (budget none, for reference)")
    print(f"tap_spacing_min = {1e3 * spacings.min():.2f} mV   (budget 20 mV)")
    print(f"tap_spacing_max = {1e3 * spacings.max():.2f} mV   (budget 20 mV)")
    print(f"ladder_current = {1e6 * values['ladder_current']:.1f} uA   (budget none, for reference)")
    print(f"divider_current = {1e6 * values['divider_current']:.1f} uA   (budget none, for reference)")
    power = vdd * (values["ladder_current"] + values["divider_current"])
    print(f"ladder_and_divider_power = {1e3 * power:.3f} mW   (budget about 0.2 mW at tt)")
    print(f"kick_peak = {1e3 * peak_absolute:.2f} mV   (budget none, {KICK_CHARGE * 1e15:.0f} fC out of REFP3)")
    print(f"kick_left_250ps = {1e3 * left:.2f} mV   (budget a small fraction of the 20 mV step, against REF0)")
    print(f"kick_left_250ps_absolute = {1e3 * left_absolute:.2f} mV   (budget none, common to every tap)")
    print(f"cpu_s = {kit.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
