Divider chain, samplers, demux14 and edge flops at 10 Gb/s

.include $ROOT/spice/sampler.spice
.include $ROOT/spice/div2.spice
.include $ROOT/spice/demux12.spice
.include $ROOT/spice/demux14.spice
.include $ROOT/spice/edge_flop.spice
.include $ROOT/spice/retime.spice

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VSS vss 0 0

* bias cell, as in the lane, on a VCC source of its own
VCCBIAS vcc_bias 0 {vcc}
XBIAS vbn vcc_bias vdd vss bias

* The lane's other tail devices load VBN with their gates. Of the 773 unit tails' worth in the lane,
* this bench holds 575: 490 in its lane blocks, 80 in the four clock followers' sinks and the bias
* cell's 5.
XMVBNLOAD vss vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=198

* 5 GHz data clock: collector-level pulses through 50 ohm into followers, as clk_buf drives them
VDCKP dckc_p vss PULSE({vcc} {vcc-0.25} 0 30p 30p 70p 200p)
VDCKN dckc_n vss PULSE({vcc-0.25} {vcc} 0 30p 30p 70p 200p)
RDCKP dckc_p dckb_p 50
RDCKN dckc_n dckb_n 50
XQDCKP vcc dckb_p dckp vss npn13G2 Nx=1 selft=0
XQDCKN vcc dckb_n dckn vss npn13G2 Nx=1 selft=0
* 0.7 V drop at 2 mA, as in div2, so the sink drains stay under 1.32 V
XRDCKP dckp sdckp vss rppd w=2e-6 l={(350 - 35)*2.006e-6/260} m=1 b=0
XRDCKN dckn sdckn vss rppd w=2e-6 l={(350 - 35)*2.006e-6/260} m=1 b=0
XMDCKP sdckp vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=20
XMDCKN sdckn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=20

* edge clock, a quarter period later
VECKP eckc_p vss PULSE({vcc} {vcc-0.25} 50p 30p 30p 70p 200p)
VECKN eckc_n vss PULSE({vcc-0.25} {vcc} 50p 30p 30p 70p 200p)
RECKP eckc_p eckb_p 50
RECKN eckc_n eckb_n 50
XQECKP vcc eckb_p eckp vss npn13G2 Nx=1 selft=0
XQECKN vcc eckb_n eckn vss npn13G2 Nx=1 selft=0
XRECKP eckp seckp vss rppd w=2e-6 l={(350 - 35)*2.006e-6/260} m=1 b=0
XRECKN eckn seckn vss rppd w=2e-6 l={(350 - 35)*2.006e-6/260} m=1 b=0
XMECKP seckp vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=20
XMECKN seckn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=20

* clock wire estimates, 20 fF a side
CWDCKP dckp vss 20f
CWDCKN dckn vss 20f
CWECKP eckp vss 20f
CWECKN eckn vss 20f
CWI2P i2ckp vss 20f
CWI2N i2ckn vss 20f
CWQ2P q2ckp vss 20f
CWQ2N q2ckn vss 20f
CWC1P c1ckp vss 20f
CWC1N c1ckn vss 20f

