"""The lane's clock path as a block deck: both qbufs, four clkbufs with their T/H switches, the detector."""

import numpy

from benches import lane_deck
from benches.blocks.qbuf import COMPARATOR_CLOCK_FF, MeasurementError, crossings, first_after
from lane import levels
from simulation import kit, mismatch

UI = 125e-12
PERIOD = 4 * UI
CELLS = ["qbuf", "clkbuf", "track_hold", "strongarm", "quad_detector"]
INPUT_COMMON_MODE = 0.45
INPUT_SPLIT = 0.02
WIRE = "{0.15f*cap_scale*wire_scale}"

# bench I clock falls at mid-rail here; slice k's turn-off follows about k UI later
FIRST_FALL = 300e-12
# detector comparator -> its pair's nets, trim code's position in dtrim, output and comparator clock
DETECTOR_COMPARATORS = {"xdetcmp": ("avgfp", "avgfn", 0, "det", "cmp0"),
                        "xdetcmpi": ("avgip", "avgin", 1, "deti", "cmp1"),
                        "xdetcmpq": ("avgqp", "avgqn", 2, "detq", "cmp2")}


def lane_paths(detector=True, comparator=True):
    """Bench instance -> (cell, lane path), so every device takes its lane mismatch."""
    paths = {"xqi": ("qbuf", "xlane.xqi"), "xqq": ("qbuf", "xlane.xqq")}
    for k in range(4):
        paths[f"xclk{k}"] = ("clkbuf", f"xlane.xs{k}.xclk")
        paths[f"xth{k}"] = ("track_hold", f"xlane.xs{k}.xth")
    if detector:
        paths["xdet"] = ("quad_detector", "xlane.xdet")
    if comparator:
        for name in DETECTOR_COMPARATORS:
            paths[name] = ("strongarm", f"xlane.{name}")
    return paths


def code_levels(fine, coarse_i, coarse_q, duty_i=32, duty_q=32):
    """Pin -> 0 or 1 for the bank controls: I on F, Q on 63 - F, coarse cells thermometer from cell 0, and
    each buffer's own duty code."""
    if not 0 <= fine <= 63 or not 0 <= coarse_i <= 8 or not 0 <= coarse_q <= 8:
        raise ValueError(f"codes out of range: F {fine}, coarse {coarse_i} and {coarse_q}")
    if not 0 <= duty_i <= 63 or not 0 <= duty_q <= 63:
        raise ValueError(f"duty codes out of range: {duty_i} and {duty_q}")
    value = {}
    for bit in range(6):
        value[f"finei{bit}"] = (fine >> bit) & 1
        value[f"fineq{bit}"] = ((63 - fine) >> bit) & 1
    for cell in range(8):
        value[f"coarsei{cell}"] = int(cell < coarse_i)
        value[f"coarseq{cell}"] = int(cell < coarse_q)
    for bit in range(6):
        value[f"dutyi{bit}"] = (duty_i >> bit) & 1
        value[f"dutyq{bit}"] = (duty_q >> bit) & 1
    return value


def code_sources(schedule, change_at):
    """PWL sources for the bank pins. schedule is a list of (F, coarse I, coarse Q) or (F, coarse I, coarse Q,
    D_I, D_Q), the duty codes 32 where left out; entry n takes over at change_at[n - 1], with a 10 ps ramp."""
    tables = [code_levels(*entry) for entry in schedule]
    lines = []
    for pin in tables[0]:
        points = [f"0 {{{tables[0][pin]}*vdd}}"]
        for index in range(1, len(schedule)):
            if tables[index][pin] != tables[index - 1][pin]:
                at = change_at[index - 1] * 1e12
                points += [f"{at:.1f}p {{{tables[index - 1][pin]}*vdd}}", f"{at + 10:.1f}p {{{tables[index][pin]}*vdd}}"]
        lines.append(f"V{pin} {pin} 0 PWL({' '.join(points)})")
    return lines


def duty_pins(buffer):
    return [f"duty{buffer}{bit}" for bit in range(5, -1, -1)]


