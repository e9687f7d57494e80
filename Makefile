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

.PHONY: layout layout-png
.PHONY: all netlist sim sim-osc check clean corners levels plots crossings-conv logic logic-lint logic-synth model-params model-figures ramp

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

# divider and converters at the crossings of the ranges, outside CI
crossings-conv: netlist
	$(PYTHON) benches/conv/crossings.py

# CONTROL LOGIC
logic:
	$(PYTHON) benches/logic/logic_bench.py

logic-lint:
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module easyquad_logic $$(cat rtl/files.f)

# synthesis sanity check, fails on any latch
logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -p "read_slang $$(tr '\n' ' ' < rtl/files.f); synth -top easyquad_logic; select -assert-none t:\$$*latch* t:\$$_DLATCH*; tee -o build/logic/synth_stat.txt stat"

model-params:
	$(PYTHON) rtl/models/make_params.py

# osc at three temperatures and ramp at each corner, then the include; about 25 CPU minutes
model-figures: all
	for corner in tt ss_hot ff_cold; do \
	  signoff sim signoff/easyquad.toml osc --corner $$corner --at temp=-40,27,125 -j 2 || exit 1; \
	  $(PYTHON) rtl/models/make_params.py \
	    --collect build/signoff/easyquad.sim.osc/spec/osc/$${corner}_temp_* || exit 1; \
	  signoff sim signoff/easyquad.toml ramp --corner $$corner -j 1 || exit 1; \
	  $(PYTHON) rtl/models/make_params.py \
	    --collect build/signoff/easyquad.sim.ramp/spec/ramp/$${corner}* || exit 1; \
	done
	$(PYTHON) rtl/models/make_params.py

ramp: all
	signoff sim signoff/easyquad.toml ramp --corner tt

# CROSSINGS OF THE RANGES
# Design decks of the cells at the crossings that the sign-off corners leave out. Each deck
# runs with its corner include swapped for a crossing header; logs go to build/crossing/.
# name, kit section, temperature, supply, resistors, capacitors
CROSSING_ss_cold := ss -40 1.71 high high
CROSSING_ff_hot_low := ff 125 1.71 low low
CROSSING_ss_low_rc := ss 125 1.71 low low
CROSSING_ff_high_rc := ff -40 1.89 high high
CROSSINGS := ss_cold ff_hot_low ss_low_rc ff_high_rc
CROSSING_DECKS := phaseinterp_tb tspcdiv16_tb tspcdiv2_tb quaddet_tb pfd_tb chargepump_tb loopfilter_tb clkcomp_tb
COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined

.PHONY: crossings
crossings: netlist $(CROSSINGS:%=build/crossing/%.spice) build/crossing/.spiceinit
	@for corner in $(CROSSINGS); do for deck in $(CROSSING_DECKS); do \
		sed 's|^\.include build/corner/[a-z_]*\.spice|.include build/crossing/'$$corner'.spice|' \
			benches/cells/$$deck.sp > build/crossing/$${deck}_$$corner.sp; \
		echo "$$deck at $$corner"; \
		HOME=$(CURDIR)/build/crossing ngspice -b build/crossing/$${deck}_$$corner.sp \
			> build/crossing/$${deck}_$$corner.log 2>&1 || exit 1; \
	done; done

build/crossing/.spiceinit:
	@mkdir -p $(@D)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $@

# Assembled like the kit's own sections, with the fets and the passives chosen apart.
build/crossing/%.spice:
	@mkdir -p $(@D)
	@set -- $(CROSSING_$*) && { \
		printf '* crossing $*: %s fets, %s C, %s V, %s resistors, %s capacitors\n' "$$1" "$$2" "$$3" "$$4" "$$5"; \
		printf '.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n'; \
		printf '.param process_mc_factor=1\n.param mismatch_factor=1\n'; \
		printf '.include $(COMBINED)/continuous/parameters_fet_%s.spice\n' "$$1"; \
		printf '.include $(COMBINED)/continuous/parameters_res_%s.spice\n' "$$4"; \
		printf '.include $(COMBINED)/continuous/parameters_cap_%s.spice\n' "$$5"; \
		for part in global fet bjt diodes resistors capacitors; do \
			printf '.include $(COMBINED)/continuous/models_%s.spice\n' "$$part"; done; \
		printf '.include $(COMBINED)/corners/%s.spice\n' "$$1"; \
		printf '.include $(COMBINED)/corners/%s/specialized_cells.spice\n' "$$1"; \
		printf '.include $(COMBINED)/rescap/res_%s__cap_%s.spice\n' "$$4" "$$5"; \
		printf '.include $(COMBINED)/rescap/res_%s__cap_%s__lin.spice\n' "$$4" "$$5"; \
		printf '.temp %s\n.param vdd=%s\n' "$$2" "$$3"; \
	} > $@

# DRAWN CELLS
# Magic draws each cell from the kit's device generators into build/layout (GDS and .mag).
DRAWN := cml2cmos cmldiv2 phaseinterp quadcore

# Magic extracts each finger and unit capacitor of the interpolator as its own device; the
# parallel copies are merged with m for simulation.
# LVS compares each drawn cell with its netlist less the schematic's wire and load estimates.
layout: netlist
	for cell in $(DRAWN); do $(PYTHON) tools/lvs_netlist.py build/spice/$$cell.spice build/lvs/$$cell.spice || exit 1; done
	$(PYTHON) layout/draw.py $(DRAWN)
	signoff extract signoff/quadcore.toml phaseinterp
	$(PYTHON) layout/merge_parallel.py build/extracted/phaseinterp.spice build/layout/phaseinterp.merged.spice

# the picture in doc/, from the built GDS: the divider, the four converters and the ends of both units
layout-png: layout
	$(PYTHON) layout/render.py build/layout/quadcore.gds doc/quadcore_layout.png --span 800

# INTERPOLATOR ON THE CAPACITOR-REFERENCED BIAS
# Design runs outside signoff: capbias on REF biases one interpolator unit at tt, ss and ff, each at
# -40, 27 and 125 C; the fixed and tracked modes of the same script run the ideal-current analysis.
.PHONY: capbias-step
capbias-step: build/spice/capbias.spice build/spice/phaseinterp.spice
	$(PYTHON) benches/cells/capbias_step.py cell
