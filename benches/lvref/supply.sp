lvref supply sweep, EN tied to VDD
xdut vdd 0 vdd vref lvref
vdd vdd 0 {vdd}
cload vref 0 2p

.control
set num_threads=1
dc vdd 0 1.8 1m

let last = length(v(vref)) - 1
let vref_full = v(vref)[last]
let vref_target = 0.95 * vref_full
meas dc vmin when v(vref)=$&vref_target rise=1
let vdd_full = v(vdd)[last]
print vdd_full vref_full vmin
.endc
.end
