res_three matching of the two halves of three units each, each biased across its ends
xdut pa na pb nb 0 res_three
vdd vdd 0 {vdd}

* voltage across each half, below the supply at every corner
.param vhalf=0.5

* both halves from one source, each returned through its own ammeter
vbias pa 0 {vhalf}
vtie pb pa 0
vna na 0 0
vnb nb 0 0

.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
op
let ra_kohm = (v(pa) - v(na)) / i(vna) * 1e-3
let rb_kohm = (v(pb) - v(nb)) / i(vnb) * 1e-3
let ratio_error_pct = abs(ra_kohm - rb_kohm) / ((ra_kohm + rb_kohm) / 2) * 100
print ra_kohm rb_kohm ratio_error_pct
.endc
.end
