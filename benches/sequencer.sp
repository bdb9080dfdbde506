* ==============================================================================
* sequencer.sp  sequencer logic in d_cosim for whole-circuit benches
* ==============================================================================
* The bridges are referred to ground, so VSS must be the ground node. Every
* digital result leaves through a kit buffer, and the controls are buffered
* inside sar_core.

.subckt sequencer CLK RST_N DEC SAMPLE CAL STROBE
+ LOWP8 LOWP7 LOWP6 LOWP5 LOWP4 LOWP3 LOWP2 LOWP1 LOWP0
+ LOWN8 LOWN7 LOWN6 LOWN5 LOWN4 LOWN3 LOWN2 LOWN1 LOWN0
+ TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DOUT_VALID CAL_DONE TRIM_SATURATED VDD VSS

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

ABIN [CLK RST_N DEC] [clk_d rst_n_d dec_d] sequencer_in
.model sequencer_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* The output list is the wrapper's out_upper and then out_lower, each from its
* most significant bit. The 200 ps output delay stands for the clock-to-output
* delay of the logic.

ASEQ [clk_d rst_n_d dec_d]
+ [sample_d cal_d strobe_d
+ lowp8_d lowp7_d lowp6_d lowp5_d lowp4_d lowp3_d lowp2_d lowp1_d lowp0_d
+ lown8_d lown7_d lown6_d lown5_d lown4_d lown3_d lown2_d lown1_d lown0_d
+ trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ dout_valid_d cal_done_d trim_saturated_d] sequencer_logic
.model sequencer_logic d_cosim simulation="$ROOT/build/cosim/sar_sequencer_cosim.so" delay=200p

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

ABOUT [sample_d cal_d strobe_d
+ lowp8_d lowp7_d lowp6_d lowp5_d lowp4_d lowp3_d lowp2_d lowp1_d lowp0_d
+ lown8_d lown7_d lown6_d lown5_d lown4_d lown3_d lown2_d lown1_d lown0_d
+ trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ dout_valid_d cal_done_d trim_saturated_d]
+ [SAMPLE CAL STROBE
+ LOWP8 LOWP7 LOWP6 LOWP5 LOWP4 LOWP3 LOWP2 LOWP1 LOWP0
+ LOWN8 LOWN7 LOWN6 LOWN5 LOWN4 LOWN3 LOWN2 LOWN1 LOWN0
+ TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ dout9_a dout8_a dout7_a dout6_a dout5_a dout4_a dout3_a dout2_a dout1_a dout0_a
+ dout_valid_a cal_done_a trim_saturated_a] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* result buffers
XBD9 DOUT9 dout9_a VDD VSS sg13g2_buf_1
XBD8 DOUT8 dout8_a VDD VSS sg13g2_buf_1
XBD7 DOUT7 dout7_a VDD VSS sg13g2_buf_1
XBD6 DOUT6 dout6_a VDD VSS sg13g2_buf_1
XBD5 DOUT5 dout5_a VDD VSS sg13g2_buf_1
XBD4 DOUT4 dout4_a VDD VSS sg13g2_buf_1
XBD3 DOUT3 dout3_a VDD VSS sg13g2_buf_1
XBD2 DOUT2 dout2_a VDD VSS sg13g2_buf_1
XBD1 DOUT1 dout1_a VDD VSS sg13g2_buf_1
XBD0 DOUT0 dout0_a VDD VSS sg13g2_buf_1
XBV DOUT_VALID dout_valid_a VDD VSS sg13g2_buf_1
XBC CAL_DONE cal_done_a VDD VSS sg13g2_buf_1
XBS TRIM_SATURATED trim_saturated_a VDD VSS sg13g2_buf_1

.ends
