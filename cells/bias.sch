v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VBN}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VCC}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=VSS}
T {PTAT tail reference for the lane} -400 -640 0 0 0.4 0.4 {}
T {VDD is a port only, every device runs from VCC} -400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=MP1
l=2u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -370 0 1 {name=l1 sig_type=std_logic lab=base}
C {lab_pin.sym} 80 -400 0 0 {name=l2 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 120 -430 0 1 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 120 -400 0 1 {name=l4 sig_type=std_logic lab=VCC}
T {feeds Q1, 3.3 V device on VCC} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MP2
l=2u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -370 0 1 {name=l5 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 280 -400 0 0 {name=l6 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 -430 0 1 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 320 -400 0 1 {name=l8 sig_type=std_logic lab=VCC}
T {l=2u for matching, VSG about 1.25 V} 240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP3
l=2u
w=20u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -370 0 1 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 -400 0 0 {name=l10 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 -430 0 1 {name=l11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 620 -400 0 1 {name=l12 sig_type=std_logic lab=VCC}
T {m=8, 400 uA into the tail diode} 540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -270 0 0 {name=R2
w=0.5e-6
l=7.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 320 -300 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 -240 0 1 {name=l14 sig_type=std_logic lab=collector}
T {about 4 kohm, keeps Q2 and Q3 near VCE 1.3 V at fast} 260 -220 0 0 0.2 0.2 {}
C {symbols/npn13G2.sym} 100 -160 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
m=4
}
C {lab_pin.sym} 120 -190 0 1 {name=l15 sig_type=std_logic lab=base}
C {lab_pin.sym} 80 -160 0 0 {name=l16 sig_type=std_logic lab=base}
C {lab_pin.sym} 120 -130 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -160 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {four units on one instance, 12.5 uA each} 40 -110 0 0 0.2 0.2 {}
C {symbols/npn13G2.sym} 300 -160 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
m=32
}
C {lab_pin.sym} 320 -190 0 1 {name=l19 sig_type=std_logic lab=collector}
C {lab_pin.sym} 280 -160 0 0 {name=l20 sig_type=std_logic lab=base}
C {lab_pin.sym} 320 -130 0 1 {name=l21 sig_type=std_logic lab=emitter}
C {lab_pin.sym} 320 -160 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {32 units on one instance, ratio 8 to Q1} 240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -50 0 0 {name=R1
w=1e-6
l=3.98e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 320 -80 0 1 {name=l23 sig_type=std_logic lab=emitter}
C {lab_pin.sym} 320 -20 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {VT ln 8 / 50 uA, set for 100 uA per unit tail at 27 C} 260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 -50 0 0 {name=C2
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 440 -80 0 1 {name=l50 sig_type=std_logic lab=emitter}
C {lab_pin.sym} 440 -20 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {about 150 fF on the emitter node, without which the lane's transient stopped in Q2 at tt} 380 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=MN1
l=0.5u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -190 0 1 {name=l25 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 -160 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 -130 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -160 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {four unit tails at 100 uA each, VBN is its gate} 540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -160 0 0 {name=C1
model=cap_cmim
w=40e-6
l=40e-6
m=2
spiceprefix=X}
C {lab_pin.sym} 800 -190 0 1 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 800 -130 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {about 5 pF bypass on VBN} 740 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=R3
w=0.5e-6
l=150e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -430 0 1 {name=l31 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1000 -370 0 1 {name=l32 sig_type=std_logic lab=start}
T {about 80 kohm, 30 uA into the start node} 940 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 0 {name=MN2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -190 0 1 {name=l33 sig_type=std_logic lab=start}
C {lab_pin.sym} 980 -160 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 -130 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -160 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {unit tail, holds the start node low once VBN is up} 940 -110 0 0 0.2 0.2 {}
C {symbols/npn13G2.sym} 1200 -160 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1220 -190 0 1 {name=l37 sig_type=std_logic lab=collector}
C {lab_pin.sym} 1180 -160 0 0 {name=l38 sig_type=std_logic lab=start}
C {lab_pin.sym} 1220 -130 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -160 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {pulls the mirror on while VBN is low} 1140 -110 0 0 0.2 0.2 {}
