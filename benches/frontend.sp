* front end: pads, termination and both CTLE stages into the four samplers
.include $ROOT/spice/sampler.spice

.param code0=0 code1=0 calbit=0 amp=0.1 held=0

* supplies
* The supply nodes are not named vcc or vdd: below an OSDI device ngspice reads such a node
* as the corner parameter of that name and leaves it unconnected.
VCC vcc_bench 0 {vcc}
VDD vdd_bench 0 {vdd}

* clock buffers and samplers on their own sources, so that the currents below stay those of the front end
VCCSAMPLERS vcc_samplers 0 {vcc}
VDDSAMPLERS vdd_samplers 0 {vdd}

* bias cell, as in the lane, on supplies of its own so that the currents below stay the front end's
VCCBIAS vcc_bias 0 {vcc}
VDDBIAS vdd_bias 0 {vdd}
XBIAS vbn vcc_bias vdd_bias 0 bias

* The lane's other tail devices load VBN with their gates. Of the 773 unit tails' worth in the lane,
* this bench holds 267: both CTLE stages' 64, the two clock buffers' 80, the four samplers' 118
* and the bias cell's 5.
XMVBNLOAD 0 vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=506

* far-end driver, 50 ohm per side, AC coupled into the pads
* amp is the differential peak-to-peak voltage at the pads when they are matched
VSRCP srcp 0 dc 0 ac 0.5 sin(0 {amp/2} 100meg)
VSRCN srcn 0 dc 0 ac -0.5 sin(0 {-amp/2} 100meg)
RSRCP srcp linep 50
RSRCN srcn linen 50
CACP linep rxp 100n
CACN linen rxn 100n

* controls
VPEAK0 peak0 0 {code0*vdd}
VPEAK1 peak1 0 {code1*vdd}
VCAL cal 0 {calbit*vdd}

XPADP rxp vcc_bench 0 rx_pad
XPADN rxn vcc_bench 0 rx_pad
XTERM rxp rxn vterm vcc_bench 0 rx_term
XCTLE1 rxp rxn midp midn peak0 cal vterm vbn vcc_bench vdd_bench 0 ctle1
XCTLE2 midp midn outp outn peak1 vbn vcc_bench vdd_bench 0 ctle2

* 5 GHz data and edge clocks as the interpolators deliver them, 490 mVppd about VCC - 0.61 V
* behind 100 ohm, into the two clock buffers
* Each starts at its peak, so that through the operating point and the AC runs the data and
* edge clocks are high: the masters of D1 and E1 track and those of D0 and E0 hold, as at any
* instant between clock edges. held=1 keeps them there.
VDPIP dpip_src 0 sin({vcc-0.61+held*0.122} {(1-held)*0.122} 5g 0 0 90)
VDPIN dpin_src 0 sin({vcc-0.61-held*0.122} {-(1-held)*0.122} 5g 0 0 90)
VEPIP epip_src 0 sin({vcc-0.61+held*0.122} {(1-held)*0.122} 5g 50p 0 90)
VEPIN epin_src 0 sin({vcc-0.61-held*0.122} {-(1-held)*0.122} 5g 50p 0 90)
RDPIP dpip_src dpip 100
RDPIN dpin_src dpin 100
REPIP epip_src epip 100
REPIN epin_src epin 100
XBUFDATA dpip dpin dckp dckn vbn vcc_samplers 0 clk_buf
XBUFEDGE epip epin eckp eckn vbn vcc_samplers 0 clk_buf
CWIREDCKP dckp 0 50f
CWIREDCKN dckn 0 50f
CWIREECKP eckp 0 30f
CWIREECKN eckn 0 30f

