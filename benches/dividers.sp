Divider chain, samplers, demux14 and edge flops at 10 Gb/s

.include $ROOT/spice/sampler.spice
.include $ROOT/spice/div2.spice
.include $ROOT/spice/demux12.spice
.include $ROOT/spice/demux14.spice
.include $ROOT/spice/edge_flop.spice

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VSS vss 0 0

* tail bias until the bias cell joins this bench
IBN vdd vbn 100u
XMBN vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* 5 GHz data clock: collector-level pulses through 50 ohm into followers, as clk_buf drives them
VDCKP dckc_p vss PULSE({vcc} {vcc-0.25} 0 30p 30p 70p 200p)
VDCKN dckc_n vss PULSE({vcc-0.25} {vcc} 0 30p 30p 70p 200p)
RDCKP dckc_p dckb_p 50
RDCKN dckc_n dckb_n 50
XQDCKP vcc dckb_p dckp vss npn13G2 Nx=1
XQDCKN vcc dckb_n dckn vss npn13G2 Nx=1
XMDCKP dckp vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=20
XMDCKN dckn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=20

* edge clock, a quarter period later
VECKP eckc_p vss PULSE({vcc} {vcc-0.25} 50p 30p 30p 70p 200p)
VECKN eckc_n vss PULSE({vcc-0.25} {vcc} 50p 30p 30p 70p 200p)
RECKP eckc_p eckb_p 50
RECKN eckc_n eckb_n 50
XQECKP vcc eckb_p eckp vss npn13G2 Nx=1
XQECKN vcc eckb_n eckn vss npn13G2 Nx=1
XMECKP eckp vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=20
XMECKN eckn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=20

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
VRXCM rxcm vss {vcc-0.125}
VRXP rxs_p rxcm PWL(
+ 0p -0.125 300p -0.125 330p -0.125 900p -0.125 930p 0.125 1000p 0.125 1030p -0.125 1500p -0.125
+ 1530p 0.125 1700p 0.125 1730p -0.125 2100p -0.125 2130p 0.125 2200p 0.125 2230p -0.125
+ 2300p -0.125 2330p 0.125 2400p 0.125 2430p -0.125 2700p -0.125 2730p 0.125 3100p 0.125
+ 3130p -0.125 3300p -0.125 3330p 0.125 3400p 0.125 3430p -0.125 3700p -0.125 3730p 0.125
+ 3800p 0.125 3830p -0.125 3900p -0.125 3930p 0.125 4100p 0.125 4130p -0.125 4300p -0.125
+ 4330p 0.125 4600p 0.125 4630p -0.125 4700p -0.125 4730p 0.125 4800p 0.125 4830p -0.125
+ 4900p -0.125 4930p 0.125 5000p 0.125 5030p -0.125 5200p -0.125 5230p 0.125 5700p 0.125
+ 5730p -0.125 5800p -0.125 5830p 0.125 5900p 0.125 5930p -0.125 6300p -0.125 6330p 0.125
+ 6600p 0.125 6630p -0.125 6900p -0.125 6930p 0.125 7000p 0.125 7030p -0.125 7200p -0.125
+ 7230p 0.125 7300p 0.125 7330p -0.125 7500p -0.125 7530p 0.125 7700p 0.125 7730p -0.125
+ 7800p -0.125 7830p 0.125 8000p 0.125 8030p -0.125 8100p -0.125 8130p 0.125 8200p 0.125
+ 8230p -0.125 8300p -0.125 8330p 0.125 8500p 0.125 8530p -0.125 8600p -0.125 8630p 0.125
+ 9000p 0.125 9030p -0.125 9100p -0.125 9130p 0.125 9300p 0.125 9330p -0.125 9600p -0.125
+ 9630p 0.125 9800p 0.125 9830p -0.125 9900p -0.125 9930p 0.125 10000p 0.125 10030p -0.125
+ 10200p -0.125 10230p 0.125 10300p 0.125 10330p -0.125 10400p -0.125 10430p 0.125 10700p 0.125
+ 10730p -0.125 10800p -0.125 10830p 0.125 11100p 0.125 11130p -0.125 11300p -0.125 11330p 0.125
+ 11500p 0.125 11530p -0.125 11700p -0.125 11730p 0.125 11800p 0.125 11830p -0.125 11900p -0.125
+ 11930p 0.125 12000p 0.125 12030p -0.125 12100p -0.125 12130p 0.125 12200p 0.125 12230p -0.125
+ 12300p -0.125 12330p 0.125 13000p 0.125 13030p -0.125 13600p -0.125 13630p 0.125 13700p 0.125
+ 13730p -0.125 14200p -0.125 14230p 0.125 14400p 0.125 14430p -0.125 14800p -0.125 14830p 0.125
+ 14900p 0.125 14930p -0.125 15000p -0.125 15030p 0.125 15100p 0.125 15130p -0.125 15400p -0.125
+ 15430p 0.125 15800p 0.125 15830p -0.125 16000p -0.125 16030p 0.125 16100p 0.125 16130p -0.125)
VRXN rxs_n rxcm PWL(
+ 0p 0.125 300p 0.125 330p 0.125 900p 0.125 930p -0.125 1000p -0.125 1030p 0.125 1500p 0.125
+ 1530p -0.125 1700p -0.125 1730p 0.125 2100p 0.125 2130p -0.125 2200p -0.125 2230p 0.125
+ 2300p 0.125 2330p -0.125 2400p -0.125 2430p 0.125 2700p 0.125 2730p -0.125 3100p -0.125
+ 3130p 0.125 3300p 0.125 3330p -0.125 3400p -0.125 3430p 0.125 3700p 0.125 3730p -0.125
+ 3800p -0.125 3830p 0.125 3900p 0.125 3930p -0.125 4100p -0.125 4130p 0.125 4300p 0.125
+ 4330p -0.125 4600p -0.125 4630p 0.125 4700p 0.125 4730p -0.125 4800p -0.125 4830p 0.125
+ 4900p 0.125 4930p -0.125 5000p -0.125 5030p 0.125 5200p 0.125 5230p -0.125 5700p -0.125
+ 5730p 0.125 5800p 0.125 5830p -0.125 5900p -0.125 5930p 0.125 6300p 0.125 6330p -0.125
+ 6600p -0.125 6630p 0.125 6900p 0.125 6930p -0.125 7000p -0.125 7030p 0.125 7200p 0.125
+ 7230p -0.125 7300p -0.125 7330p 0.125 7500p 0.125 7530p -0.125 7700p -0.125 7730p 0.125
+ 7800p 0.125 7830p -0.125 8000p -0.125 8030p 0.125 8100p 0.125 8130p -0.125 8200p -0.125
+ 8230p 0.125 8300p 0.125 8330p -0.125 8500p -0.125 8530p 0.125 8600p 0.125 8630p -0.125
+ 9000p -0.125 9030p 0.125 9100p 0.125 9130p -0.125 9300p -0.125 9330p 0.125 9600p 0.125
+ 9630p -0.125 9800p -0.125 9830p 0.125 9900p 0.125 9930p -0.125 10000p -0.125 10030p 0.125
+ 10200p 0.125 10230p -0.125 10300p -0.125 10330p 0.125 10400p 0.125 10430p -0.125 10700p -0.125
+ 10730p 0.125 10800p 0.125 10830p -0.125 11100p -0.125 11130p 0.125 11300p 0.125 11330p -0.125
+ 11500p -0.125 11530p 0.125 11700p 0.125 11730p -0.125 11800p -0.125 11830p 0.125 11900p 0.125
+ 11930p -0.125 12000p -0.125 12030p 0.125 12100p 0.125 12130p -0.125 12200p -0.125 12230p 0.125
+ 12300p 0.125 12330p -0.125 13000p -0.125 13030p 0.125 13600p 0.125 13630p -0.125 13700p -0.125
+ 13730p 0.125 14200p 0.125 14230p -0.125 14400p -0.125 14430p 0.125 14800p 0.125 14830p -0.125
+ 14900p -0.125 14930p 0.125 15000p 0.125 15030p -0.125 15100p -0.125 15130p 0.125 15400p 0.125
+ 15430p -0.125 15800p -0.125 15830p 0.125 16000p 0.125 16030p -0.125 16100p -0.125 16130p 0.125)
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
* C1's followers drive 22 clock pairs, the unused quadrature copy only a bleed
XDIV2 i2ckp i2ckn c1p c1n c1qp c1qn c1ckp c1ckn c1qckp c1qckn vbn vcc vss div2 ni=20 nq=1

