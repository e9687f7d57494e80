# easyquad build: netlists from xschem, benches, tests

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'

# LEAF CELLS
CELLS := cgm_bias pfd chargepump loopfilter lcvco coil_pi cmldiv2 cml2cmos \
	tspcdiv16 tspcdiv2 phaseinterp quaddet clkcomp
# LEVELS ABOVE THE CELLS
LEVELS := quadcore easyquad_analog

NETLISTS := $(CELLS:%=build/spice/%.spice) $(LEVELS:%=build/spice/%.spice)

.PHONY: all netlist sim sim-osc check clean corners levels plots

all: netlist corners

netlist: $(NETLISTS)

# xschem writes each child under its parent as well. Only the named cell is kept, so that
# the sign-off netlist stays the single copy of every leaf.
build/spice/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o $(@D) $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	$(PYTHON) tools/keep_top_subckt.py $@
	@! grep -n "IS MISSING" $@

# CORNER HEADERS FOR DESIGN DECKS
corners: build/corner/tt.spice build/corner/ss_hot.spice build/corner/ff_cold.spice \
	build/corner/tt_mm.spice build/corner/stdcells.spice

# corner name, kit section, temperature, supply
CORNER_tt := tt 27 1.8
CORNER_ss_hot := ss 125 1.71
CORNER_ff_cold := ff -40 1.89
CORNER_tt_mm := tt_mm 27 1.8

# tt_mm is typical transistors with the kit's mismatch models, for fixed-seed samples. These design
# headers keep the passives nominal; signoff moves them with each corner.
build/corner/%.spice:
	@mkdir -p $(@D)
	set -- $(CORNER_$*) && printf '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n.param vdd=%s\n' "$$1" "$$2" "$$3" > $@

build/corner/stdcells.spice:
	@mkdir -p $(@D)
	printf '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n' > $@

plots:
	$(PYTHON) tools/plots.py build/signoff/easyquad.sim.loop/spec/loop/tt/loop_traces.npz

clean:
	rm -rf build

# TESTS AND RUNS
check: netlist
	$(PYTHON) -m unittest discover -s tests -v

sim: all
	signoff sim signoff/easyquad.toml loop --corner tt

# the oscillator bench at one corner, all three temperatures
OSC_CORNER ?= tt
sim-osc: all
	signoff sim signoff/easyquad.toml osc --corner $(OSC_CORNER) -j 2

levels:
	$(PYTHON) tools/place_levels.py
