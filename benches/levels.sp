Level table of cml_latch in a toggling divider at 5 GHz

.include $ROOT/spice/div2.spice

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VSS vss 0 0

* bias cell, as in the lane, on a VCC source of its own
VCCBIAS vcc_bias 0 {vcc}
XBIAS vbn vcc_bias vdd vss bias

* The lane's other tail devices load VBN with their gates. Of the 773 unit tails' worth in the lane,
* this bench holds 165: two div2 of 60, the clock followers' 40 and the bias cell's 5.
XMVBNLOAD vss vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=608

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

.option klu

.control
set num_threads=1
set filetype=binary

* ports, latch internals and follower sinks of the divider under test
save qp qn ip in ckp ckn ickp ickn qckp qckn vcc
save xdut.xmaster.ed xdut.xmaster.eh xdut.xmaster.tail xdut.xslave.ed xdut.xslave.eh xdut.xslave.tail
save xdut.sinkip xdut.sinkin xdut.sinkqp xdut.sinkqn
tran 1p 6n 0 2p

* levels, device voltages and headroom are measured by rxlane.blocks from this file
write levels.raw
.endc

.end
