SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

LEAVES := rx_bias rx_frontend rx_cancel rx_buffer rx_integrator rx_comparator
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/nisrx.toml
CORNER ?= tt
comma := ,

.PHONY: all netlists xspice layout merged picture test check signoff channel block crossed sweeps sweep-line sweep-position model-params stdcell reset flow datasheet plots clean

all: netlists xspice layout merged stdcell

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# the controller as XSPICE gates for the channel decks: Yosys maps it to two-input gates, multiplexers
# and flip-flops with an asynchronous reset or set, and tools/xspice_controller.py writes the subcircuit
XSPICE_SYNTH := read_slang rtl/rx_controller.sv --top rx_controller; synth -top rx_controller -flatten -noabc; \
  dfflegalize -cell $$_DFF_P_ 01 -cell $$_DFF_PN0_ 01 -cell $$_DFF_PN1_ 01 -cell $$_DFF_PP0_ 01 -cell $$_DFF_PP1_ 01; \
  abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT,MUX; opt_clean; stat; write_json build/xspice/rx_controller.json

xspice: build/xspice/rx_controller.spice

build/xspice/rx_controller.spice: rtl/rx_controller.sv tools/xspice_controller.py
	rm -rf build/xspice && mkdir -p build/xspice
	TMPDIR=/tmp yosys -q -l build/xspice/yosys.log -p '$(XSPICE_SYNTH)'
	python3 tools/xspice_controller.py build/xspice/rx_controller.json $@

layout: build/layout/rx_frontend.gds

# magic writes its .mag files beside the GDS, so it runs inside build/layout
build/layout/rx_frontend.gds: layout/rx_frontend.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(abspath layout/rx_frontend.tcl) > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -f $@ || { tail -20 build/layout/magic.log; exit 1; }

# the drawn core as the channel's rows simulate it: signoff's extraction with its parallel fingers merged
merged: build/merged/rx_frontend.spice

build/merged/rx_frontend.spice: build/layout/rx_frontend.gds build/xschem/rx_frontend.spice tools/merge_fingers.py
	@mkdir -p build/merged
	signoff extract signoff/rx_frontend.toml rx_frontend
	python3 tools/merge_fingers.py build/extracted/rx_frontend.spice $@

# controller: kit standard cells at transistor level, with the flow's clock tree of a root and 8 leaf
# clkbuf_16, the reset test and the flow
STDCELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
STDCELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
STDCELL_AVOID := -dont_use *lpflow* -dont_use *probe*
STDCELL_SYNTH := read_slang rtl/rx_controller.sv --top rx_controller; synth -top rx_controller -flatten; \
  dfflibmap -liberty $(STDCELL_LIB) $(STDCELL_AVOID); abc -liberty $(STDCELL_LIB) $(STDCELL_AVOID); \
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; opt_clean; \
  tee -o build/stdcell/stat.txt stat -liberty $(STDCELL_LIB); write_json build/stdcell/rx_controller.json

stdcell: build/stdcell/rx_controller.spice

build/stdcell/rx_controller.spice: rtl/rx_controller.sv tools/cells_spice.py
	rm -rf build/stdcell && mkdir -p build/stdcell
	TMPDIR=/tmp yosys -q -l build/stdcell/yosys.log -p '$(STDCELL_SYNTH)'
	python3 tools/cells_spice.py build/stdcell/rx_controller.json $(STDCELL_SPICE) $@ \
	  --clock clk --leaves 8 --kit-cells build/stdcell/kit_cells.spice

# Icarus reset test and the OpenROAD flow, by hand into build/
reset:
	python3 tools/reset_test.py --work build/reset

flow:
	flow/run.sh

# the committed picture of the layout
picture: build/layout/rx_frontend.gds
	klayout -zz -r tools/layout_png.py

# measurement code and kit checks
test: all
	python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install --quiet numpy pytest
	python3 -m pytest -q tests

# the whole sign-off of both configurations, the drawn core first; each run ends with its own verdict,
# and only SIGNOFF PASS is signed off
SIGNOFF_CONFIGS := signoff/rx_frontend.toml $(CONFIG)

signoff: all
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

# CI: the channel's sign-off starts at once, and the unit tests and then the drawn core's sign-off run beside
# it, their output printed at the end. The drawn core's planted fault copies the project tree, so it comes after
# the tests and well after the channel's run has made its netlists and extraction.
check: all
	python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install --quiet numpy pytest
	@mkdir -p build
	status=0; \
	( side=0; python3 -m pytest -q -p no:cacheprovider tests || side=1; \
	  signoff run signoff/rx_frontend.toml || side=1; exit $$side ) > build/check_side.log 2>&1 & side_pid=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$side_pid || status=1; \
	cat build/check_side.log; exit $$status

# one channel run at typical: output for a 300 fF touch
channel: all
	signoff sim $(CONFIG) channel --corner tt

# block testbench while designing: make block BENCH=frontend_tb
block: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# shortest bench of each block at the supply crossings and at the passive crossings
CROSSED_BENCHES := bias_tb frontend_tb cancel_tb buffer_tb integrator_tb comparator_tb ca_loop buffer_loop integrator_loop startup
CROSSED_OUT ?= build/crossed
CROSSED_RECORD := doc/sweeps/crossed_corners.txt

