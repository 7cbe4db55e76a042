# CINTA pixel channel
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= channel
CORNER ?= tt
CROSSING_CORNERS := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES := bias ota comparator trim stability noise linearity

LOGIC_DIR ?= build/logic
CORNER_PARAMS ?= model/corner_params.csv

.PHONY: all rtl gds plots bench test pytest signoff crossings logic logic-build flow clean

all: rtl gds
	$(SIGNOFF) sim signoff/cinta.toml channel --corner tt

rtl: build/rtl/cinta_cal.vvp build/rtl/cal_three.vvp

build/rtl/cinta_cal.vvp: rtl/cinta_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cinta_cal -o $@ $^

build/rtl/cal_three.vvp: benches/lib/cal_three.sv rtl/cinta_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_three -o $@ $^

# Calibration logic testbench and reset test
logic:
	$(PYTHON) -m measure.logic --corners $(CORNER_PARAMS) --out $(LOGIC_DIR)

logic-build: $(LOGIC_DIR)/cases.txt $(LOGIC_DIR)/cal_bench.vvp $(LOGIC_DIR)/reset_test.vvp

$(LOGIC_DIR)/cases.txt: model/logic_table.py model/cinta.py $(CORNER_PARAMS)
	@mkdir -p $(@D)
	$(PYTHON) -m model.logic_table $(CORNER_PARAMS) $@

$(LOGIC_DIR)/cal_bench.vvp: benches/logic/cal_bench.sv rtl/cinta_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_bench -o $@ $^

$(LOGIC_DIR)/reset_test.vvp: benches/logic/reset_test.sv rtl/cinta_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s reset_test -o $@ $^

gds: build/gds/cinta_ota.gds build/gds/cinta_divider.gds

build/gds/cinta_ota.gds: layout/cinta_ota.py
	@mkdir -p $(@D)
	$(PYTHON) layout/cinta_ota.py $@

build/gds/cinta_divider.gds: layout/cinta_divider.py
	@mkdir -p $(@D)
	$(PYTHON) layout/cinta_divider.py $@

# Calibration logic through OpenROAD, into build/flow
flow:
	flow/run.sh

# Layout pictures for the datasheet, committed with this rule's script
plots: gds
	$(PYTHON) doc/plots/layout.py cinta_ota cinta_divider

bench: rtl gds
	$(SIGNOFF) sim signoff/cinta.toml $(BENCH) --corner $(CORNER)

test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl gds
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Each block's shortest bench at the crossings, once, outside CI
crossings: rtl gds
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    $(SIGNOFF) sim crossings/cinta_crossings.toml $$bench --corner $$corner --samples 0 \
	      > build/crossings/$$bench.$$corner.log 2>&1 || echo "$$bench at $$corner: a row missed or the run failed"; \
	    grep -h "^row\|^$$bench " build/crossings/$$bench.$$corner.log; \
	  done; \
	done

clean:
	rm -rf build
