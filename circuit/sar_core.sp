* ==============================================================================
* sar_core.sp  analog core of the nagcalsar ADC
* ==============================================================================
* Every control from the sequencer enters through a kit standard cell, so no
* logic model drives an analog node.

.include circuit/decap.sp

.subckt sar_core VDD VSS VREFP VREFN VCM VINP VINN SAMPLE CAL STROBE
+ LOWP8 LOWP7 LOWP6 LOWP5 LOWP4 LOWP3 LOWP2 LOWP1 LOWP0
+ LOWN8 LOWN7 LOWN6 LOWN5 LOWN4 LOWN3 LOWN2 LOWN1 LOWN0
+ TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC

* ------------------------------------------------------------------------------
* Sampling and DAC
* ------------------------------------------------------------------------------

XSP VINP TOPP SAMPLE_BUF VDD VSS sampler
XSN VINN TOPN SAMPLE_BUF VDD VSS sampler
XDS VDD VSS decap                                  $ for both boost capacitors and the interface cells

XDP TOPP LP8 LP7 LP6 LP5 LP4 LP3 LP2 LP1 LP0
+ LN8 LN7 LN6 LN5 LN4 LN3 LN2 LN1 LN0 VREFP VREFN VDD VSS cdac
XDN TOPN LN8 LN7 LN6 LN5 LN4 LN3 LN2 LN1 LN0
+ LP8 LP7 LP6 LP5 LP4 LP3 LP2 LP1 LP0 VREFP VREFN VDD VSS cdac

* ------------------------------------------------------------------------------
* Comparator and shorting network
* ------------------------------------------------------------------------------

XCMP TOPP TOPN STROBE_BUF CAL_BUF TR7 TR6 TR5 TR4 TR3 TR2 TR1 TR0 DEC_I VDD VSS comparator
XSHORT TOPP TOPN VCM CAL_BUF VDD VSS input_short
XDC  VDD VSS decap                                 $ the comparator's own decoupling

* ------------------------------------------------------------------------------
* Interface cells
* ------------------------------------------------------------------------------

XBS SAMPLE_BUF SAMPLE VDD VSS sg13g2_buf_2      $ both samplers
XBC CAL_BUF CAL VDD VSS sg13g2_buf_1
XBK STROBE_BUF STROBE VDD VSS sg13g2_buf_4      $ sharp comparator clock
XBD DEC DEC_I VDD VSS sg13g2_buf_1
XBP8 LP8 LOWP8 VDD VSS sg13g2_buf_2
XBP7 LP7 LOWP7 VDD VSS sg13g2_buf_2
XBP6 LP6 LOWP6 VDD VSS sg13g2_buf_1
XBP5 LP5 LOWP5 VDD VSS sg13g2_buf_1
XBP4 LP4 LOWP4 VDD VSS sg13g2_buf_1
XBP3 LP3 LOWP3 VDD VSS sg13g2_buf_1
XBP2 LP2 LOWP2 VDD VSS sg13g2_buf_1
XBP1 LP1 LOWP1 VDD VSS sg13g2_buf_1
XBP0 LP0 LOWP0 VDD VSS sg13g2_buf_1
XBN8 LN8 LOWN8 VDD VSS sg13g2_buf_2
XBN7 LN7 LOWN7 VDD VSS sg13g2_buf_2
XBN6 LN6 LOWN6 VDD VSS sg13g2_buf_1
XBN5 LN5 LOWN5 VDD VSS sg13g2_buf_1
XBN4 LN4 LOWN4 VDD VSS sg13g2_buf_1
XBN3 LN3 LOWN3 VDD VSS sg13g2_buf_1
XBN2 LN2 LOWN2 VDD VSS sg13g2_buf_1
XBN1 LN1 LOWN1 VDD VSS sg13g2_buf_1
XBN0 LN0 LOWN0 VDD VSS sg13g2_buf_1
XBT7 TR7 TRIM7 VDD VSS sg13g2_buf_1
XBT6 TR6 TRIM6 VDD VSS sg13g2_buf_1
XBT5 TR5 TRIM5 VDD VSS sg13g2_buf_1
XBT4 TR4 TRIM4 VDD VSS sg13g2_buf_1
XBT3 TR3 TRIM3 VDD VSS sg13g2_buf_1
XBT2 TR2 TRIM2 VDD VSS sg13g2_buf_1
XBT1 TR1 TRIM1 VDD VSS sg13g2_buf_1
XBT0 TR0 TRIM0 VDD VSS sg13g2_buf_1

* ------------------------------------------------------------------------------
* Reference decoupling
* ------------------------------------------------------------------------------
* 20 pF holds VREFP within 0.2 V of the MSB's charge until the 10 Ohm source
* restores it, well inside the low half-cycle.

XCRP VREFP VSS cap_cmim w=115u l=115u
XCRN VREFN VSS cap_cmim w=115u l=115u
XCCM VCM   VSS cap_cmim w=60u  l=60u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

CWP8 LP8 VSS 15f          $ route to both cdacs
CWN8 LN8 VSS 15f          $ route to both cdacs
CWP7 LP7 VSS 15f          $ route to both cdacs
CWN7 LN7 VSS 15f          $ route to both cdacs
CWS SAMPLE_BUF VSS 10f         $ route to both samplers
CWK STROBE_BUF VSS 8f          $ route to the comparator

.ends sar_core
