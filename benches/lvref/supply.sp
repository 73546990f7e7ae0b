lvref supply sweep, EN tied to VDD
xdut vdd 0 vdd vref lvref
vdd vdd 0 {vdd}
cload vref 0 2p

.control
set num_threads=1
dc vdd 0 1.8 2m

let last = length(v(vref)) - 1
let vref_full = v(vref)[last]
let vref_target = 0.95 * vref_full
meas dc vmin when v(vref)=$&vref_target rise=1
let vdd_full = v(vdd)[last]
let vref_peak = vecmax(v(vref))
print vdd_full vref_full vmin vref_peak

* Last point outside the 5% band
let band = 0.05 * vref_full
let outside = abs(v(vref) - vref_full) gt band
let last_out = vecmax(outside * vector(length(outside)))

* Refuse a VREF outside the band one point below 1.8 V, as the point at 1.8 V is in it by definition.
if vecmax(outside) eq 0
  echo "VREF is in the 5% band over the whole sweep, so the sweep shows no entry into it"
else
  if last_out ge last - 1
    echo "VREF is outside the 5% band at the top of the sweep"
  else
    let next_in = last_out + 1
    let vdd_out = v(vdd)[$&last_out]
    let vdd_in = v(vdd)[$&next_in]
    let vref_out = v(vref)[$&last_out]
    let vref_in = v(vref)[$&next_in]

    * Edge crossed
    let edge = vref_full - band
    if vref_out gt vref_full
      let edge = vref_full + band
    end
    let vmin_band = vdd_out + (vdd_in - vdd_out) * (edge - vref_out) / (vref_in - vref_out)
    print vmin_band
  end
end
.endc
.end