def bank_pins(buffer):
    return ([f"fine{buffer}{bit}" for bit in range(5, -1, -1)] + [f"coarse{buffer}{cell}" for cell in range(7, -1, -1)]
            + duty_pins(buffer))


def deck(skew_s, schedule, change_at=(), detector=True, comparator=True, comparator_clock_ff=COMPARATOR_CLOCK_FF,
         detcal=0, dtrim=0, external_codes=False, detfast=0, chop=0, detclr=0, external_detector=False, duty=(32, 32),
         external_duty=False):
    """Netlist body: bench clocks with I-to-Q skew (Q late for a positive skew), the clock path and its loads.

    The T/H inputs sit at the CTLE's common mode, 20 mV apart. Comparator clock pins are a capacitance,
    except the three detector comparators on slices 0 to 2. dtrim is one code for all three comparators
    or a (fine, duty I, duty Q) triple. With external_codes the bank pins and DETFAST are left for the
    caller to drive, and with external_detector DETCLR and CHOP too; otherwise detfast, chop and detclr
    (0 or 1) hold them. The duty pins then hold the codes in duty (D_I, D_Q), unless external_duty leaves
    them to the caller too."""
    lines = ["Vsupply vdd 0 {vdd}", "Vqbuf vdd_q 0 {vdd}", "Vclock vdd_ck 0 {vdd}", "Vdetector vdd_det 0 {vdd}",
             "Vhold hold 0 0", f"Vcm cm 0 {INPUT_COMMON_MODE}",
             f"Vinp in_p 0 {INPUT_COMMON_MODE + INPUT_SPLIT / 2}", f"Vinn in_n 0 {INPUT_COMMON_MODE - INPUT_SPLIT / 2}"]
    lines += lane_deck.clock_pair("i", "ckip", "ckin", FIRST_FALL)
    lines += lane_deck.clock_pair("q", "ckqp", "ckqn", FIRST_FALL + UI + skew_s)
    if not external_codes:
        lines += code_sources(list(schedule), list(change_at))
    elif not external_duty:
        held = code_levels(32, 4, 4, *duty)
        lines += [f"V{pin} {pin} 0 {{{held[pin]}*vdd}}" for pin in duty_pins("i") + duty_pins("q")]
    lines.append(f"xqi ckip ckin clki clkib {' '.join(bank_pins('i'))} vdd_q 0 qbuf")
    lines.append(f"xqq ckqp ckqn clkq clkqb {' '.join(bank_pins('q'))} vdd_q 0 qbuf")
    nets = ["ckip", "ckin", "ckqp", "ckqn", "hold"] + bank_pins("i") + bank_pins("q")
    for k, phase in enumerate(["clki", "clkq", "clkib", "clkqb"]):
        lines += [f"xclk{k} {phase} hold ck{k} ckb{k} cmp{k} vdd_ck 0 clkbuf",
                  f"xth{k} in_p in_n holdp{k} holdn{k} ck{k} ckb{k} vdd 0 track_hold",
                  f"Rleak_p{k} holdp{k} in_p 1G", f"Rleak_n{k} holdn{k} in_n 1G",
                  f"Ccmp{k} cmp{k} 0 {{{comparator_clock_ff}f*cap_scale}}",
                  f"Rtap{k} ck{k} tap{k} {{{levels.TAP_WIRE_OHM}*res_scale}}"]
        nets += [phase, f"ck{k}", f"ckb{k}", f"cmp{k}", f"holdp{k}", f"holdn{k}", f"tap{k}"]
    if detector:
        lines += [f"Vdetcal detcal 0 {{{detcal}*vdd}}",
                  "xdet tap0 tap2 tap1 tap3 detclr chop detcal detfast avgfp avgfn avgip avgin avgqp avgqn avgcm",
                  "+ togi togq togib togqb vdd_det 0 quad_detector"]
        lines += [f"Cflop_tog{slot} tog{slot} 0 {{{levels.FLOP_INPUT_FF}f*cap_scale}}" for slot in ("i", "q", "ib", "qb")]
        if not external_codes:
            lines.append(f"Vdetfast detfast 0 {{{detfast}*vdd}}")
        if not external_detector:
            lines += [f"Vchop chop 0 {{{chop}*vdd}}", f"Vdetclr detclr 0 {{{detclr}*vdd}}"]
        nets += ["detcal", "detfast", "detclr", "chop", "avgfp", "avgfn", "avgip", "avgin", "avgqp", "avgqn", "avgcm",
                 "togi", "togq", "togib", "togqb"]
        if comparator:
            codes = tuple(dtrim) if isinstance(dtrim, (tuple, list)) else (dtrim,) * 3
            if len(codes) != 3:
                raise ValueError(f"dtrim takes one code or three, not {len(codes)}")
            for name, (positive, negative, index, out, clock) in DETECTOR_COMPARATORS.items():
                code = codes[index]
                trim = [(abs(code) >> bit) & 1 for bit in range(4, -1, -1)]
                pins = ["vdd" if code > 0 else "0"] + ["vdd" if bit else "0" for bit in trim]
                lines += [f"{name} {positive} {negative} avgcm avgcm {clock} 0 {' '.join(pins)} {out} {out}n vdd_det 0 strongarm",
                          f"Cflop_{out} {out} 0 {{{levels.FLOP_INPUT_FF}f*cap_scale}}"]
                nets += [out, f"{out}n"]
    else:
        lines += [f"Cdet{k} tap{k} 0 {{1.0f*cap_scale}}" for k in range(4)]
    lines += [f"Cw_{net} {net} 0 {WIRE}" for net in nets]
    return lines


