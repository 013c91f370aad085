* Behavioural stand-ins for the leaf cells, for bringing up the lane deck

.subckt rx_pad PAD VCC VSS
cpad PAD VSS 200f
.ends rx_pad

.subckt rx_term INP INN VTERM VCC VSS
rp INP VTERM 50
rn INN VTERM 50
bref reference VSS v = v(VCC, VSS) - 0.5
rref reference VTERM 10
cbypass VTERM VSS 10p
.ends rx_term

* linear stage with a switched zero, tanh output limit, collector-level outputs
.subckt ctle_stage INP INN OUTP OUTN PEAK VDD VSS VCC gain=1.4 low=1.26 high=2.0 zero=1.5e9
ein x VSS INP INN 1
ralow x alow {(low - 1) * 1k}
calow x alow {1 / (6.2832 * zero * (low - 1) * 1k)}
rblow alow VSS 1k
rahigh x ahigh {(high - 1) * 1k}
cahigh x ahigh {1 / (6.2832 * zero * (high - 1) * 1k)}
rbhigh ahigh VSS 1k
bselect y VSS v = v(alow) + (v(ahigh) - v(alow)) * 0.5 * (1 + tanh((v(PEAK) - v(VDD) / 2) / 0.05))
bp outp0 VSS v = v(VCC) - 0.2 + 0.2 * tanh({gain} * v(y) / 0.4)
bn outn0 VSS v = v(VCC) - 0.2 - 0.2 * tanh({gain} * v(y) / 0.4)
rp outp0 OUTP 100
rn outn0 OUTN 100
cp OUTP VSS 100f
cn OUTN VSS 100f
.ends ctle_stage

.subckt ctle1 INP INN OUTP OUTN PEAK CAL VTERM VBN VCC VDD VSS
cinp INP VSS 30f
cinn INN VSS 30f
bgate gatep VSS v = v(INP) - (v(INP) - v(VTERM)) * 0.5 * (1 + tanh((v(CAL) - v(VDD) / 2) / 0.05))
bgaten gaten VSS v = v(INN) - (v(INN) - v(VTERM)) * 0.5 * (1 + tanh((v(CAL) - v(VDD) / 2) / 0.05))
xstage gatep gaten OUTP OUTN PEAK VDD VSS VCC ctle_stage
.ends ctle1

.subckt ctle2 INP INN OUTP OUTN PEAK VBN VCC VDD VSS
xstage INP INN OUTP OUTN PEAK VDD VSS VCC ctle_stage
.ends ctle2

* latch state x tracks the data while CKP is above CKN and regenerates otherwise
.subckt cml_latch DP DN CKP CKN QP QN VBN VCC VSS ntail=10 rload=240
cdp DP VSS 8f
cdn DN VSS 8f
cckp CKP VSS 8f
cckn CKN VSS 8f
bstate VSS x i = 1m * (0.5 * (1 + tanh((v(CKP) - v(CKN)) / 0.03)) * tanh(v(DP, DN) / 0.04)
+ + (0.5 - 0.5 * tanh((v(CKP) - v(CKN)) / 0.03)) * tanh(1.5 * v(x)) - v(x))
cstate x VSS 10f
* a short kick off the balanced state, which a noiseless transient never leaves
ikick VSS x pwl(0 0 20p 10u 40p 0)
bp qp0 VSS v = v(VCC) - 0.125 + 0.125 * v(x)
bn qn0 VSS v = v(VCC) - 0.125 - 0.125 * v(x)
rp qp0 QP 50
rn qn0 QN 50
.ends cml_latch

* offset-binary trim, 2 uA a code about the middle of codes 15 and 16
.subckt trim_dac OUTP OUTN T4 T3 T2 T1 T0 VBN VCC VDD VSS
bcode code VSS v = 16 * (v(T4) > v(VDD) / 2) + 8 * (v(T3) > v(VDD) / 2) + 4 * (v(T2) > v(VDD) / 2)
+ + 2 * (v(T1) > v(VDD) / 2) + (v(T0) > v(VDD) / 2)
bp OUTP VSS i = 2u * max(v(code) - 15.5, 0)
bn OUTN VSS i = 2u * max(15.5 - v(code), 0)
.ends trim_dac

