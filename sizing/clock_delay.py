"""Delay tables for the clock path, swept in ngspice."""

import argparse
import math
import re
import tempfile
from pathlib import Path

from simulation import kit

FINS = [4, 8, 16, 32, 57]
LOADS_FF = [5, 20, 60]
P_TO_N = 64 / 57

DRIVER_N, DRIVER_P = 57, 64
RESTORE_N, RESTORE_P = 6, 7
# fixed load of one tuned node at the center code: off switches, four coarse cells, wire and the next gate
CENTER_LOAD_FF = 45.0
STEP_FF = 4.0
SWITCH_FINS = 16

WIRE_FF = 0.15
# drain of the 1-fin plate tie, charged 0 to VDD (tt, ss_hot and ff_cold within 0.001 fF)
TIE_FF = 0.06
RELATIVE_STEP_TARGET_PS = 0.45
RATIO_TARGET = 0.43
FINE_CODES = 63
COARSE_CELLS = 8

# (name, units, tuned nodes, switch fins, capacitor name in lane/qbuf.sp)
BANK = [("bit 0", 1, 1, 1, "Cf2p0"), ("bit 1", 2, 2, 1, "Cf1p1"), ("bit 2", 4, 2, 2, "Cf1p2"),
        ("bit 3", 8, 2, 4, "Cf1p3"), ("bit 4", 16, 2, 8, "Cf1p4"), ("bit 5", 32, 2, 16, "Cf1p5"),
        ("coarse", 27, 2, 14, "Cc1p0")]


def device(name, drain, gate, source, model, fins):
    bulk = "vdd" if model.startswith("pmos") else "0"
    return (f"{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} asej={{{fins}*1.19e-15}} "
            f"adej={{{fins}*1.19e-15}} psej={{{fins}*27e-9+88e-9}} pdej={{{fins}*27e-9+88e-9}}")


def inverter(name, node_in, node_out, fins_n, fins_p):
    return [device(f"N{name}p", node_out, node_in, "vdd", "pmos_lvt", fins_p),
            device(f"N{name}n", node_out, node_in, "0", "nmos_lvt", fins_n)]


def delay_deck(corner):
    """Each inverter is driven by a copy of itself, so the input edge is its own."""
    lines = [f"* inverter delay sweep, {corner.name}", kit.header(corner), ".param wire_scale=1",
             "Vdd vdd 0 {vdd}", "Vin src 0 PULSE(0 {vdd} 100p 25p 25p 225p 500p)", "Rin src in 200"]
    measures = []
    for fins in FINS:
        fins_p = round(fins * P_TO_N)
        for load in LOADS_FF:
            tag = f"f{fins}l{load}"
            lines += inverter(f"a{tag}", "in", f"a{tag}", fins, fins_p)
            lines += inverter(f"b{tag}", f"a{tag}", f"y{tag}", fins, fins_p)
            lines.append(f"Cl{tag} y{tag} 0 {load}f")
            measures += [f".meas tran r{tag} trig v(a{tag}) val={{vdd/2}} fall=2 targ v(y{tag}) val={{vdd/2}} rise=2",
                         f".meas tran f{tag} trig v(a{tag}) val={{vdd/2}} rise=2 targ v(y{tag}) val={{vdd/2}} fall=2"]
    return "\n".join(lines + [".tran 1p 1.2n 0 1p"] + measures), [m.split()[2] for m in measures]


def chain(tag, load_ff, switch=None):
    """The qbuf chain: two drivers with a tuned node after each, then the restoring stages."""
    lines = inverter(f"d1{tag}", "in", f"t1{tag}", DRIVER_N, DRIVER_P)
    lines += inverter(f"d2{tag}", f"t1{tag}", f"t2{tag}", DRIVER_N, DRIVER_P)
    lines += inverter(f"r{tag}", f"t2{tag}", f"m{tag}", RESTORE_N, RESTORE_P)
    lines += inverter(f"o{tag}", f"m{tag}", f"y{tag}", RESTORE_N, RESTORE_P)
    lines += [f"Ct1{tag} t1{tag} 0 {{{load_ff}f*cap_scale}}", f"Ct2{tag} t2{tag} 0 {{{load_ff}f*cap_scale}}",
              f"Cy{tag} y{tag} 0 3f"]
    if switch is not None:
        gate_n, gate_p = ("vdd", "0") if switch else ("0", "vdd")
        for node in ("t1", "t2"):
            lines += [device(f"Ns{node}{tag}n", f"{node}{tag}", gate_n, f"s{node}{tag}", "nmos_slvt", SWITCH_FINS),
                      device(f"Ns{node}{tag}p", f"{node}{tag}", gate_p, f"s{node}{tag}", "pmos_slvt", SWITCH_FINS)]
    return lines


