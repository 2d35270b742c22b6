"""StrongARM sizing: input flavour and tail against delay and trim gain, then the trim bank's linearity."""

import argparse
import dataclasses
import time

from simulation import kit
from benches.blocks.strongarm import COMMON_MODES, bisect, code_pins, code_value

FOLDER = str(kit.ROOT / "build" / "sizing" / "strongarm")


@dataclasses.dataclass(frozen=True)
class Sizes:
    input_model: str = "nmos_slvt"
    input_fins: int = 4
    tail_model: str = "nmos_slvt"
    tail_fins: int = 16
    latch_fins: int = 4
    fixed_ff: float = 2.0
    caps_ff: tuple = (0.1738, 0.2856, 0.4743, 0.8505, 1.5955)
    home_ratio: float = 1.45
    bit_fins: tuple = (2, 2, 3, 6, 11)
    sign_fins: tuple = (3, 4, 6, 11, 21)
    home_fins: tuple = (9, 12, 18, 33, 63)
    sign_decap_ff: float = 4.0


def device(name, drain, gate, source, bulk, model, fins):
    return (f"{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} asej={{{fins}*1.19e-15}} "
            f"adej={{{fins}*1.19e-15}} psej={{{fins}*27e-9+88e-9}} pdej={{{fins}*27e-9+88e-9}}")