* PRBS7 at 10 Gb/s and collector level through 50 ohm, 30 ps edges
* Bits start 260 ps in, so the data clock samples mid-bit and the edge clock on the crossings.
VRXCM rxcm vss {vcc-0.125}
VRXP rxs_p rxcm PWL(
+ 0p -0.125 860p -0.125 890p 0.125 960p 0.125 990p -0.125 1460p -0.125 1490p 0.125 1660p 0.125
+ 1690p -0.125 2060p -0.125 2090p 0.125 2160p 0.125 2190p -0.125 2260p -0.125 2290p 0.125
+ 2360p 0.125 2390p -0.125 2660p -0.125 2690p 0.125 3060p 0.125 3090p -0.125 3260p -0.125
+ 3290p 0.125 3360p 0.125 3390p -0.125 3660p -0.125 3690p 0.125 3760p 0.125 3790p -0.125
+ 3860p -0.125 3890p 0.125 4060p 0.125 4090p -0.125 4260p -0.125 4290p 0.125 4560p 0.125
+ 4590p -0.125 4660p -0.125 4690p 0.125 4760p 0.125 4790p -0.125 4860p -0.125 4890p 0.125
+ 4960p 0.125 4990p -0.125 5160p -0.125 5190p 0.125 5660p 0.125 5690p -0.125 5760p -0.125
+ 5790p 0.125 5860p 0.125 5890p -0.125 6260p -0.125 6290p 0.125 6560p 0.125 6590p -0.125
+ 6860p -0.125 6890p 0.125 6960p 0.125 6990p -0.125 7160p -0.125 7190p 0.125 7260p 0.125
+ 7290p -0.125 7460p -0.125 7490p 0.125 7660p 0.125 7690p -0.125 7760p -0.125 7790p 0.125
+ 7960p 0.125 7990p -0.125 8060p -0.125 8090p 0.125 8160p 0.125 8190p -0.125 8260p -0.125
+ 8290p 0.125 8460p 0.125 8490p -0.125 8560p -0.125 8590p 0.125 8960p 0.125 8990p -0.125
+ 9060p -0.125 9090p 0.125 9260p 0.125 9290p -0.125 9560p -0.125 9590p 0.125 9760p 0.125
+ 9790p -0.125 9860p -0.125 9890p 0.125 9960p 0.125 9990p -0.125 10160p -0.125 10190p 0.125
+ 10260p 0.125 10290p -0.125 10360p -0.125 10390p 0.125 10660p 0.125 10690p -0.125 10760p -0.125
+ 10790p 0.125 11060p 0.125 11090p -0.125 11260p -0.125 11290p 0.125 11460p 0.125 11490p -0.125
+ 11660p -0.125 11690p 0.125 11760p 0.125 11790p -0.125 11860p -0.125 11890p 0.125 11960p 0.125
+ 11990p -0.125 12060p -0.125 12090p 0.125 12160p 0.125 12190p -0.125 12260p -0.125 12290p 0.125
+ 12960p 0.125 12990p -0.125 13560p -0.125 13590p 0.125 13660p 0.125 13690p -0.125 14160p -0.125
+ 14190p 0.125 14360p 0.125 14390p -0.125 14760p -0.125 14790p 0.125 14860p 0.125 14890p -0.125
+ 14960p -0.125 14990p 0.125 15060p 0.125 15090p -0.125 15360p -0.125 15390p 0.125 15760p 0.125
+ 15790p -0.125 15960p -0.125 15990p 0.125 16060p 0.125 16090p -0.125)
VRXN rxs_n rxcm PWL(
+ 0p 0.125 860p 0.125 890p -0.125 960p -0.125 990p 0.125 1460p 0.125 1490p -0.125 1660p -0.125
+ 1690p 0.125 2060p 0.125 2090p -0.125 2160p -0.125 2190p 0.125 2260p 0.125 2290p -0.125
+ 2360p -0.125 2390p 0.125 2660p 0.125 2690p -0.125 3060p -0.125 3090p 0.125 3260p 0.125
+ 3290p -0.125 3360p -0.125 3390p 0.125 3660p 0.125 3690p -0.125 3760p -0.125 3790p 0.125
+ 3860p 0.125 3890p -0.125 4060p -0.125 4090p 0.125 4260p 0.125 4290p -0.125 4560p -0.125
+ 4590p 0.125 4660p 0.125 4690p -0.125 4760p -0.125 4790p 0.125 4860p 0.125 4890p -0.125
+ 4960p -0.125 4990p 0.125 5160p 0.125 5190p -0.125 5660p -0.125 5690p 0.125 5760p 0.125
+ 5790p -0.125 5860p -0.125 5890p 0.125 6260p 0.125 6290p -0.125 6560p -0.125 6590p 0.125
+ 6860p 0.125 6890p -0.125 6960p -0.125 6990p 0.125 7160p 0.125 7190p -0.125 7260p -0.125
+ 7290p 0.125 7460p 0.125 7490p -0.125 7660p -0.125 7690p 0.125 7760p 0.125 7790p -0.125
+ 7960p -0.125 7990p 0.125 8060p 0.125 8090p -0.125 8160p -0.125 8190p 0.125 8260p 0.125
+ 8290p -0.125 8460p -0.125 8490p 0.125 8560p 0.125 8590p -0.125 8960p -0.125 8990p 0.125
+ 9060p 0.125 9090p -0.125 9260p -0.125 9290p 0.125 9560p 0.125 9590p -0.125 9760p -0.125
+ 9790p 0.125 9860p 0.125 9890p -0.125 9960p -0.125 9990p 0.125 10160p 0.125 10190p -0.125
+ 10260p -0.125 10290p 0.125 10360p 0.125 10390p -0.125 10660p -0.125 10690p 0.125 10760p 0.125
+ 10790p -0.125 11060p -0.125 11090p 0.125 11260p 0.125 11290p -0.125 11460p -0.125 11490p 0.125
+ 11660p 0.125 11690p -0.125 11760p -0.125 11790p 0.125 11860p 0.125 11890p -0.125 11960p -0.125
+ 11990p 0.125 12060p 0.125 12090p -0.125 12160p -0.125 12190p 0.125 12260p 0.125 12290p -0.125
+ 12960p -0.125 12990p 0.125 13560p 0.125 13590p -0.125 13660p -0.125 13690p 0.125 14160p 0.125
+ 14190p -0.125 14360p -0.125 14390p 0.125 14760p 0.125 14790p -0.125 14860p -0.125 14890p 0.125
+ 14960p 0.125 14990p -0.125 15060p -0.125 15090p 0.125 15360p 0.125 15390p -0.125 15760p -0.125
+ 15790p 0.125 15960p 0.125 15990p -0.125 16060p -0.125 16090p 0.125)
RRXP rxs_p rxp 50
RRXN rxs_n rxn 50

