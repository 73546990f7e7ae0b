lvref operating point under a deck name that has no rule
xdut vdd 0 vdd vref lvref
vdd vdd 0 {vdd}
cload vref 0 2p

.control
set num_threads=1
op
let vref = v(vref)
let iq_na = -i(vdd) * 1e9
print vref iq_na
.endc
.end
