CORNER ?= tt
SKEW_PS ?= 8
PYTHON ?= python3
# test processes, one a core by default
TEST_JOBS ?= auto
SETUP_STAMP := build/.setup

.PHONY: all setup build test lane model model-seeds offset quad quad-ss-cold quad-seeds logic klu-check flow layout flow-plot presets model-figures blocks crossed wire-load logic-figures quad-sweep sizing plots signoff clean touchstone

all: build

$(SETUP_STAMP): scripts/setup.sh requirements.txt
	bash scripts/setup.sh
	mkdir -p build && touch $@

setup: $(SETUP_STAMP)

# generated sources, rebuilt and compared with the committed copies
build: $(SETUP_STAMP)
	$(PYTHON) -m channel.generate
	$(PYTHON) lane/levels.py
	git diff --exit-code -- channel/long.sp channel/short.sp lane/slice.sp lane/lane.sp
	iverilog -g2012 -I rtl -o build/rx_datapath.vvp rtl/*.sv

test: build
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) tests

lane: build
	$(PYTHON) -m benches.run_lane --corner $(CORNER)

model: build
	$(PYTHON) -m benches.run_lane --corner $(CORNER) --model-only

# the model bench at three corners on five mismatch seeds, two runs at a time, outside the sign-off
model-seeds: build
	$(PYTHON) -m benches.model_seeds

model-figures: build
	$(PYTHON) -m benches.model_figures --corner $(CORNER)

# differential S-parameters of both channels into build/touchstone, not committed
touchstone: build
	$(PYTHON) -m channel.touchstone --folder build/touchstone

offset: build
	$(PYTHON) -m benches.offset --corner $(CORNER)

quad: build
	$(PYTHON) -m benches.quad --corner $(CORNER) --skew-ps $(SKEW_PS)

# the quad bench at the slow and cold crossing, both skews side by side, outside the sign-off
quad-ss-cold: build
	$(PYTHON) -m benches.quad --corner ss_cold --skew-ps -8 --jobs 1 > build/quad_ss_cold_m8.log 2>&1 & \
	$(PYTHON) -m benches.quad --corner ss_cold --skew-ps 8 --jobs 1 > build/quad_ss_cold_p8.log 2>&1; \
	status=$$?; wait $$! || status=1; cat build/quad_ss_cold_m8.log build/quad_ss_cold_p8.log; exit $$status

# the quad bench at ss_hot, -8 and +8 ps, on five mismatch seeds, two cells at a time, outside the sign-off
quad-seeds: build
	$(PYTHON) -m benches.quad_seeds

logic: build
	$(PYTHON) benches/run_logic.py

# the lane logic through OpenROAD-flow-scripts, in build/flow_run
flow: build
	$(PYTHON) -m benches.flow --folder build/flow_run

# the same logic through global routing only, in build/layout_run
layout: build
	$(PYTHON) -m benches.layout --folder build/layout_run

# picture of the routed logic from the last flow run, scaled down from the flow's own
flow-plot:
	$(PYTHON) flow/plot.py build/flow_run/work/reports/asap7/thalweg/base/final_routing.webp.png doc/plots/logic_routed.png

klu-check: build
	$(PYTHON) -m benches.klu_check --corner $(CORNER)

presets: build
	$(PYTHON) -m benches.presets --mode short --write
	$(PYTHON) -m benches.presets --mode long --write

blocks: build
	$(PYTHON) -m benches.blocks.channel_loss
	$(PYTHON) -m benches.blocks.return_loss --corner $(CORNER)
	$(PYTHON) -m benches.blocks.bias --corner $(CORNER)
	$(PYTHON) -m benches.blocks.ctle --corner $(CORNER)
	$(PYTHON) -m benches.blocks.ladder --corner $(CORNER)
	$(PYTHON) -m benches.blocks.strongarm --corner $(CORNER)
	$(PYTHON) -m benches.blocks.track_hold --corner $(CORNER)
	$(PYTHON) -m benches.blocks.qbuf --corner $(CORNER)
	$(PYTHON) -m benches.blocks.clkbuf --corner $(CORNER)
	$(PYTHON) -m benches.blocks.quad_detector --corner $(CORNER)
	$(PYTHON) -m benches.blocks.detector_comparator --corner $(CORNER)
	$(PYTHON) -m benches.blocks.qbuf --corner $(CORNER) --sampled-edge
	$(PYTHON) -m benches.blocks.ctle --corner $(CORNER) --main-cursor

duty: build
	$(PYTHON) -m benches.blocks.duty --corner ss_hot

# the block runs at the crossings of the locked corners, run outside the sign-off
crossed: build
	for corner in ss_cold ff_hot_low ss_hot_rc_low ff_cold_rc_high; do $(MAKE) blocks CORNER=$$corner || exit 1; done

# quad, offset and model benches and the lane at tt with every wire load doubled, outside the sign-off
wire-load: build
	$(PYTHON) -m benches.wire_load --wire-scale 2

# measured block figures of the logic's bench at each locked corner. Only the detector, clock path and comparator
# stages run by default, and their keys are merged into the committed files; LOGIC_STAGES= runs every stage.
LOGIC_STAGES ?= detector clock_path comparators
logic-figures: build
	for corner in tt ss_hot ff_cold; do \
		$(PYTHON) -m benches.model_figures --corner $$corner --folder build/logic_figures/$$corner \
			$(foreach stage,$(LOGIC_STAGES),--stage $(stage)) --merge benches/logic/figures/$$corner.json || exit 1; \
	done

# the quadrature generator alone: transistor tables at each corner and wire scale, the RTL loop at 11 skews
quad-sweep: build
	$(PYTHON) -m benches.quad_sweep

sizing: build
	$(PYTHON) -m sizing.gmid --corner $(CORNER)
	$(PYTHON) -m sizing.ctle --corner $(CORNER)
	$(PYTHON) -m sizing.strongarm
	$(PYTHON) -m sizing.track_hold
	$(PYTHON) -m sizing.clock_delay

# datasheet plots from a lane run's folder; quad_sweep.png comes from make quad-sweep
LANE_RUN ?= build/runs/tt
RUN_NAME ?= make lane CORNER=tt
plots: build
	$(PYTHON) -m channel.plot
	$(PYTHON) -m benches.plot_lane $(LANE_RUN) doc/plots/lane_eye_tt.png --run-name "$(RUN_NAME)"
	$(PYTHON) -m benches.bathtub $(LANE_RUN) --run-name "$(RUN_NAME)"
	$(PYTHON) -m benches.plot_training $(LANE_RUN) --run-name "$(RUN_NAME)" --work build/plots/training

signoff: build
	signoff run signoff/thalweg.toml -j $$(nproc)

clean:
	rm -rf build
