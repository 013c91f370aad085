v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Positive-edge flip-flop on an external clock pair, dynamic master and slave. The slave holds its bit for a whole 4 ns word, far inside its storage node's leakage time.} -400 -760 0 0 0.4 0.4 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=CK}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=CKB}
C {opin.sym} -400 -610 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=M}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {master gate, open while CK is low} 45 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -600 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -630 0 1 {name=l5 sig_type=std_logic lab=M}
C {lab_pin.sym} 240 -600 0 0 {name=l6 sig_type=std_logic lab=CK}
C {lab_pin.sym} 280 -570 0 1 {name=l7 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 -600 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -600 0 0 {name=M3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -630 0 1 {name=l9 sig_type=std_logic lab=MB}
C {lab_pin.sym} 500 -600 0 0 {name=l10 sig_type=std_logic lab=M}
C {lab_pin.sym} 540 -570 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {master inverter} 565 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -600 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -630 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -600 0 0 {name=l14 sig_type=std_logic lab=M}
C {lab_pin.sym} 800 -570 0 1 {name=l15 sig_type=std_logic lab=MB}
C {lab_pin.sym} 800 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {pmos twice the nmos for a centred trip} 825 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -420 0 0 {name=M5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -450 0 1 {name=l17 sig_type=std_logic lab=MB}
C {lab_pin.sym} -20 -420 0 0 {name=l18 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 -390 0 1 {name=l19 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 -420 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {slave gate, open while CK is high} 45 -465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -420 0 0 {name=M6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -450 0 1 {name=l21 sig_type=std_logic lab=S}
C {lab_pin.sym} 240 -420 0 0 {name=l22 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 280 -390 0 1 {name=l23 sig_type=std_logic lab=MB}
C {lab_pin.sym} 280 -420 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -420 0 0 {name=M7
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -450 0 1 {name=l25 sig_type=std_logic lab=Q}
C {lab_pin.sym} 500 -420 0 0 {name=l26 sig_type=std_logic lab=S}
C {lab_pin.sym} 540 -390 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -420 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {output, drives the logic's input and its wire} 565 -465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -420 0 0 {name=M8
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -450 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -420 0 0 {name=l30 sig_type=std_logic lab=S}
C {lab_pin.sym} 800 -390 0 1 {name=l31 sig_type=std_logic lab=Q}
C {lab_pin.sym} 800 -420 0 1 {name=l32 sig_type=std_logic lab=VDD}