.subckt ck_inbuf INP INN OUTP OUTN VBN VCC VSS
rtp INP VCC 50
rtn INN VCC 50
bp op0 VSS v = v(VCC) - 1 + 0.05 * tanh(v(INP, INN) / 0.3)
bn on0 VSS v = v(VCC) - 1 - 0.05 * tanh(v(INP, INN) / 0.3)
rp op0 OUTP 100
rn on0 OUTN 100
cp OUTP VSS 250f
cn OUTN VSS 250f
.ends ck_inbuf

* phasor sum with 15 equal cells and two half cells
.subckt pi IP IN QP QN TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14
+ POLI POLQ OUTP OUTN VBN VCC VDD VSS
bq toq VSS v = (v(TH0) + v(TH1) + v(TH2) + v(TH3) + v(TH4) + v(TH5) + v(TH6) + v(TH7)
+ + v(TH8) + v(TH9) + v(TH10) + v(TH11) + v(TH12) + v(TH13) + v(TH14)) / v(VDD)
bsum sum VSS v = ((15.5 - v(toq)) * v(IP, IN) * (1 - 2 * (v(POLI) > v(VDD) / 2))
+ + (0.5 + v(toq)) * v(QP, QN) * (1 - 2 * (v(POLQ) > v(VDD) / 2))) / 16
bp OUTP VSS v = v(VCC) - 0.5 + 2 * v(sum)
bn OUTN VSS v = v(VCC) - 0.5 - 2 * v(sum)
.ends pi

.subckt clk_buf INP INN OUTP OUTN VBN VCC VSS
bp op0 VSS v = v(VCC) - 1.025 + 0.125 * tanh(v(INP, INN) / 0.01)
bn on0 VSS v = v(VCC) - 1.025 - 0.125 * tanh(v(INP, INN) / 0.01)
rp op0 OUTP 50
rn on0 OUTN 50
cp OUTP VSS 30f
cn OUTN VSS 30f
.ends clk_buf

.subckt cml2cmos INP INN OUT VBN VCC VDD VSS
bout out0 VSS v = v(VDD) * 0.5 * (1 + tanh(v(INP, INN) / 0.02))
rout out0 OUT 500
cout OUT VSS 20f
.ends cml2cmos

* master follows D while CK is low, slave follows the master while CK is high
.subckt behavioural_dff D CK Q VDD VSS
* D is compared with half of VDD, not divided by VDD, which is zero through the operating point
bmaster VSS m i = 1m * ((0.5 - 0.5 * tanh((v(CK) - v(VDD) / 2) / 0.05)) * tanh((v(D) - v(VDD) / 2) / 0.05)
+ + (0.5 + 0.5 * tanh((v(CK) - v(VDD) / 2) / 0.05)) * tanh(1.5 * v(m)) - v(m))
cmaster m VSS 20f
bslave VSS s i = 1m * ((0.5 + 0.5 * tanh((v(CK) - v(VDD) / 2) / 0.05)) * tanh(2 * v(m))
+ + (0.5 - 0.5 * tanh((v(CK) - v(VDD) / 2) / 0.05)) * tanh(1.5 * v(s)) - v(s))
cslave s VSS 20f
bq q0 VSS v = v(VDD) * 0.5 * (1 + tanh(3 * v(s)))
rq q0 Q 200
cq Q VSS 5f
.ends behavioural_dff

* the lane's flops take a clock pair, whose complement the stand-ins ignore
.subckt shift_dff D CK CKB Q VDD VSS
x0 D CK Q VDD VSS behavioural_dff
.ends shift_dff

.subckt load_dff D CK CKB Q VDD VSS
x0 D CK Q VDD VSS behavioural_dff
.ends load_dff

* three-flop counter 000 001 011 110 100, self-starting
.subckt div5 CK CLK250 LOAD VDD VSS
bnext next VSS v = v(VDD) - max(v(q1), v(q2))
x0 next CK q0 VDD VSS behavioural_dff
x1 q0 CK q1 VDD VSS behavioural_dff
x2 q1 CK q2 VDD VSS behavioural_dff
bload load0 VSS v = v(VDD) * 0.5 * (1 + tanh((v(q0) - v(q1) - v(VDD) / 2) / 0.05))
bclock clock0 VSS v = v(VDD) * 0.5 * (1 + tanh((v(VDD) / 2 - v(q0) - v(q1)) / 0.05))
rload load0 LOAD 200
rclock clock0 CLK250 200
cload LOAD VSS 5f
cclock CLK250 VSS 5f
.ends div5

.subckt bias VBN VCC VDD VSS
bref reference VSS v = 0.55
rref reference VBN 1k
.ends bias
