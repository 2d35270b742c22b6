# Front end: CTLE linear range at ss_hot

The first CTLE with the center tap at 0.714 VDD reached only 303 mVppd of 1 dB linear range at ss_hot in low boost (benches/blocks/ctle.py, schematic), short of the 350 mVppd that review finding R8 asks for. The pair sources sat about 0.2 V above VSS, so the side driven high ran its input device into triode once the output fell by 90 mV. We lowered the center tap to 0.676 VDD (Rtop 12k against 25k), which gives the pair more drain-source voltage and leaves the degenerated tails about 0.13 V. The linear range is now 411 mVppd at ss_hot in low boost and 481 mVppd at tt, and at least 509 mVppd at high boost over the three corners.
