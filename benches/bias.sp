bias reference under a lane load of unit tails, started from a supply ramp

* supplies ramp from zero in 1 us, through 1 ohm each
vcc_ramp vcc_source 0 dc {vcc} pwl(0 0 1u {vcc})
rcc vcc_source vcc 1
vdd_ramp vdd_source 0 dc {vdd} pwl(0 0 1u {vdd})
rdd vdd_source vdd 1

xbias vbn vcc vdd 0 bias

* unit tail under measurement
xtail tail vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vtail tail 0 0.5

* unit tail at the lowest drain voltage allowed in the lane
xlow low vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
vlow low 0 0.3

* the other 148 tail gates of the lane, and the VBN wire estimate
xrest rest vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=148
vrest rest 0 0.5
cwire vbn 0 0.5p

.control
set num_threads=1

* start-up from the ramp
tran 2n 6u
let itail = -i(vtail)
let last = length(itail) - 1
let final = itail[last]
let target = 0.95 * final
let k = 0
while itail[k] < target
  let k = k + 1
end
let startup_ns = time[k] * 1e9

* settled state
let itail_ua = final * 1e6
let itail_low_ua = -i(vlow)[last] * 1e6
let vbn_v = v(vbn)[last]
let icc_ua = -i(vcc_ramp)[last] * 1e6
let idd_ua = -i(vdd_ramp)[last] * 1e6

* device voltages over the whole run
let lv_vmax_v = max(vecmax(v(vbn)), vecmax(v(xbias.start)))
let lv_vmax_v = max(lv_vmax_v, vecmax(abs(v(xbias.start) - v(vbn))))
let hbt_vce_max_v = vecmax(v(xbias.collector) - v(xbias.emitter))
let hbt_vce_max_v = max(hbt_vce_max_v, vecmax(v(xbias.collector)))
let hbt_vce_max_v = max(hbt_vce_max_v, vecmax(v(xbias.base)))

echo itail_ua = $&itail_ua
echo itail_low_ua = $&itail_low_ua
echo vbn_v = $&vbn_v
echo icc_ua = $&icc_ua
echo idd_ua = $&idd_ua
echo startup_ns = $&startup_ns
echo lv_vmax_v = $&lv_vmax_v
echo hbt_vce_max_v = $&hbt_vce_max_v

* tail current across the VCC range
* Reset first, because a dc sweep straight after the tran settles the
* HBT core on a wrong state (base near 0.55 V).
reset
dc vcc_ramp 2.375 2.625 0.025
let itail_vcc_low = -i(vtail)[0]
let itail_vcc_high = -i(vtail)[10]
let supply_change_ua = (itail_vcc_high - itail_vcc_low) * 1e6
let supply_change_pct = 100 * (itail_vcc_high - itail_vcc_low) / itail_vcc_low
echo supply_change_ua = $&supply_change_ua
echo supply_change_pct = $&supply_change_pct
.endc

.end
