lvref line regulation, VDD from 1.2 V to 1.8 V
xdut vdd 0 vdd vref lvref
vdd vdd 0 {vdd}
cload vref 0 2p

.control
set num_threads=1
dc vdd 1.2 1.8 10m

let last = length(v(vref)) - 1
let vref_low = v(vref)[0]
let vref_high = v(vref)[last]
let vdd_span = v(vdd)[last] - v(vdd)[0]
let line_mv_per_v = abs(vref_high - vref_low) / vdd_span * 1e3
print vdd_span vref_low vref_high line_mv_per_v
.endc
.end
