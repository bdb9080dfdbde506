* ==============================================================================
* input_short.sp  shorts the comparator inputs to VCM during calibration
* ==============================================================================
* Three transmission gates: INP to VCM, INN to VCM, and INP to INN. At 1.08 V
* and -40 C a short NMOS at a 0.6 V source has VGS 0.48 V, under its
* threshold, so every switch is a long-channel pair, whose lower threshold
* keeps it on. The P-to-N gate takes out the difference, which is what the
* trim must not see; the gates to VCM set the common mode.
* Settling budget: top plates (Csum about 16 pF each) from 0.9 V apart to
* 0.1 mV in 10 cycles (625 ns), that is tau under 68 ns, at ss_cold.
* The switches stay on the plates through the conversion, where their off
* capacitance (8.8 fF a plate at tt, benches/plates.sp) adds to the DAC's
* one-unit allowance and raises the conversion gain. They are sized for half
* the budget, 0.1 mV after about 330 ns at ss_cold with both cdacs as load.
* The P-to-N gate has one finger, so both plates see the same junction.

.subckt input_short INP INN VCM CAL VDD VSS

* CAL's complement for the PMOS halves
XMIN CALB CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMIP CALB CAL VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* P to N: the differential path
XNPN INP CAL  INN VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u  $ long channel: lower threshold at 1.08 V, -40 C
XPPN INP CALB INN VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ conducts where the NMOS is weakest

* each side to VCM
* These set the common mode only, which has the whole calibration to settle.
* Two fingers put the shared inner diffusion on the plate.
XNP INP CAL  VCM VSS sg13_lv_nmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u  pd=1.76u
XPP INP CALB VCM VDD sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u  pd=2.76u
XNN INN CAL  VCM VSS sg13_lv_nmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u  pd=1.76u
XPN INN CALB VCM VDD sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u  pd=2.76u

.ends input_short
