v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static positive-edge flip-flop, transmission-gate master and slave} -400 -760 0 0 0.4 0.4 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=CK}
C {opin.sym} -400 -640 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=CKN}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {clock inverter, one gate load on CK} 45 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -600 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -570 0 1 {name=l5 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 240 -600 0 0 {name=l6 sig_type=std_logic lab=CK}
C {lab_pin.sym} 280 -630 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -600 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {pmos twice the nmos for a centred trip} 305 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -600 0 0 {name=M3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -630 0 1 {name=l9 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 500 -600 0 0 {name=l10 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 540 -570 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {second clock phase} 565 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -600 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -570 0 1 {name=l13 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 760 -600 0 0 {name=l14 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 800 -630 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {second clock phase} 825 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -420 0 0 {name=M5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -450 0 1 {name=l17 sig_type=std_logic lab=D}
C {lab_pin.sym} -20 -420 0 0 {name=l18 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 20 -390 0 1 {name=l19 sig_type=std_logic lab=M}
C {lab_pin.sym} 20 -420 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {master input gate, open while CK is low} 45 -465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -420 0 0 {name=M6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -390 0 1 {name=l21 sig_type=std_logic lab=D}
C {lab_pin.sym} 240 -420 0 0 {name=l22 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 280 -450 0 1 {name=l23 sig_type=std_logic lab=M}
C {lab_pin.sym} 280 -420 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {master input gate} 305 -465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -420 0 0 {name=M7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -450 0 1 {name=l25 sig_type=std_logic lab=MB}
C {lab_pin.sym} 500 -420 0 0 {name=l26 sig_type=std_logic lab=M}
C {lab_pin.sym} 540 -390 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -420 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {master inverter, drives the slave gate} 565 -465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -420 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -390 0 1 {name=l29 sig_type=std_logic lab=MB}
C {lab_pin.sym} 760 -420 0 0 {name=l30 sig_type=std_logic lab=M}
C {lab_pin.sym} 800 -450 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -420 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {master inverter} 825 -465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=M9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 1 {name=l33 sig_type=std_logic lab=MF}
C {lab_pin.sym} -20 -240 0 0 {name=l34 sig_type=std_logic lab=MB}
C {lab_pin.sym} 20 -210 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -240 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {keeper, minimum so the input gate wins} 45 -285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -240 0 0 {name=M10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -210 0 1 {name=l37 sig_type=std_logic lab=MF}
C {lab_pin.sym} 240 -240 0 0 {name=l38 sig_type=std_logic lab=MB}
C {lab_pin.sym} 280 -270 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -240 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {keeper, minimum} 305 -285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -240 0 0 {name=M11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -270 0 1 {name=l41 sig_type=std_logic lab=MF}
C {lab_pin.sym} 500 -240 0 0 {name=l42 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 540 -210 0 1 {name=l43 sig_type=std_logic lab=M}
C {lab_pin.sym} 540 -240 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {keeper gate, closed while the master is open} 565 -285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -240 0 0 {name=M12
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -210 0 1 {name=l45 sig_type=std_logic lab=MF}
C {lab_pin.sym} 760 -240 0 0 {name=l46 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 800 -270 0 1 {name=l47 sig_type=std_logic lab=M}
C {lab_pin.sym} 800 -240 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {keeper gate} 825 -285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -90 0 1 {name=l49 sig_type=std_logic lab=MB}
C {lab_pin.sym} -20 -60 0 0 {name=l50 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 20 -30 0 1 {name=l51 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 -60 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {slave input gate, open while CK is high} 45 -105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -60 0 0 {name=M14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 1 {name=l53 sig_type=std_logic lab=MB}
C {lab_pin.sym} 240 -60 0 0 {name=l54 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 280 -90 0 1 {name=l55 sig_type=std_logic lab=S}
C {lab_pin.sym} 280 -60 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {slave input gate} 305 -105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -60 0 0 {name=M15
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -90 0 1 {name=l57 sig_type=std_logic lab=Q}
C {lab_pin.sym} 500 -60 0 0 {name=l58 sig_type=std_logic lab=S}
C {lab_pin.sym} 540 -30 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -60 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {output inverter for 10 fF and a flop or two} 565 -105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -60 0 0 {name=M16
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 1 {name=l61 sig_type=std_logic lab=Q}
C {lab_pin.sym} 760 -60 0 0 {name=l62 sig_type=std_logic lab=S}
C {lab_pin.sym} 800 -90 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -60 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {output inverter} 825 -105 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M17
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l65 sig_type=std_logic lab=SF}
C {lab_pin.sym} -20 120 0 0 {name=l66 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 150 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {slave keeper, minimum} 45 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=M18
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 150 0 1 {name=l69 sig_type=std_logic lab=SF}
C {lab_pin.sym} 240 120 0 0 {name=l70 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 90 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 120 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {slave keeper, minimum} 305 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=M19
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 90 0 1 {name=l73 sig_type=std_logic lab=SF}
C {lab_pin.sym} 500 120 0 0 {name=l74 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 540 150 0 1 {name=l75 sig_type=std_logic lab=S}
C {lab_pin.sym} 540 120 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {slave keeper gate, closed while CK is high} 565 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 120 0 0 {name=M20
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 150 0 1 {name=l77 sig_type=std_logic lab=SF}
C {lab_pin.sym} 760 120 0 0 {name=l78 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 800 90 0 1 {name=l79 sig_type=std_logic lab=S}
C {lab_pin.sym} 800 120 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {slave keeper gate} 825 75 0 0 0.15 0.15 {}
