stub comparator bench
V1 vdd 0 {vdd}
X1 vdd 0 0 0 0 0 0 0 0 0 0 0 dec vdd 0 comparator
.control
op
echo offset_mv = 1
.endc
.end
