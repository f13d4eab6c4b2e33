LEAVES := rx_bias rx_frontend rx_cancel rx_buffer rx_integrator rx_comparator
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/nisrx.toml
CORNER ?= tt

.PHONY: all netlists cosim test check signoff channel clean

all: netlists cosim

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# block testbench while designing: make block BENCH=frontend_tb
block: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build spec
