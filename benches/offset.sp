Sampler offset after trim: front end and four samplers, trimmed under CAL, residual with CAL off

.include $ROOT/spice/sampler.spice
.include $ROOT/spice/div2.spice
.include $ROOT/spice/retime.spice

* CAL and the four trim codes for the operating point, which the control block then changes on the
* sources themselves
.param cal=1 code_d0=16 code_d1=16 code_e0=16 code_e1=16

* Bus offset through the operating point. Every latch sits half way through its clock there, and for
* some mismatch samples Newton finds no solution with the bus at zero, so the bench runs again with
* the bus 20 mV off, then -20 mV (rxlane.deck --retry). The bus is back at zero 1 ns in, before the trim.
.param opbus=0

* supplies
* The supply nodes are not named vcc or vdd: below an OSDI device ngspice reads such a node
* as the corner parameter of that name and leaves it unconnected.
VVCC VCC_BENCH 0 {vcc}
VVDD VDD_BENCH 0 {vdd}

* bias cell, as in the lane
XBIAS VBN VCC_BENCH VDD_BENCH 0 bias

* far-end driver at rest, 50 ohm a side, AC coupled into the pads
VLINEP LINEP_SRC 0 0
VLINEN LINEN_SRC 0 0
RLINEP LINEP_SRC LINEP 50
RLINEN LINEN_SRC LINEN 50
CACP LINEP RXP 100n
CACN LINEN RXN 100n

* pads, termination and both CTLE stages at the lane's peaking code 3
VCAL CAL 0 {cal*vdd}
XPADP RXP VCC_BENCH 0 rx_pad
XPADN RXN VCC_BENCH 0 rx_pad
XTERM RXP RXN VTERM VCC_BENCH 0 rx_term
XCTLE1 RXP RXN CTP CTN VDD_BENCH CAL VTERM VBN VCC_BENCH VDD_BENCH 0 ctle1
XCTLE2 CTP CTN SP SN VDD_BENCH VBN VCC_BENCH VDD_BENCH 0 ctle2

* 5 GHz I and Q, 400 mVppd behind 50 ohm a side, Q a quarter period late
* Each side rests at its midpoint through the operating point, so every clock pair starts balanced
* and no latch has two states to choose from.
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
CWIREDCKP DCKP 0 50f
CWIREDCKN DCKN 0 50f
CWIREECKP ECKP 0 30f
CWIREECKN ECKN 0 30f

* test voltage in series between ctle2 and the sampler bus, half on each side, zero while trimming
* The search lays out a whole round of trials on these tables at each pause.
VTESTP BUSP SP PWL(0 {opbus/2} 1n {opbus/2} 1.005n 0)
VTESTN SN BUSN PWL(0 {opbus/2} 1n {opbus/2} 1.005n 0)

* trim codes as the logic drives them, offset binary, bit 4 first
VTRIMD04 TD04 0 {vdd*floor(code_d0/16)}
VTRIMD03 TD03 0 {vdd*(floor(code_d0/8)-2*floor(code_d0/16))}
VTRIMD02 TD02 0 {vdd*(floor(code_d0/4)-2*floor(code_d0/8))}
VTRIMD01 TD01 0 {vdd*(floor(code_d0/2)-2*floor(code_d0/4))}
VTRIMD00 TD00 0 {vdd*(code_d0-2*floor(code_d0/2))}
VTRIMD14 TD14 0 {vdd*floor(code_d1/16)}
VTRIMD13 TD13 0 {vdd*(floor(code_d1/8)-2*floor(code_d1/16))}
VTRIMD12 TD12 0 {vdd*(floor(code_d1/4)-2*floor(code_d1/8))}
VTRIMD11 TD11 0 {vdd*(floor(code_d1/2)-2*floor(code_d1/4))}
VTRIMD10 TD10 0 {vdd*(code_d1-2*floor(code_d1/2))}
VTRIME04 TE04 0 {vdd*floor(code_e0/16)}
VTRIME03 TE03 0 {vdd*(floor(code_e0/8)-2*floor(code_e0/16))}
VTRIME02 TE02 0 {vdd*(floor(code_e0/4)-2*floor(code_e0/8))}
VTRIME01 TE01 0 {vdd*(floor(code_e0/2)-2*floor(code_e0/4))}
VTRIME00 TE00 0 {vdd*(code_e0-2*floor(code_e0/2))}
VTRIME14 TE14 0 {vdd*floor(code_e1/16)}
VTRIME13 TE13 0 {vdd*(floor(code_e1/8)-2*floor(code_e1/16))}
VTRIME12 TE12 0 {vdd*(floor(code_e1/4)-2*floor(code_e1/8))}
VTRIME11 TE11 0 {vdd*(floor(code_e1/2)-2*floor(code_e1/4))}
VTRIME10 TE10 0 {vdd*(code_e1-2*floor(code_e1/2))}

