v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {param.sym} -400 -560 0 0 {name=s1 value="ntail=10 rload=\{2400/ntail\}"}
T {ntail counts unit tails of 100 uA and rload is the load in ohm. The defaults give 1 mA and about 250 mV single-ended.} -400 -620 0 0 0.25 0.25 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=DP}
C {ipin.sym} -400 -450 0 0 {name=p2 lab=DN}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=CKP}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=CKN}
C {opin.sym} -400 -360 0 0 {name=p5 lab=QP}
C {opin.sym} -400 -330 0 0 {name=p6 lab=QN}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=VBN}
C {iopin.sym} -400 -270 0 0 {name=p8 lab=VCC}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -440 0 0 {name=RLP
w=2e-6
l=\{(rload-35)*2.006e-6/260\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -470 0 0 {name=l10 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 -410 0 0 {name=l11 sig_type=std_logic lab=QN}
T {rppd 2u wide, length set from rload} 40 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 -440 0 0 {name=RLN
w=2e-6
l=\{(rload-35)*2.006e-6/260\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -470 0 0 {name=l12 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 200 -410 0 0 {name=l13 sig_type=std_logic lab=QP}
C {capa.sym} 400 -440 0 0 {name=CWP
m=1
value=5f}
C {lab_pin.sym} 400 -470 0 0 {name=l14 sig_type=std_logic lab=QP}
C {lab_pin.sym} 400 -410 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {wire estimate} 440 -400 0 0 0.15 0.15 {}
C {capa.sym} 520 -440 0 0 {name=CWN
m=1
value=5f}
C {lab_pin.sym} 520 -470 0 0 {name=l16 sig_type=std_logic lab=QN}
C {lab_pin.sym} 520 -410 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {wire estimate} 560 -400 0 0 0.15 0.15 {}
C {symbols/npn13G2.sym} 0 -300 0 0 {name=QDP1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 -330 0 1 {name=l18 sig_type=std_logic lab=QN}
C {lab_pin.sym} -20 -300 0 0 {name=l19 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 -270 0 1 {name=l20 sig_type=std_logic lab=ED}
C {lab_pin.sym} 20 -300 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 120 -300 0 0 {name=QDP2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 140 -330 0 1 {name=l22 sig_type=std_logic lab=QN}
C {lab_pin.sym} 100 -300 0 0 {name=l23 sig_type=std_logic lab=DP}
C {lab_pin.sym} 140 -270 0 1 {name=l24 sig_type=std_logic lab=ED}
C {lab_pin.sym} 140 -300 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 240 -300 0 0 {name=QDN1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 -330 0 1 {name=l26 sig_type=std_logic lab=QP}
C {lab_pin.sym} 220 -300 0 0 {name=l27 sig_type=std_logic lab=DN}
C {lab_pin.sym} 260 -270 0 1 {name=l28 sig_type=std_logic lab=ED}
C {lab_pin.sym} 260 -300 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 360 -300 0 0 {name=QDN2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 380 -330 0 1 {name=l30 sig_type=std_logic lab=QP}
C {lab_pin.sym} 340 -300 0 0 {name=l31 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 -270 0 1 {name=l32 sig_type=std_logic lab=ED}
C {lab_pin.sym} 380 -300 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {data pair, two instances a side, because the kit draws mismatch once per instance} 0 -360 0 0 0.15 0.15 {}
C {symbols/npn13G2.sym} 560 -300 0 0 {name=QHP1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 580 -330 0 1 {name=l34 sig_type=std_logic lab=QN}
C {lab_pin.sym} 540 -300 0 0 {name=l35 sig_type=std_logic lab=QP}
C {lab_pin.sym} 580 -270 0 1 {name=l36 sig_type=std_logic lab=EH}
C {lab_pin.sym} 580 -300 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 680 -300 0 0 {name=QHP2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 700 -330 0 1 {name=l38 sig_type=std_logic lab=QN}
C {lab_pin.sym} 660 -300 0 0 {name=l39 sig_type=std_logic lab=QP}
C {lab_pin.sym} 700 -270 0 1 {name=l40 sig_type=std_logic lab=EH}
C {lab_pin.sym} 700 -300 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 800 -300 0 0 {name=QHN1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 820 -330 0 1 {name=l42 sig_type=std_logic lab=QP}
C {lab_pin.sym} 780 -300 0 0 {name=l43 sig_type=std_logic lab=QN}
C {lab_pin.sym} 820 -270 0 1 {name=l44 sig_type=std_logic lab=EH}
C {lab_pin.sym} 820 -300 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 920 -300 0 0 {name=QHN2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 940 -330 0 1 {name=l46 sig_type=std_logic lab=QP}
C {lab_pin.sym} 900 -300 0 0 {name=l47 sig_type=std_logic lab=QN}
C {lab_pin.sym} 940 -270 0 1 {name=l48 sig_type=std_logic lab=EH}
C {lab_pin.sym} 940 -300 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {hold pair, same size as the data pair so that it regenerates as fast as it tracks} 560 -360 0 0 0.15 0.15 {}
C {symbols/npn13G2.sym} 180 -160 0 0 {name=QCP
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 200 -190 0 1 {name=l50 sig_type=std_logic lab=ED}
C {lab_pin.sym} 160 -160 0 0 {name=l51 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 200 -130 0 1 {name=l52 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 200 -160 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {Nx=1 carries tails up to 1.5 mA} 220 -120 0 0 0.15 0.15 {}
C {symbols/npn13G2.sym} 740 -160 0 0 {name=QCN
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 760 -190 0 1 {name=l54 sig_type=std_logic lab=EH}
C {lab_pin.sym} 720 -160 0 0 {name=l55 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 760 -130 0 1 {name=l56 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 760 -160 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -20 0 0 {name=MTAIL
l=0.5u
w=4u
ng=1
m=\{ntail\}
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -50 0 1 {name=l58 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 440 -20 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 10 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -20 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {unit tail, 100 uA each} 500 20 0 0 0.15 0.15 {}
