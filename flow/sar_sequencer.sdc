# ==============================================================================
# sar_sequencer.sdc  timing constraints of the sequencer
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name CLK -period 62.5 [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
# Every control leaves through an interface cell of the analog core (buf_1 to
# buf_4, 3.7 fF at most), and DEC arrives through a buf_1. 10 fF covers the
# largest input and its wire.

set data_outputs [get_ports {SAMPLE CAL LOWP[*] LOWN[*] TRIM[*] DOUT[*] DOUT_VALID CAL_DONE TRIM_SATURATED}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {RST_N DEC}]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Input budgets
# ------------------------------------------------------------------------------
# DEC changes only after a strobe's rising edge and is valid at most 12 ns after
# CLK rises (comparator decision time). It is taken on the falling edge.

set_input_delay -clock CLK -max 12.0 [get_ports DEC]
set_input_delay -clock CLK -min 0.0  [get_ports DEC]

# RST_N is asynchronous and clears only the reset synchroniser. A fifth of the
# period bounds its wire. The removal check is cut because a release near the
# clock edge is resolved by the synchroniser's second stage.

set_input_delay -clock CLK -max 12.5 [get_ports RST_N]
set_input_delay -clock CLK -min 0.0  [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# ------------------------------------------------------------------------------
# Output budgets
# ------------------------------------------------------------------------------
# The DAC plates move on the falling edge and must settle through the interface
# cells before the next strobe, so 20 ns of each path to the rising edge is left
# to the analog core. STROBE is a gated clock and carries no output delay.

set_output_delay -clock CLK -max 20.0 $data_outputs
set_output_delay -clock CLK -min 0.0  $data_outputs
