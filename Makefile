# ==============================================================================
# Makefile  build targets of nagcalsar
# ==============================================================================

COSIM_DIR     = build/cosim
COSIM_SOURCES = benches/cosim/sar_sequencer_cosim.sv rtl/sar_sequencer.sv

.PHONY: cosim clean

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
# Housekeeping
# ------------------------------------------------------------------------------

clean:
	rm -rf build