* samplers on the bus wire, D1 and E1 on the inverted clocks
CWIREBUSP BUSP 0 60f
CWIREBUSN BUSN 0 60f
XSAMPD0 BUSP BUSN DCKP DCKN S0P S0N TD04 TD03 TD02 TD01 TD00 VBN VCC_BENCH VDD_BENCH 0 sampler
XSAMPD1 BUSP BUSN DCKN DCKP S1P S1N TD14 TD13 TD12 TD11 TD10 VBN VCC_BENCH VDD_BENCH 0 sampler
XSAMPE0 BUSP BUSN ECKP ECKN T0P T0N TE04 TE03 TE02 TE01 TE00 VBN VCC_BENCH VDD_BENCH 0 sampler
XSAMPE1 BUSP BUSN ECKN ECKP T1P T1N TE14 TE13 TE12 TE11 TE10 VBN VCC_BENCH VDD_BENCH 0 sampler

* dividers, I2 and Q2 at 2.5 GHz, C1 at 1.25 GHz, and C1S, C1 retimed on Q2
XDIVIDE2 DCKP DCKN I2P I2N Q2P Q2N I2CKP I2CKN Q2CKP Q2CKN VBN VCC_BENCH 0 div2
XDIVIDE4 I2CKP I2CKN C1P C1N C1QP C1QN C1CKP C1CKN C1QCKP C1QCKN VBN VCC_BENCH 0 div2 ni=10 nq=1
XRETIME C1P C1N Q2CKP Q2CKN C1SP C1SN C1SCKP C1SCKN VBN VCC_BENCH 0 retime
CWIREC1P C1CKP 0 30f
CWIREC1N C1CKN 0 30f
CWIREC1SP C1SCKP 0 30f
CWIREC1SN C1SCKN 0 30f
CWIREI2P I2CKP 0 20f
CWIREI2N I2CKN 0 20f
CWIREQ2P Q2CKP 0 20f
CWIREQ2N Q2CKN 0 20f

* next stages: the two input latches of each demux14 and the master of each edge flop
XLOADD0A S0P S0N I2CKN I2CKP L0AP L0AN VBN VCC_BENCH 0 cml_latch
XLOADD0B S0P S0N I2CKP I2CKN L0BP L0BN VBN VCC_BENCH 0 cml_latch
XLOADD1A S1P S1N Q2CKN Q2CKP L1AP L1AN VBN VCC_BENCH 0 cml_latch
XLOADD1B S1P S1N Q2CKP Q2CKN L1BP L1BN VBN VCC_BENCH 0 cml_latch
XLOADE0 T0P T0N C1CKN C1CKP LE0P LE0N VBN VCC_BENCH 0 cml_latch
XLOADE1 T1P T1N C1SCKN C1SCKP LE1P LE1N VBN VCC_BENCH 0 cml_latch

* sampler outputs, about 150 um to the demux row at 0.2 fF/um
CWIRES0P S0P 0 30f
CWIRES0N S0N 0 30f
CWIRES1P S1P 0 30f
CWIRES1N S1N 0 30f
CWIRET0P T0P 0 30f
CWIRET0N T0N 0 30f
CWIRET1P T1P 0 30f
CWIRET1N T1N 0 30f

* A leak of 1 Tohm from every node to ground, because without it the operating point of one mismatch
* sample in ten at slow found a singular matrix at an internal node of an rppd and did not converge.
* The sparse solver, because on KLU one mismatch sample at slow settled its latches the other way at
* the operating point and trimmed to another residual.
.option abstol=1e-10 method=gear rshunt=1e12

