* rotator alone on the bias cell: two ck_inbuf, pi and clk_buf stepped through all 64 phase codes in one transient

* supplies
* The supply nodes are not named vcc or vdd: below an OSDI device ngspice reads such a node
* as the corner parameter of that name and leaves it unconnected.
VVCC VCC_BENCH 0 {vcc}
VVDD VDD_BENCH 0 {vdd}
VVSS VSS 0 0

* bias cell, as in the lane, on a VCC source of its own so that the VCC figure stays the rotator's
VVCCBIAS VCC_BIAS 0 {vcc}
XBIAS VBN VCC_BIAS VDD_BENCH 0 bias

* The lane's other tail devices load VBN with their gates. Counted from spice/rx_lane.spice and the
* cells under build/netlist, they are 580 unit tails and 72 unit tails' worth of gate area in the edge
* interpolator and the four trim DACs, beside the 121 in this bench and the bias cell.
XMVBNLOAD VSS VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=652

* 5 GHz I and Q, 400 mVppd behind 50 ohm a side, 30 ps 10-90 edges, Q 50 ps after I
* Each source rests at its midpoint through the operating point and starts with a half edge, so every
* pair starts balanced. rxlane.blocks measures every delay from I's rising midpoints.
.param per=200p edge=37.5p width={per/2 - edge} mid={vcc - 0.2}
.param tdi=100p tdq={tdi + per/4}
VSIP SIP 0 PWL(0 {mid} {tdi} {mid} {tdi + edge/2} {vcc} {tdi + edge/2 + width} {vcc}
+ {tdi + edge/2 + width + edge} {vcc - 0.4} {tdi + edge/2 + 2*width + edge} {vcc - 0.4}
+ {tdi + edge/2 + per} {vcc}) r={tdi + edge/2}
VSIN SIN 0 PWL(0 {mid} {tdi} {mid} {tdi + edge/2} {vcc - 0.4} {tdi + edge/2 + width} {vcc - 0.4}
+ {tdi + edge/2 + width + edge} {vcc} {tdi + edge/2 + 2*width + edge} {vcc}
+ {tdi + edge/2 + per} {vcc - 0.4}) r={tdi + edge/2}
VSQP SQP 0 PWL(0 {mid} {tdq} {mid} {tdq + edge/2} {vcc} {tdq + edge/2 + width} {vcc}
+ {tdq + edge/2 + width + edge} {vcc - 0.4} {tdq + edge/2 + 2*width + edge} {vcc - 0.4}
+ {tdq + edge/2 + per} {vcc}) r={tdq + edge/2}
VSQN SQN 0 PWL(0 {mid} {tdq} {mid} {tdq + edge/2} {vcc - 0.4} {tdq + edge/2 + width} {vcc - 0.4}
+ {tdq + edge/2 + width + edge} {vcc} {tdq + edge/2 + 2*width + edge} {vcc}
+ {tdq + edge/2 + per} {vcc - 0.4}) r={tdq + edge/2}
RSIP SIP CKIP 50
RSIN SIN CKIN 50
RSQP SQP CKQP 50
RSQN SQN CKQN 50

* rotator
XINI CKIP CKIN IP IN VBN VCC_BENCH VSS ck_inbuf
XINQ CKQP CKQN QP QN VBN VCC_BENCH VSS ck_inbuf
XPI IP IN QP QN TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14
+ POLI POLQ PIP PIN VBN VCC_BENCH VDD_BENCH VSS pi
XBUF PIP PIN DCKP DCKN VBN VCC_BENCH VSS clk_buf

* data clock load: four latch clock pairs of two samplers, two of the first divider, and wire
CLP DCKP VSS 100f
CLN DCKN VSS 100f

* phase code pins
* Code 0 settles from the operating point for 1.4 ns. A step that flips a polarity bit settles far
* slower than one that moves a DAC cell, so codes 16, 32 and 48 hold 2.6 ns and every other code
* 0.8 ns, as in the model's sweep. The pins start to move to code c at start(c) and take 50 ps.
.param first=1.4n hold=0.8n flip=2.6n ramp=50p
.func start(c) {first + (c - 1)*hold + ((c > 16) + (c > 32) + (c > 48))*(flip - hold)}
.csparam stop={start(64)}

* cell m moves to Q at step m + 1 of quadrants 0 and 2, and back to I at step m + 1 of quadrants 1 and 3
.subckt thermometer PIN VSS cell=0
VPIN PIN VSS PWL(0 0 {start(cell + 1)} 0 {start(cell + 1) + ramp} {vdd}
+ {start(cell + 17)} {vdd} {start(cell + 17) + ramp} 0
+ {start(cell + 33)} 0 {start(cell + 33) + ramp} {vdd}
+ {start(cell + 49)} {vdd} {start(cell + 49) + ramp} 0)
.ends
XTH0 TH0 VSS thermometer cell=0
XTH1 TH1 VSS thermometer cell=1
XTH2 TH2 VSS thermometer cell=2
XTH3 TH3 VSS thermometer cell=3
XTH4 TH4 VSS thermometer cell=4
XTH5 TH5 VSS thermometer cell=5
XTH6 TH6 VSS thermometer cell=6
XTH7 TH7 VSS thermometer cell=7
XTH8 TH8 VSS thermometer cell=8
XTH9 TH9 VSS thermometer cell=9
XTH10 TH10 VSS thermometer cell=10
XTH11 TH11 VSS thermometer cell=11
XTH12 TH12 VSS thermometer cell=12
XTH13 TH13 VSS thermometer cell=13
XTH14 TH14 VSS thermometer cell=14

* POLI inverts I in quadrants 1 and 2, POLQ inverts Q in quadrants 2 and 3
VPOLI POLI VSS PWL(0 0 {start(16)} 0 {start(16) + ramp} {vdd} {start(48)} {vdd} {start(48) + ramp} 0)
VPOLQ POLQ VSS PWL(0 0 {start(32)} 0 {start(32) + ramp} {vdd})

* The sparse solver, because KLU gave the same figures at tt for only 6% less CPU time, and the
* bench lost an operating point on KLU when each code started from its own.
.control
set num_threads=1
set filetype=binary

* rxlane.blocks reads each code from the pins, and its figures from the last two periods before the next
save v(dckp) v(dckn) v(sip) v(sin) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7) v(th8) v(th9)
save v(th10) v(th11) v(th12) v(th13) v(th14) v(poli) v(polq) vvcc#branch vsip#branch vsin#branch vsqp#branch vsqn#branch

* The largest step is 2^-38 s, about 3.6 ps, a power of two so that the steps add up exactly to the
* stop time, as in bench sampler. Against a 2 ps step at slow it moved INL by 0.008 deg and the
* smallest step by 0.010 ps, and put every code 0.06 to 0.09 ps later, with 62% of the time points.
* 2^-37 s moved INL by 0.14 deg.
tran 1p $&stop 0 3.637978807091713e-12
write rotator.raw
.endc
.end
