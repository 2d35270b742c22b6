# Trim steps swamped by switch and wire parasitics

The first trim bank placed one capacitor per bit behind two series PMOS switches (bit and sign) on each integration node, with a 0.1 fF LSB. Every internal net carries 0.15 fF of wire load, and the switch nodes between the integration node and the capacitor added that load plus junctions to the LSB. The measured steps were far from binary (0.6 mV for the LSB, 11.7 mV from code 15 to 16 at tt), and adding capacitance to one side only made the characteristic strongly compressive. We moved the switches to the bottom plates, tied to VDD through slvt PMOS devices, and gave every bit a home capacitor on both sides and an extra one per side, so the total load hardly changes with the code. A first version of that bank still showed 8.4 mV between codes +0 and -0, because the home switch of one side had two devices in parallel and the other only one, and the bottom plates bounced by up to 40 mV. Sizing the switches with the capacitors (3 to 21 fins, 40 for the shared sign switch) cut the gap to 2.6 mV, which now acts like one more step.
