* stub
.subckt comparator INP INN CLK CAL TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC VDD VSS
XM1 DEC INP VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
