nagcalsar plates bench: top-plate capacitance by contributor
* ==============================================================================
* plates.sp  top-plate capacitance of each block on the DAC
* ==============================================================================
* Each block that touches a top plate sits on its own pair of plates, driven
* differentially about VCM, so a capacitor between the plates counts twice on
* each side, as it does for the conversion's residue. Sampler and shorting
* network are off and the DAC's bottom plates rest. The comparator is in reset
* when sampling ends and before every strobe, so its reset load is the one
* that enters the plate's total; its strobed load is printed beside it.

.include circuit/cdac.sp
.include circuit/sampler.sp
.include circuit/input_short.sp
.include circuit/comparator.sp

.options method=gear reltol=1e-4 rshunt=1e12

.param test_frequency = 1e6
.param swing          = 0
.csparam test_frequency = {test_frequency}

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------

VSUPPLY VDD   0 {vdd}
VREFPS  VREFP 0 {vrefp}
VREFNS  VREFN 0 {vrefn}
VCMS    VCM   0 {vcm}
VLOW    LOW   0 0
VHIGH   HIGH  0 {vdd}

* ------------------------------------------------------------------------------
* Plate drives, one pair a block
* ------------------------------------------------------------------------------
* P gets VCM + swing and N gets VCM - swing, with opposite AC phases.

VPD  PD  0 DC {vcm + swing} AC 1     $ DAC
VND  ND  0 DC {vcm - swing} AC 1 180
VPS  PS  0 DC {vcm + swing} AC 1     $ sampler
VNS  NS  0 DC {vcm - swing} AC 1 180
VPX  PX  0 DC {vcm + swing} AC 1     $ shorting network
VNX  NX  0 DC {vcm - swing} AC 1 180
VPR  PR  0 DC {vcm + swing} AC 1     $ comparator in reset
VNR  NR  0 DC {vcm - swing} AC 1 180
VPK  PK  0 DC {vcm + swing} AC 1     $ comparator strobed
VNK  NK  0 DC {vcm - swing} AC 1 180
VPU  PU  0 DC {vcm} AC 1             $ one unit

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

XDP PD LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW VREFP VREFN VDD 0 cdac
XDN ND LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW VREFP VREFN VDD 0 cdac

* one DAC unit alone, at the corner's capacitor density and temperature
XUNIT PU 0 cap_cmim w=4.5u l=4.5u

XSP VCM PS LOW VDD 0 sampler
XSN VCM NS LOW VDD 0 sampler

XSHORT PX NX VCM LOW VDD 0 input_short

* trim code 128, the middle of the range
XCR PR NR LOW  LOW HIGH LOW LOW LOW LOW LOW LOW LOW DECR VDD 0 comparator
XCK PK NK HIGH LOW HIGH LOW LOW LOW LOW LOW LOW LOW DECK VDD 0 comparator

* ------------------------------------------------------------------------------
* Calibration settling
* ------------------------------------------------------------------------------
* The plates start 0.9 V apart with CAL high, as after a reset in
* mid-conversion. VCM comes through 10 Ohm as in the macro benches.

VCMSET CM_SOURCE 0 {vcm}
RCMSET CM_SOURCE VCMC 10

XDPC CP LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW VREFP VREFN VDD 0 cdac
XDNC CN LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW VREFP VREFN VDD 0 cdac
XSPC VCMC CP LOW VDD 0 sampler
XSNC VCMC CN LOW VDD 0 sampler
XCRC CP CN LOW HIGH HIGH LOW LOW LOW LOW LOW LOW LOW DECC VDD 0 comparator
XSHC CP CN VCMC HIGH VDD 0 input_short

.ic v(cp)={vrefp} v(cn)={vrefn}

.control
set noaskquit

* ------------------------------------------------------------------------------
* Capacitance at the plates' rest point
* ------------------------------------------------------------------------------
* At zero swing the strobed latch has no input to decide on, so it is tipped
* by 1 mV.

