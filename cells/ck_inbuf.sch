v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -610 0 0 {name=p0 lab=INP}
C {devices/ipin.sym} -300 -580 0 0 {name=p1 lab=INN}
C {devices/opin.sym} -300 -550 0 0 {name=p2 lab=OUTP}
C {devices/opin.sym} -300 -520 0 0 {name=p3 lab=OUTN}
C {devices/ipin.sym} -300 -490 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -300 -460 0 0 {name=p5 lab=VCC}
C {devices/iopin.sym} -300 -430 0 0 {name=p6 lab=VSS}
T {50 ohm termination to VCC} 0 -90 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTP
w=4.00u
l=0.50u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=INP}
T {50 ohm, 4 um wide for the 4 mA peak} -40 45 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RTN
w=4.00u
l=0.50u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=INN}
T {50 ohm, 4 um wide for the 4 mA peak} 220 45 0 0 0.16 0.16 {}
T {limiting pair with low-pass load} 0 110 0 0 0.35 0.35 {}
C {symbols/npn13G2.sym} 0 200 0 0 {name=Q1
Nx=1
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l5 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 230 2 0 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 200 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {switches fully on 400 mVppd} -40 245 0 0 0.16 0.16 {}
C {symbols/npn13G2.sym} 260 200 0 0 {name=Q2
Nx=1
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 280 170 2 0 {name=l9 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 240 200 0 0 {name=l10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 280 230 2 0 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 280 200 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {switches fully on 400 mVppd} 220 245 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=RLP
w=4.00u
l=1.27u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 520 170 0 0 {name=l13 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 520 230 0 0 {name=l14 sig_type=std_logic lab=XP}
T {PTAT tail times this sets the 2 VT amplitude} 480 245 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=RLN
w=4.00u
l=1.27u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 780 170 0 0 {name=l15 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 780 230 0 0 {name=l16 sig_type=std_logic lab=XN}
T {PTAT tail times this sets the 2 VT amplitude} 740 245 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CF1
w=12.00u
l=12.00u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l17 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l18 sig_type=std_logic lab=XN}
T {first pole near 3.5 GHz} 1000 245 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=RF2P
w=1.00u
l=1.66u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l19 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l20 sig_type=std_logic lab=YP}
T {second pole near 5 GHz} 1260 245 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1560 200 0 0 {name=RF2N
w=1.00u
l=1.66u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l21 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l22 sig_type=std_logic lab=YN}
T {second pole near 5 GHz} 1520 245 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1820 200 0 0 {name=CF2
w=4.50u
l=4.50u
m=1
model=cap_cmim
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l23 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l24 sig_type=std_logic lab=YN}
T {two poles leave about 5% third harmonic} 1780 245 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RTAIL
w=2.00u
l=3.59u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 0 370 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 0 430 0 0 {name=l26 sig_type=std_logic lab=SINK}
T {drops 0.5 V so the tail drain stays under 1.32 V} -40 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=M1
w=4u
l=0.5u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 370 2 0 {name=l27 sig_type=std_logic lab=SINK}
C {devices/lab_pin.sym} 240 400 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 280 430 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 400 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {1000 uA} 220 445 0 0 0.16 0.16 {}
T {emitter followers to the interpolator level} 0 510 0 0 0.35 0.35 {}
C {symbols/npn13G2.sym} 0 600 0 0 {name=Q3
Nx=1
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 2 0 {name=l31 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -20 600 0 0 {name=l32 sig_type=std_logic lab=YP}
C {devices/lab_pin.sym} 20 630 2 0 {name=l33 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 600 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {one VBE down, and buffers the pairs' changing input load} -40 645 0 0 0.16 0.16 {}
C {symbols/npn13G2.sym} 260 600 0 0 {name=Q4
Nx=1
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 280 570 2 0 {name=l35 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 240 600 0 0 {name=l36 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 280 630 2 0 {name=l37 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 280 600 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {one VBE down for the interpolating pairs} 220 645 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=RFP
w=1.00u
l=4.37u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 520 570 0 0 {name=l39 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 520 630 0 0 {name=l40 sig_type=std_logic lab=SFP}
T {keeps the sink drain under 1.32 V} 480 645 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=RFN
w=1.00u
l=4.37u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 780 570 0 0 {name=l41 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 780 630 0 0 {name=l42 sig_type=std_logic lab=SFN}
T {keeps the sink drain under 1.32 V} 740 645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=M2
w=4u
l=0.5u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 570 2 0 {name=l43 sig_type=std_logic lab=SFP}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l44 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 630 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 600 2 0 {name=l46 sig_type=std_logic lab=VSS}
T {500 uA} 1000 645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=M3
w=4u
l=0.5u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 570 2 0 {name=l47 sig_type=std_logic lab=SFN}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 630 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 600 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {500 uA} 1260 645 0 0 0.16 0.16 {}
C {devices/capa.sym} 1560 600 0 0 {name=CWP
value=20f
m=1
footprint=1206
device="wire estimate"
}
C {devices/lab_pin.sym} 1560 570 0 0 {name=l51 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1560 630 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {wire estimate to the pi} 1520 645 0 0 0.16 0.16 {}
C {devices/capa.sym} 1820 600 0 0 {name=CWN
value=20f
m=1
footprint=1206
device="wire estimate"
}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l53 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {wire estimate to the pi} 1780 645 0 0 0.16 0.16 {}
T {ck_inbuf} -300 -1320 0 0 0.5 0.5 {}
