# TOPAL build and unit tests

IVERILOG ?= iverilog
PYTHON ?= python3

.PHONY: all test

all: build/rtl/topal_seq.vvp

build/rtl/topal_seq.vvp: rtl/topal_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

test:
	$(PYTHON) -m pytest -q tests
