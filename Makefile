CORNER ?= tt
PYTHON ?= python3
SETUP_STAMP := build/.setup

.PHONY: all setup build test lane lane-behavioural presets blocks sizing plots signoff clean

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
	$(PYTHON) -m pytest -q tests

lane: build
	$(PYTHON) -m benches.run_lane --corner $(CORNER)

lane-behavioural: build
	$(PYTHON) -m benches.run_lane --corner tt --behavioural

presets: build
	$(PYTHON) -m benches.presets --corner tt --write

blocks: build
	$(PYTHON) -m benches.blocks.channel_loss
	$(PYTHON) -m benches.blocks.return_loss --corner $(CORNER)
	$(PYTHON) -m benches.blocks.ctle --corner $(CORNER)
	$(PYTHON) -m benches.blocks.ladder --corner $(CORNER)
	$(PYTHON) -m benches.blocks.strongarm --corner $(CORNER)
	$(PYTHON) -m benches.blocks.track_hold --corner $(CORNER)
	$(PYTHON) -m benches.blocks.qbuf --corner $(CORNER)
	$(PYTHON) -m benches.blocks.clkbuf --corner $(CORNER)

sizing: build
	$(PYTHON) -m sizing.gmid --corner $(CORNER)
	$(PYTHON) -m sizing.ctle --corner $(CORNER)
	$(PYTHON) -m sizing.strongarm
	$(PYTHON) -m sizing.track_hold
	$(PYTHON) -m sizing.clock_delay

plots: build
	$(PYTHON) -m channel.plot

signoff: build
	signoff run signoff/thalweg.toml -j $$(nproc)

clean:
	rm -rf build
