# Devsyn build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CONFIG := signoff/devsyn.toml
SEED ?= 1
JOBS ?= $(shell nproc)
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
COSIM := $(BUILD)/cosim/cal_ctrl_cosim.so
RTL := rtl/cal_ctrl_cosim.v rtl/cal_ctrl.sv
TRANSISTOR_BENCHES := vco vco_startup buffer regulator bias_startup calpath pll

.PHONY: all netlists logic cosim typ corners mc crossings test check clean layout layout-pictures

all: netlists cosim layout

# netlist each leaf cell as a subcircuit
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# compile the calibration logic for d_cosim
cosim: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(@D)
	rm -rf $(@D)/cal_ctrl_cosim_obj_dir
	cd $(@D) && ngspice vlnggen -- --top-module cal_ctrl_cosim -Wall \
	  $(addprefix $(abspath .)/,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(@D)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

logic: cosim

# whole synthesizer at typical: calibrate, then lock, following the bench's log
typ: all
	signoff sim --out $(BUILD)/signoff/typ $(CONFIG) pll --corner tt & sim=$$!; \
	tail --pid=$$sim -n +1 -F $(BUILD)/signoff/typ/spec/pll/tt/command.log 2> /dev/null; \
	wait $$sim

# every transistor bench at every corner, no mismatch
corners: all
	signoff sim -j $(JOBS) --samples 0 --out $(BUILD)/signoff/corners $(CONFIG) $(TRANSISTOR_BENCHES)

# one fixed-seed mismatch draw of the pump and calibration path
mc: all
	signoff sim -j $(JOBS) --seed $(SEED) --out $(BUILD)/signoff/mc-$(SEED) $(CONFIG) calpath

# each block's shortest deck at the corner crossings, outside CI
# The buffer deck takes its input level from --at, so it runs in a second call
# into a subfolder. Both calls run even if the first one fails.
CROSSING_DECKS = $(shell $(PYTHON) -c 'import tomllib; \
  config = tomllib.load(open("signoff/crossings.toml", "rb")); \
  print(" ".join(b["name"] for b in config["bench"] if b["name"] != "buffer"))')

crossings: netlists
	@test -n "$(CROSSING_DECKS)" || { echo "no decks read from signoff/crossings.toml"; exit 1; }
	status=0; \
	signoff sim -j $(JOBS) --out $(BUILD)/signoff/crossings signoff/crossings.toml \
	  $(CROSSING_DECKS) || status=1; \
	signoff sim -j $(JOBS) --out $(BUILD)/signoff/crossings/buffer --at vcm=0.5,0.8,1.1 \
	  signoff/crossings.toml buffer || status=1; \
	exit $$status

# draw each block with Magic's own device generators, one script a block
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: $(addprefix layout-,$(LAYOUTS))

layout-%: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/$*.log 2>&1
	@test -s $(BUILD)/layout/$*.gds || { tail -20 $(BUILD)/layout/$*.log; echo "magic wrote no $*.gds"; exit 1; }
	@grep -E '^($* is|Total DRC)' $(BUILD)/layout/$*.log

# render each drawn block for the datasheet
layout-pictures: layout
	for cell in $(LAYOUTS); do \
	  $${PYTHON_EXE:-python3} layout/png.py $(BUILD)/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

# the tests, then the whole sign-off, the offset row on the drawn blocks and
# each drawn block's own
BLOCK_CONFIGS := $(wildcard $(patsubst %,signoff/%.toml,$(LAYOUTS)))
DRAWN_CONFIG := signoff/drawn.toml

check: all test
	status=0; \
	for config in $(CONFIG) $(DRAWN_CONFIG) $(BLOCK_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)
