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

.PHONY: all netlist sim check clean corners levels plots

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

levels:
	$(PYTHON) tools/place_levels.py

# CROSSINGS OF THE RANGES
# Headers that move the passives as signoff does (its [[corner]] res and cap), at the crossings of the
# specification's ranges. Each block's shortest design deck runs once at each, outside CI, and its log
# lands in build/crossings/<crossing>/.
COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined
# crossing name, transistors, passives, temperature, supply
CROSSING_ss_cold := ss high -40 1.71
CROSSING_ff_hot_low := ff low 125 1.71
CROSSING_ss_rc_low := ss low 125 1.71
CROSSING_ff_rc_high := ff high -40 1.89
CROSSINGS := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSING_DECKS := pfd_tb chargepump_tb loopfilter_tb clkcomp_tb

.PHONY: crossings crossing-headers
crossing-headers: $(CROSSINGS:%=build/corner/cross_%.spice)

build/corner/cross_%.spice:
	@mkdir -p $(@D)
	set -- $(CROSSING_$*) && { \
	printf '* crossing %s: %s transistors, res and cap %s, %s C, %s V\n' $* "$$1" "$$2" "$$3" "$$4"; \
	printf '.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n'; \
	printf '.include $(COMBINED)/continuous/%s\n' parameters_fet_$$1.spice parameters_res_$$2.spice parameters_cap_$$2.spice \
		models_global.spice models_fet.spice models_bjt.spice models_diodes.spice models_resistors.spice models_capacitors.spice; \
	printf '.include $(COMBINED)/corners/%s\n' $$1.spice $$1/specialized_cells.spice; \
	printf '.include $(COMBINED)/rescap/%s\n' res_$$2__cap_$$2.spice res_$$2__cap_$$2__lin.spice; \
	printf '.temp %s\n.param vdd=%s\n' "$$3" "$$4"; } > $@

# The decks include the tt header by name; each crossing runs a copy with its own header. The ss
# models need the hsa flags, so every run gets its own .spiceinit.
crossings: netlist corners crossing-headers
	@for crossing in $(CROSSINGS); do \
	  mkdir -p build/crossings/$$crossing; \
	  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/crossings/$$crossing/.spiceinit; \
	  for deck in $(CROSSING_DECKS); do \
	    sed "s#build/corner/tt.spice#build/corner/cross_$$crossing.spice#; s#build/#$(CURDIR)/build/#g" benches/cells/$$deck.sp \
	      > build/crossings/$$crossing/$$deck.sp; \
	    echo "$$crossing $$deck"; \
	    (cd build/crossings/$$crossing && ngspice -b $$deck.sp > $$deck.log 2>&1) || echo "$$crossing $$deck: ngspice failed"; \
	  done; \
	done