* demultiplexers: D0 on I2, D1 on Q2, both second levels on C1
XDM0 d0p d0n i2ckp i2ckn c1ckp c1ckn o00p o00n o01p o01n o02p o02n o03p o03n vbn vcc vss demux14
XDM1 d1p d1n q2ckp q2ckn c1ckp c1ckn o10p o10n o11p o11n o12p o12n o13p o13n vbn vcc vss demux14

XEF e0p e0n e1p e1n c1p c1n c1ckp c1ckn q2ckp q2ckn f0p f0n f1p f1n vbn vcc vss edge_flop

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

* start both dividers off balance
.ic v(i2p)={vcc} v(i2n)={vcc-0.25} v(c1p)={vcc} v(c1n)={vcc-0.25}

.control
set num_threads=1
tran 1p 16n 0 2p
linearize
let n = length(time)
let kstart = 3000

* data at the latch inputs, and each latch's own CKP minus CKN, which captures as it falls
let d_d0flop = v(d0p) - v(d0n)
let c_d0flop = v(i2ckn) - v(i2ckp)
let d_d0chain = v(d0p) - v(d0n)
let c_d0chain = v(i2ckp) - v(i2ckn)
let d_d1flop = v(d1p) - v(d1n)
let c_d1flop = v(q2ckn) - v(q2ckp)
let d_d1chain = v(d1p) - v(d1n)
let c_d1chain = v(q2ckp) - v(q2ckn)
let d_e0flop = v(e0p) - v(e0n)
let c_e0flop = v(c1ckn) - v(c1ckp)
let d_e1flop = v(e1p) - v(e1n)
let c_e1flop = v(xef.sckn) - v(xef.sckp)
let d_d0even = v(xdm0.bp) - v(xdm0.bn)
let c_d0even = v(c1ckn) - v(c1ckp)
let d_d0odd = v(xdm0.ap) - v(xdm0.an)
let c_d0odd = v(c1ckp) - v(c1ckn)
let d_d1even = v(xdm1.bp) - v(xdm1.bn)
let c_d1even = v(c1ckn) - v(c1ckp)
let d_d1odd = v(xdm1.ap) - v(xdm1.an)
let c_d1odd = v(c1ckp) - v(c1ckn)

