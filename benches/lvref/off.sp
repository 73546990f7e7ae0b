lvref supply leakage, EN low
xdut vdd 0 en vref lvref
vdd vdd 0 {vdd}
ven en 0 0
cload vref 0 2p

.control
set num_threads=1
op

let vref_off_mv = abs(v(vref)) * 1e3
let ileak_na = -i(vdd) * 1e9
print vref_off_mv ileak_na
.endc
.end
