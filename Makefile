# CINTA pixel channel
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= channel
CORNER ?= tt

.PHONY: all rtl gds bench test pytest signoff clean

all: rtl gds
	$(SIGNOFF) sim signoff/cinta.toml channel --corner tt

rtl: build/rtl/cinta_cal.vvp build/rtl/cal_three.vvp

build/rtl/cinta_cal.vvp: rtl/cinta_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cinta_cal -o $@ $^

build/rtl/cal_three.vvp: benches/lib/cal_three.sv rtl/cinta_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_three -o $@ $^

gds: build/gds/cinta_divider.gds

build/gds/cinta_divider.gds: layout/cinta_divider.py
	@mkdir -p $(@D)
	$(PYTHON) layout/cinta_divider.py $@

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

clean:
	rm -rf build
