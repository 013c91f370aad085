v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-five on the 1.25 GHz clock, with CLK250 and a one-hot LOAD} -400 -760 0 0 0.4 0.4 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=CK}
C {opin.sym} -400 -670 0 0 {name=p2 lab=CLK250}
C {opin.sym} -400 -640 0 0 {name=p3 lab=LOAD}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=VSS}
T {States Q0 Q1 Q2 run 000, 100, 110, 011, 001 and every other state joins the loop within two clocks.} -400 -520 0 0 0.2 0.2 {}
T {LOAD is high from just after one falling edge of CK to just after the next, so the load register sees it} -400 -490 0 0 0.2 0.2 {}
T {steady at its enable latch. CLK250 rises three clocks after the state that precedes the load.} -400 -460 0 0 0.2 0.2 {}
T {state flop Q0, D0 = nor(Q1, Q2)} -40 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MA1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=ACKN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {clock inverter, one gate load on CK} 45 -345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=MA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -270 0 1 {name=l5 sig_type=std_logic lab=ACKN}
C {lab_pin.sym} 240 -300 0 0 {name=l6 sig_type=std_logic lab=CK}
C {lab_pin.sym} 280 -330 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {pmos twice the nmos for a centred trip} 305 -345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -300 0 0 {name=MA3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -330 0 1 {name=l9 sig_type=std_logic lab=ACKP}
C {lab_pin.sym} 500 -300 0 0 {name=l10 sig_type=std_logic lab=ACKN}
C {lab_pin.sym} 540 -270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {second clock phase} 565 -345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 0 {name=MA4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -270 0 1 {name=l13 sig_type=std_logic lab=ACKP}
C {lab_pin.sym} 760 -300 0 0 {name=l14 sig_type=std_logic lab=ACKN}
C {lab_pin.sym} 800 -330 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {second clock phase} 825 -345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MA5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=l17 sig_type=std_logic lab=D0}
C {lab_pin.sym} -20 -120 0 0 {name=l18 sig_type=std_logic lab=ACKN}
C {lab_pin.sym} 20 -90 0 1 {name=l19 sig_type=std_logic lab=AM}
C {lab_pin.sym} 20 -120 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {master input gate, open while CK is low} 45 -165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -120 0 0 {name=MA6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -90 0 1 {name=l21 sig_type=std_logic lab=D0}
C {lab_pin.sym} 240 -120 0 0 {name=l22 sig_type=std_logic lab=ACKP}
C {lab_pin.sym} 280 -150 0 1 {name=l23 sig_type=std_logic lab=AM}
C {lab_pin.sym} 280 -120 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {master input gate} 305 -165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -120 0 0 {name=MA7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -150 0 1 {name=l25 sig_type=std_logic lab=AMB}
C {lab_pin.sym} 500 -120 0 0 {name=l26 sig_type=std_logic lab=AM}
C {lab_pin.sym} 540 -90 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -120 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {master inverter, drives the slave gate} 565 -165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -120 0 0 {name=MA8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -90 0 1 {name=l29 sig_type=std_logic lab=AMB}
C {lab_pin.sym} 760 -120 0 0 {name=l30 sig_type=std_logic lab=AM}
C {lab_pin.sym} 800 -150 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -120 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {master inverter} 825 -165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MA9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l33 sig_type=std_logic lab=AMF}
C {lab_pin.sym} -20 60 0 0 {name=l34 sig_type=std_logic lab=AMB}
C {lab_pin.sym} 20 90 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {keeper, minimum so the input gate wins} 45 15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 60 0 0 {name=MA10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 90 0 1 {name=l37 sig_type=std_logic lab=AMF}
C {lab_pin.sym} 240 60 0 0 {name=l38 sig_type=std_logic lab=AMB}
C {lab_pin.sym} 280 30 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 60 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {keeper, minimum} 305 15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=MA11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 30 0 1 {name=l41 sig_type=std_logic lab=AMF}
C {lab_pin.sym} 500 60 0 0 {name=l42 sig_type=std_logic lab=ACKP}
C {lab_pin.sym} 540 90 0 1 {name=l43 sig_type=std_logic lab=AM}
C {lab_pin.sym} 540 60 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {keeper gate, closed while the master is open} 565 15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 60 0 0 {name=MA12
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 90 0 1 {name=l45 sig_type=std_logic lab=AMF}
C {lab_pin.sym} 760 60 0 0 {name=l46 sig_type=std_logic lab=ACKN}
C {lab_pin.sym} 800 30 0 1 {name=l47 sig_type=std_logic lab=AM}
C {lab_pin.sym} 800 60 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {keeper gate} 825 15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MA13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 210 0 1 {name=l49 sig_type=std_logic lab=AMB}
C {lab_pin.sym} -20 240 0 0 {name=l50 sig_type=std_logic lab=ACKP}
C {lab_pin.sym} 20 270 0 1 {name=l51 sig_type=std_logic lab=AS}
C {lab_pin.sym} 20 240 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {slave input gate, open while CK is high} 45 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 240 0 0 {name=MA14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 270 0 1 {name=l53 sig_type=std_logic lab=AMB}
C {lab_pin.sym} 240 240 0 0 {name=l54 sig_type=std_logic lab=ACKN}
C {lab_pin.sym} 280 210 0 1 {name=l55 sig_type=std_logic lab=AS}
C {lab_pin.sym} 280 240 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {slave input gate} 305 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MA15
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 210 0 1 {name=l57 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 500 240 0 0 {name=l58 sig_type=std_logic lab=AS}
C {lab_pin.sym} 540 270 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 240 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {output inverter for 10 fF and a flop or two} 565 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 240 0 0 {name=MA16
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 270 0 1 {name=l61 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 760 240 0 0 {name=l62 sig_type=std_logic lab=AS}
C {lab_pin.sym} 800 210 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 240 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {output inverter} 825 195 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MA17
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 390 0 1 {name=l65 sig_type=std_logic lab=ASF}
C {lab_pin.sym} -20 420 0 0 {name=l66 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 20 450 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {slave keeper, minimum} 45 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 420 0 0 {name=MA18
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 450 0 1 {name=l69 sig_type=std_logic lab=ASF}
C {lab_pin.sym} 240 420 0 0 {name=l70 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 280 390 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 420 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {slave keeper, minimum} 305 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 420 0 0 {name=MA19
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 390 0 1 {name=l73 sig_type=std_logic lab=ASF}
C {lab_pin.sym} 500 420 0 0 {name=l74 sig_type=std_logic lab=ACKN}
C {lab_pin.sym} 540 450 0 1 {name=l75 sig_type=std_logic lab=AS}
C {lab_pin.sym} 540 420 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {slave keeper gate, closed while CK is high} 565 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 420 0 0 {name=MA20
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 450 0 1 {name=l77 sig_type=std_logic lab=ASF}
C {lab_pin.sym} 760 420 0 0 {name=l78 sig_type=std_logic lab=ACKP}
C {lab_pin.sym} 800 390 0 1 {name=l79 sig_type=std_logic lab=AS}
C {lab_pin.sym} 800 420 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {slave keeper gate} 825 375 0 0 0.15 0.15 {}
T {state flop Q1} -40 510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l81 sig_type=std_logic lab=BCKN}
C {lab_pin.sym} -20 600 0 0 {name=l82 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {clock inverter, one gate load on CK} 45 555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 630 0 1 {name=l85 sig_type=std_logic lab=BCKN}
C {lab_pin.sym} 240 600 0 0 {name=l86 sig_type=std_logic lab=CK}
C {lab_pin.sym} 280 570 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 600 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {pmos twice the nmos for a centred trip} 305 555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MB3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 570 0 1 {name=l89 sig_type=std_logic lab=BCKP}
C {lab_pin.sym} 500 600 0 0 {name=l90 sig_type=std_logic lab=BCKN}
C {lab_pin.sym} 540 630 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {second clock phase} 565 555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MB4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 630 0 1 {name=l93 sig_type=std_logic lab=BCKP}
C {lab_pin.sym} 760 600 0 0 {name=l94 sig_type=std_logic lab=BCKN}
C {lab_pin.sym} 800 570 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 600 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {second clock phase} 825 555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MB5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 1 {name=l97 sig_type=std_logic lab=Q0}
C {lab_pin.sym} -20 780 0 0 {name=l98 sig_type=std_logic lab=BCKN}
C {lab_pin.sym} 20 810 0 1 {name=l99 sig_type=std_logic lab=BM}
C {lab_pin.sym} 20 780 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {master input gate, open while CK is low} 45 735 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 780 0 0 {name=MB6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 810 0 1 {name=l101 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 240 780 0 0 {name=l102 sig_type=std_logic lab=BCKP}
C {lab_pin.sym} 280 750 0 1 {name=l103 sig_type=std_logic lab=BM}
C {lab_pin.sym} 280 780 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {master input gate} 305 735 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MB7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 750 0 1 {name=l105 sig_type=std_logic lab=BMB}
C {lab_pin.sym} 500 780 0 0 {name=l106 sig_type=std_logic lab=BM}
C {lab_pin.sym} 540 810 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 780 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {master inverter, drives the slave gate} 565 735 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 780 0 0 {name=MB8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 810 0 1 {name=l109 sig_type=std_logic lab=BMB}
C {lab_pin.sym} 760 780 0 0 {name=l110 sig_type=std_logic lab=BM}
C {lab_pin.sym} 800 750 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 780 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {master inverter} 825 735 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MB9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 0 1 {name=l113 sig_type=std_logic lab=BMF}
C {lab_pin.sym} -20 960 0 0 {name=l114 sig_type=std_logic lab=BMB}
C {lab_pin.sym} 20 990 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {keeper, minimum so the input gate wins} 45 915 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 960 0 0 {name=MB10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 990 0 1 {name=l117 sig_type=std_logic lab=BMF}
C {lab_pin.sym} 240 960 0 0 {name=l118 sig_type=std_logic lab=BMB}
C {lab_pin.sym} 280 930 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 960 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {keeper, minimum} 305 915 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MB11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 930 0 1 {name=l121 sig_type=std_logic lab=BMF}
C {lab_pin.sym} 500 960 0 0 {name=l122 sig_type=std_logic lab=BCKP}
C {lab_pin.sym} 540 990 0 1 {name=l123 sig_type=std_logic lab=BM}
C {lab_pin.sym} 540 960 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {keeper gate, closed while the master is open} 565 915 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 960 0 0 {name=MB12
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 990 0 1 {name=l125 sig_type=std_logic lab=BMF}
C {lab_pin.sym} 760 960 0 0 {name=l126 sig_type=std_logic lab=BCKN}
C {lab_pin.sym} 800 930 0 1 {name=l127 sig_type=std_logic lab=BM}
C {lab_pin.sym} 800 960 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {keeper gate} 825 915 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MB13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1110 0 1 {name=l129 sig_type=std_logic lab=BMB}
C {lab_pin.sym} -20 1140 0 0 {name=l130 sig_type=std_logic lab=BCKP}
C {lab_pin.sym} 20 1170 0 1 {name=l131 sig_type=std_logic lab=BS}
C {lab_pin.sym} 20 1140 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {slave input gate, open while CK is high} 45 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1140 0 0 {name=MB14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1170 0 1 {name=l133 sig_type=std_logic lab=BMB}
C {lab_pin.sym} 240 1140 0 0 {name=l134 sig_type=std_logic lab=BCKN}
C {lab_pin.sym} 280 1110 0 1 {name=l135 sig_type=std_logic lab=BS}
C {lab_pin.sym} 280 1140 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {slave input gate} 305 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1140 0 0 {name=MB15
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1110 0 1 {name=l137 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 500 1140 0 0 {name=l138 sig_type=std_logic lab=BS}
C {lab_pin.sym} 540 1170 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1140 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {output inverter for 10 fF and a flop or two} 565 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1140 0 0 {name=MB16
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1170 0 1 {name=l141 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 760 1140 0 0 {name=l142 sig_type=std_logic lab=BS}
C {lab_pin.sym} 800 1110 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1140 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {output inverter} 825 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MB17
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1290 0 1 {name=l145 sig_type=std_logic lab=BSF}
C {lab_pin.sym} -20 1320 0 0 {name=l146 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 20 1350 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {slave keeper, minimum} 45 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1320 0 0 {name=MB18
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1350 0 1 {name=l149 sig_type=std_logic lab=BSF}
C {lab_pin.sym} 240 1320 0 0 {name=l150 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 280 1290 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1320 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {slave keeper, minimum} 305 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=MB19
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1290 0 1 {name=l153 sig_type=std_logic lab=BSF}
C {lab_pin.sym} 500 1320 0 0 {name=l154 sig_type=std_logic lab=BCKN}
C {lab_pin.sym} 540 1350 0 1 {name=l155 sig_type=std_logic lab=BS}
C {lab_pin.sym} 540 1320 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {slave keeper gate, closed while CK is high} 565 1275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1320 0 0 {name=MB20
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1350 0 1 {name=l157 sig_type=std_logic lab=BSF}
C {lab_pin.sym} 760 1320 0 0 {name=l158 sig_type=std_logic lab=BCKP}
C {lab_pin.sym} 800 1290 0 1 {name=l159 sig_type=std_logic lab=BS}
C {lab_pin.sym} 800 1320 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {slave keeper gate} 825 1275 0 0 0.15 0.15 {}
T {state flop Q2} -40 1410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MC1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 1 {name=l161 sig_type=std_logic lab=CCKN}
C {lab_pin.sym} -20 1500 0 0 {name=l162 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 1530 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {clock inverter, one gate load on CK} 45 1455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1500 0 0 {name=MC2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1530 0 1 {name=l165 sig_type=std_logic lab=CCKN}
C {lab_pin.sym} 240 1500 0 0 {name=l166 sig_type=std_logic lab=CK}
C {lab_pin.sym} 280 1470 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1500 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {pmos twice the nmos for a centred trip} 305 1455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=MC3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1470 0 1 {name=l169 sig_type=std_logic lab=CCKP}
C {lab_pin.sym} 500 1500 0 0 {name=l170 sig_type=std_logic lab=CCKN}
C {lab_pin.sym} 540 1530 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1500 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {second clock phase} 565 1455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1500 0 0 {name=MC4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1530 0 1 {name=l173 sig_type=std_logic lab=CCKP}
C {lab_pin.sym} 760 1500 0 0 {name=l174 sig_type=std_logic lab=CCKN}
C {lab_pin.sym} 800 1470 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1500 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {second clock phase} 825 1455 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MC5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1650 0 1 {name=l177 sig_type=std_logic lab=Q1}
C {lab_pin.sym} -20 1680 0 0 {name=l178 sig_type=std_logic lab=CCKN}
C {lab_pin.sym} 20 1710 0 1 {name=l179 sig_type=std_logic lab=CM}
C {lab_pin.sym} 20 1680 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {master input gate, open while CK is low} 45 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1680 0 0 {name=MC6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1710 0 1 {name=l181 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 240 1680 0 0 {name=l182 sig_type=std_logic lab=CCKP}
C {lab_pin.sym} 280 1650 0 1 {name=l183 sig_type=std_logic lab=CM}
C {lab_pin.sym} 280 1680 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {master input gate} 305 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1680 0 0 {name=MC7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1650 0 1 {name=l185 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 500 1680 0 0 {name=l186 sig_type=std_logic lab=CM}
C {lab_pin.sym} 540 1710 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1680 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {master inverter, drives the slave gate} 565 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1680 0 0 {name=MC8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1710 0 1 {name=l189 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 760 1680 0 0 {name=l190 sig_type=std_logic lab=CM}
C {lab_pin.sym} 800 1650 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1680 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {master inverter} 825 1635 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1860 0 0 {name=MC9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1830 0 1 {name=l193 sig_type=std_logic lab=CMF}
C {lab_pin.sym} -20 1860 0 0 {name=l194 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 20 1890 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1860 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {keeper, minimum so the input gate wins} 45 1815 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1860 0 0 {name=MC10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 1890 0 1 {name=l197 sig_type=std_logic lab=CMF}
C {lab_pin.sym} 240 1860 0 0 {name=l198 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 280 1830 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1860 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {keeper, minimum} 305 1815 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1860 0 0 {name=MC11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 1830 0 1 {name=l201 sig_type=std_logic lab=CMF}
C {lab_pin.sym} 500 1860 0 0 {name=l202 sig_type=std_logic lab=CCKP}
C {lab_pin.sym} 540 1890 0 1 {name=l203 sig_type=std_logic lab=CM}
C {lab_pin.sym} 540 1860 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {keeper gate, closed while the master is open} 565 1815 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1860 0 0 {name=MC12
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 1890 0 1 {name=l205 sig_type=std_logic lab=CMF}
C {lab_pin.sym} 760 1860 0 0 {name=l206 sig_type=std_logic lab=CCKN}
C {lab_pin.sym} 800 1830 0 1 {name=l207 sig_type=std_logic lab=CM}
C {lab_pin.sym} 800 1860 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {keeper gate} 825 1815 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2040 0 0 {name=MC13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2010 0 1 {name=l209 sig_type=std_logic lab=CMB}
C {lab_pin.sym} -20 2040 0 0 {name=l210 sig_type=std_logic lab=CCKP}
C {lab_pin.sym} 20 2070 0 1 {name=l211 sig_type=std_logic lab=CS}
C {lab_pin.sym} 20 2040 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {slave input gate, open while CK is high} 45 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2040 0 0 {name=MC14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 2070 0 1 {name=l213 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 240 2040 0 0 {name=l214 sig_type=std_logic lab=CCKN}
C {lab_pin.sym} 280 2010 0 1 {name=l215 sig_type=std_logic lab=CS}
C {lab_pin.sym} 280 2040 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {slave input gate} 305 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2040 0 0 {name=MC15
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 2010 0 1 {name=l217 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 500 2040 0 0 {name=l218 sig_type=std_logic lab=CS}
C {lab_pin.sym} 540 2070 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 2040 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {output inverter for 10 fF and a flop or two} 565 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2040 0 0 {name=MC16
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 2070 0 1 {name=l221 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 760 2040 0 0 {name=l222 sig_type=std_logic lab=CS}
C {lab_pin.sym} 800 2010 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 2040 0 1 {name=l224 sig_type=std_logic lab=VDD}
T {output inverter} 825 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2220 0 0 {name=MC17
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2190 0 1 {name=l225 sig_type=std_logic lab=CSF}
C {lab_pin.sym} -20 2220 0 0 {name=l226 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 20 2250 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2220 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {slave keeper, minimum} 45 2175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2220 0 0 {name=MC18
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 2250 0 1 {name=l229 sig_type=std_logic lab=CSF}
C {lab_pin.sym} 240 2220 0 0 {name=l230 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 280 2190 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2220 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {slave keeper, minimum} 305 2175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2220 0 0 {name=MC19
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 2190 0 1 {name=l233 sig_type=std_logic lab=CSF}
C {lab_pin.sym} 500 2220 0 0 {name=l234 sig_type=std_logic lab=CCKN}
C {lab_pin.sym} 540 2250 0 1 {name=l235 sig_type=std_logic lab=CS}
C {lab_pin.sym} 540 2220 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {slave keeper gate, closed while CK is high} 565 2175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2220 0 0 {name=MC20
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 2250 0 1 {name=l237 sig_type=std_logic lab=CSF}
C {lab_pin.sym} 760 2220 0 0 {name=l238 sig_type=std_logic lab=CCKP}
C {lab_pin.sym} 800 2190 0 1 {name=l239 sig_type=std_logic lab=CS}
C {lab_pin.sym} 800 2220 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {slave keeper gate} 825 2175 0 0 0.15 0.15 {}
T {state decode} -40 2310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2370 0 1 {name=l241 sig_type=std_logic lab=D0}
C {lab_pin.sym} -20 2400 0 0 {name=l242 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 20 2430 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {nor(Q1, Q2) pull-down} 45 2355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2400 0 0 {name=MN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 2370 0 1 {name=l245 sig_type=std_logic lab=D0}
C {lab_pin.sym} 240 2400 0 0 {name=l246 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 280 2430 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2400 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {nor pull-down} 305 2355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=MP1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 2430 0 1 {name=l249 sig_type=std_logic lab=NOR0}
C {lab_pin.sym} 500 2400 0 0 {name=l250 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 540 2370 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2400 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {series pmos, three times the nmos} 565 2355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2400 0 0 {name=MP2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 2430 0 1 {name=l253 sig_type=std_logic lab=D0}
C {lab_pin.sym} 760 2400 0 0 {name=l254 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 800 2370 0 1 {name=l255 sig_type=std_logic lab=NOR0}
C {lab_pin.sym} 800 2400 0 1 {name=l256 sig_type=std_logic lab=VDD}
T {series pmos} 825 2355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2580 0 0 {name=MN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2550 0 1 {name=l257 sig_type=std_logic lab=D3}
C {lab_pin.sym} -20 2580 0 0 {name=l258 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 20 2610 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2580 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {nor(Q0, Q2) marks state 000} 45 2535 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2580 0 0 {name=MN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 2550 0 1 {name=l261 sig_type=std_logic lab=D3}
C {lab_pin.sym} 240 2580 0 0 {name=l262 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 280 2610 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2580 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {nor pull-down} 305 2535 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2580 0 0 {name=MP3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 2610 0 1 {name=l265 sig_type=std_logic lab=NOR3}
C {lab_pin.sym} 500 2580 0 0 {name=l266 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 540 2550 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2580 0 1 {name=l268 sig_type=std_logic lab=VDD}
T {series pmos} 565 2535 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2580 0 0 {name=MP4
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 2610 0 1 {name=l269 sig_type=std_logic lab=D3}
C {lab_pin.sym} 760 2580 0 0 {name=l270 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 800 2550 0 1 {name=l271 sig_type=std_logic lab=NOR3}
C {lab_pin.sym} 800 2580 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {series pmos} 825 2535 0 0 0.15 0.15 {}
T {load flop on the falling edge} -40 2670 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2760 0 0 {name=MN5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2730 0 1 {name=l273 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -20 2760 0 0 {name=l274 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 2790 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2760 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {CK inverter for the load flop} 45 2715 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2760 0 0 {name=MP5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 2790 0 1 {name=l277 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 240 2760 0 0 {name=l278 sig_type=std_logic lab=CK}
C {lab_pin.sym} 280 2730 0 1 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2760 0 1 {name=l280 sig_type=std_logic lab=VDD}
T {CK inverter} 305 2715 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2760 0 0 {name=MD1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 2730 0 1 {name=l281 sig_type=std_logic lab=DCKN}
C {lab_pin.sym} 500 2760 0 0 {name=l282 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 540 2790 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 2760 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {clock inverter, one gate load on CK} 565 2715 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2760 0 0 {name=MD2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 2790 0 1 {name=l285 sig_type=std_logic lab=DCKN}
C {lab_pin.sym} 760 2760 0 0 {name=l286 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 800 2730 0 1 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 2760 0 1 {name=l288 sig_type=std_logic lab=VDD}
T {pmos twice the nmos for a centred trip} 825 2715 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2940 0 0 {name=MD3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2910 0 1 {name=l289 sig_type=std_logic lab=DCKP}
C {lab_pin.sym} -20 2940 0 0 {name=l290 sig_type=std_logic lab=DCKN}
C {lab_pin.sym} 20 2970 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2940 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {second clock phase} 45 2895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2940 0 0 {name=MD4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 2970 0 1 {name=l293 sig_type=std_logic lab=DCKP}
C {lab_pin.sym} 240 2940 0 0 {name=l294 sig_type=std_logic lab=DCKN}
C {lab_pin.sym} 280 2910 0 1 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2940 0 1 {name=l296 sig_type=std_logic lab=VDD}
T {second clock phase} 305 2895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2940 0 0 {name=MD5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 2910 0 1 {name=l297 sig_type=std_logic lab=D3}
C {lab_pin.sym} 500 2940 0 0 {name=l298 sig_type=std_logic lab=DCKN}
C {lab_pin.sym} 540 2970 0 1 {name=l299 sig_type=std_logic lab=DM}
C {lab_pin.sym} 540 2940 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {master input gate, open while CK is low} 565 2895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2940 0 0 {name=MD6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 2970 0 1 {name=l301 sig_type=std_logic lab=D3}
C {lab_pin.sym} 760 2940 0 0 {name=l302 sig_type=std_logic lab=DCKP}
C {lab_pin.sym} 800 2910 0 1 {name=l303 sig_type=std_logic lab=DM}
C {lab_pin.sym} 800 2940 0 1 {name=l304 sig_type=std_logic lab=VDD}
T {master input gate} 825 2895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MD7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3090 0 1 {name=l305 sig_type=std_logic lab=DMB}
C {lab_pin.sym} -20 3120 0 0 {name=l306 sig_type=std_logic lab=DM}
C {lab_pin.sym} 20 3150 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3120 0 1 {name=l308 sig_type=std_logic lab=VSS}
T {master inverter, drives the slave gate} 45 3075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3120 0 0 {name=MD8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 3150 0 1 {name=l309 sig_type=std_logic lab=DMB}
C {lab_pin.sym} 240 3120 0 0 {name=l310 sig_type=std_logic lab=DM}
C {lab_pin.sym} 280 3090 0 1 {name=l311 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 3120 0 1 {name=l312 sig_type=std_logic lab=VDD}
T {master inverter} 305 3075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3120 0 0 {name=MD9
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 3090 0 1 {name=l313 sig_type=std_logic lab=DMF}
C {lab_pin.sym} 500 3120 0 0 {name=l314 sig_type=std_logic lab=DMB}
C {lab_pin.sym} 540 3150 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 3120 0 1 {name=l316 sig_type=std_logic lab=VSS}
T {keeper, minimum so the input gate wins} 565 3075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3120 0 0 {name=MD10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 3150 0 1 {name=l317 sig_type=std_logic lab=DMF}
C {lab_pin.sym} 760 3120 0 0 {name=l318 sig_type=std_logic lab=DMB}
C {lab_pin.sym} 800 3090 0 1 {name=l319 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 3120 0 1 {name=l320 sig_type=std_logic lab=VDD}
T {keeper, minimum} 825 3075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MD11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3270 0 1 {name=l321 sig_type=std_logic lab=DMF}
C {lab_pin.sym} -20 3300 0 0 {name=l322 sig_type=std_logic lab=DCKP}
C {lab_pin.sym} 20 3330 0 1 {name=l323 sig_type=std_logic lab=DM}
C {lab_pin.sym} 20 3300 0 1 {name=l324 sig_type=std_logic lab=VSS}
T {keeper gate, closed while the master is open} 45 3255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3300 0 0 {name=MD12
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 3330 0 1 {name=l325 sig_type=std_logic lab=DMF}
C {lab_pin.sym} 240 3300 0 0 {name=l326 sig_type=std_logic lab=DCKN}
C {lab_pin.sym} 280 3270 0 1 {name=l327 sig_type=std_logic lab=DM}
C {lab_pin.sym} 280 3300 0 1 {name=l328 sig_type=std_logic lab=VDD}
T {keeper gate} 305 3255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3300 0 0 {name=MD13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 3270 0 1 {name=l329 sig_type=std_logic lab=DMB}
C {lab_pin.sym} 500 3300 0 0 {name=l330 sig_type=std_logic lab=DCKP}
C {lab_pin.sym} 540 3330 0 1 {name=l331 sig_type=std_logic lab=DS}
C {lab_pin.sym} 540 3300 0 1 {name=l332 sig_type=std_logic lab=VSS}
T {slave input gate, open while CK is high} 565 3255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3300 0 0 {name=MD14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 3330 0 1 {name=l333 sig_type=std_logic lab=DMB}
C {lab_pin.sym} 760 3300 0 0 {name=l334 sig_type=std_logic lab=DCKN}
C {lab_pin.sym} 800 3270 0 1 {name=l335 sig_type=std_logic lab=DS}
C {lab_pin.sym} 800 3300 0 1 {name=l336 sig_type=std_logic lab=VDD}
T {slave input gate} 825 3255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3480 0 0 {name=MD15
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3450 0 1 {name=l337 sig_type=std_logic lab=Q3}
C {lab_pin.sym} -20 3480 0 0 {name=l338 sig_type=std_logic lab=DS}
C {lab_pin.sym} 20 3510 0 1 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3480 0 1 {name=l340 sig_type=std_logic lab=VSS}
T {output inverter for 10 fF and a flop or two} 45 3435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3480 0 0 {name=MD16
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 3510 0 1 {name=l341 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 240 3480 0 0 {name=l342 sig_type=std_logic lab=DS}
C {lab_pin.sym} 280 3450 0 1 {name=l343 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 3480 0 1 {name=l344 sig_type=std_logic lab=VDD}
T {output inverter} 305 3435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3480 0 0 {name=MD17
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 3450 0 1 {name=l345 sig_type=std_logic lab=DSF}
C {lab_pin.sym} 500 3480 0 0 {name=l346 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 540 3510 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 3480 0 1 {name=l348 sig_type=std_logic lab=VSS}
T {slave keeper, minimum} 565 3435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3480 0 0 {name=MD18
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 3510 0 1 {name=l349 sig_type=std_logic lab=DSF}
C {lab_pin.sym} 760 3480 0 0 {name=l350 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 800 3450 0 1 {name=l351 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 3480 0 1 {name=l352 sig_type=std_logic lab=VDD}
T {slave keeper, minimum} 825 3435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3660 0 0 {name=MD19
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3630 0 1 {name=l353 sig_type=std_logic lab=DSF}
C {lab_pin.sym} -20 3660 0 0 {name=l354 sig_type=std_logic lab=DCKN}
C {lab_pin.sym} 20 3690 0 1 {name=l355 sig_type=std_logic lab=DS}
C {lab_pin.sym} 20 3660 0 1 {name=l356 sig_type=std_logic lab=VSS}
T {slave keeper gate, closed while CK is high} 45 3615 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3660 0 0 {name=MD20
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 3690 0 1 {name=l357 sig_type=std_logic lab=DSF}
C {lab_pin.sym} 240 3660 0 0 {name=l358 sig_type=std_logic lab=DCKP}
C {lab_pin.sym} 280 3630 0 1 {name=l359 sig_type=std_logic lab=DS}
C {lab_pin.sym} 280 3660 0 1 {name=l360 sig_type=std_logic lab=VDD}
T {slave keeper gate} 305 3615 0 0 0.15 0.15 {}
T {output buffers} -40 3750 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3840 0 0 {name=MN6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3810 0 1 {name=l361 sig_type=std_logic lab=LOADB}
C {lab_pin.sym} -20 3840 0 0 {name=l362 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 20 3870 0 1 {name=l363 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3840 0 1 {name=l364 sig_type=std_logic lab=VSS}
T {LOAD predriver} 45 3795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3840 0 0 {name=MP6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 3870 0 1 {name=l365 sig_type=std_logic lab=LOADB}
C {lab_pin.sym} 240 3840 0 0 {name=l366 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 280 3810 0 1 {name=l367 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 3840 0 1 {name=l368 sig_type=std_logic lab=VDD}
T {LOAD predriver} 305 3795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3840 0 0 {name=MN7
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 3810 0 1 {name=l369 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 500 3840 0 0 {name=l370 sig_type=std_logic lab=LOADB}
C {lab_pin.sym} 540 3870 0 1 {name=l371 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 3840 0 1 {name=l372 sig_type=std_logic lab=VSS}
T {LOAD driver for ten demux15 and 60 fF of wire} 565 3795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3840 0 0 {name=MP7
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 3870 0 1 {name=l373 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 760 3840 0 0 {name=l374 sig_type=std_logic lab=LOADB}
C {lab_pin.sym} 800 3810 0 1 {name=l375 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 3840 0 1 {name=l376 sig_type=std_logic lab=VDD}
T {LOAD driver} 825 3795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4020 0 0 {name=MN8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3990 0 1 {name=l377 sig_type=std_logic lab=CLK250}
C {lab_pin.sym} -20 4020 0 0 {name=l378 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 20 4050 0 1 {name=l379 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4020 0 1 {name=l380 sig_type=std_logic lab=VSS}
T {CLK250 is not Q1, rising as the state enters 001} 45 3975 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4020 0 0 {name=MP8
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 4050 0 1 {name=l381 sig_type=std_logic lab=CLK250}
C {lab_pin.sym} 240 4020 0 0 {name=l382 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 280 3990 0 1 {name=l383 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 4020 0 1 {name=l384 sig_type=std_logic lab=VDD}
T {CLK250 driver} 305 3975 0 0 0.15 0.15 {}
C {capa.sym} 520 4020 0 0 {name=CW1
m=1
value=5f}
C {lab_pin.sym} 520 3990 0 0 {name=l385 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 520 4050 0 0 {name=l386 sig_type=std_logic lab=VSS}
T {wire estimate} 550 4010 0 0 0.15 0.15 {}
C {capa.sym} 780 4020 0 0 {name=CW2
m=1
value=5f}
C {lab_pin.sym} 780 3990 0 0 {name=l387 sig_type=std_logic lab=CLK250}
C {lab_pin.sym} 780 4050 0 0 {name=l388 sig_type=std_logic lab=VSS}
T {wire estimate} 810 4010 0 0 0.15 0.15 {}
