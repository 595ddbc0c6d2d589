# Capacitive sensor readout: netlists, controller, tests and sign-off

SHELL := /bin/bash
BUILD := build
NETLIST := $(BUILD)/netlist
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/capread.toml

.PHONY: all netlists controller logic_cells test conversion startup startup_rows low_supply fine_sweep reading ratio por signoff clean

all: netlists controller logic_cells

# xschem needs its user folder even with an empty HOME
netlists: $(addprefix $(NETLIST)/,$(addsuffix .spice,$(LEAVES)))

$(NETLIST)/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	$(XSCHEM) -o $(NETLIST) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

controller: $(BUILD)/logic_gates.spice $(BUILD)/sequencer_gates.spice

# The controller and the frame sequencer as XSPICE gates for the benches, and the sequencer
# alone for the edge counter's own bench. XSPICE has no multiplexer, and its d_dff has
# active-high set and reset and no enable, so Yosys maps to those alone.
RTL := rtl/controller.sv rtl/sequencer.sv rtl/readout_logic.sv
GATES = hierarchy -check -top $(1); proc; flatten; opt; techmap; opt; \
	dfflegalize -cell $$_DFF_PP0_ 01 -cell $$_DFF_PP1_ 01; \
	abc -g AND,NAND,OR,NOR,XOR,XNOR; opt_merge; opt_clean -purge; check -assert

$(BUILD)/logic.blif: $(RTL)
	@mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic_yosys.log \
		-p 'read_slang $(RTL) --top readout_logic; $(call GATES,readout_logic); write_blif -icells $@'

$(BUILD)/sequencer.blif: rtl/sequencer.sv
	@mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/sequencer_yosys.log \
		-p 'read_slang $< --top sequencer; $(call GATES,sequencer); write_blif -icells $@'

$(BUILD)/logic_gates.spice: $(BUILD)/logic.blif scripts/xspice_gates.tcl
	tclsh scripts/xspice_gates.tcl $< $@ logic_gates rtl/readout_logic.sv

$(BUILD)/sequencer_gates.spice: $(BUILD)/sequencer.blif scripts/xspice_gates.tcl
	tclsh scripts/xspice_gates.tcl $< $@ sequencer_gates rtl/sequencer.sv

# The logic in the kit's standard cells, for its power on transistors at the rail's voltage.
# The kit's Liberty stops at 1.08 V, so the typical one serves the mapping alone.
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: logic_cells
logic_cells: $(BUILD)/logic_cells.spice

# Flattening leaves each output's inner name as a second wire, and insbuf would buffer every
# such pair, so the purge comes first. -impltf keeps unused constant drivers out.
CELLS = read_slang $(RTL) --top readout_logic; read_liberty -lib $(LIBERTY); \
	synth -top readout_logic -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	opt_clean -purge; insbuf -buf sg13g2_buf_1 A X; check -assert; \
	tee -o $(BUILD)/logic_cells_stat.txt stat -liberty $(LIBERTY)

$(BUILD)/logic_cells.blif: $(RTL)
	@mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic_cells_yosys.log -p '$(CELLS); write_blif -impltf $@'

$(BUILD)/logic_cells.spice: $(BUILD)/logic_cells.blif scripts/logic_cells.tcl scripts/xspice_gates.tcl
	tclsh scripts/logic_cells.tcl $< $(STDCELL)/spice/sg13g2_stdcell.spice $@ logic_cells rtl/readout_logic.sv

test:
	tclsh tests/all.tcl

# Whole-circuit runs at the typical corner, on transistors, over an hour of CPU time each
LONG := benches/long.toml

conversion startup: all
	signoff sim $(LONG) $@ --corner tt --samples 0

# The rows that CI cannot hold, at every corner and sample of the specification's rows:
# startup and edge_counter at 0.4 V (nine runs), low_supply at 0.35 V, typical (three runs)
startup_rows: all
	signoff sim $(LONG) startup --corner tt,slow,fast --samples 3 --at vdd=0.4

low_supply: all
	signoff sim $(LONG) conversion --corner tt --samples 3 --at vdd=0.35

# Readings across one unit at 0.4 V, typical, and the carries into groups 8 and 16 at the
# two extreme corners, each a whole conversion
fine_sweep: all
	signoff sim $(LONG) conversion --corner tt --samples 0 --at vdd=0.4 \
		--at cs_value=3.4p,3.45p,3.5p,3.55p,3.6p --out $(BUILD)/signoff/fine_sweep
	signoff sim $(LONG) conversion --corner slow,fast --samples 0 \
		--at cs_value=3.0p,4.6p --out $(BUILD)/signoff/carries

# Block benches of the sign-off run, at the typical corner
ratio reading por: all
	signoff sim $(CONFIG) $@ --corner tt --samples 0

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

# Schmitt window mismatch between the rings, 30 samples at each corner with the other devices
# nominal, then each figure's mean, sigma and worst sample
WINDOW := build/signoff/window.sim.window

.PHONY: window
window: all
	signoff sim benches/window.toml window --corner tt,slow,fast --samples 30 -j 2 --out $(WINDOW); \
	status=$$?; tclsh scripts/window.tcl $(WINDOW)/spec/window && exit $$status

# Block benches once at each crossing of the specification's ranges, schematic, no mismatch.
# Each run is its own signoff sim, two at a time, so that its CPU time is printed beside it.
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_hot_low ss_hot_high ff_cold_low ff_cold_high \
	ss_passives_bcs ff_passives_wcs
por_CROSSINGS := $(CROSSING_CORNERS)
reading_CROSSINGS := $(CROSSING_CORNERS)
# the ratio bench sets the rail to 0.4, 0.5 and 0.6 V itself, so process and temperature cross
ratio_CROSSINGS := ss_hot_low ff_cold_high ss_passives_bcs ff_passives_wcs

.PHONY: crossings crossings_ratio crossings_por crossings_reading
.NOTPARALLEL: crossings
crossings: crossings_ratio crossings_por crossings_reading

# A failed run is a result to record, so the other benches still run
crossings_ratio crossings_por crossings_reading: all
	-printf '%s\n' $($(@:crossings_%=%)_CROSSINGS) | xargs -P 2 -I @ \
		time -f '$(@:crossings_%=%) @: %U s user, %S s system' \
		signoff sim $(CROSSINGS) $(@:crossings_%=%) --corner @ --samples 0 \
		--out $(BUILD)/signoff/crossings/$(@:crossings_%=%)/@
