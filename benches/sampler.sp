Four samplers deciding a 60 mVppd input at the common mode of ctle2

.include $ROOT/spice/sampler.spice
.include $ROOT/spice/div2.spice
.include $ROOT/spice/retime.spice

* differential input, peak to peak, and its edge
.param swing=0.06 edge=30p

* supplies
* The supply nodes are not named vcc or vdd: below an OSDI device ngspice reads such a node
* as the corner parameter of that name and leaves it unconnected.
VVCC VCC_BENCH 0 {vcc}
VVDD VDD_BENCH 0 {vdd}

* bias cell, as in the lane
XBIAS VBN VCC_BENCH VDD_BENCH 0 bias

* 5 GHz I and Q, 400 mVppd behind 50 ohm a side, Q a quarter period late
* Each side rests at its midpoint through the operating point, so every clock pair starts balanced.
VCKIP CKIP_SRC 0 sin({vcc-0.2} 0.2 5g 100p 0 0)
VCKIN CKIN_SRC 0 sin({vcc-0.2} -0.2 5g 100p 0 0)
VCKQP CKQP_SRC 0 sin({vcc-0.2} 0.2 5g 150p 0 0)
VCKQN CKQN_SRC 0 sin({vcc-0.2} -0.2 5g 150p 0 0)
RCKIP CKIP_SRC CKIP 50
RCKIN CKIN_SRC CKIN 50
RCKQP CKQP_SRC CKQP 50
RCKQN CKQN_SRC CKQN 50

* rotator at the lane's typical codes, data code 0 and edge code 16
XCKINBUFI CKIP CKIN IIP IIN VBN VCC_BENCH 0 ck_inbuf
XCKINBUFQ CKQP CKQN IQP IQN VBN VCC_BENCH 0 ck_inbuf
XPIDATA IIP IIN IQP IQN 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 DPIP DPIN VBN VCC_BENCH VDD_BENCH 0 pi
XPIEDGE IIP IIN IQP IQN VDD_BENCH VDD_BENCH VDD_BENCH VDD_BENCH VDD_BENCH VDD_BENCH VDD_BENCH VDD_BENCH
+ VDD_BENCH VDD_BENCH VDD_BENCH VDD_BENCH VDD_BENCH VDD_BENCH VDD_BENCH VDD_BENCH 0
+ EPIP EPIN VBN VCC_BENCH VDD_BENCH 0 pi
XBUFDATA DPIP DPIN DCKP DCKN VBN VCC_BENCH 0 clk_buf
XBUFEDGE EPIP EPIN ECKP ECKN VBN VCC_BENCH 0 clk_buf

* pads, termination and both CTLE stages at rest, CAL low and the lane's typical peaking code 3
XPADP RXP VCC_BENCH 0 rx_pad
XPADN RXN VCC_BENCH 0 rx_pad
XTERM RXP RXN VTERM VCC_BENCH 0 rx_term
XCTLE1 RXP RXN CTP CTN VDD_BENCH 0 VTERM VBN VCC_BENCH VDD_BENCH 0 ctle1
XCTLE2 CTP CTN OUTP OUTN VDD_BENCH VBN VCC_BENCH VDD_BENCH 0 ctle2

* the eye, in series with ctle2's outputs
* The input turns up and down at each of four clock phases 50 ps apart, so that every sampler sees
* each change at least 150 ps before one of its edges, wherever the rotator puts the clocks. The
* step takes about 200 ps to settle at the sampler inputs, so clock-to-Q is timed with 25 to 31 mV
* at the edge over the corners, and the later decisions of each level see about 30 mV.
.param lowside={-swing/4} highside={swing/4}
VEYEP SP OUTP PWL(0 {lowside}
+ {1.60n-edge/2} {lowside} {1.60n+edge/2} {highside} {2.40n-edge/2} {highside} {2.40n+edge/2} {lowside}
+ {3.25n-edge/2} {lowside} {3.25n+edge/2} {highside} {4.05n-edge/2} {highside} {4.05n+edge/2} {lowside}
+ {4.90n-edge/2} {lowside} {4.90n+edge/2} {highside} {5.70n-edge/2} {highside} {5.70n+edge/2} {lowside}
+ {6.55n-edge/2} {lowside} {6.55n+edge/2} {highside} {7.35n-edge/2} {highside} {7.35n+edge/2} {lowside})
VEYEN SN OUTN PWL(0 {highside}
+ {1.60n-edge/2} {highside} {1.60n+edge/2} {lowside} {2.40n-edge/2} {lowside} {2.40n+edge/2} {highside}
+ {3.25n-edge/2} {highside} {3.25n+edge/2} {lowside} {4.05n-edge/2} {lowside} {4.05n+edge/2} {highside}
+ {4.90n-edge/2} {highside} {4.90n+edge/2} {lowside} {5.70n-edge/2} {lowside} {5.70n+edge/2} {highside}
+ {6.55n-edge/2} {highside} {6.55n+edge/2} {lowside} {7.35n-edge/2} {lowside} {7.35n+edge/2} {highside})

