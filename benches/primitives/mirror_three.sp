mirror_three ratio error, a 1:3 mirror of one input unit, output held at the input's voltage
xdut in out 0 0 mirror_three
vdd vdd 0 {vdd}

* input current the instance is sized for, 10 uA per unit of W 2 um L 2 um
.param iin=10u
.param ratio=3

* input feed through an ammeter
iin vdd feed {iin}
vin feed in 0

* output held at the input's voltage through an ammeter
ehold hold 0 in 0 1
vout hold out 0

.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
op
let iin_ua = i(vin) * 1e6
let iout_ua = i(vout) * 1e6
let ratio_error_pct = abs(i(vout) / (3 * i(vin)) - 1) * 100
print iin_ua iout_ua ratio_error_pct
.endc
.end
