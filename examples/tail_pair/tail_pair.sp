tail_pair balance of the two sides at equal gate voltages
xdut da db g g bias 0 0 tail_pair
vdd vdd 0 {vdd}

* bias current, 10 uA per input unit of W 4 um L 1 um, which the 1:2 mirror doubles into the tail
.param ibias=20u
ibias vdd bias {ibias}

* both gates at one voltage and both drains on vdd through ammeters
vg g 0 {0.8 * vdd}
vda vdd da 0
vdb vdd db 0

.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
op
let ia_ua = i(vda) * 1e6
let ib_ua = i(vdb) * 1e6
let balance_error_pct = abs(i(vda) / i(vdb) - 1) * 100
print ia_ua ib_ua balance_error_pct
.endc
.end
