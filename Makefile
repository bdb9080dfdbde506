# ==============================================================================
# Makefile  build targets of nagcalsar
# ==============================================================================

COSIM_DIR     = build/cosim
COSIM_SOURCES = benches/cosim/sar_sequencer_cosim.sv rtl/sar_sequencer.sv

.PHONY: all setup cosim adc test clean

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: cosim

# ------------------------------------------------------------------------------
# Sequencer library for d_cosim
# ------------------------------------------------------------------------------
# vlnggen names its library after the first .v source, so with .sv sources it
# writes .so, which is renamed. The port check stops the build if the model
# header lists the two output vectors in another order than the decks expect.

cosim: $(COSIM_DIR)/sar_sequencer_cosim.so

$(COSIM_DIR)/sar_sequencer_cosim.so: $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module sar_sequencer_cosim $(addprefix ../../,$(COSIM_SOURCES))
	test "$$(grep -o '[a-z_]*,[0-9]*,0' $(COSIM_DIR)/_obj_dir/outputs.h | tr '\n' ' ')" = "out_upper,20,0 out_lower,20,0 "
	mv $(COSIM_DIR)/.so $@

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------
# adc converts the five DC inputs on the whole circuit at tt and prints the
# codes. test is what CI runs. signoff exits non-zero on SIGNOFF FAIL.

setup:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy
	$(MAKE) cosim

adc: cosim
	signoff sim signoff/nagcalsar.toml adc --corner tt

test: cosim
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ------------------------------------------------------------------------------
# Housekeeping
# ------------------------------------------------------------------------------

clean:
	rm -rf build