def netlist(sizes, name="strongarm"):
    """The topology of lane/strongarm.sp with the sizes as parameters."""
    s = sizes
    lines = [f".subckt {name} INP INN REFP REFN CLK CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VDD VSS",
             device("Ntail", "TAIL", "CLK", "VSS", "VSS", s.tail_model, s.tail_fins),
             device("Nsp", "DP", "INP", "TAIL", "VSS", s.input_model, s.input_fins),
             device("Nrn", "DP", "REFN", "TAIL", "VSS", s.input_model, s.input_fins),
             device("Nsn", "DN", "INN", "TAIL", "VSS", s.input_model, s.input_fins),
             device("Nrp", "DN", "REFP", "TAIL", "VSS", s.input_model, s.input_fins),
             device("Nlatp", "XN", "XP", "DP", "VSS", "nmos_lvt", s.latch_fins),
             device("Nlatn", "XP", "XN", "DN", "VSS", "nmos_lvt", s.latch_fins),
             device("Nlatpp", "XN", "XP", "VDD", "VDD", "pmos_lvt", 2),
             device("Nlatpn", "XP", "XN", "VDD", "VDD", "pmos_lvt", 2)]
    lines += [device(f"Nrst{node.lower()}", node, "CLK", "VDD", "VDD", "pmos_lvt", 2) for node in ("XP", "XN", "DP", "DN")]
    lines.append(device("Nrsteq", "DP", "CLK", "DN", "VDD", "pmos_lvt", 1))
    lines += [device("Nbufxpp", "SETN", "XP", "VDD", "VDD", "pmos_lvt", 1),
              device("Nbufxpn", "SETN", "XP", "VSS", "VSS", "nmos_lvt", 1),
              device("Nbufxnp", "SETP", "XN", "VDD", "VDD", "pmos_lvt", 1),
              device("Nbufxnn", "SETP", "XN", "VSS", "VSS", "nmos_lvt", 1),
              device("Nnorp1", "MP", "SETN", "VDD", "VDD", "pmos_lvt", 2),
              device("Nnorp2", "OUTP", "OUTN", "MP", "VDD", "pmos_lvt", 2),
              device("Nnorn1", "OUTP", "SETN", "VSS", "VSS", "nmos_lvt", 1),
              device("Nnorn2", "OUTP", "OUTN", "VSS", "VSS", "nmos_lvt", 1),
              device("Nnorp3", "MN", "SETP", "VDD", "VDD", "pmos_lvt", 2),
              device("Nnorp4", "OUTN", "OUTP", "MN", "VDD", "pmos_lvt", 2),
              device("Nnorn3", "OUTN", "SETP", "VSS", "VSS", "nmos_lvt", 1),
              device("Nnorn4", "OUTN", "OUTP", "VSS", "VSS", "nmos_lvt", 1),
              device("Ncalbp", "CALB", "CAL", "VDD", "VDD", "pmos_lvt", 1),
              device("Ncalbn", "CALB", "CAL", "VSS", "VSS", "nmos_lvt", 1),
              device("Ncalnp", "INP", "CAL", "REFP", "VSS", "nmos_slvt", 1),
              device("Ncalpp", "INP", "CALB", "REFP", "VDD", "pmos_slvt", 1),
              device("Ncalnn", "INN", "CAL", "REFN", "VSS", "nmos_slvt", 1),
              device("Ncalpn", "INN", "CALB", "REFN", "VDD", "pmos_slvt", 1),
              device("Nsignbp", "SIGNB", "TRIM5", "VDD", "VDD", "pmos_lvt", 1),
              device("Nsignbn", "SIGNB", "TRIM5", "VSS", "VSS", "nmos_lvt", 1),
              device("Nsignp", "SIGN", "SIGNB", "VDD", "VDD", "pmos_lvt", 1),
              device("Nsignn", "SIGN", "SIGNB", "VSS", "VSS", "nmos_lvt", 1),
              f"Cdec_sign SIGN VSS {{{s.sign_decap_ff:g}f*cap_scale}}",
              f"Cdec_signb SIGNB VSS {{{s.sign_decap_ff:g}f*cap_scale}}"]
    nets = ["TAIL", "DP", "DN", "XP", "XN", "SETP", "SETN", "MP", "MN", "CALB", "SIGNB", "SIGN"]
    if s.fixed_ff:
        lines += [f"Cfixp DP VSS {{{s.fixed_ff:g}f*cap_scale}}", f"Cfixn DN VSS {{{s.fixed_ff:g}f*cap_scale}}"]
    for bit in range(5):
        extra, home = s.caps_ff[bit], s.caps_ff[bit] * s.home_ratio
        lines += [device(f"Nbit{bit}p", f"B{bit}B", f"TRIM{bit}", "VDD", "VDD", "pmos_lvt", 1),
                  device(f"Nbit{bit}n", f"B{bit}B", f"TRIM{bit}", "VSS", "VSS", "nmos_lvt", 1),
                  device(f"Nextp{bit}", f"XBP{bit}", f"B{bit}B", f"GP{bit}", "VDD", "pmos_slvt", s.bit_fins[bit]),
                  device(f"Nsgp{bit}", f"GP{bit}", "SIGNB", "VDD", "VDD", "pmos_slvt", s.sign_fins[bit]),
                  device(f"Nextn{bit}", f"XBN{bit}", f"B{bit}B", f"GN{bit}", "VDD", "pmos_slvt", s.bit_fins[bit]),
                  device(f"Nsgn{bit}", f"GN{bit}", "SIGN", "VDD", "VDD", "pmos_slvt", s.sign_fins[bit]),
                  f"Cextp{bit} DP XBP{bit} {{{extra:.4g}f*cap_scale}}",
                  f"Cextn{bit} DN XBN{bit} {{{extra:.4g}f*cap_scale}}",
                  device(f"Nhomep{bit}a", f"HBP{bit}", f"TRIM{bit}", "VDD", "VDD", "pmos_slvt", s.home_fins[bit]),
                  device(f"Nhomep{bit}b", f"HBP{bit}", "SIGNB", "VDD", "VDD", "pmos_slvt", s.home_fins[bit]),
                  device(f"Nhomen{bit}a", f"HBN{bit}", f"TRIM{bit}", "VDD", "VDD", "pmos_slvt", s.home_fins[bit]),
                  device(f"Nhomen{bit}b", f"HBN{bit}", "SIGN", "VDD", "VDD", "pmos_slvt", s.home_fins[bit]),
                  f"Chomep{bit} DP HBP{bit} {{{home:.4g}f*cap_scale}}",
                  f"Chomen{bit} DN HBN{bit} {{{home:.4g}f*cap_scale}}"]
        nets += [f"B{bit}B", f"XBP{bit}", f"XBN{bit}", f"GP{bit}", f"GN{bit}", f"HBP{bit}", f"HBN{bit}"]
        lines += [f"Rkeep_{net.lower()}{bit} {net}{bit} VDD {{1g*res_scale}}" for net in ("XBP", "XBN", "GP", "GN", "HBP", "HBN")]
    lines += [f"Cw_{net.lower()} {net} VSS {{0.15f*cap_scale*wire_scale}}" for net in nets]
    lines += [f".ends {name}"]
    return "\n".join(lines) + "\n"


def deck_head(corner):
    return kit.header(corner) + ".param wire_scale=1\n"


def thresholds(corner, cell, codes, tag, steps=11, span_mv=60.0):
    """Thresholds in mV for the codes, stiff inputs, one firing a run, brackets around 3 mV a code."""

    common = COMMON_MODES[corner.name]

    def decide(points):
        lines = ["strongarm sizing thresholds", deck_head(corner), cell, "Vdd VDD 0 {vdd}",
                 "Vclk CLKS 0 PULSE(0 {vdd} 50p 20p 20p 230p 500p)", "Rclk CLKS CLK 100",
                 f"Vrp REFP 0 {common}", f"Vrn REFN 0 {common}"]
        for index, (code, point) in enumerate(zip(codes, points)):
            pins = " ".join("VDD" if level else "0" for level in code_pins(code))
            volts = point / 1000
            lines += [f"Vp{index} INP{index} 0 {common + volts / 2}",
                      f"Vn{index} INN{index} 0 {common - volts / 2}",
                      f"X{index} INP{index} INN{index} REFP REFN CLK 0 {pins} OUTP{index} OUTN{index} VDD 0 strongarm",
                      f"Cop{index} OUTP{index} 0 1f", f"Con{index} OUTN{index} 0 1f",
                      f".meas tran out{index} FIND v(OUTP{index}) AT=290p"]
        lines += [".tran 1p 300p"]
        log = kit.run("\n".join(lines), FOLDER, f"thresholds_{tag}", 600,
                      expect=[f"out{index}" for index in range(len(codes))])
        values = kit.measures(log)
        return [values[f"out{index}"] > corner.vdd / 2 for index in range(len(codes))]

    centers = [3.0 * code_value(code) for code in codes]
    return bisect(decide, [center - span_mv for center in centers], [center + span_mv for center in centers], steps)


