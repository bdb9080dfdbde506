* ==============================================================================
* loads.sp  top-plate loads beside the DAC, for the model
* ==============================================================================
* As in the plates bench: each block on its own pair of plates, driven in
* antiphase about VCM, so a capacitor between the plates counts twice, as it
* does for the residue. Sampler and shorting network are off and the
* comparator is in reset at code 128, as before every strobe. The DAC's halves
* follow, one per source, as model/parameters.py types them out.

.options method=gear reltol=1e-4 rshunt=1e12

VSUPPLY VDD  0 {vdd}
VLOW    LOW  0 0
VHIGH   HIGH 0 {vdd}
VCMS    VCM  0 {vcm}

VPS  PS  0 DC {vcm} AC 1
VNS  NS  0 DC {vcm} AC 1 180
VPX  PX  0 DC {vcm} AC 1
VNX  NX  0 DC {vcm} AC 1 180
VPR  PR  0 DC {vcm} AC 1
VNR  NR  0 DC {vcm} AC 1 180

XSP VCM PS LOW VDD 0 sampler
XSN VCM NS LOW VDD 0 sampler
XSHORT PX NX VCM LOW VDD 0 input_short
XCR PR NR LOW LOW HIGH LOW LOW LOW LOW LOW LOW LOW DECR VDD 0 comparator