* 1.25 Gb/s outputs against the falling edge of C1, the middle of their bit
let d_o00 = v(o00p) - v(o00n)
let d_o01 = v(o01p) - v(o01n)
let d_o02 = v(o02p) - v(o02n)
let d_o03 = v(o03p) - v(o03n)
let d_o10 = v(o10p) - v(o10n)
let d_o11 = v(o11p) - v(o11n)
let d_o12 = v(o12p) - v(o12n)
let d_o13 = v(o13p) - v(o13n)
let d_f0 = v(f0p) - v(f0n)
let d_f1 = v(f1p) - v(f1n)
foreach name o00 o01 o02 o03 o10 o11 o12 o13 f0 f1
  let c_$name = v(c1p) - v(c1n)
end

* worst setup and hold of each interface, in ps
foreach name d0flop d0chain d1flop d1chain e0flop e1flop d0even d0odd d1even d1odd o00 o01 o02 o03 o10 o11 o12 o13 f0 f1
  let dd = d_$name
  let cc = c_$name
  let tlast = -1
  let tcap = -1
  let smin = 1
  let hmin = 1
  let k = kstart
  while k < n - 1
    if dd[k] * dd[k+1] < 0
      let tx = time[k] + (time[k+1] - time[k]) * dd[k] / (dd[k] - dd[k+1])
      if tcap > 0
        if tx - tcap < hmin
          let hmin = tx - tcap
        end
        let tcap = -1
      end
      let tlast = tx
    end
    if cc[k] > 0 & cc[k+1] <= 0
      let tx = time[k] + (time[k+1] - time[k]) * cc[k] / (cc[k] - cc[k+1])
      if tlast > 0
        if tx - tlast < smin
          let smin = tx - tlast
        end
      end
      let tcap = tx
    end
    let k = k + 1
  end
  let sx = smin * 1e12
  let hx = hmin * 1e12
  echo "$name setup $&sx hold $&hx"
end
.endc

.end
