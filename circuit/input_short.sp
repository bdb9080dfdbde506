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

.subckt input_short INP INN VCM CAL VDD VSS

* CAL's complement for the PMOS halves
XMIN CALB CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMIP CALB CAL VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* P to N: the differential path, about 2 kOhm at ss_cold, tau 16 ns on 8 pF
XNPN INP CAL  INN VSS sg13_lv_nmos w=8u  l=0.5u ng=4 as=1.58p ad=1.36p ps=7.16u pd=5.36u $ long channel: lower threshold at 1.08 V, -40 C
XPPN INP CALB INN VDD sg13_lv_pmos w=16u l=0.5u ng=8 as=2.92p ad=2.72p ps=14.3u pd=10.7u $ conducts where the NMOS is weakest

* each side to VCM: the common mode only, so half the size
XNP INP CAL  VCM VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=0.76p ad=1.36p ps=4.76u pd=6.72u
XPP INP CALB VCM VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=1.58p ad=1.36p ps=7.16u pd=5.36u
XNN INN CAL  VCM VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=0.76p ad=1.36p ps=4.76u pd=6.72u
XPN INN CALB VCM VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=1.58p ad=1.36p ps=7.16u pd=5.36u

.ends input_short
