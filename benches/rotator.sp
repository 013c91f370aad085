* rotator alone: two ck_inbuf, pi and clk_buf over all 64 phase codes

* supplies and bench bias
VVCC VCC 0 {vcc}
VVDD VDD 0 {vdd}
VVSS VSS 0 0
IBN VDD VBN DC 100u
XMBN VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* 5 GHz I and Q, 400 mVppd behind 50 ohm a side, 30 ps 10-90 edges, Q 50 ps after I
* Each source rests at its midpoint through the operating point and starts with a half edge, so every
* pair starts balanced.
.param per=200p edge=37.5p width={per/2 - edge} mid={vcc - 0.2}
.param tdi=100p tdq={tdi + per/4}
.csparam tref={tdi}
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
XINI CKIP CKIN IP IN VBN VCC VSS ck_inbuf
XINQ CKQP CKQN QP QN VBN VCC VSS ck_inbuf
XPI IP IN QP QN TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14
+ POLI POLQ PIP PIN VBN VCC VDD VSS pi
XBUF PIP PIN DCKP DCKN VBN VCC VSS clk_buf

* data clock load: four latch clock pairs of two samplers, two of the first divider, and wire
CLP DCKP VSS 100f
CLN DCKN VSS 100f

* phase code bits, set by the loop below
VTH0 TH0 VSS 0
VTH1 TH1 VSS 0
VTH2 TH2 VSS 0
VTH3 TH3 VSS 0
VTH4 TH4 VSS 0
VTH5 TH5 VSS 0
VTH6 TH6 VSS 0
VTH7 TH7 VSS 0
VTH8 TH8 VSS 0
VTH9 TH9 VSS 0
VTH10 TH10 VSS 0
VTH11 TH11 VSS 0
VTH12 TH12 VSS 0
VTH13 TH13 VSS 0
VTH14 TH14 VSS 0
VPOLI POLI VSS 0
VPOLQ POLQ VSS 0
.csparam vddbits={vdd}

* The sparse solver, because on KLU the operating point of one code failed at tt
.control
set num_threads=1
let codes = 64
let delay = vector(codes)
let duty = vector(codes)
let swing = vector(codes)
let supply = vector(codes)
let per = 200p
let start = 1.4n
let p = 0
while p < codes

  * code to bits, as in the phase table
  let quadrant = floor(p/16)
  let j = p - 16*quadrant
  let odd = quadrant - 2*floor(quadrant/2)
  foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let bit = ($m lt j)*(1 - odd) + ($m ge j)*odd
    let level = bit*$&vddbits
    alter vth$m = $&level
  end
  let level = ((quadrant eq 1) + (quadrant eq 2))*$&vddbits
  alter vpoli = $&level
  let level = (quadrant ge 2)*$&vddbits
  alter vpolq = $&level

  * 1.4 ns settles every node, the window holds the next two crossings. A 2 ps largest step, as
  * in the model's sweep, moved INL by 0.012 deg and the largest step by 0.005 ps from a 1 ps step
  * at tt on the extracted pi, in 55% of the CPU time.
  save dckp dckn vvcc#branch vsip#branch vsin#branch vsqp#branch vsqn#branch
  tran 0.5p 1.8n 0 2p
  linearize
  let out = v(dckp) - v(dckn)
  let n = length(out)
  let index = vector(n - 1)
  let late = time[0,n-2] gt start
  let high = out ge 0
  let edge = high[1,n-1] - high[0,n-2]

  * first rising and then falling crossing after the start
  let k = vecmin(index + 1e9*(1 - (edge eq 1)*late))
  let rise = time[k] - out[k]*(time[k+1] - time[k])/(out[k+1] - out[k])
  let after = time[0,n-2] gt rise
  let k = vecmin(index + 1e9*(1 - (edge eq -1)*after))
  let fall = time[k] - out[k]*(time[k+1] - time[k])/(out[k+1] - out[k])

  * delay from the I source's rising midpoint, modulo the period
  let lag = rise - $&tref
  let delay[p] = lag - per*floor(lag/per)
  let duty[p] = 100*(fall - rise)/per
  let swing[p] = vecmax(out*(time gt start)) - vecmin(out*(time gt start))

  * rotator current without the termination current from the clock sources
  let core = -i(vvcc) - i(vsip) - i(vsin) - i(vsqp) - i(vsqn)
  let supply[p] = mean(core*(time gt start))/mean(time gt start)
  destroy all

  * one line a code for rxlane.blocks, which unwraps the delays and finds INL and steps
  let delay_ps = delay[p]*1e12
  let duty_pct = duty[p]
  let swing_mv = swing[p]*1e3
  let vcc_ma = supply[p]*1e3
  echo "code $&p delay_ps $&delay_ps duty_pct $&duty_pct swing_mv $&swing_mv vcc_ma $&vcc_ma"
  let p = p + 1
end
.endc
.end