* four samplers at trim code 16 on the bus wire, D1 and E1 on the inverted clocks
XSAMPD0 outp outn dckp dckn s0p s0n vdd_samplers 0 0 0 0 vbn vcc_samplers vdd_samplers 0 sampler
XSAMPD1 outp outn dckn dckp s1p s1n vdd_samplers 0 0 0 0 vbn vcc_samplers vdd_samplers 0 sampler
XSAMPE0 outp outn eckp eckn t0p t0n vdd_samplers 0 0 0 0 vbn vcc_samplers vdd_samplers 0 sampler
XSAMPE1 outp outn eckn eckp t1p t1n vdd_samplers 0 0 0 0 vbn vcc_samplers vdd_samplers 0 sampler
CWIRESP outp 0 60f
CWIRESN outn 0 60f

* The latches that hold while the clocks are high start from one state, because their balanced
* state also solves the operating point, and from it the transients at slow stopped on
* "timestep too small" within 50 ps.
.nodeset v(xsampd0.mp)={vcc} v(xsampd0.mn)={vcc-0.3} v(xsampe0.mp)={vcc} v(xsampe0.mn)={vcc-0.3}
.nodeset v(s1p)={vcc} v(s1n)={vcc-0.3} v(t1p)={vcc} v(t1n)={vcc-0.3}

* The sparse solver, because on KLU two samplers' holding latches rest balanced at the operating point
.option noinit

.control
set num_threads=1

* operating point
op
let vterm_v = v(vterm)
let ctle1_cm_v = (v(midp)+v(midn))/2
let out_cm_v = (v(outp)+v(outn))/2
let vcc_ma = -1000*i(vcc)
let vdd_ua = -1e6*i(vdd)
let ctle1_tail_v = v(xctle1.tp)
let ctle2_tail_v = v(xctle2.tp)
let ctle1_select_v = v(xctle1.mainsel)

* largest VCE among the npn13G2 of both stages, max(a,b) as (a+b+|a-b|)/2
let vce_a = v(midn)-v(xctle1.ep)
let vce_b = v(midn)-v(xctle1.etp)
let vce_c = v(xctle1.ep)-v(xctle1.tp)
let vce_d = v(xctle1.etp)-v(xctle1.tp)
let vce_e = v(outn)-v(xctle2.ep)
let vce_ab = (vce_a+vce_b+abs(vce_a-vce_b))/2
let vce_cd = (vce_c+vce_d+abs(vce_c-vce_d))/2
let vce_abcd = (vce_ab+vce_cd+abs(vce_ab-vce_cd))/2
let vce_max_v = (vce_abcd+vce_e+abs(vce_abcd-vce_e))/2

* largest drain voltage of the lv NMOS, sources and bulks at VSS
let mos_a = (v(xctle1.tp)+v(xctle2.tp)+abs(v(xctle1.tp)-v(xctle2.tp)))/2
let mos_b = (v(xctle1.mainlow)+v(xctle1.twinlow)+abs(v(xctle1.mainlow)-v(xctle1.twinlow)))/2
let mos_vmax_v = (mos_a+mos_b+abs(mos_a-mos_b))/2
print vterm_v ctle1_cm_v out_cm_v vcc_ma vdd_ua ctle1_tail_v ctle2_tail_v ctle1_select_v vce_max_v mos_vmax_v

* gain and peaking for each PEAK code, bit 0 to ctle1 and bit 1 to ctle2
foreach code 0 1 2 3
  if $code = 0
    alterparam code0=0
    alterparam code1=0
  end
  if $code = 1
    alterparam code0=1
    alterparam code1=0
  end
  if $code = 2
    alterparam code0=0
    alterparam code1=1
  end
  if $code = 3
    alterparam code0=1
    alterparam code1=1
  end
  reset
  ac lin 1 10meg 10meg
  let g = db((v(outp)-v(outn))/(v(rxp)-v(rxn)))
  set gain_low = $&g
  ac lin 1 5g 5g
  let g = db((v(outp)-v(outn))/(v(rxp)-v(rxn)))
  set gain_high = $&g
  let peak = ($gain_high) - ($gain_low)
  echo "gain_lf_db_code$code = $gain_low"
  echo "gain_5g_db_code$code = $gain_high"
  echo "peaking_db_code$code = $&peak"
end