crossed: all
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
	{ echo "Made by make crossed: block testbenches, rx_frontend from its extracted layout and the other leaves as schematics, at the supply crossings ($(CONFIG) --at vdd) and the passive crossings (signoff/crossed.toml)."; \
	  while read config bench corner at; do \
	    log="$(CROSSED_OUT)/$$bench.$$corner$${at:+.$$at}.log"; \
	    grep "^$$bench " "$$log" || echo "$$bench $$corner $$at: no figures, see $$log"; \
	  done < $(CROSSED_OUT)/runs.txt; } > $(CROSSED_RECORD); \
	exit $$status

# characterisation sweeps, too long for CI; each record starts with the command that made it
SWEEP_CORES ?= 6
LINE_SECTIONS := 210,255,300,330,390
POSITIONS := 0:0:6 2:0:7 4:1:5 6:1:2 8:3:2 10:3:2

sweeps: sweep-line sweep-position

sweep-line: all
	@mkdir -p doc/sweeps
	{ echo "# made by make sweep-line: settling at tt, line section resistance against lead setting (leaves as schematics, rx_frontend extracted)"; \
	  signoff sim $(CONFIG) settling --corner tt --at rsec=$(LINE_SECTIONS) --at lead=0,1,2,3,4,5,6,7 \
	    -j $(SWEEP_CORES) --out build/sweeps/line 2>&1 | grep '^settling'; } > doc/sweeps/line_resistance.txt

# each position pos:delay:lead with the setting that the host would choose for it
sweep-position: all
	@mkdir -p doc/sweeps
	{ echo "# made by make sweep-position: settling with cm at section pos, each with its delay and lead (leaves as schematics, rx_frontend extracted)"; \
	  for setting in $(POSITIONS); do \
	    set -- $$(echo $$setting | tr : ' '); \
	    signoff sim $(CONFIG) settling --corner tt,slow_cold,fast_hot --at pos=$$1 --at delay=$$2 --at lead=$$3 \
	      -j $(SWEEP_CORES) --out build/sweeps/position 2>&1 | grep '^settling'; \
	  done; } > doc/sweeps/cm_position.txt

clean:
	rm -rf build spec

# channel model parameters: the model bench at each corner, its parameter files committed under model/params
MODEL_CORNERS := tt slow_cold fast_hot
MODEL_OUT := build/model-params

# the drift row fails whenever the committed files are stale, which is why they are written again, so the
# run's verdict is left to the check that every corner wrote its file
model-params: all
	rm -rf $(MODEL_OUT) $(MODEL_OUT).log
	signoff sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) -j 3 --out $(MODEL_OUT) \
	  2>&1 | tee $(MODEL_OUT).log || true
	for corner in $(MODEL_CORNERS); do \
	  file=$(MODEL_OUT)/spec/model/$$corner/model_params.txt; \
	  test -f $$file || { echo "$$file: not written"; exit 1; }; \
	  { echo "# generated by make model-params: block runs of the model bench at $$corner, leaves as schematics and rx_frontend extracted"; \
	    tail -n +2 $$file; } > model/params/$$corner.txt; \
	done

# model records, too long for CI; each writes doc/model/NAME.txt from the parameter files in model/params. The
# calibration record takes its parts from the parts bench: signoff's mismatch samples 1 to RECORD_PARTS at each
# corner, each a parameter file over model/params/CORNER.txt
RECORDS := linearity calibration display windows settling
RECORD_PARTS ?= 32
RECORD_JOBS ?= 4
RECORD_VOTES ?= 0,1,2,3
PARTS_JOBS ?= 2
PARTS_OUT := build/parts

.PHONY: model-records $(RECORDS:%=model-%)

model-records:
	status=0; for record in $(RECORDS); do $(MAKE) model-$$record || status=1; done; exit $$status

model-linearity model-display model-windows model-settling:
	rm -rf build/records/$(@:model-%=%)
	python3 tools/model_records.py $(@:model-%=%) --out build/records/$(@:model-%=%)

# the parts depend on the arrays, the comparator and their bias only, so a run is kept until one of those changes;
# the record writes each part's own values over the committed model/params
PARTS_CELLS := $(addprefix build/xschem/,rx_bias.spice rx_cancel.spice rx_comparator.spice)

$(PARTS_OUT)/done: $(PARTS_CELLS) tools/part_params.py
	rm -rf $(PARTS_OUT) $(PARTS_OUT).log
	signoff sim $(CONFIG) parts --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) --samples $(RECORD_PARTS) \
	  -j $(PARTS_JOBS) --out $(PARTS_OUT) 2>&1 | tee $(PARTS_OUT).log
	touch $@

model-calibration: all $(PARTS_OUT)/done
	rm -rf build/records/calibration
	python3 tools/model_records.py calibration --parts-dir $(PARTS_OUT)/spec/parts --parts $(RECORD_PARTS) \
	  --votes $(RECORD_VOTES) --jobs $(RECORD_JOBS) --out build/records/calibration

# datasheet: the figure table from a whole sign-off run's values, then the plots from the committed records
DATASHEET_VALUES ?= build/signoff/nisrx/spec/values.csv

datasheet:
	test -f $(DATASHEET_VALUES) || { echo "$(DATASHEET_VALUES): no values, run make signoff first"; exit 1; }
	mkdir -p doc/records
	cp $(DATASHEET_VALUES) doc/records/signoff_values.csv
	echo "doc/records/signoff_values.csv: values.csv of a whole signoff run of $(CONFIG), copied by make datasheet at commit $$(git rev-parse --short HEAD)" \
	  > doc/records/signoff_run.txt
	python3 tools/datasheet_table.py doc/records/signoff_values.csv $(CONFIG) doc/datasheet.md
	$(MAKE) plots

plots:
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 tools/datasheet_plots.py doc
