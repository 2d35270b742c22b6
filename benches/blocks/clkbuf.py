"""Block run of the slice clock buffer."""

import argparse
from pathlib import Path

import numpy

from benches import lane_deck

from simulation import kit
from benches.blocks.qbuf import (COMPARATOR_CLOCK_FF, DETECTOR_INPUT_FF, EDGE, PERIOD, SOURCE_DELAY, SOURCE_OHMS,
                                 SWITCH_GATE_FF, MeasurementError, crossings, first_after)

LOAD_CELLS = ["track_hold", "strongarm"]
COMPARATORS = 7
INPUT_COMMON_MODE = 0.45
INPUT_SPLIT = 0.02
FINE_CENTER = 32
COARSE_CENTER = 4
DUTY_CENTER = 32

# periods 0-1 warm up, 2-3 run, 4-6 under HOLD, 7-8 run again; HOLD switches while CKIN is low
HOLD_FROM, HOLD_UNTIL = 4, 7
HOLD_SWITCH = 40e-12
PERIODS = 9
MEASURED = [2, 3, 7, 8]


def real_loads_present(folder=kit.ROOT / "lane"):
    return all(Path(folder, f"{name}.sp").is_file() for name in LOAD_CELLS)


def cell_names(real):
    return ["qbuf", "clkbuf"] + (LOAD_CELLS if real else [])


def loads(real):
    """One slice: a track-and-hold on CK/CKB and seven comparator clocks on CKCMP, or their assumed capacitance."""
    if not real:
        return [f"Cck ck 0 {{{SWITCH_GATE_FF}f*cap_scale}}", f"Cckb ckb 0 {{{SWITCH_GATE_FF}f*cap_scale}}",
                f"Ccmp ckcmp 0 {{{COMPARATOR_CLOCK_FF}f*cap_scale}}"]
    # The comparators evaluate at t = 0, so the inputs sit 20 mV apart to keep the operating point off the
    # latch's balance point, and a 1 Gohm leak sets the hold nodes while the switch is open.
    lines = [f"Vcm cm 0 {INPUT_COMMON_MODE}", f"Vinp in_p 0 {INPUT_COMMON_MODE + INPUT_SPLIT / 2}",
             f"Vinn in_n 0 {INPUT_COMMON_MODE - INPUT_SPLIT / 2}", "Xth in_p in_n holdp holdn ck ckb vdd 0 track_hold",
             "Rleak_holdp holdp in_p 1G", "Rleak_holdn holdn in_n 1G",
             "Cw_holdp holdp 0 {0.15f*cap_scale*wire_scale}", "Cw_holdn holdn 0 {0.15f*cap_scale*wire_scale}"]
    for index in range(COMPARATORS):
        lines += [f"Xcmp{index} holdp holdn cm cm ckcmp 0 0 0 0 0 0 0 outp{index} outn{index} vdd 0 strongarm",
                  f"Cw_outp{index} outp{index} 0 {{0.15f*cap_scale*wire_scale}}",
                  f"Cw_outn{index} outn{index} 0 {{0.15f*cap_scale*wire_scale}}"]
    return lines