def delay_ps(corner, cell, offset_mv, tag):
    """CLK to the later SR output at VDD/2, input 1 mV past the threshold, the latch flipping."""
    high, low = (offset_mv + 1) / 1000, (offset_mv - 1) / 1000
    common = COMMON_MODES[corner.name]
    lines = ["strongarm sizing delay", deck_head(corner), cell, "Vdd VDD 0 {vdd}",
             "Vclk CLKS 0 PULSE(0 {vdd} 100p 20p 20p 230p 500p)", "Rclk CLKS CLK 100",
             f"Vrp REFP 0 {common}", f"Vrn REFN 0 {common}",
             f"Vp INP 0 PWL(0 {common + high / 2} 500p {common + high / 2} 520p {common + low / 2})",
             f"Vn INN 0 PWL(0 {common - high / 2} 500p {common - high / 2} 520p {common - low / 2})",
             "X1 INP INN REFP REFN CLK 0 VDD 0 0 0 0 0 OUTP OUTN VDD 0 strongarm", "Cop OUTP 0 1f", "Con OUTN 0 1f",
             ".meas tran clk WHEN v(CLK)={vdd/2} RISE=2",
             ".meas tran outp WHEN v(OUTP)={vdd/2} FALL=1 FROM=600p",
             ".meas tran outn WHEN v(OUTN)={vdd/2} RISE=1 FROM=600p", ".tran 0.5p 1000p"]
    values = kit.measures(kit.run("\n".join(lines), FOLDER, f"delay_{tag}", 600, expect=["clk", "outp", "outn"]))
    return (max(values["outp"], values["outn"]) - values["clk"]) * 1e12


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--quick", action="store_true", help="chosen sizes only")
    args = parser.parse_args()
    corners = kit.corners()
    tt, slow = corners["tt"], corners["ss_hot"]
    start = time.time()
    chosen = Sizes()

    # Input flavour and tail: delay at ss_hot against trim gain at tt
    if not args.quick:
        print("input   tail        delay_ss_hot_ps  lsb_tt_mv")
        for input_model, tail_model, tail_fins in [("nmos_lvt", "nmos_lvt", 8), ("nmos_slvt", "nmos_slvt", 16)]:
            sizes = dataclasses.replace(chosen, input_model=input_model, tail_model=tail_model, tail_fins=tail_fins)
            cell = netlist(sizes)
            zero, one = thresholds(tt, cell, ["+0", "+1"], f"flavour_{tail_fins}")
            slow_zero, = thresholds(slow, cell, ["+0"], f"flavour_slow_{tail_fins}")
            delay = delay_ps(slow, cell, slow_zero, f"flavour_{tail_fins}")
            print(f"{input_model[5:]:7s} {tail_model[5:]:5s} {tail_fins:3d}   {delay:8.1f}         {one - zero:6.2f}")

    # Home-to-extra ratio: LSB at the bottom and top of the code range
    if not args.quick:
        print("home_ratio  lsb_bottom_mv  lsb_top_mv  top_over_bottom")
        for ratio in (1.0, chosen.home_ratio):
            cell = netlist(dataclasses.replace(chosen, home_ratio=ratio))
            zero, one, thirty, top = thresholds(tt, cell, ["+0", "+1", "+30", "+31"], f"ratio_{ratio}")
            print(f"{ratio:8.2f}    {one - zero:8.2f}       {top - thirty:8.2f}    {(top - thirty) / (one - zero):8.2f}")

    # Chosen sizes
    print("chosen sizes:")
    print(f"  inputs {chosen.input_model} {chosen.input_fins} fins, tail {chosen.tail_model} {chosen.tail_fins} fins: "
          "the low threshold keeps overdrive at a 0.42 V common mode, so the trim stays linear")
    print(f"  fixed {chosen.fixed_ff} fF a side: sets the trim step below 3 mV at ss_hot and costs delay")
    print(f"  trim capacitors {chosen.caps_ff} fF, home ratio {chosen.home_ratio}: "
          "a home capacitor larger than the extra one cancels the bank's compression")
    print(f"  home switch fins {chosen.home_fins}: a bouncing bottom plate split codes +0 and -0")
    print(f"elapsed {time.time() - start:.0f} s")


if __name__ == "__main__":
    main()
