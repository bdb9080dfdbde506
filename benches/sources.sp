* ==============================================================================
* sources.sp  supply, common mode, clock and reset of the macro benches
* ==============================================================================
* The bench names its own SUPPLY and RESET_SOURCE drives. Every source reaches
* the macro through the impedance that the chip gives it.

.param period   = {1/fclk}
.param trelease = {1.5*period}
.csparam period   = {period}
.csparam trelease = {trelease}

* ------------------------------------------------------------------------------
* Supply, common mode
* ------------------------------------------------------------------------------

RSUPPLY SUPPLY VDD 1
VCMS    CM_SOURCE 0 {vcm}
RCM     CM_SOURCE VCM 10

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------

VCLOCK  CLOCK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n {period/2 - 1n} {period})
RCLOCK  CLOCK_SOURCE CLK 50
RRESET  RESET_SOURCE RST_N 50
