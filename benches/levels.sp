Level table of cml_latch in a toggling divider at 5 GHz

.include $ROOT/spice/div2.spice

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VSS vss 0 0

* tail bias until the bias cell joins this bench
IBN vdd vbn 100u
XMBN vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* 5 GHz clock: collector-level pulses through 50 ohm into followers, as clk_buf drives them
VCKP ckc_p vss PULSE({vcc} {vcc-0.25} 0 30p 30p 70p 200p)
VCKN ckc_n vss PULSE({vcc-0.25} {vcc} 0 30p 30p 70p 200p)
RCKP ckc_p ckb_p 50
RCKN ckc_n ckb_n 50
XQCKP vcc ckb_p ckp vss npn13G2 Nx=1 selft=0
XQCKN vcc ckb_n ckn vss npn13G2 Nx=1 selft=0
XMCKP ckp vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=20
XMCKN ckn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=20
CWCKP ckp vss 20f
CWCKN ckn vss 20f

* divider under test, loaded by a second divider on its I phase as in the lane
XDUT ckp ckn ip in qp qn ickp ickn qckp qckn vbn vcc vss div2
XNEXT ickp ickn c1p c1n c1qp c1qn c1ckp c1ckn c1qckp c1qckn vbn vcc vss div2

* clock wire and the rest of the clock pairs on each phase, estimated at 60 fF a side
CWIP ickp vss 60f
CWIN ickn vss 60f
CWQP qckp vss 60f
CWQN qckn vss 60f

.ic v(ip)={vcc} v(in)={vcc-0.25} v(c1p)={vcc} v(c1n)={vcc-0.25}

.control
set num_threads=1
tran 1p 6n 0 2p
linearize
let k0 = 2000
let k1 = length(time) - 1

* data inputs of the master are the slave outputs, and the other way round
let dp = v(qn)[k0,k1]
let dn = v(qp)[k0,k1]
let mp = v(ip)[k0,k1]
let mn = v(in)[k0,k1]
let cp = v(ckp)[k0,k1]
let cn = v(ckn)[k0,k1]
let fp = v(ickp)[k0,k1]
let fn = v(ickn)[k0,k1]
let supply = v(vcc)[k0,k1]

* master latch internals
let med = v(xdut.xmaster.ed)[k0,k1]
let meh = v(xdut.xmaster.eh)[k0,k1]
let mtail = v(xdut.xmaster.tail)[k0,k1]

* slave latch internals
let sed = v(xdut.xslave.ed)[k0,k1]
let seh = v(xdut.xslave.eh)[k0,k1]
let stail = v(xdut.xslave.tail)[k0,k1]

* levels at the ports
let data_in_cm = mean((dp + dn) / 2)
let data_in_swing = vecmax(dp) - vecmin(dp)
let out_cm = mean((mp + mn) / 2)
let out_swing = vecmax(mp) - vecmin(mp)
let clock_in_cm = mean((cp + cn) / 2)
let clock_in_swing = vecmax(cp) - vecmin(cp)
let follower_out_cm = mean((fp + fn) / 2)
let follower_out_swing = vecmax(fp) - vecmin(fp)
let tail_drain_min = vecmin(mtail) lt vecmin(stail) ? vecmin(mtail) : vecmin(stail)
let tail_drain_mean = mean(mtail)

* master: QDP collects on IN from base DP, QDN on IP from DN; slave: on QN from IP, on QP from IN
let data_vce = vecmax(mn - med)
let data_vce = vecmax(mp - med) gt data_vce ? vecmax(mp - med) : data_vce
let data_vce = vecmax(dp - sed) gt data_vce ? vecmax(dp - sed) : data_vce
let data_vce = vecmax(dn - sed) gt data_vce ? vecmax(dn - sed) : data_vce
let data_vbc = vecmax(dp - mn)
let data_vbc = vecmax(dn - mp) gt data_vbc ? vecmax(dn - mp) : data_vbc
let data_vbc = vecmax(mp - dp) gt data_vbc ? vecmax(mp - dp) : data_vbc
let data_vbc = vecmax(mn - dn) gt data_vbc ? vecmax(mn - dn) : data_vbc

* hold pairs cross-couple each latch's own outputs
let hold_vce = vecmax(mn - meh)
let hold_vce = vecmax(mp - meh) gt hold_vce ? vecmax(mp - meh) : hold_vce
let hold_vce = vecmax(dp - seh) gt hold_vce ? vecmax(dp - seh) : hold_vce
let hold_vce = vecmax(dn - seh) gt hold_vce ? vecmax(dn - seh) : hold_vce
let hold_vbc = vecmax(mp - mn)
let hold_vbc = vecmax(dp - dn) gt hold_vbc ? vecmax(dp - dn) : hold_vbc

* clock pairs: the master takes CKN on its data side
let clock_vce = vecmax(med - mtail)
let clock_vce = vecmax(meh - mtail) gt clock_vce ? vecmax(meh - mtail) : clock_vce
let clock_vce = vecmax(sed - stail) gt clock_vce ? vecmax(sed - stail) : clock_vce
let clock_vce = vecmax(seh - stail) gt clock_vce ? vecmax(seh - stail) : clock_vce
let clock_vbc = vecmax(cn - med)
let clock_vbc = vecmax(cp - meh) gt clock_vbc ? vecmax(cp - meh) : clock_vbc
let clock_vbc = vecmax(cp - sed) gt clock_vbc ? vecmax(cp - sed) : clock_vbc
let clock_vbc = vecmax(cn - seh) gt clock_vbc ? vecmax(cn - seh) : clock_vbc

* followers of the divider, collector on VCC
let follower_vce = vecmax(supply - fp) gt vecmax(supply - fn) ? vecmax(supply - fp) : vecmax(supply - fn)
let follower_vbc = vecmax(mp - supply) gt vecmax(mn - supply) ? vecmax(mp - supply) : vecmax(mn - supply)

* tail NMOS, drain to source
let tail_vds = vecmax(mtail) gt vecmax(stail) ? vecmax(mtail) : vecmax(stail)

echo "data_in_cm_v = $&data_in_cm"
echo "data_in_swing_v = $&data_in_swing"
echo "out_cm_v = $&out_cm"
echo "out_swing_v = $&out_swing"
echo "clock_in_cm_v = $&clock_in_cm"
echo "clock_in_swing_v = $&clock_in_swing"
echo "follower_out_cm_v = $&follower_out_cm"
echo "follower_out_swing_v = $&follower_out_swing"
echo "tail_drain_min_v = $&tail_drain_min"
echo "tail_drain_mean_v = $&tail_drain_mean"
echo "tail_vds_max_v = $&tail_vds"
echo "data_pair_vce_max_v = $&data_vce"
echo "data_pair_vbc_max_v = $&data_vbc"
echo "hold_pair_vce_max_v = $&hold_vce"
echo "hold_pair_vbc_max_v = $&hold_vbc"
echo "clock_pair_vce_max_v = $&clock_vce"
echo "clock_pair_vbc_max_v = $&clock_vbc"
echo "follower_vce_max_v = $&follower_vce"
echo "follower_vbc_max_v = $&follower_vbc"
.endc

.end