def deck_text(context, title, body, stop_s, save, step_s=1e-12, start_s=0.0, alters=(), measures=(), wire_scale=None,
              save_only=False):
    """A whole deck: header, cells, body, mismatch alters, transient and a wrdata of the saved vectors.

    With save_only ngspice keeps no other vector, which the measures must then not need."""
    vectors = " ".join(f"v({node})" for node in save)
    control = [".control", *alters, "run", f"wrdata waves.txt {vectors}", ".endc"]
    kept = [f".save {vectors}"] if save_only else []
    return "\n".join([f"* {title}, {context.corner.name}", context.deck_head(wire_scale), lane_deck.OPTIONS,
                      *body, f".tran {step_s * 1e12:g}p {stop_s * 1e12:.0f}p {start_s * 1e12:.0f}p {step_s * 1e12:g}p",
                      *kept, *measures, *control]) + "\n"


def cell_context(context):
    """The context with the clock path's cells, whatever the caller built it with."""
    if context.from_signoff:
        return context
    return kit.Context(context.corner, context.header, kit.cell_netlist(CELLS), context.folder, False, context.wire_scale)


def alters(context, detector=True, comparator=True, seed=None):
    return mismatch.alter_lines(context.netlist, lane_paths(detector, comparator), seed=seed)


def turn_off_times(time, wave, vdd, start, stop):
    """Mid-rail falling crossings of a switch clock within [start, stop)."""
    edges = crossings(time, wave, vdd / 2, "fall")
    found = edges[(edges >= start) & (edges < stop)]
    if found.size == 0:
        raise MeasurementError(f"no switch turn-off between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    return found


def spacings(turn_offs):
    """Four lists of turn-off instants (slices 0 to 3) -> per period, the four spacings I-Q, Q-Ib, Ib-Qb, Qb-I.

    Period n is the one whose slice 0 turn-off is the nth; each later slice takes its first turn-off after it."""
    rows = []
    for index, first in enumerate(turn_offs[0][:-1]):
        following = turn_offs[0][index + 1]
        instants = [first]
        for k in (1, 2, 3):
            instants.append(first_after(turn_offs[k], instants[-1], PERIOD))
        instants.append(following)
        if instants[-1] <= instants[-2]:
            raise MeasurementError("slice 3 turns off after the next slice 0 turn-off")
        rows.append(numpy.diff(instants))
    if not rows:
        raise MeasurementError("need two slice 0 turn-offs for a period")
    return numpy.array(rows)
