# TOPAL build and unit tests

IVERILOG ?= iverilog
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all test layout layout-png

all: build/rtl/topal_seq.vvp layout

build/rtl/topal_seq.vvp: rtl/topal_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON_EXE) layout/topal_core.py

layout-png:
	$(PYTHON_EXE) layout/topal_core.py --png
