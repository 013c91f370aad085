bias reference under a lane load of unit tails, started from a supply ramp of 1 us and of 100 us

* supplies ramp from zero through 1 ohm each, in 1 us and then in 100 us
.param ramp=1u
vcc_ramp vcc_source 0 dc {vcc} pwl(0 0 {ramp} {vcc})
rcc vcc_source vcc 1
vdd_ramp vdd_source 0 dc {vdd} pwl(0 0 {ramp} {vdd})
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
set filetype=binary

* start-up from the 1 us ramp, measured by rxlane.blocks from this file
* Every reset drops the solver option, so KLU is set again before each transient.
option klu
save vcc_source vbn xbias.start xbias.collector xbias.emitter xbias.base vtail#branch vlow#branch vcc_ramp#branch vdd_ramp#branch
tran 2n 6u
write bias_1us.raw

* start-up from the 100 us ramp, run on for 5 us as the 1 us ramp is
alterparam ramp=100u
reset
option klu
save vcc_source vbn xbias.start xbias.collector xbias.emitter xbias.base vtail#branch vlow#branch vcc_ramp#branch vdd_ramp#branch
tran 20n 105u
write bias_100us.raw

* tail current from a plain operating point at full supply, the reference of both ramps
* The operating point stays on the sparse solver, because an HBT operating point can fail under KLU.
reset
save vcc_source vbn vtail#branch vlow#branch
op
write bias_op.raw

* tail current across the VCC range
* Reset first, because a dc sweep straight after a transient settles the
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