* samplers at trim code 16, D1 and E1 on the inverted clocks
XSAMPD0 SP SN DCKP DCKN S0P S0N VDD_BENCH 0 0 0 0 VBN VCC_BENCH VDD_BENCH 0 sampler
XSAMPD1 SP SN DCKN DCKP S1P S1N VDD_BENCH 0 0 0 0 VBN VCC_BENCH VDD_BENCH 0 sampler
XSAMPE0 SP SN ECKP ECKN T0P T0N VDD_BENCH 0 0 0 0 VBN VCC_BENCH VDD_BENCH 0 sampler
XSAMPE1 SP SN ECKN ECKP T1P T1N VDD_BENCH 0 0 0 0 VBN VCC_BENCH VDD_BENCH 0 sampler

* dividers and C1S, which clock the next stages
XDIVIDE2 DCKP DCKN I2P I2N Q2P Q2N I2CKP I2CKN Q2CKP Q2CKN VBN VCC_BENCH 0 div2
XDIVIDE4 I2CKP I2CKN C1P C1N C1QP C1QN C1CKP C1CKN C1QCKP C1QCKN VBN VCC_BENCH 0 div2 ni=10 nq=1
XRETIME C1P C1N Q2CKP Q2CKN C1SP C1SN C1SCKP C1SCKN VBN VCC_BENCH 0 retime

* next stages: the two input latches of each demux14 and the master of each edge flop
XLOADD0A S0P S0N I2CKN I2CKP L0AP L0AN VBN VCC_BENCH 0 cml_latch
XLOADD0B S0P S0N I2CKP I2CKN L0BP L0BN VBN VCC_BENCH 0 cml_latch
XLOADD1A S1P S1N Q2CKN Q2CKP L1AP L1AN VBN VCC_BENCH 0 cml_latch
XLOADD1B S1P S1N Q2CKP Q2CKN L1BP L1BN VBN VCC_BENCH 0 cml_latch
XLOADE0 T0P T0N C1CKN C1CKP LE0P LE0N VBN VCC_BENCH 0 cml_latch
XLOADE1 T1P T1N C1SCKN C1SCKP LE1P LE1N VBN VCC_BENCH 0 cml_latch

* wire estimates as in the lane deck, and 20 fF on the divided clocks as in bench dividers
CWIRESP SP 0 60f
CWIRESN SN 0 60f
CWIREDCKP DCKP 0 50f
CWIREDCKN DCKN 0 50f
CWIREECKP ECKP 0 30f
CWIREECKN ECKN 0 30f
CWIREC1P C1CKP 0 30f
CWIREC1N C1CKN 0 30f
CWIREC1SP C1SCKP 0 30f
CWIREC1SN C1SCKN 0 30f
CWIREI2P I2CKP 0 20f
CWIREI2N I2CKN 0 20f
CWIREQ2P Q2CKP 0 20f
CWIREQ2N Q2CKN 0 20f

* sampler outputs, about 150 um to the demux row at 0.2 fF/um
CWIRES0P S0P 0 30f
CWIRES0N S0N 0 30f
CWIRES1P S1P 0 30f
CWIRES1N S1N 0 30f
CWIRET0P T0P 0 30f
CWIRET0N T0N 0 30f
CWIRET1P T1P 0 30f
CWIRET1N T1N 0 30f

.option abstol=1e-10 method=gear

.control
set num_threads=1
set filetype=binary

* operating point first, as in the lane deck
op
save v(sp) v(sn) v(dckp) v(dckn) v(eckp) v(eckn) v(s0p) v(s0n) v(s1p) v(s1n) v(t0p) v(t0n) v(t1p) v(t1n)

* The largest step is 2^-39 s, because steps of that size add up exactly. With a 2 ps largest step
* the sum of the steps ended about a hundred rounding units short of the stop time, and the run
* stopped there on "timestep too small".
tran 1p 8.1n 0 1.8189894035458565e-12
write sampler.raw v(sp) v(sn) v(dckp) v(dckn) v(eckp) v(eckn) v(s0p) v(s0n) v(s1p) v(s1n) v(t0p) v(t0n) v(t1p) v(t1n)
.endc

.end
