# Front end: CTLE output common mode spread over corners

With the tail current set by the constant-gm core alone, the CTLE output common mode came out at 0.435 V at ss_hot and 0.576 V at ff_cold (benches/blocks/ctle.py, schematic, 30 fF loads). The core's current hardly moved over corners, so the load drop followed res_scale, and the supply step of 70 mV landed on the outputs in the same direction. The output needs its drop to grow with VDD instead. We now feed the bias output diode mostly through Rsupply from VDD, with the core reduced to about 5 uA a branch, so the drop tracks VDD - NBIAS. The common mode is now 0.431, 0.462 and 0.486 V at ss_hot, tt and ff_cold, and the DC gain stays within 0.74 to 0.76 because the degeneration sets it. Note that the bias is therefore no longer purely constant-gm. The pair's gm now drops at 125 C, so ss_hot has the least peaking (8.2 dB at high boost with the slice loads).
