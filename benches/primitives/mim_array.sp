mim_array matching of the two halves, each bottom plate driven in turn
xdut pa na pb nb 0 mim_array
vdd vdd 0 {vdd}

* Every port sits at 0 V DC and all but the driven bottom plate at AC ground, so each figure is the
* whole capacitance on that bottom plate, its wiring and plate parasitics included.
vpa pa 0 0
vpb pb 0 0
vna na 0 dc 0 ac 1
vnb nb 0 dc 0 ac 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let ca_ff = abs(i(vna)) / (2 * pi * 1e6) * 1e15
set ca_value = $&ca_ff
alter @vna[acmag] = 0
alter @vnb[acmag] = 1
ac lin 1 1meg 1meg
let cb_ff = abs(i(vnb)) / (2 * pi * 1e6) * 1e15
let ca_ff = $ca_value
let ratio_error_pct = abs(ca_ff - cb_ff) / ((ca_ff + cb_ff) / 2) * 100
print ca_ff cb_ff ratio_error_pct
.endc
.end