* CAL high moves the tails to the twin pair, so the line must not reach the outputs
alterparam code0=0
alterparam code1=0
alterparam calbit=1
reset
op
let cal_ctle1_tail_v = v(xctle1.tp)
let cal_twin_vce_v = v(midn)-v(xctle1.etp)
print cal_ctle1_tail_v cal_twin_vce_v
ac lin 1 10meg 10meg
let cal_gain_lf_db = db((v(outp)-v(outn))/(v(rxp)-v(rxn)))
print cal_gain_lf_db

* large signal at 100 MHz, PEAK code 0
* The clocks are held high here, because at 100 MHz the samplers load ctle2 as a capacitance.
* Clocked at 5 GHz, the first of the six 30 ns runs took about 130 CPU s to reach 7.7 ns and then
* stopped on "timestep too small".
alterparam calbit=0
alterparam held=1
set index = 0
set short = 0
foreach level 0.1 0.4 0.8 1.2 1.6 2.0
  alterparam amp=$level
  reset
  * A 5 ps largest step, because with ngspice's own 20 ps the runs at the hot crossings of the
  * supply and temperature ranges stopped on "timestep too small" in ctle1's input device.
  tran 20p 30n 0 5p

  * a run that stopped early is counted, so that its figures never pass unseen
  let reached = vecmax(time)
  if reached < 29.9e-9
    let more = $short + 1
    set short = $&more
  end
  let t1 = vecmin(v(xctle1.tp))
  let t2 = vecmin(v(xctle2.tp))
  let tail = (t1+t2-abs(t1-t2))/2
  let va = vecmax(v(midn)-v(xctle1.ep))
  let vb = vecmax(v(midp)-v(xctle1.en))
  let vc = vecmax(v(outn)-v(xctle2.ep))
  let vd = vecmax(v(outp)-v(xctle2.en))
  let vab = (va+vb+abs(va-vb))/2
  let vcd = (vc+vd+abs(vc-vd))/2
  let vce = (vab+vcd+abs(vab-vcd))/2
  set tail_$index = $&tail
  set vce_$index = $&vce
  linearize v(outp) v(outn) v(rxp) v(rxn)
  let t = time
  let inside = t ge 10n
  let share = mean(inside)
  let w = 2*pi*100e6
  let vo = v(outp)-v(outn)
  let vi = v(rxp)-v(rxn)
  let out_sin = mean(vo*sin(w*t)*inside)/share
  let out_cos = mean(vo*cos(w*t)*inside)/share
  let in_sin = mean(vi*sin(w*t)*inside)/share
  let in_cos = mean(vi*cos(w*t)*inside)/share
  let gain = 10*log10((out_sin^2+out_cos^2)/(in_sin^2+in_cos^2))
  set gain_$index = $&gain
  let next = $index + 1
  set index = $&next
end

* compression against the 100 mVppd gain, and the 1 dB point by interpolation
let amplitudes = vector(6)
let amplitudes[0] = 0.1
let amplitudes[1] = 0.4
let amplitudes[2] = 0.8
let amplitudes[3] = 1.2
let amplitudes[4] = 1.6
let amplitudes[5] = 2.0
let drop = vector(6)
let drop[0] = 0
let drop[1] = ($gain_1) - ($gain_0)
let drop[2] = ($gain_2) - ($gain_0)
let drop[3] = ($gain_3) - ($gain_0)
let drop[4] = ($gain_4) - ($gain_0)
let drop[5] = ($gain_5) - ($gain_0)
let compression_800mv_db = drop[2]
let p1db_mvppd = 0
let k = 1
while k < 6
  if p1db_mvppd = 0
    if drop[k] le -1
      let p1db_mvppd = 1000*(amplitudes[k-1]+(amplitudes[k]-amplitudes[k-1])*(-1-drop[k-1])/(drop[k]-drop[k-1]))
    end
  end
  let k = k + 1
end
let tail_800mv_v = $tail_2
let vce_800mv_v = $vce_2
let compression_short_runs = $short
print compression_800mv_db p1db_mvppd tail_800mv_v vce_800mv_v compression_short_runs
.endc

.end
