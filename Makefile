CONFIG   := signoff/meason.toml
CORNER   ?= tt
SAMPLES  ?= 0
BUILD    := build
VVP      := $(BUILD)/rtl/meason_sar.vvp
RTL      := rtl/meason_sar.sv rtl/meason_sar_cosim.sv
BLOCKS   := bias comp tgate follower offset opnoise codes
PYTHON   ?= python3

.PHONY: all rtl chain plot bench blocks test signoff clean

all: rtl

rtl: $(VVP)

# d_cosim loads the compiled search logic from here
$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s meason_sar_cosim $(RTL)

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
	signoff sim $(CONFIG) opshares --schematic --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
