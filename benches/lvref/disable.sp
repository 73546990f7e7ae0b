lvref turned off from the settled enabled state, EN falling in 1 us at 10 us
xdut vdd 0 en vref lvref
vdd vdd 0 {vdd}
ven en 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 11u 0)
cload vref 0 2p

.control
set num_threads=1

* Start from the operating point with EN high, so that the block is settled before EN falls.
tran 100n 1m 0 1u

meas tran vref_on find v(vref) at=10u
meas tran vref_after find v(vref) at=21u
meas tran isupply avg i(vdd) from=900u to=1m
let vref_off_mv = abs(vref_after) * 1e3
let ioff_na = -isupply * 1e9
print vref_on vref_off_mv ioff_na
.endc
.end
