"""Side decks of one quad cell, one after another, with the CPU of each (a study, not part of the sign-off)."""

import sys
from pathlib import Path
from simulation import kit
from benches import quad
from benches.blocks import clock_path, quad_detector

corner, folder = sys.argv[1], Path(sys.argv[2]).resolve()
context = clock_path.cell_context(kit.Context.create(corner, folder))
before = kit.cpu_seconds()
pin = quad.clock_pin_capacitance(context, folder)
after_pin = kit.cpu_seconds()
gain = quad_detector.ideal_clock_line(context, folder, stop=quad.GAIN_STOP)[0]
after_gain = kit.cpu_seconds()
code, stop, offset = quad.trim_detector(context, folder, quad.compile_logic(folder, 0))
after_trim = kit.cpu_seconds()
print(f"corner {corner}")
print(f"clock pin = {pin:.3f} fF  cpu_s {after_pin - before:.1f}")
print(f"gain = {gain * 1e-9:.3f} mV/ps  cpu_s {after_gain - after_pin:.1f}")
print(f"trim code {code} stop {stop * 1e9:.1f} ns offset {offset * 1e3:+.3f} mV {offset / gain * 1e12:+.3f} ps  cpu_s (followers and trim) {after_trim - after_gain:.1f}")
print(f"cpu_s = {after_trim - before:.1f}")