alterparam swing = 1e-3
reset
ac lin 1 $&test_frequency $&test_frequency
let w = 2*pi*real(frequency)
let dac_p     = 1e15*imag(-i(vpd))/w
let dac_n     = 1e15*imag(i(vnd))/w
let sampler_p = 1e15*imag(-i(vps))/w
let sampler_n = 1e15*imag(i(vns))/w
let short_p   = 1e15*imag(-i(vpx))/w
let short_n   = 1e15*imag(i(vnx))/w
let reset_p   = 1e15*imag(-i(vpr))/w
let reset_n   = 1e15*imag(i(vnr))/w
let strobe_p  = 1e15*imag(-i(vpk))/w
let strobe_n  = 1e15*imag(i(vnk))/w
let unit_ff   = 1e15*imag(-i(vpu))/w
let units_ff  = 511*unit_ff
let wire_ff   = dac_p - units_ff
let top_p     = dac_p + sampler_p + short_p + reset_p
let top_n     = dac_n + sampler_n + short_n + reset_n
let excess_p  = top_p - 512*unit_ff
let excess_n  = top_n - 512*unit_ff
echo "unit_ff = $&unit_ff"
echo "units_ff = $&units_ff"
echo "wire_ff = $&wire_ff"
echo "dac_p_ff = $&dac_p"
echo "dac_n_ff = $&dac_n"
echo "sampler_p_ff = $&sampler_p"
echo "sampler_n_ff = $&sampler_n"
echo "short_p_ff = $&short_p"
echo "short_n_ff = $&short_n"
echo "comparator_reset_p_ff = $&reset_p"
echo "comparator_reset_n_ff = $&reset_n"
echo "comparator_strobe_p_ff = $&strobe_p"
echo "comparator_strobe_n_ff = $&strobe_n"
echo "top_plate_p_ff = $&top_p"
echo "top_plate_n_ff = $&top_n"
echo "excess_p_ff = $&excess_p"
echo "excess_n_ff = $&excess_n"
set fixed = "$&dac_p"
set ideal = "$&unit_ff"

* ------------------------------------------------------------------------------
* Over the plates' swing
* ------------------------------------------------------------------------------
* A sample of -0.8 to +0.8 V puts P between 0.2 and 1.0 V while the DAC walks
* it back to VCM, so the mean capacitance over that walk sets the gain. The
* DAC's own part does not move with voltage and is taken from the rest point.
* excess_down_ff holds for a plate sampled below VCM, excess_up_ff above it.

set down = 0
set up = 0
foreach x -0.4 -0.2 0 0.2 0.4
  alterparam swing = $x
  reset
  ac lin 1 $&test_frequency $&test_frequency
  let w = 2*pi*real(frequency)
  let loads = 1e15*imag(-i(vps) - i(vpx) - i(vpr))/w
  echo "swing $x V: sampler, shorting network and comparator in reset $&loads fF"
  let weight = 1/2
  if abs($x) < 0.01
    let weight = 1/4
  end
  if abs($x) > 0.39
    let weight = 1/4
  end
  if $x < 0.01
    let sum = $down + weight*loads
    set down = "$&sum"
  end
  if $x > -0.01
    let sum = $up + weight*loads
    set up = "$&sum"
  end
end

let excess_down = $fixed + $down - 512*$ideal
let excess_up   = $fixed + $up - 512*$ideal
echo "excess_down_ff = $&excess_down"
echo "excess_up_ff = $&excess_up"

* ------------------------------------------------------------------------------
* Shorting network from 0.9 V apart
* ------------------------------------------------------------------------------

tran 2n 1u
let apart = abs(v(cp) - v(cn))
let common = (v(cp) + v(cn))/2 - v(vcmc)
meas tran settle when apart=1e-4 fall=1
meas tran common_end find common at=625n
let settle_ns = 1e9*settle
let common_mv = 1e3*common_end
echo "settle_ns = $&settle_ns"
echo "common_mode_mv = $&common_mv"
.endc

.end
