* ==============================================================================
* comparator_fixture.sp  the comparator as the trip-point benches drive it
* ==============================================================================
* Included by benches/comparator.sp and benches/trim.sp. The comparator and
* the shorting network sit on Csum per side, fed from the differential source
* behind 50 Ohm. STROBE, CAL and TRIM come from the bench through kit cells.
* One test is a short transient of two strobes: the first takes a 20 mV input
* of a chosen sign (the history), the second takes the test input VD.

.include circuit/comparator.sp
.include circuit/input_short.sp
.include circuit/decap.sp

* The truncation-error bound is seven times tighter than the default. With
* the default, a latch resolving slowly near its trip was crossed in steps of
* up to 0.6 ns, trip points moved by up to 0.5 mV and trim steps by up to
* 13 %, and two or three runs in ten at ss_cold stopped with "timestep too
* small" right after such a step.
.options method=gear reltol=1e-4 noinit trtol=1

* ------------------------------------------------------------------------------
* Timing of one test: strobe 1 (history), input change, strobe 2 (test)
* ------------------------------------------------------------------------------

.param period  = {1/fclk}
.param tfirst  = 10n
.param tswitch = {tfirst + period/2 + 4n}
.param tsecond = {tfirst + period}
.param tread   = {tsecond + period/2 - 3n}
.csparam tread   = {tread}
.csparam tsecond = {tsecond}
.csparam period  = {period}
.csparam vddnom  = {vdd}
.csparam vddlo   = {vdd_min}
.csparam vddhi   = {vdd_max}
.csparam lsb     = {2*(vrefp - vrefn)/1024}

* ------------------------------------------------------------------------------
* Supply, common mode, clock
* ------------------------------------------------------------------------------

VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VCMS    CM_SOURCE 0 {vcm}
RCM     CM_SOURCE VCM 10

VCLOCK  CLOCK_SOURCE 0 PULSE(0 {vdd} {tfirst} 1n 1n {period/2 - 1n} {period})
RCLOCK  CLOCK_SOURCE STROBE 50
XBK     STROBE_BUF STROBE VDD 0 sg13g2_buf_4
CWK     STROBE_BUF 0 8f $ estimated wire load of the strobe route

* ------------------------------------------------------------------------------
* Differential input on Csum per side
* ------------------------------------------------------------------------------
* VD is the test input, VH the history input, taken away before strobe 2.

VD      VD 0 0
VH      VH 0 20m
VGATE   VG 0 PWL(0 1 {tswitch} 1 {tswitch + 1n} 0)
BINP    INP_SOURCE 0 V = {vcm} + 0.5*(v(vd) + v(vh)*v(vg))
BINN    INN_SOURCE 0 V = {vcm} - 0.5*(v(vd) + v(vh)*v(vg))
RINP    INP_SOURCE TOPP 50
RINN    INN_SOURCE TOPN 50
XCSUMP  TOPP 0 cap_cmim w=101.8u l=101.8u
XCSUMN  TOPN 0 cap_cmim w=101.8u l=101.8u

* ------------------------------------------------------------------------------
* Trim code and CAL through kit cells
* ------------------------------------------------------------------------------

VT7 T7 0 {vdd}
VT6 T6 0 0
VT5 T5 0 0
VT4 T4 0 0
VT3 T3 0 0
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0
VCAL CALC 0 0
VCALS CALS 0 0
XBT7 TR7 T7 VDD 0 sg13g2_buf_1
XBT6 TR6 T6 VDD 0 sg13g2_buf_1
XBT5 TR5 T5 VDD 0 sg13g2_buf_1
XBT4 TR4 T4 VDD 0 sg13g2_buf_1
XBT3 TR3 T3 VDD 0 sg13g2_buf_1
XBT2 TR2 T2 VDD 0 sg13g2_buf_1
XBT1 TR1 T1 VDD 0 sg13g2_buf_1
XBT0 TR0 T0 VDD 0 sg13g2_buf_1
XBC  CAL_BUF CALC VDD 0 sg13g2_buf_1
XBS  SHORT_BUF CALS VDD 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Comparator, its decoupling and the shorting network (open)
* ------------------------------------------------------------------------------

XCMP   TOPP TOPN STROBE_BUF CAL_BUF TR7 TR6 TR5 TR4 TR3 TR2 TR1 TR0 DEC VDD 0 comparator
XDEC   VDD 0 decap
XSHORT TOPP TOPN VCM SHORT_BUF VDD 0 input_short
XBD    DEC_OUT DEC VDD 0 sg13g2_buf_1 $ the sequencer's input cell as load

.save v(dec) v(strobe_buf)

