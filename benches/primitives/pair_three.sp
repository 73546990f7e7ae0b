pair_three offset, a pfet pair of three units a side, each side diode-connected at equal current
xdut da db ga gb vdd vdd pair_three
vdd vdd 0 {vdd}

* current per side the instance is sized for, 10 uA per unit of W 4 um L 1 um
.param iside=30u

* diode connections and side currents into ground
vtiea da ga 0
vtieb db gb 0
ia da 0 {iside}
ib db 0 {iside}

* Tighten the tolerances well below the default, so that offsets of a few microvolts are resolved.
.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
op
let offset_mv = abs(v(ga) - v(gb)) * 1e3
let vga = v(ga)
let vgb = v(gb)
print offset_mv vga vgb
.endc
.end
