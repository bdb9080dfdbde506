* ==============================================================================
* decap.sp  supply decoupling tile of the macro
* ==============================================================================
* About 21 pF between VDD and VSS on 40 x 56 um: a MOS capacitor with a
* cap_cmim over it. The comparator draws about 0.3 pC from VDD at each clock
* edge, and one tile supplies that charge with a droop of about 14 mV (1.2 % of
* VDD) while the bond wire holds back the pin's current. The gate oxide is the
* thin one at VDD, at most 1.32 V (ff_hot); it leaks about 0.65 uA at tt and
* 8 uA at ff_hot.

.subckt decap VDD VSS
XC VDD VSS cap_cmim w=38u l=54u $ about 3.1 pF
XM VSS VDD VSS VSS sg13_lv_nmos w=720u l=2u ng=20 as=147.6p ad=136.8p ps=800.2u pd=727.6u $ about 18 pF in inversion
.ends decap
