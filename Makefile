# burtap build, benches and sign-off

PYTHON := build/venv/bin/python
CORNER ?= tt
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup venv cells gmid rtl logic loop plots swap line spacing ripple model sweep tables layout test pytest signoff pending clean

all: setup

# environment, logic and layouts: everything the benches and the sign-off command need
setup: venv rtl layout

venv: build/venv/.installed

build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# gm/ID and delay tables that the cell sizes come from
gmid: venv
	$(PYTHON) -m burtap.tables

# block testbenches in benches/blocks at tt, ss and ff
cells: venv gmid
	$(PYTHON) -m burtap.blocks -j 8

# d_cosim image of the logic and a gate netlist of its top, burtap_logic
rtl: build/rtl/burtap_cosim.vvp build/rtl/burtap_logic.v

build/rtl/burtap_cosim.vvp: $(wildcard rtl/*.sv) benches/cosim/burtap_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s burtap_cosim -o $@ $^

build/rtl/burtap_logic.v: $(wildcard rtl/*.sv)
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -p "read_slang $^ --top burtap_logic; synth -top burtap_logic; write_verilog -noattr $@"

# drawn blocks, GDS in build/gds
layout: venv
	mkdir -p build/gds
	$(PYTHON) -m layout.mux16 build/gds/mux16.gds
	$(PYTHON) -m layout.fine build/gds/fine.gds

# reset test and cocotb cases of the logic around the model's plant
logic: venv rtl
	$(PYTHON) -m benches.logic

# The main job: the closed loop on transistors with the extracted mux16 and fine, as CI runs it.
# Model tables, the model's recovery, then the deck from a preset eight fine steps off the lock,
# logic in d_cosim; the recovery and the lock plotted.
SIM := signoff sim signoff/burtap.toml
SIM_RUNS := build/signoff/burtap.sim

loop: setup
	$(SIM) loop --corner $(CORNER)
	mkdir -p build/plots
	cp $(SIM_RUNS).loop/spec/loop/$(CORNER)/loop.png build/plots/loop_$(CORNER).png

swap: setup
	$(SIM) swap --corner $(CORNER)

line: setup
	$(SIM) line --corner $(CORNER)
	mkdir -p build/plots
	cp $(SIM_RUNS).line/spec/line/$(CORNER)/tuning.png build/plots/tuning_$(CORNER).png

# the committed plots, each titled with its commit and source. The fine steps' plot is kept when a corner
# misses (exit status 3), since the plot is what shows the miss.
plots: setup
	$(SIM) loop --corner tt
	$(SIM) line --corner ff
	cp $(SIM_RUNS).loop/spec/loop/tt/loop.png doc/plots/lock_transient_tt.png
	cp $(SIM_RUNS).line/spec/line/ff/tuning.png doc/plots/tuning_ff.png
	$(PYTHON) -m layout.plot build/gds/mux16.gds doc/plots/layout_mux16.png
	$(PYTHON) -m layout.plot build/gds/fine.gds doc/plots/layout_fine.png
	$(PYTHON) -m benches.blocks.fine_steps -j 3 --plot doc/plots/fine_steps.png || [ $$? -eq 3 ]

# every tap through the multiplexer and fine cell at ss, four of the row's mismatch samples
spacing: setup
	$(SIM) spacing --samples 4

# CLK360 against RX_CLK with the codes held and 12 mV pp at 50 MHz on the delay path's supply
ripple: setup
	$(SIM) ripple --corner $(CORNER)

# loop model at one corner: tables from block runs, then start-ups, tracking and the search window
model: setup
	$(SIM) model --corner $(CORNER)

# longer runs than CI makes: block decks at the crossings, the loop and a swap at ss and 600 MHz, the
# ripple at tt with the DAC on a clean supply, and the fine steps at the process skews. The fine and dline
# decks run once, in the last, at its thirteen corners.
BLOCK_DECKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
sweep: venv rtl gmid
	$(PYTHON) -m burtap.blocks --crossings -j 8 $(filter-out fine dline,$(BLOCK_DECKS))
	$(PYTHON) -m benches.loop ss --frequency 600
	$(PYTHON) -m benches.swap ss --frequency 600
	$(PYTHON) -m benches.ripple tt --clean-vfine
	$(PYTHON) -m benches.blocks.fine_steps -j 3

# typical tables for the logic's bench around the model
tables: venv
	$(PYTHON) -m model.tables tt --out tests/cases/model_tables_tt.json

pytest: venv rtl
	$(PYTHON) -m pytest -q tests

# The drawn blocks' configurations take minutes, so they run beside burtap's, whose log streams;
# theirs are printed once it ends. Every verdict must be PASS or OPEN.
MAIN_CONFIG := signoff/burtap.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: venv rtl layout
	@for config in $(BLOCK_CONFIGS); do \
	  signoff run $$config > build/signoff_$$(basename $$config .toml).log 2>&1 & \
	done; \
	signoff run $(MAIN_CONFIG) | tee build/signoff_$$(basename $(MAIN_CONFIG) .toml).log; \
	wait; status=0; \
	for config in $(BLOCK_CONFIGS); do cat build/signoff_$$(basename $$config .toml).log; done; \
	for config in $(CONFIGS); do \
	  tail -n 1 build/signoff_$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
