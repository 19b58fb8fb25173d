CONFIG   := signoff/meason.toml
CORNER   ?= tt
SAMPLES  ?= 0
BUILD    := build
VVP      := $(BUILD)/rtl/meason_sar.vvp
RTL      := rtl/meason_sar.sv rtl/meason_sar_cosim.sv
BLOCKS   := bias comp tgate follower offset opnoise codes
PYTHON   ?= python3

.PHONY: all rtl layout layout-png chain plot bench blocks test signoff clean

all: rtl layout

rtl: $(VVP)

# d_cosim loads the compiled search logic from here
$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s meason_sar_cosim $(RTL)

# Drawn core from its script
GDS      := $(BUILD)/gds/meason_core.gds
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(GDS)

$(GDS): scripts/layout/meason_core.tcl
	@mkdir -p $(dir $@)
	GDS_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

# doc/meason_core_layout.png from the GDS, with a Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-png: $(GDS)
	$(LAYOUT_PYTHON) scripts/layout/plot_layout.py $(GDS) doc/meason_core_layout.png

# Main job: power-up, calibration and pulses at one corner
chain: rtl
	signoff sim $(CONFIG) chain --corner $(CORNER) --samples $(SAMPLES)

# doc/chain_tt.png from the chain at tt
plot: rtl
	signoff sim $(CONFIG) chain --corner tt --samples 0
	$(PYTHON) scripts/plot_chain.py $(BUILD)/signoff/meason.sim.chain/spec/chain/tt/chain_wave.txt doc/chain_tt.png

# One bench at one corner: make bench BENCH=step CORNER=ss_hot
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

blocks: rtl
	@for b in $(BLOCKS); do signoff sim $(CONFIG) $$b --corner $(CORNER) --samples $(SAMPLES) || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
