v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to 1.2 V CMOS converter for 1.25 Gb/s data and the 1.25 GHz clock} -400 -760 0 0 0.4 0.4 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -640 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=VBN}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=VCC}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=VSS}
T {The followers and dividers bring the pair down to 0.6 of collector level minus one VBE, 0.76 to 0.91 V,} -400 -520 0 0 0.2 0.2 {}
T {so no lv device sees more than VDD. Two mirrored amplifiers with crossed inputs and a cross-coupled} -400 -490 0 0 0.2 0.2 {}
T {inverter pair keep the duty cycle of the 1.25 GHz clock near 50%.} -400 -460 0 0 0.2 0.2 {}
T {level shift} -40 -390 0 0 0.25 0.25 {}
C {symbols/npn13G2.sym} 0 -300 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=EP}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {follower, 120 uA through the divider} 45 -345 0 0 0.15 0.15 {}
C {symbols/npn13G2.sym} 260 -300 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 280 -330 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 240 -300 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 280 -270 0 1 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 280 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {follower, separate instance} 305 -345 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 -300 0 0 {name=R1
w=0.5e-6
l=10e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 520 -330 0 0 {name=l9 sig_type=std_logic lab=EP}
C {lab_pin.sym} 520 -270 0 0 {name=l10 sig_type=std_logic lab=SP}
T {upper divider leg, 5.3 kohm} 550 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 -300 0 0 {name=R2
w=0.5e-6
l=15e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 780 -330 0 0 {name=l11 sig_type=std_logic lab=SP}
C {lab_pin.sym} 780 -270 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {lower leg, 7.9 kohm, ratio 0.6} 810 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R3
w=0.5e-6
l=10e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -150 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 0 -90 0 0 {name=l14 sig_type=std_logic lab=SN}
T {upper divider leg, 5.3 kohm} 30 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 -120 0 0 {name=R4
w=0.5e-6
l=15e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 -150 0 0 {name=l15 sig_type=std_logic lab=SN}
C {lab_pin.sym} 260 -90 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {lower leg, 7.9 kohm, ratio 0.6} 290 -130 0 0 0.15 0.15 {}
T {amplifier A, Y follows INP} -40 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 60 0 0 {name=l18 sig_type=std_logic lab=SP}
C {lab_pin.sym} 20 90 0 1 {name=l19 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {wide pair, switches on 150 mV} 45 15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=M2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 30 0 1 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 240 60 0 0 {name=l22 sig_type=std_logic lab=SN}
C {lab_pin.sym} 280 90 0 1 {name=l23 sig_type=std_logic lab=T}
C {lab_pin.sym} 280 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {pair} 305 15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=M3
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 30 0 1 {name=l25 sig_type=std_logic lab=T}
C {lab_pin.sym} 500 60 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 90 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 60 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {unit tail, 100 uA} 565 15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 60 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 90 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 760 60 0 0 {name=l30 sig_type=std_logic lab=X}
C {lab_pin.sym} 800 30 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 60 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {mirror diode} 825 15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l33 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 240 0 0 {name=l34 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 210 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 240 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {mirror output} 45 195 0 0 0.15 0.15 {}
T {amplifier B, YB follows INN} -40 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M6
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 390 0 1 {name=l37 sig_type=std_logic lab=XB}
C {lab_pin.sym} -20 420 0 0 {name=l38 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 450 0 1 {name=l39 sig_type=std_logic lab=TB}
C {lab_pin.sym} 20 420 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {pair, inputs crossed} 45 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 420 0 0 {name=M7
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 390 0 1 {name=l41 sig_type=std_logic lab=YB}
C {lab_pin.sym} 240 420 0 0 {name=l42 sig_type=std_logic lab=SP}
C {lab_pin.sym} 280 450 0 1 {name=l43 sig_type=std_logic lab=TB}
C {lab_pin.sym} 280 420 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {pair} 305 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 420 0 0 {name=M8
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 390 0 1 {name=l45 sig_type=std_logic lab=TB}
C {lab_pin.sym} 500 420 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 540 450 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 420 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {unit tail, 100 uA} 565 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 420 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 450 0 1 {name=l49 sig_type=std_logic lab=XB}
C {lab_pin.sym} 760 420 0 0 {name=l50 sig_type=std_logic lab=XB}
C {lab_pin.sym} 800 390 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 420 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {mirror diode} 825 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l53 sig_type=std_logic lab=YB}
C {lab_pin.sym} -20 600 0 0 {name=l54 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 570 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {mirror output} 45 555 0 0 0.15 0.15 {}
T {first inverters and cross-coupled pair} -40 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l57 sig_type=std_logic lab=Z}
C {lab_pin.sym} -20 780 0 0 {name=l58 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 810 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {small, light load on Y} 45 735 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 780 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 810 0 1 {name=l61 sig_type=std_logic lab=Z}
C {lab_pin.sym} 240 780 0 0 {name=l62 sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 750 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 780 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {small} 305 735 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 750 0 1 {name=l65 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 500 780 0 0 {name=l66 sig_type=std_logic lab=YB}
C {lab_pin.sym} 540 810 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 780 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {twin of M11} 565 735 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 780 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 810 0 1 {name=l69 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 760 780 0 0 {name=l70 sig_type=std_logic lab=YB}
C {lab_pin.sym} 800 750 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 780 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {twin of M12} 825 735 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M15
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=Z}
C {lab_pin.sym} -20 960 0 0 {name=l74 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 20 990 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {cross pair at 0.6 of the inverters} 45 915 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 960 0 0 {name=M16
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 990 0 1 {name=l77 sig_type=std_logic lab=Z}
C {lab_pin.sym} 240 960 0 0 {name=l78 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 280 930 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 960 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {cross pair} 305 915 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=M17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 930 0 1 {name=l81 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 500 960 0 0 {name=l82 sig_type=std_logic lab=Z}
C {lab_pin.sym} 540 990 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 960 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {cross pair} 565 915 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 960 0 0 {name=M18
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 990 0 1 {name=l85 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 760 960 0 0 {name=l86 sig_type=std_logic lab=Z}
C {lab_pin.sym} 800 930 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 960 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {cross pair} 825 915 0 0 0.15 0.15 {}
T {output chain} -40 1050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=M19
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1110 0 1 {name=l89 sig_type=std_logic lab=W}
C {lab_pin.sym} -20 1140 0 0 {name=l90 sig_type=std_logic lab=Z}
C {lab_pin.sym} 20 1170 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1140 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {taper by about 2.5} 45 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1140 0 0 {name=M20
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1170 0 1 {name=l93 sig_type=std_logic lab=W}
C {lab_pin.sym} 240 1140 0 0 {name=l94 sig_type=std_logic lab=Z}
C {lab_pin.sym} 280 1110 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1140 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {taper} 305 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1140 0 0 {name=M21
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1110 0 1 {name=l97 sig_type=std_logic lab=V}
C {lab_pin.sym} 500 1140 0 0 {name=l98 sig_type=std_logic lab=W}
C {lab_pin.sym} 540 1170 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1140 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {taper} 565 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1140 0 0 {name=M22
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1170 0 1 {name=l101 sig_type=std_logic lab=V}
C {lab_pin.sym} 760 1140 0 0 {name=l102 sig_type=std_logic lab=W}
C {lab_pin.sym} 800 1110 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1140 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {taper} 825 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M23
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1290 0 1 {name=l105 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 1320 0 0 {name=l106 sig_type=std_logic lab=V}
C {lab_pin.sym} 20 1350 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {drives about 200 fF of clock net} 45 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1320 0 0 {name=M24
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1350 0 1 {name=l109 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 240 1320 0 0 {name=l110 sig_type=std_logic lab=V}
C {lab_pin.sym} 280 1290 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1320 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {output driver} 305 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=M25
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1290 0 1 {name=l113 sig_type=std_logic lab=OB}
C {lab_pin.sym} 500 1320 0 0 {name=l114 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 540 1350 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1320 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {dummy load on ZB, twin of M19} 565 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1320 0 0 {name=M26
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1350 0 1 {name=l117 sig_type=std_logic lab=OB}
C {lab_pin.sym} 760 1320 0 0 {name=l118 sig_type=std_logic lab=ZB}
C {lab_pin.sym} 800 1290 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1320 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {dummy load, twin of M20} 825 1275 0 0 0.15 0.15 {}
C {capa.sym} 0 1500 0 0 {name=CW1
m=1
value=5f}
C {lab_pin.sym} 0 1470 0 0 {name=l121 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 1530 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {wire estimate} 30 1490 0 0 0.15 0.15 {}
