lvref restart after VDD dips to 0 V for 500 us, EN tied to VDD
xdut vdd 0 vdd vref lvref
vdd vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 11u 0 511u 0 512u {vdd})
cload vref 0 2p

* t_settle_us counts from 511 us, where VDD starts to rise again.
.control
set num_threads=1
op
let vref_op = v(vref)
set vref_final = $&vref_op

* Keep the loop's vectors in the const plot, which every later plot can read.
setplot const
let vref_dc = $vref_final
let band = 0.01 * vref_dc

* Lengthen the run fourfold until VREF stays in the band for its second half.
* Cap the step at a thousandth of the run, as coarser steps ring and fake an overshoot.
let stop = 100u
let settled = 0
let left_band = 0
while stop le 1.7
  let step = stop / 1000
  tran $&step $&stop 0
  let error = abs(v(vref) - vref_dc) - band
  let outside = error gt 0
  let last = length(outside) - 1
  let last_out = vecmax(outside * vector(length(outside)))

  * A run with no point outside the band shows no start-up, and would extrapolate from t = 0.
  if vecmax(outside) eq 0
    break
  end
  let left_band = 1
  if last_out lt last
    if time[$&last_out] lt stop / 2
      let settled = 1
      break
    end
  end
  let stop = stop * 4
end

if settled
  let next_in = last_out + 1
  let t_out = time[$&last_out]
  let t_in = time[$&next_in]
  let error_out = error[$&last_out]
  let error_in = error[$&next_in]
  let t_settle_us = (t_out + (t_in - t_out) * error_out / (error_out - error_in) - 511u) * 1e6

  * A VREF back in the band before the release shows no restart, and its time would be negative.
  if t_settle_us lt 0
    echo "VREF was back in the 1% band before the release at 511 us"
  else
    print vref_dc stop t_settle_us
  end
else
  if left_band
    echo "VREF left the 1% band in the second half of every run up to 1.64 s"
  else
    echo "VREF never left the 1% band, so the run shows no restart"
  end
end
.endc
.end
