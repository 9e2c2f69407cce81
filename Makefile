# TOPAL build, benches and unit tests

IVERILOG ?= iverilog
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
SIGNOFF_JOBS ?= 2

SIM_BENCHES = vref tc power loop startup wake psrr line zout model logic flow

# crossings of the specification's ranges, from crossings/topal.toml
CROSSING_CORNERS = ss_cold_1v98,ss_hot_1v62,ff_hot_1v62,ff_cold_1v98,sf_cold_1v62,sf_hot_1v98,fs_cold_1v62,fs_hot_1v98,ff_hot_rc_high,ss_cold_rc_low
CROSSING_BENCHES = vref power loop startup psrr wake
# tc is a sweep of 26 transients, so it runs only at the skewed and the passive crossings
CROSSING_TC_CORNERS = sf_cold_1v62,sf_hot_1v98,fs_cold_1v62,fs_hot_1v98,ff_hot_rc_high,ss_cold_rc_low

SIM = $(SIGNOFF) sim --samples 0 -j $(SIGNOFF_JOBS)

LOGIC_BENCHES = build/tb/topal_seq_tb.vvp build/tb/topal_seq_reset_tb.vvp

.PHONY: all sim crossings plots test layout layout-png

all: build/rtl/topal_seq.vvp $(LOGIC_BENCHES) layout

build/rtl/topal_seq.vvp: rtl/topal_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

build/tb/%.vvp: tb/%.sv rtl/topal_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ rtl/topal_seq.sv $<

sim: all
	$(SIM) --corner tt --out build/sim signoff/topal.toml $(SIM_BENCHES)
	cat build/sim/spec/table.md

# A failure in the first call must not hide the tc sweep, so both run before the status is returned.
crossings: all
	status=0; \
	$(SIM) --corner $(CROSSING_CORNERS) --out build/crossings/benches crossings/topal.toml $(CROSSING_BENCHES) || status=1; \
	$(SIM) --corner $(CROSSING_TC_CORNERS) --out build/crossings/tc crossings/topal.toml tc || status=1; \
	cat build/crossings/benches/spec/values.csv build/crossings/tc/spec/values.csv; \
	exit $$status

# datasheet plots in doc/, each from its own run under build/plots (not part of CI)
plots: all
	$(PYTHON) doc/plots.py -j $(SIGNOFF_JOBS) $(PLOTS)

test:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON_EXE) layout/topal_core.py

layout-png:
	$(PYTHON_EXE) layout/topal_core.py --png
