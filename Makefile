# Capacitive sensor readout: netlists, controller, tests and sign-off

SHELL := /bin/bash
BUILD := build
NETLIST := $(BUILD)/netlist
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/capread.toml

.PHONY: all netlists controller test conversion startup reading ratio por signoff clean

all: netlists controller

# xschem needs its user folder even with an empty HOME
netlists: $(addprefix $(NETLIST)/,$(addsuffix .spice,$(LEAVES)))

$(NETLIST)/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -o $(NETLIST) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

controller: $(BUILD)/controller.vvp

$(BUILD)/controller.vvp: rtl/controller.sv benches/cosim_top.v
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

test:
	tclsh tests/all.tcl

# Whole-circuit runs at the typical corner, on transistors. Each takes hours of CPU time.
LONG := benches/long.toml

conversion startup reading: all
	signoff sim $(LONG) $@ --corner tt --samples 0

# Block benches of the sign-off run, at the typical corner
ratio por: all
	signoff sim $(CONFIG) $@ --corner tt --samples 0

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