.control
set num_threads=1
save v(vdd_bench) v(dckp) v(dckn) v(eckp) v(eckn) v(s0p) v(s0n) v(s1p) v(s1n) v(t0p) v(t0n) v(t1p) v(t1n)

* One transient carries the whole trim under CAL and then the search with CAL off, paused every
* 600 ps to read the decisions and set the next codes, and once a round of the search. A second
* operating point at the trimmed codes failed to converge in two of ten samples at slow, and pausing
* needs none.
stop when time > 1n
tran 1p 88n 0 5p
let vddv = v(vdd_bench)[0]

* capture edges of D0, D1, E0 and E1, as phases of the 200 ps clock period, once the rotator runs
meas tran capture_d0 when v(dckp)=v(dckn) rise=1 td=600p
meas tran capture_d1 when v(dckp)=v(dckn) fall=1 td=600p
meas tran capture_e0 when v(eckp)=v(eckn) rise=1 td=600p
meas tran capture_e1 when v(eckp)=v(eckn) fall=1 td=600p
let captures = vector(4)
let captures[0] = capture_d0
let captures[1] = capture_d1
let captures[2] = capture_e0
let captures[3] = capture_e1

* Each window starts on a multiple of the period. A sampler's decision is read 80 ps after its first
* capture edge at least 300 ps into the window, when the slave shows it. A code step through the
* sign bit rings at the master for about 400 ps, so an earlier edge can still see the old code.
let phases = captures - 200p*floor(captures/200p)
let reads = phases + 200p*ceil((300p - phases)/200p) + 80p
let r0 = reads[0]
let r1 = reads[1]
let r2 = reads[2]
let r3 = reads[3]
echo "offset_reads $&r0 $&r1 $&r2 $&r3"

* In the search a sampler's decision is read 80 ps after its first capture edge at least 300 ps
* after the test voltage is set, because near its flip point a sampler can keep its old decision
* for a cycle or two.
let settled = phases + 200p*ceil((300p - phases)/200p) + 80p

* trim walk of the logic, D0, D1, E0, E1 side by side
let code = 0*vector(4) + 16
let walking = 0*vector(4) + 1
let stepped = 0*vector(4)
let lastup = 0*vector(4)
let reversals = 0*vector(4)
let railed = 0*vector(4)
let y = 0*vector(4)
let n = 0
while vecmax(walking) > 0
  if n ge 40
    echo "offset_trim_unfinished"
    break
  end
  let start = 1n + n*600p
  let until = start + 600p
  delete all
  stop when time > $&until
  resume

  * decisions
  let instant = start + r0
  meas tran qp find v(s0p) at=$&instant
  meas tran qn find v(s0n) at=$&instant
  let y[0] = qp - qn
  let instant = start + r1
  meas tran qp find v(s1p) at=$&instant
  meas tran qn find v(s1n) at=$&instant
  let y[1] = qp - qn
  let instant = start + r2
  meas tran qp find v(t0p) at=$&instant
  meas tran qn find v(t0n) at=$&instant
  let y[2] = qp - qn
  let instant = start + r3
  meas tran qp find v(t1p) at=$&instant
  meas tran qn find v(t1n) at=$&instant
  let y[3] = qp - qn
  let c0 = code[0]
  let c1 = code[1]
  let c2 = code[2]
  let c3 = code[3]
  let y0 = y[0]
  let y1 = y[1]
  let y2 = y[2]
  let y3 = y[3]
  echo "offset_trim $&n $&c0 $&y0 $&c1 $&y1 $&c2 $&y2 $&c3 $&y3"

  * one code step towards balance, done after three reversals, failed at a rail
  foreach k 0 1 2 3
    if walking[$k] > 0
      let up = y[$k] gt 0
      let reversal = stepped[$k]*abs(lastup[$k] - up)
      if up
        if code[$k] ge 31
          let railed[$k] = 1
          let walking[$k] = 0
        else
          let code[$k] = code[$k] + 1
        end
      else
        if code[$k] le 0
          let railed[$k] = 1
          let walking[$k] = 0
        else
          let code[$k] = code[$k] - 1
        end
      end
      let stepped[$k] = 1
      let lastup[$k] = up
      if reversal gt 0
        let reversals[$k] = reversals[$k] + 1
        if reversals[$k] ge 3
          let walking[$k] = 0
        end
      end
    end
  end

  * trim pins
  let k = 0
  foreach s d0 d1 e0 e1
    let held = code[k]
    foreach b 4 3 2 1 0
      let level = vddv*(floor(held/2^$b) - 2*floor(held/2^($b+1)))
      alter vtrim$s$b dc = $&level
    end
    let k = k + 1
  end
  let n = n + 1