def bench(real):
    """A qbuf at its center code drives the clkbuf under test from OUTP and a second clkbuf from OUTN."""
    width = PERIOD / 2 - EDGE
    hold_on, hold_off = HOLD_FROM * PERIOD + HOLD_SWITCH, HOLD_UNTIL * PERIOD + HOLD_SWITCH
    fine = [(FINE_CENTER >> bit) & 1 for bit in range(5, -1, -1)]
    coarse = [int(cell < COARSE_CENTER) for cell in range(7, -1, -1)]
    duty = [(DUTY_CENTER >> bit) & 1 for bit in range(5, -1, -1)]
    codes = " ".join("vdd" if bit else "0" for bit in fine + coarse + duty)
    lines = ["Vsupply vdd 0 {vdd}", "Vclock vdd_ck 0 {vdd}",
             f"Vclkp src_p 0 PULSE(0 {{vdd}} {SOURCE_DELAY * 1e12:.1f}p 25p 25p {width * 1e12:.1f}p 500p)",
             f"Vclkn src_n 0 PULSE({{vdd}} 0 {SOURCE_DELAY * 1e12:.1f}p 25p 25p {width * 1e12:.1f}p 500p)",
             f"Rclkp src_p inp {SOURCE_OHMS}", f"Rclkn src_n inn {SOURCE_OHMS}",
             f"Xq inp inn ckin ckin_b {codes} vdd 0 qbuf",
             f"Vhold hold 0 PWL(0 0 {hold_on * 1e12:.1f}p 0 {hold_on * 1e12 + 20:.1f}p {{vdd}} "
             f"{hold_off * 1e12:.1f}p {{vdd}} {hold_off * 1e12 + 20:.1f}p 0)",
             "Xdut ckin hold ck ckb ckcmp vdd_ck 0 clkbuf",
             "Xother ckin_b 0 other_ck other_ckb other_ckcmp vdd 0 clkbuf",
             f"Cdet ckin 0 {{{DETECTOR_INPUT_FF}f*cap_scale}}", f"Cdet_b ckin_b 0 {{{DETECTOR_INPUT_FF}f*cap_scale}}",
             f"Cother_ck other_ck 0 {{{SWITCH_GATE_FF}f*cap_scale}}",
             f"Cother_ckb other_ckb 0 {{{SWITCH_GATE_FF}f*cap_scale}}",
             f"Cother_cmp other_ckcmp 0 {{{COMPARATOR_CLOCK_FF}f*cap_scale}}"]
    for net in ("inp", "inn", "ckin", "ckin_b", "hold", "ck", "ckb", "ckcmp", "other_ck", "other_ckb", "other_ckcmp"):
        lines.append(f"Cw_{net} {net} 0 {{0.15f*cap_scale*wire_scale}}")
    return "\n".join(lines + loads(real)) + "\n"


def crossing_point(time, first, second, start, limit):
    """Time and voltage where two waves cross, first going down through second, within [start, start + limit)."""
    time = numpy.asarray(time, dtype=float)
    difference = numpy.asarray(first, dtype=float) - numpy.asarray(second, dtype=float)
    when = first_after(crossings(time, difference, 0.0, "fall"), start, limit)
    return when, float(numpy.interp(when, time, first))


def measure_edges(time, waves, vdd):
    """Figures from the CKIN, CK, CKB and CKCMP waves, worst over the measured periods."""
    ckin, ck, ckb, ckcmp = waves
    half, low = vdd / 2, 0.1 * vdd
    found = {name: [] for name in ("skew", "cross_v", "order", "margin", "delay_fall", "delay_rise", "overlap")}
    for period in MEASURED:
        start = period * PERIOD + SOURCE_DELAY
        input_fall = first_after(crossings(time, ckin, half, "fall"), start + PERIOD / 2, PERIOD / 2)
        input_rise = first_after(crossings(time, ckin, half, "rise"), start, PERIOD / 2)
        ck_fall = first_after(crossings(time, ck, half, "fall"), input_fall, PERIOD / 2)
        ck_rise = first_after(crossings(time, ck, half, "rise"), input_rise, PERIOD / 2)
        ckb_rise = first_after(crossings(time, ckb, half, "rise"), input_fall, PERIOD / 2)
        cmp_rise = first_after(crossings(time, ckcmp, half, "rise"), input_fall, PERIOD / 2)
        cmp_fall = first_after(crossings(time, ckcmp, half, "fall"), input_rise, PERIOD / 2)
        ck_off = first_after(crossings(time, ck, low, "fall"), input_fall, PERIOD / 2)
        cmp_start = first_after(crossings(time, ckcmp, low, "rise"), input_fall, PERIOD / 2)
        cross_at, cross_v = crossing_point(time, ck, ckb, input_fall, PERIOD / 2)
        found["skew"].append(ckb_rise - ck_fall)
        found["cross_v"].append(cross_v / vdd)
        found["order"].append(cmp_rise - ck_fall)
        found["margin"].append(cmp_start - ck_off)
        found["delay_fall"].append(ck_fall - input_fall)
        found["delay_rise"].append(ck_rise - input_rise)
        found["overlap"].append(ck_rise - cmp_fall)
    return {
        "ck_ckb_skew_ps": 1e12 * max(found["skew"], key=abs),
        "ck_ckb_cross_fraction": min(found["cross_v"], key=lambda value: abs(value - 0.5)),
        "ck_fall_to_ckcmp_rise_ps": 1e12 * min(found["order"]),
        "ck_off_to_ckcmp_start_ps": 1e12 * min(found["margin"]),
        "ckcmp_fall_to_ck_rise_ps": 1e12 * min(found["overlap"]),
        "ckin_to_ck_fall_ps": 1e12 * max(found["delay_fall"]),
        "ckin_to_ck_rise_ps": 1e12 * max(found["delay_rise"]),
    }


