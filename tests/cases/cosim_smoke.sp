cosim smoke test of the sequencer
* ==============================================================================
* cosim_smoke.sp  sequencer in d_cosim with a fixed comparator decision
* ==============================================================================
* hdr.sp, with the kit models and cells, is written by the test that runs
* this deck, which also reads in the project's includes as sign-off does.

.include hdr.sp
.include benches/sequencer.sp

.param vdd=1.2 fclk=16e6 dec_level=1
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, clock, reset and decision
* ------------------------------------------------------------------------------

VSUP vdd_source 0 {vdd}
RSUP vdd_source vdd 1

VCLK clk_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
RCLK clk_source clk 50

VRST rst_source 0 pwl(0 0 200n 0 201n {vdd})
RRST rst_source rst_n 50

VDEC dec_source 0 {dec_level*vdd}
RDEC dec_source dec 50

* ------------------------------------------------------------------------------
* Sequencer and control loads
* ------------------------------------------------------------------------------

XSEQ clk rst_n dec sample cal strobe
+ lowp8 lowp7 lowp6 lowp5 lowp4 lowp3 lowp2 lowp1 lowp0
+ lown8 lown7 lown6 lown5 lown4 lown3 lown2 lown1 lown0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dout_valid cal_done trim_saturated vdd 0 sequencer

XLS sample_buffered sample vdd 0 sg13g2_buf_2
XLC cal_buffered cal vdd 0 sg13g2_buf_1
XLK strobe_buffered strobe vdd 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(clk) v(rst_n) v(sample) v(strobe) v(cal) v(cal_done) v(dout_valid) v(trim_saturated)
+ v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.control
tran 0.2n 6.3u 0 0.5n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata cosim_smoke.txt v(clk) v(rst_n) v(sample) v(strobe) v(cal) v(cal_done) v(dout_valid) v(trim_saturated)
+ v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc

.end