end
let c0 = code[0]
let c1 = code[1]
let c2 = code[2]
let c3 = code[3]
let f0 = railed[0]
let f1 = railed[1]
let f2 = railed[2]
let f3 = railed[3]
echo "offset_codes $&c0 $&c1 $&c2 $&c3"
echo "offset_railed $&f0 $&f1 $&f2 $&f3"

* An unfinished walk fails the sample, so its search is not run.
if vecmax(walking) > 0
  rusage all
  quit
end

* residual with CAL off and the codes held, 2 ns after CAL falls, when ctle1 has settled on its main
* pair. A sampler holds its last decision over a band of test voltages, so both edges of the band are
* found: the rising edge from zeros and the falling edge from ones. Each trial first drives the bus
* 64 mV below or above for one clock period, to set that state, and then applies the trial voltage
* for 600 ps. Every edge is bisected over +-64 mV in 9 steps to 0.25 mV, all eight edges a step at a
* time in one round of trials laid out between two pauses. Every sampler decides on the one bus, so
* edges of one kind whose brackets share a midpoint share a trial.
alter vcal dc = 0
let start = 1n + n*600p + 2n
let low = 0*vector(8) - 64m
let high = 0*vector(8) + 64m
let slot = 0*vector(8)
let last = 0
let trial = 0
let step = 0
while step lt 9

  * the round's trials, rising edges first
  let count = 0
  let tests = 0*vector(8)
  let kinds = 0*vector(8)
  foreach kind 0 1
    foreach k 0 1 2 3
      let e = 2*$k + $kind
      let middle = (low[e] + high[e])/2
      let found = -1
      let j = 0
      while j lt count
        if kinds[j] eq $kind
          if abs(tests[j] - middle) lt 1u
            let found = j
          end
        end
        let j = j + 1
      end
      if found lt 0
        let tests[count] = middle
        let kinds[count] = $kind
        let found = count
        let count = count + 1
      end
      let slot[e] = found
    end
  end

  * the round as one table: the old state for one period, then the trial voltage
  let table = 0*vector(8*count + 2)
  let j = 0
  while j lt count
    let begin = start + j*800p
    let half = (2*kinds[j] - 1)*32m
    let table[8*j] = begin
    let table[8*j + 1] = last
    let table[8*j + 2] = begin + 5p
    let table[8*j + 3] = half
    let table[8*j + 4] = begin + 200p
    let table[8*j + 5] = half
    let table[8*j + 6] = begin + 205p
    let table[8*j + 7] = tests[j]/2
    let last = tests[j]/2
    let j = j + 1
  end
  let until = start + count*800p
  let table[8*count] = until
  let table[8*count + 1] = last
  alter @vtestp[pwl] = table
  alter @vtestn[pwl] = table
  delete all
  stop when time > $&until
  resume

  * each edge's decision; a one puts the edge below the trial voltage
  foreach k 0 1 2 3
    foreach kind 0 1
      let e = 2*$k + $kind
      let j = slot[e]
      let instant = start + j*800p + 200p + settled[$k]
      if $k eq 0
        meas tran qp find v(s0p) at=$&instant
        meas tran qn find v(s0n) at=$&instant
      end
      if $k eq 1
        meas tran qp find v(s1p) at=$&instant
        meas tran qn find v(s1n) at=$&instant
      end
      if $k eq 2
        meas tran qp find v(t0p) at=$&instant
        meas tran qn find v(t0n) at=$&instant
      end
      if $k eq 3
        meas tran qp find v(t1p) at=$&instant
        meas tran qn find v(t1n) at=$&instant
      end
      let decision = qp - qn
      let test = tests[j]
      let index = trial + j
      echo "offset_search $&step $&e $&index $&test $&decision"
      if decision gt 0
        let high[e] = test
      else
        let low[e] = test
      end
    end
  end
  let trial = trial + count
  let start = until
  let step = step + 1
end
echo "offset_trials $&trial"
rusage all
.endc

.end
