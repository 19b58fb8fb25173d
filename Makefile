CONFIG   := signoff/meason.toml
CORNER   ?= tt
SAMPLES  ?= 0
BUILD    := build
VVP      := $(BUILD)/rtl/meason_sar.vvp
RTL      := rtl/meason_sar.sv rtl/meason_sar_cosim.sv
BLOCKS   := bias comp tgate follower offset opnoise codes
JOBS     ?= 6
CORNERS  := tt,ss_cold,ss_hot,ff_hot,fs_hot

# Crossings outside the locked corners, defined in bench/crossings.toml
CROSSINGS := ff_low_1v62_hot,ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,sf_high_cold,sf_high_hot
CROSSING_BENCHES := bias opnoise offset comp tgate loop step noise psrr peaking

# Mismatch runs outside CI
OFFSET_SEEDS ?= 100
CHAIN_SEEDS  ?= 10
CHAIN_DRAW   ?= 2

.PHONY: all venv rtl layout layout-png chain plot bench blocks test signoff crossings montecarlo yield clean
.PHONY: flow flow-png

all: venv rtl layout flow

# PYTHON PACKAGES
# The pinned packages of requirements.txt go into a virtual environment under build/, because
# Debian's python3 refuses pip outside one (PEP 668). The scripts of make and of every bench run
# with its python.
VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

rtl: $(VVP)

# d_cosim loads the compiled search logic from here
$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s meason_sar_cosim $(RTL)

# Drawn blocks, one script a cell, each sourcing scripts/layout/primitives.tcl
LAYOUT_CELLS := meason_core meason_bias meason_comp meason_feedback meason_tgate_in meason_tgate_sense \
  meason_tgate_fol meason_tgate_cal
GDS      := $(BUILD)/gds/meason_core.gds
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MACRO_GDS := $(BUILD)/gds/meason_channel.gds
MACRO_LEF := $(BUILD)/lef/meason_channel.lef

layout: $(LAYOUT_GDS) $(MACRO_GDS)

$(BUILD)/gds/%.gds: scripts/layout/%.tcl scripts/layout/primitives.tcl
	@mkdir -p $(dir $@)
	GDS_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

$(filter $(BUILD)/gds/meason_tgate_%,$(LAYOUT_GDS)): scripts/layout/meason_tgate.tcl

# The channel macro reads every drawn leaf and writes its LEF abstract
$(MACRO_GDS): scripts/layout/meason_channel.tcl scripts/layout/primitives.tcl $(LAYOUT_GDS)
	GDS_OUT=$@ LEF_OUT=$(MACRO_LEF) magic -dnull -noconsole -rcfile $(MAGICRC) scripts/layout/meason_channel.tcl </dev/null

# doc/meason_core_layout.png from the GDS, with a Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

# doc/meason_leaves_layout.png, every leaf but the core side by side, and doc/meason_channel_layout.png
comma := ,
space := $() $()
LEAF_GDS := $(filter-out $(GDS),$(LAYOUT_GDS))

layout-png: $(LAYOUT_GDS) $(MACRO_GDS)
	$(LAYOUT_PYTHON) scripts/layout/plot_layout.py $(GDS) doc/meason_core_layout.png
	$(LAYOUT_PYTHON) scripts/layout/plot_layout.py $(subst $(space),$(comma),$(LEAF_GDS)) doc/meason_leaves_layout.png
	$(LAYOUT_PYTHON) scripts/layout/plot_layout.py $(MACRO_GDS) doc/meason_channel_layout.png 900

