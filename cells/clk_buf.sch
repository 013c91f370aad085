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
T {first limiting stage} 0 -90 0 0 0.35 0.35 {}
C {symbols/npn13G2.sym} 0 0 0 0 {name=Q1
Nx=1
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {input at the pi output level} -40 45 0 0 0.16 0.16 {}
C {symbols/npn13G2.sym} 260 0 0 0 {name=Q2
Nx=1
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -30 2 0 {name=l5 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 280 30 2 0 {name=l7 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 280 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1CM
w=2.00u
l=0.69u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=LOAD1}
T {0.1 V lower keeps VCE under 1.6 V, slow corner} 480 45 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R1P
w=1.00u
l=0.94u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l11 sig_type=std_logic lab=LOAD1}
C {devices/lab_pin.sym} 780 30 0 0 {name=l12 sig_type=std_logic lab=AP}
T {250 mV swing} 740 45 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1N
w=1.00u
l=0.94u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=LOAD1}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l14 sig_type=std_logic lab=AN}
T {250 mV swing} 1000 45 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RT1
w=2.00u
l=1.27u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l15 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l16 sig_type=std_logic lab=S1}
T {keeps the sink drain under 1.32 V} 1260 45 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M1
w=4u
l=0.5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -30 2 0 {name=l17 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1580 30 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {800 uA} 1520 45 0 0 0.16 0.16 {}
T {second limiting stage} 0 110 0 0 0.35 0.35 {}
C {symbols/npn13G2.sym} 0 200 0 0 {name=Q3
Nx=1
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {driven collector to base} -40 245 0 0 0.16 0.16 {}
C {symbols/npn13G2.sym} 260 200 0 0 {name=Q4
Nx=1
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 280 170 2 0 {name=l25 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 240 200 0 0 {name=l26 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 280 230 2 0 {name=l27 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 280 200 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R2P
w=2.00u
l=1.33u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 520 170 0 0 {name=l29 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 520 230 0 0 {name=l30 sig_type=std_logic lab=BP}
T {250 mV swing} 480 245 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=R2N
w=2.00u
l=1.33u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 780 170 0 0 {name=l31 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 780 230 0 0 {name=l32 sig_type=std_logic lab=BN}
T {250 mV swing} 740 245 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=RT2
w=2.00u
l=2.82u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l33 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l34 sig_type=std_logic lab=S2}
T {keeps the sink drain under 1.32 V} 1000 245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M2
w=4u
l=0.5u
ng=1
m=12
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 170 2 0 {name=l35 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l36 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 230 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 200 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {1200 uA} 1260 245 0 0 0.16 0.16 {}
T {followers to the clock level, about 100 fF a side on the data clock and 70 fF on the edge clock} 0 310 0 0 0.35 0.35 {}
C {symbols/npn13G2.sym} 0 400 0 0 {name=Q5
Nx=1
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l39 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -20 400 0 0 {name=l40 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 20 430 2 0 {name=l41 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 400 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {drives the latch clock pairs} -40 445 0 0 0.16 0.16 {}
C {symbols/npn13G2.sym} 260 400 0 0 {name=Q6
Nx=1
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 280 370 2 0 {name=l43 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 240 400 0 0 {name=l44 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 280 430 2 0 {name=l45 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 280 400 2 0 {name=l46 sig_type=std_logic lab=VSS}
T {drives the latch clock pairs} 220 445 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=RFP
w=2.00u
l=4.36u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 520 370 0 0 {name=l47 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 520 430 0 0 {name=l48 sig_type=std_logic lab=SFP}
T {keeps the sink drain under 1.32 V} 480 445 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=RFN
w=2.00u
l=4.36u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 780 370 0 0 {name=l49 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 780 430 0 0 {name=l50 sig_type=std_logic lab=SFN}
T {keeps the sink drain under 1.32 V} 740 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=M3
w=4u
l=0.5u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 370 2 0 {name=l51 sig_type=std_logic lab=SFP}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l52 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 430 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 400 2 0 {name=l54 sig_type=std_logic lab=VSS}
T {1000 uA} 1000 445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M4
w=4u
l=0.5u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 370 2 0 {name=l55 sig_type=std_logic lab=SFN}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l56 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 430 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 400 2 0 {name=l58 sig_type=std_logic lab=VSS}
T {1000 uA} 1260 445 0 0 0.16 0.16 {}
T {clk_buf} -300 -1320 0 0 0.5 0.5 {}
