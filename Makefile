# TOPAL build, benches and unit tests

IVERILOG ?= iverilog
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
SIGNOFF_JOBS ?= 2

# The project's own Python environment. An externally managed system Python refuses pip (PEP 668), so every target
# that needs numpy, scipy, matplotlib or pytest runs from this one, and signoff's bench scripts find it first on PATH.
VENV = build/venv
PYTHON = $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

SIM_BENCHES = vref tc power loop startup wake wake_pd reenable psrr line trim trim_search zout model logic flow

# crossings of the specification's ranges, from crossings/topal.toml, as name:supply:temperature
CROSSINGS = ss_cold_1v98:1.98:-40 ss_hot_1v62:1.62:85 ff_hot_1v62:1.62:85 ff_cold_1v98:1.98:-40 \
	sf_cold_1v62:1.62:-40 sf_hot_1v98:1.98:85 fs_cold_1v62:1.62:-40 fs_hot_1v98:1.98:85 \
	ff_hot_rc_high:1.98:85 ss_cold_rc_low:1.62:-40
CROSSING_BENCHES = vref power loop startup psrr wake wake_pd reenable
# tc is a sweep of 26 transients, so it runs only at the skewed and the passive crossings
CROSSING_CORNERS = $(subst $(space),$(comma),$(foreach crossing,$(CROSSINGS),$(firstword $(subst :, ,$(crossing)))))
CROSSING_TC_CORNERS = sf_cold_1v62,sf_hot_1v98,fs_cold_1v62,fs_hot_1v98,ff_hot_rc_high,ss_cold_rc_low

comma = ,
space = $(subst ,, )
SIM = $(SIGNOFF) sim --samples 0 -j $(SIGNOFF_JOBS)

LOGIC_BENCHES = build/tb/topal_seq_tb.vvp build/tb/topal_seq_reset_tb.vvp

.DEFAULT_GOAL := all
.PHONY: all sim crossings plots test signoff layout layout-png venv trim-tc

$(PYTHON): requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(PYTHON)

all: build/rtl/topal_seq.vvp $(LOGIC_BENCHES) layout

build/rtl/topal_seq.vvp: rtl/topal_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

build/tb/%.vvp: tb/%.sv rtl/topal_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ rtl/topal_seq.sv $<

sim: all $(PYTHON)
	$(SIM) --corner tt --out build/sim signoff/topal.toml $(SIM_BENCHES)
	cat build/sim/spec/table.md

# Each crossing runs at its own supply and temperature: the rows that sweep both at the three corners would
# otherwise run that sweep again at every crossing. The line bench sets its own supply, so it runs apart.
# A failure at one crossing must not hide the others.
crossings: all $(PYTHON)
	status=0; \
	for crossing in $(CROSSINGS); do \
	    name=$${crossing%%:*}; rest=$${crossing#*:}; supply=$${rest%%:*}; temp=$${rest#*:}; \
	    $(SIM) --corner $$name --at vdd=$$supply --at temp=$$temp --out build/crossings/$$name \
	        crossings/topal.toml $(CROSSING_BENCHES) || status=1; \
	done; \
	$(SIM) --corner $(CROSSING_CORNERS) --out build/crossings/line crossings/topal.toml line || status=1; \
	$(SIM) --corner $(CROSSING_TC_CORNERS) --out build/crossings/tc crossings/topal.toml tc || status=1; \
	for crossing in $(CROSSINGS); do cat build/crossings/$${crossing%%:*}/spec/values.csv; done; \
	cat build/crossings/line/spec/values.csv build/crossings/tc/spec/values.csv; \
	exit $$status

# mismatch samples trimmed at 27 C and swept over temperature, for the design notes (not part of CI); one supply
# at a time with TRIM_TC_SUPPLIES=1.8
TRIM_TC_CORNERS = tt:50 ss_cold:20 ff_hot:20
TRIM_TC_SUPPLIES = 1.8 1.62

trim-tc: all $(PYTHON)
	status=0; \
	for supply in $(TRIM_TC_SUPPLIES); do \
	    for corner in $(TRIM_TC_CORNERS); do \
	        name=$${corner%%:*}; \
	        $(SIGNOFF) sim --corner $$name --samples $${corner#*:} --at vdd=$$supply -j $(SIGNOFF_JOBS) \
	            --out build/trim_tc/$${name}_$$supply signoff/topal.toml trim_tc || status=1; \
	    done; \
	done; \
	$(PYTHON) benches/trim_tc_table.py build/trim_tc $(addprefix --corner ,$(TRIM_TC_CORNERS)) \
	    $(addprefix --supply ,$(TRIM_TC_SUPPLIES)) || status=1; \
	exit $$status

# datasheet plots in doc/, each from its own run under build/plots (not part of CI)
plots: all $(PYTHON)
	$(PYTHON) doc/plots.py -j $(SIGNOFF_JOBS) $(PLOTS)

test: all $(PYTHON)
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, as CI runs it; the last line of each run is its verdict
signoff: all $(PYTHON)
	status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    mkdir -p build/ci; \
	    log=build/ci/$$(basename $$config .toml).log; \
	    $(SIGNOFF) run $$config 2>&1 | tee $$log || status=1; \
	    case "$$(tail -n 1 $$log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	exit $$status

layout:
	$(PYTHON_EXE) layout/topal_core.py

layout-png:
	$(PYTHON_EXE) layout/topal_core.py --png