def tuned_deck(corner):
    lines = [f"* tuned node sweep, {corner.name}", kit.header(corner), ".param wire_scale=1",
             "Vdd vdd 0 {vdd}", "Vin src 0 PULSE(0 {vdd} 100p 25p 25p 225p 500p)", "Rin src in 200"]
    cases = {"base": (CENTER_LOAD_FF, None), "step": (CENTER_LOAD_FF + STEP_FF, None),
             "off": (CENTER_LOAD_FF, False), "on": (CENTER_LOAD_FF, True)}
    measures = []
    for tag, (load, switch) in cases.items():
        lines += chain(tag, load, switch)
        measures += [f".meas tran r{tag} trig v(in) val={{vdd/2}} rise=2 targ v(y{tag}) val={{vdd/2}} rise=2",
                     f".meas tran f{tag} trig v(in) val={{vdd/2}} fall=2 targ v(y{tag}) val={{vdd/2}} fall=2"]
    return "\n".join(lines + [".tran 1p 1.2n 0 1p"] + measures), [m.split()[2] for m in measures]


def run(deck_and_names, folder, name):
    deck, names = deck_and_names
    return kit.measures(kit.run(deck, folder, name, 900, names))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    folder = Path(arguments.folder or tempfile.mkdtemp(prefix="clock_delay_"))
    corners = kit.corners()

    print(f"inverter delay, rise/fall in ps, lvt, p fins = n fins x {DRIVER_P}/{DRIVER_N}, schematic")
    print("corner   n fins " + " ".join(f"{load:>13d}fF" for load in LOADS_FF))
    tuned = {}
    for name, corner in corners.items():
        values = run(delay_deck(corner), folder, f"inverters_{name}")
        for fins in FINS:
            cells = [f"{values[f'rf{fins}l{load}'] * 1e12:7.1f}/{values[f'ff{fins}l{load}'] * 1e12:<7.1f}"
                     for load in LOADS_FF]
            print(f"{name:8} {fins:6d} " + " ".join(cells))
        tuned[name] = run(tuned_deck(corner), folder, f"tuned_{name}")

    print(f"\ntuned nodes, {DRIVER_N}/{DRIVER_P}-fin drivers, {CENTER_LOAD_FF:g} fF on each node, schematic")
    per_ff, switch_ff = {}, {}
    for name, values in tuned.items():
        rise = (values["rstep"] - values["rbase"]) / STEP_FF
        fall = (values["fstep"] - values["fbase"]) / STEP_FF
        per_ff[name] = (rise + fall) / 2 * 1e12
        switch = ((values["ron"] - values["roff"]) + (values["fon"] - values["foff"])) / 2
        switch_ff[name] = switch / ((rise + fall) / 2) / SWITCH_FINS
        print(f"delay_per_ff_{name} = {per_ff[name]:.4f} ps/fF   (same fF on both nodes, rise {rise * 1e12:.4f}, "
              f"fall {fall * 1e12:.4f})")
        print(f"switch_cap_per_fin_{name} = {switch_ff[name]:.3f} fF   (transmission gate turned on, no capacitor)")

    slow, fast = per_ff["ss_hot"], per_ff["ff_cold"]
    parasitic = switch_ff["tt"]
    unit = RELATIVE_STEP_TARGET_PS / 2 / slow
    coarse_units = math.floor(RATIO_TARGET * FINE_CODES)
    print(f"\nunit_per_node = {unit:.3f} fF   (relative step {RELATIVE_STEP_TARGET_PS} ps at ss_hot, "
          f"I and Q each move half of it)")
    print(f"slow_to_fast_ratio = {slow / fast:.2f}   (delay per fF, ss_hot over ff_cold)")
    print(f"coarse_units = {coarse_units}   (coarse step {coarse_units}/{FINE_CODES} = "
          f"{coarse_units / FINE_CODES:.3f} of the fine range, under 0.45)")
    reach = fast * unit * (FINE_CODES + COARSE_CELLS * coarse_units)
    print(f"predicted_range_ff_cold = {reach:.1f} ps   (relative, each way, needs 20)")
    print(f"bank capacitor per tuned node: units less the {WIRE_FF} fF switch-node wire, the switch's own load "
          f"and the {TIE_FF} fF plate tie,")
    print("against the value in lane/qbuf.sp, which the block run trimmed")
    placed = cell_capacitors()
    for name, units, nodes, fins, instance in BANK:
        derived = units * unit * 2 / nodes - WIRE_FF - fins * parasitic - TIE_FF
        print(f"  {name:6}: {units:2d} unit{'s' if units > 1 else ' '} on {nodes} node{'s' if nodes > 1 else ' '}, "
              f"{fins:2d} fin{'s' if fins > 1 else ' '}, "
              f"derived {derived:5.2f} fF, placed {placed[instance]:5.2f} fF")


def cell_capacitors(path=kit.ROOT / "lane" / "qbuf.sp"):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(C[fc]\w+)\s+\S+\s+VSS\s+\{([0-9.]+)f\*cap_scale\}", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


if __name__ == "__main__":
    main()
