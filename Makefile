SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

LEAVES := rx_bias rx_frontend rx_cancel rx_buffer rx_integrator rx_comparator
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/nisrx.toml
CORNER ?= tt

.PHONY: all netlists cosim test check signoff channel block crossed clean

all: netlists cosim

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

cosim: build/cosim/rx_controller.so

# vlnggen names its library after a .v source, so the .sv build comes out as .so and is renamed
build/cosim/rx_controller.so: rtl/rx_controller.sv rtl/rx_controller_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module rx_controller_cosim -Wall \
	  $(abspath rtl/rx_controller.sv) $(abspath rtl/rx_controller_cosim.sv) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# measurement code and kit checks
test: all
	python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install --quiet numpy pytest
	python3 -m pytest -q tests

# the whole sign-off; only SIGNOFF PASS is signed off
signoff: all
	signoff run $(CONFIG)

check: test signoff

# one channel run at typical: output for a 300 fF touch
channel: all
	signoff sim $(CONFIG) channel --corner tt

# block testbench while designing: make block BENCH=frontend_tb
block: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# shortest bench of each block at the supply crossings and at the passive crossings
CROSSED_BENCHES := bias_tb frontend_tb cancel_tb buffer_tb integrator_tb comparator_tb
CROSSED_OUT ?= build/crossed
CROSSED_RECORD := doc/sweeps/crossed_corners.txt

crossed: netlists
	rm -rf $(CROSSED_OUT) && mkdir -p $(CROSSED_OUT) doc/sweeps
	for bench in $(CROSSED_BENCHES); do \
	  echo "$(CONFIG) $$bench slow_cold vdd=1.98"; \
	  echo "$(CONFIG) $$bench fast_hot vdd=1.62"; \
	  for corner in ss_rc_low ff_rc_high tt_rc_low tt_rc_high; do echo "signoff/crossed.toml $$bench $$corner"; done; \
	done > $(CROSSED_OUT)/runs.txt
	status=0; \
	xargs -P 6 -L 1 bash -c 'run="$$1.$$2$${3:+.$$3}"; \
	  signoff sim "$$0" "$$1" --corner "$$2" $${3:+--at "$$3"} -j 1 --out "$(CROSSED_OUT)/$$run" \
	  > "$(CROSSED_OUT)/$$run.log" 2>&1 || { echo "$$run failed"; exit 1; }' \
	  < $(CROSSED_OUT)/runs.txt || status=1; \
	{ echo "Made by make crossed: block testbenches on the schematics at the supply crossings ($(CONFIG) --at vdd) and the passive crossings (signoff/crossed.toml)."; \
	  while read config bench corner at; do \
	    log="$(CROSSED_OUT)/$$bench.$$corner$${at:+.$$at}.log"; \
	    grep "^$$bench " "$$log" || echo "$$bench $$corner $$at: no figures, see $$log"; \
	  done < $(CROSSED_OUT)/runs.txt; } > $(CROSSED_RECORD); \
	exit $$status

clean:
	rm -rf build spec