# Search logic through the kit's OpenROAD flow, rebuilt from scratch when a source changes
FLOW_CORES   ?= 2
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/meason_sar/base
FLOW_GDS     := $(FLOW_RESULTS)/6_final.gds
FLOW_LEF     := $(FLOW_RESULTS)/meason_sar.lef
FLOW_SPICE   := $(BUILD)/spice/meason_sar.spice
FLOW_VIEWS   := $(FLOW_RESULTS)/meason_sar_slow.lib $(FLOW_RESULTS)/meason_sar_fast.lib
FLOW_SOURCES := rtl/meason_sar.sv scripts/flow/write_view.tcl \
  $(wildcard scripts/flow/*.mk scripts/flow/*.sdc scripts/flow/*.sh)
KIT_CELLS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

flow: $(FLOW_GDS) $(FLOW_LEF) $(FLOW_VIEWS) $(FLOW_SPICE)

# The abstract is made in the same call as finish, because a later call of generate_abstract
# merges the GDS again. The timing views that generate_abstract writes are then written again,
# one corner a session, through the stock Makefile's run target.
$(FLOW_GDS) $(FLOW_LEF) $(FLOW_VIEWS) &: $(FLOW_SOURCES)
	rm -rf $(BUILD)/flow
	NUM_CORES=$(FLOW_CORES) scripts/flow/run_flow.sh finish generate_abstract
	for corner in slow fast; do \
	  scripts/flow/run_flow.sh run RUN_SCRIPT=$(CURDIR)/scripts/flow/write_view.tcl VIEW_CORNER=$$corner \
	    RUN_LOG_NAME_STEM=write_view_$$corner || exit 1; \
	done

# SPICE netlist of the routed block. Yosys runs with TMPDIR=/tmp because its abc can hang under a
# long TMPDIR.
$(FLOW_SPICE): $(FLOW_GDS) scripts/flow/write_spice.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	TMPDIR=/tmp FLOW_NETLIST=$(FLOW_RESULTS)/6_final.v \
	  FLOW_LIBERTY=$(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
	  FLOW_KIT_SPICE=$(KIT_CELLS)/spice/sky130_fd_sc_hd.spice \
	  FLOW_SPICE=$@ yosys -q -l $(@:.spice=.log) -c scripts/flow/write_spice.tcl

# doc/meason_sar_layout.png from the routed GDS
flow-png: $(FLOW_GDS)
	$(LAYOUT_PYTHON) scripts/layout/plot_layout.py $(FLOW_GDS) doc/meason_sar_layout.png 560

# Main job: power-up, calibration and pulses at one corner
chain: all
	signoff sim $(CONFIG) chain --corner $(CORNER) --samples $(SAMPLES)

# doc/chain_tt.png from the chain at tt
plot: all
	signoff sim $(CONFIG) chain --corner tt --samples 0
	$(PYTHON) scripts/plot_chain.py $(BUILD)/signoff/meason.sim.chain/spec/chain/tt/chain_wave.txt doc/chain_tt.png

# One bench at one corner: make bench BENCH=step CORNER=ss_hot
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

blocks: all
	@for b in $(BLOCKS); do signoff sim $(CONFIG) $$b --corner $(CORNER) --samples $(SAMPLES) || exit 1; done
	signoff sim $(CONFIG) opshares --schematic --corner $(CORNER)

test: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# signoff sim with its output kept in FOLDER.log. A missed row is a result to record (the chain
# also judges the rows held at tt alone when it runs at another corner), so only another failure
# stops the target.
recorded = signoff sim $(1) -j $(JOBS) --out $(2) > $(2).log 2>&1; status=$$?; cat $(2).log; \
  if [ $$status -ne 0 ] && ! grep -q '^row .*, missed' $(2).log; then exit 1; fi;

# Each block's shortest bench once at every crossing, into doc/crossings_table.rst
crossings: all
	@mkdir -p $(BUILD)/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  $(call recorded,bench/crossings.toml $$bench --corner $(CROSSINGS) --samples 0,$(BUILD)/crossings/$$bench) \
	done
	$(PYTHON) scripts/crossings_table.py $(BUILD)/crossings > $(BUILD)/crossings/table.rst
	cp $(BUILD)/crossings/table.rst doc/crossings_table.rst

# Offset seeds at every corner, then chain seeds on another draw at the corner of the largest LSB,
# and the psrr bench's seeds at ss_cold, each at its own search's code
PSRR_SEED_CORNER ?= ss_cold

montecarlo: all
	@mkdir -p $(BUILD)/montecarlo
	@$(call recorded,$(CONFIG) offset --corner $(CORNERS) --samples $(OFFSET_SEEDS),$(BUILD)/montecarlo/offset)
	@corner=$$($(PYTHON) scripts/montecarlo_table.py $(BUILD)/montecarlo/offset --corners $(CORNERS) \
	  --largest-lsb) || exit 1; \
	$(call recorded,$(CONFIG) chain --corner $$corner --samples $(CHAIN_SEEDS) --seed $(CHAIN_DRAW),$(BUILD)/montecarlo/chain)
	@$(call recorded,$(CONFIG) psrr --corner $(PSRR_SEED_CORNER) --samples $(CHAIN_SEEDS) --seed $(CHAIN_DRAW),$(BUILD)/montecarlo/psrr)
	$(PYTHON) scripts/montecarlo_table.py $(BUILD)/montecarlo/offset --corners $(CORNERS) \
	  --chain $(BUILD)/montecarlo/chain --seed $(CHAIN_DRAW) \
	  --psrr $(BUILD)/montecarlo/psrr --psrr-corner $(PSRR_SEED_CORNER) > $(BUILD)/montecarlo/table.rst
	cp $(BUILD)/montecarlo/table.rst doc/montecarlo_table.rst

# Calibration yield on the model: mismatch seeds of the offset and comparator benches and the
# model bench at every corner, then 1e5 power-ups a corner through the model's search, into
# doc/yield_table.rst and doc/yield_histogram.png
YIELD_SEEDS ?= 30
YIELD_DRAWS ?= 100000
YIELD_JOBS  ?= 3
YIELD_TEMPS := 0,70

yield: JOBS = $(YIELD_JOBS)
yield: all
	@mkdir -p $(BUILD)/yield
	@$(call recorded,$(CONFIG) model --corner $(CORNERS) --samples $(YIELD_SEEDS),$(BUILD)/yield/model)
	@$(call recorded,$(CONFIG) offset --corner $(CORNERS) --samples $(YIELD_SEEDS),$(BUILD)/yield/offset)
	@$(call recorded,$(CONFIG) offset --corner $(CORNERS) --samples $(YIELD_SEEDS) --at temp=$(YIELD_TEMPS),$(BUILD)/yield/drift)
	@$(call recorded,$(CONFIG) comp --corner $(CORNERS) --samples $(YIELD_SEEDS),$(BUILD)/yield/comp)
	$(PYTHON) scripts/yield_table.py $(BUILD)/yield --corners $(CORNERS) --draws $(YIELD_DRAWS) --temps $(YIELD_TEMPS) \
	  --histogram doc/yield_histogram.png > $(BUILD)/yield/table.rst
	cp $(BUILD)/yield/table.rst doc/yield_table.rst

clean:
	rm -rf $(BUILD)

# DATASHEET CURVES
# Each curve from its own bench run into build/curves, then drawn into doc/.
.PHONY: curves
CURVES := $(BUILD)/curves
curve_run = signoff sim $(CONFIG) $(1) -j $(JOBS) --out $(CURVES)/$(1) $(2) > $(CURVES)/$(1).log 2>&1 || { cat $(CURVES)/$(1).log; exit 1; }
curve_file = $(CURVES)/$(1)/spec/$(1)/$(2)/$(3)

curves: all
	@mkdir -p $(CURVES)
	$(call curve_run,model,--corner tt$(comma)ss_hot)
	$(PYTHON) scripts/plot_curves.py noise doc/noise_density.png \
	  tt=$(call curve_file,model,tt,model_noise_density.txt) ss_hot=$(call curve_file,model,ss_hot,model_noise_density.txt)
	$(call curve_run,loop,--corner tt$(comma)ff_hot)
	$(PYTHON) scripts/plot_curves.py loop doc/loop_gain.png \
	  tt=$(call curve_file,loop,tt,loop_gain.txt) ff_hot=$(call curve_file,loop,ff_hot,loop_gain.txt)
	$(call curve_run,step,--corner tt$(comma)ss_cold)
	$(PYTHON) scripts/plot_curves.py step doc/step.png \
	  tt=$(call curve_file,step,tt,step_wave.txt) ss_cold=$(call curve_file,step,ss_cold,step_wave.txt)
	$(PYTHON) scripts/plot_curves.py step_tail doc/step_tail.png \
	  tt=$(call curve_file,step,tt,step_wave.txt) ss_cold=$(call curve_file,step,ss_cold,step_wave.txt)
	$(call curve_run,overrange,--corner tt$(comma)ss_cold)
	$(PYTHON) scripts/plot_curves.py overrange doc/overrange.png \
	  tt=$(call curve_file,overrange,tt,overrange_wave.txt) \
	  ss_cold=$(call curve_file,overrange,ss_cold,overrange_wave.txt)
	$(call curve_run,codes,--corner tt --at temp=0$(comma)27$(comma)70)
	$(PYTHON) scripts/plot_curves.py codes doc/trim_codes.png \
	  "0 C=$(call curve_file,codes,tt_temp_0.0,codes_offsets.txt)" \
	  "27 C=$(call curve_file,codes,tt_temp_27.0,codes_offsets.txt)" \
	  "70 C=$(call curve_file,codes,tt_temp_70.0,codes_offsets.txt)"
