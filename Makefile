# burtap build, benches and sign-off

PYTHON := build/venv/bin/python
CORNER ?= tt
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all venv cells gmid rtl loop step swap line test pytest signoff pending clean

all: venv rtl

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

rtl: build/rtl/burtap_cosim.vvp

build/rtl/burtap_cosim.vvp: $(wildcard rtl/*.sv) benches/cosim/burtap_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# closed loop on transistors, logic in d_cosim, lock transient plotted
loop: venv rtl
	$(PYTHON) -m benches.loop $(CORNER) --plot doc/plots/lock_transient_$(CORNER).png

# eight-step phase step on transistors against the model
step: venv rtl
	$(PYTHON) -m benches.step $(CORNER)

swap: venv rtl
	$(PYTHON) -m benches.swap $(CORNER)

line: venv
	$(PYTHON) -m benches.line $(CORNER) --plot doc/plots/tuning_$(CORNER).png

pytest: venv rtl
	$(PYTHON) -m pytest -q tests

signoff: venv rtl
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff_$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff_$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
