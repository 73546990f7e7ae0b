lvref temperature sweep, EN high
xdut vdd 0 vdd vref lvref
vdd vdd 0 {vdd}
cload vref 0 2p

.control
set num_threads=1
dc temp -40 85 1

meas dc vref_27 find v(vref) at=27
let vref_max = vecmax(v(vref))
let vref_min = vecmin(v(vref))
let tc_ppm = (vref_max - vref_min) / (vref_27 * 125) * 1e6
print vref_27 vref_max vref_min tc_ppm
.endc
.end
