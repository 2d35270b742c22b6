# Lane: servo stage lost its Icarus image with a relative run folder

The first full lane run at ss_hot, started with `--folder build/full/ss_hot`, failed in the model
stage's comparator servo: ngspice reported `slice0.vvp: Unable to open input file` and the stage
ended after 2138 CPU-s of the other stages. The servo compiled its Verilog into a path relative to
the project root, while ngspice runs d_cosim from the deck's own folder, so the relative path did not
resolve there.

The run context now resolves its folder to an absolute path (`simulation/kit.py`), and the servo
resolves its compile folder as well. The rerun at ss_hot, and the sign-off runs, found the image.