def measure_hold(time, waves, vdd):
    """While HOLD is high: CK peak, CKB dip and the CKCMP rising edges, one a period when it runs."""
    _, ck, ckb, ckcmp = waves
    start, stop = HOLD_FROM * PERIOD + HOLD_SWITCH + 60e-12, HOLD_UNTIL * PERIOD
    window = (time >= start) & (time < stop)
    if not numpy.any(window):
        raise MeasurementError("no samples inside the HOLD window")
    rises = crossings(time, ckcmp, vdd / 2, "rise")
    return {"hold_ck_peak_mv": 1e3 * float(numpy.max(ck[window])),
            "hold_ckb_dip_mv": 1e3 * (vdd - float(numpy.min(ckb[window]))),
            "hold_ckcmp_rises": float(numpy.count_nonzero((rises >= start) & (rises < stop)))}


def run_waves(context, folder, real, name="clkbuf"):
    """One run through the HOLD sequence; returns time, the CKIN, CK, CKB and CKCMP waves, and the log."""
    stop = PERIODS * PERIOD
    deck = "\n".join([f"* clkbuf bench, {context.corner.name}", context.deck_head(), lane_deck.OPTIONS, bench(real),
                      f".tran 1p {stop * 1e12:.0f}p 0 1p",
                      f".meas tran clock_current avg i(Vclock) from={2 * PERIOD * 1e12:.0f}p "
                      f"to={HOLD_FROM * PERIOD * 1e12:.0f}p",
                      ".control", "run", "wrdata clkbuf_waves.txt v(ckin) v(ck) v(ckb) v(ckcmp)", ".endc"])
    folder = Path(folder)
    log = kit.run(deck, folder, name, 1800, ["clock_current"])
    time, waves = kit.read_wrdata(folder / "clkbuf_waves.txt", 4)
    return time, waves, log


def simulate(context, folder, real):
    time, waves, log = run_waves(context, folder, real)
    results = measure_edges(time, waves, context.corner.vdd) | measure_hold(time, waves, context.corner.vdd)
    results["clkbuf_power_uw"] = -1e6 * kit.measures(log)["clock_current"] * context.corner.vdd
    return results


BUDGETS = {
    "ck_ckb_skew_ps": ("ps", "CKB rise after CK fall at mid-supply, close to 0"),
    "ck_ckb_cross_fraction": ("of VDD", "near 0.5"),
    "ck_fall_to_ckcmp_rise_ps": ("ps", ">= 0"),
    "ck_off_to_ckcmp_start_ps": ("ps", ">= 0, CK below 10 % before CKCMP above 10 %"),
    "ckcmp_fall_to_ck_rise_ps": ("ps", ">= 0, comparators reset before tracking"),
    "ckin_to_ck_fall_ps": ("ps", "for reference"),
    "ckin_to_ck_rise_ps": ("ps", "for reference"),
    "hold_ck_peak_mv": ("mV", "near 0, switch open"),
    "hold_ckb_dip_mv": ("mV", "near 0, switch open"),
    "hold_ckcmp_rises": ("", f"{HOLD_UNTIL - HOLD_FROM}, comparator clock keeps running"),
    "clkbuf_power_uw": ("uW", "about 1000 for both qbufs, four clkbufs, T/H and detector at tt"),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    real = real_loads_present()
    context = kit.Context.create(arguments.corner, arguments.folder, cell_names(real))
    folder = Path(arguments.folder or context.folder) / "clkbuf"
    load = "a real track_hold and seven strongarm clocks" if real else \
        f"{SWITCH_GATE_FF} fF on CK and CKB and {COMPARATOR_CLOCK_FF} fF on CKCMP (real cells not present)"
    print(f"corner {context.corner.name}, schematic, CKIN from a qbuf at fine {FINE_CENTER} coarse {COARSE_CENTER}, "
          f"loaded with {load}")
    for name, value in simulate(context, folder, real).items():
        unit, budget = BUDGETS[name]
        print(f"{name} = {value:.4g} {unit}   (budget {budget})")


if __name__ == "__main__":
    main()