* trim code 16, half a step above zero
VT4 t4 vss {vdd}
VT0 t0 vss 0

* data samplers on both edges of the data clock, edge samplers on the edge clock
XSD0 rxp rxn dckp dckn d0p d0n t4 t0 t0 t0 t0 vbn vcc vdd vss sampler
XSD1 rxp rxn dckn dckp d1p d1n t4 t0 t0 t0 t0 vbn vcc vdd vss sampler
XSE0 rxp rxn eckp eckn e0p e0n t4 t0 t0 t0 t0 vbn vcc vdd vss sampler
XSE1 rxp rxn eckn eckp e1p e1n t4 t0 t0 t0 t0 vbn vcc vdd vss sampler

* 2.5 GHz phases, then C1 at 1.25 GHz from I2
XDIV1 dckp dckn i2p i2n q2p q2n i2ckp i2ckn q2ckp q2ckn vbn vcc vss div2
* C1's followers drive twelve clock pairs, the unused quadrature copy only a bleed
XDIV2 i2ckp i2ckn c1p c1n c1qp c1qn c1ckp c1ckn c1qckp c1qckn vbn vcc vss div2 ni=10 nq=1
XRT c1p c1n q2ckp q2ckn c1sp c1sn c1sckp c1sckn vbn vcc vss retime

* demultiplexers: D0 on I2 then C1, D1 on Q2 then C1S
XDM0 d0p d0n i2ckp i2ckn c1ckp c1ckn o00p o00n o01p o01n o02p o02n o03p o03n vbn vcc vss demux14
XDM1 d1p d1n q2ckp q2ckn c1sckp c1sckn o10p o10n o11p o11n o12p o12n o13p o13n vbn vcc vss demux14

XEF e0p e0n e1p e1n c1ckp c1ckn c1sckp c1sckn f0p f0n f1p f1n vbn vcc vss edge_flop

* cml2cmos inputs and their wire, estimated at 30 fF a side
CO00P o00p vss 30f
CO00N o00n vss 30f
CO01P o01p vss 30f
CO01N o01n vss 30f
CO02P o02p vss 30f
CO02N o02n vss 30f
CO03P o03p vss 30f
CO03N o03n vss 30f
CO10P o10p vss 30f
CO10N o10n vss 30f
CO11P o11p vss 30f
CO11N o11n vss 30f
CO12P o12p vss 30f
CO12N o12n vss 30f
CO13P o13p vss 30f
CO13N o13n vss 30f
CF0P f0p vss 30f
CF0N f0n vss 30f
CF1P f1p vss 30f
CF1N f1n vss 30f
CC1P c1p vss 30f
CC1N c1n vss 30f

* The sparse solver, because on KLU the operating point failed at fast
.control
set num_threads=1
set filetype=binary

* keep only the nets that the margins and the bit check need
save v(d0p) v(d0n) v(d1p) v(d1n) v(e0p) v(e0n) v(e1p) v(e1n) v(i2ckp) v(i2ckn) v(q2ckp) v(q2ckn) v(c1ckp) v(c1ckn) v(c1p) v(c1n) v(c1sckp) v(c1sckn) v(c1sp) v(c1sn) v(xdm0.ap) v(xdm0.an) v(xdm0.bp) v(xdm0.bn) v(xdm1.ap) v(xdm1.an)
save v(xdm1.bp) v(xdm1.bn) v(o00p) v(o00n) v(o01p) v(o01n) v(o02p) v(o02n) v(o03p) v(o03n) v(o10p) v(o10n) v(o11p) v(o11n) v(o12p) v(o12n) v(o13p) v(o13n) v(f0p) v(f0n) v(f1p) v(f1n)
save v(dckp) v(dckn) v(rxs_p) v(rxs_n)
tran 1p 16n 0 2p

* margins, divider periods and bits are measured by rxlane.blocks from this file
write dividers.raw
.endc

.end
