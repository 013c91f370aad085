v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -1210 0 0 {name=p0 lab=IP}
C {devices/ipin.sym} -300 -1180 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -300 -1150 0 0 {name=p2 lab=QP}
C {devices/ipin.sym} -300 -1120 0 0 {name=p3 lab=QN}
C {devices/ipin.sym} -300 -1090 0 0 {name=p4 lab=TH0}
C {devices/ipin.sym} -300 -1060 0 0 {name=p5 lab=TH1}
C {devices/ipin.sym} -300 -1030 0 0 {name=p6 lab=TH2}
C {devices/ipin.sym} -300 -1000 0 0 {name=p7 lab=TH3}
C {devices/ipin.sym} -300 -970 0 0 {name=p8 lab=TH4}
C {devices/ipin.sym} -300 -940 0 0 {name=p9 lab=TH5}
C {devices/ipin.sym} -300 -910 0 0 {name=p10 lab=TH6}
C {devices/ipin.sym} -300 -880 0 0 {name=p11 lab=TH7}
C {devices/ipin.sym} -300 -850 0 0 {name=p12 lab=TH8}
C {devices/ipin.sym} -300 -820 0 0 {name=p13 lab=TH9}
C {devices/ipin.sym} -300 -790 0 0 {name=p14 lab=TH10}
C {devices/ipin.sym} -300 -760 0 0 {name=p15 lab=TH11}
C {devices/ipin.sym} -300 -730 0 0 {name=p16 lab=TH12}
C {devices/ipin.sym} -300 -700 0 0 {name=p17 lab=TH13}
C {devices/ipin.sym} -300 -670 0 0 {name=p18 lab=TH14}
C {devices/ipin.sym} -300 -640 0 0 {name=p19 lab=POLI}
C {devices/ipin.sym} -300 -610 0 0 {name=p20 lab=POLQ}
C {devices/opin.sym} -300 -580 0 0 {name=p21 lab=OUTP}
C {devices/opin.sym} -300 -550 0 0 {name=p22 lab=OUTN}
C {devices/ipin.sym} -300 -520 0 0 {name=p23 lab=VBN}
C {devices/iopin.sym} -300 -490 0 0 {name=p24 lab=VCC}
C {devices/iopin.sym} -300 -460 0 0 {name=p25 lab=VDD}
C {devices/iopin.sym} -300 -430 0 0 {name=p26 lab=VSS}
T {shared load} 0 -90 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RCM
w=10.00u
l=4.73u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=LOAD}
T {sets the output 0.5 V below VCC to hold VCE under 1.6 V} -40 45 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RLP
w=4.00u
l=1.58u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=OUTP}
T {output swing for clk_buf} 220 45 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RLN
w=4.00u
l=1.58u
m=1
model=rppd
body=VSS
spiceprefix=X
b=0
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=OUTN}
T {output swing for clk_buf} 480 45 0 0 0.16 0.16 {}
C {devices/capa.sym} 780 0 0 0 {name=CWP
value=15f
m=1
footprint=1206
device="wire estimate"
}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l7 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 780 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {wire estimate to clk_buf} 740 45 0 0 0.16 0.16 {}
C {devices/capa.sym} 1040 0 0 0 {name=CWN
value=15f
m=1
footprint=1206
device="wire estimate"
}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {wire estimate to clk_buf} 1000 45 0 0 0.16 0.16 {}
T {interpolating pairs, two instances a side} 0 110 0 0 0.35 0.35 {}
C {symbols/npn13G2.sym} 0 200 0 0 {name=QIP1
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l11 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} 20 230 2 0 {name=l13 sig_type=std_logic lab=EI}
C {devices/lab_pin.sym} 20 200 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {Nx=4 keeps RE times IC well under VT, so the weight stays proportional to the tail} -40 245 0 0 0.16 0.16 {}
C {symbols/npn13G2.sym} 260 200 0 0 {name=QIP2
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 280 170 2 0 {name=l15 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 240 200 0 0 {name=l16 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} 280 230 2 0 {name=l17 sig_type=std_logic lab=EI}
C {devices/lab_pin.sym} 280 200 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 520 200 0 0 {name=QIN1
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 540 170 2 0 {name=l19 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 500 200 0 0 {name=l20 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 540 230 2 0 {name=l21 sig_type=std_logic lab=EI}
C {devices/lab_pin.sym} 540 200 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 780 200 0 0 {name=QIN2
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 800 170 2 0 {name=l23 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 760 200 0 0 {name=l24 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 800 230 2 0 {name=l25 sig_type=std_logic lab=EI}
C {devices/lab_pin.sym} 800 200 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 1040 200 0 0 {name=QIXP1
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 170 2 0 {name=l27 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l28 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} 1060 230 2 0 {name=l29 sig_type=std_logic lab=EIX}
C {devices/lab_pin.sym} 1060 200 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 1300 200 0 0 {name=QIXP2
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 170 2 0 {name=l31 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l32 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} 1320 230 2 0 {name=l33 sig_type=std_logic lab=EIX}
C {devices/lab_pin.sym} 1320 200 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 1560 200 0 0 {name=QIXN1
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 170 2 0 {name=l35 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l36 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1580 230 2 0 {name=l37 sig_type=std_logic lab=EIX}
C {devices/lab_pin.sym} 1580 200 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 1820 200 0 0 {name=QIXN2
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 170 2 0 {name=l39 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l40 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1840 230 2 0 {name=l41 sig_type=std_logic lab=EIX}
C {devices/lab_pin.sym} 1840 200 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 2080 200 0 0 {name=QQP1
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 170 2 0 {name=l43 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l44 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 2100 230 2 0 {name=l45 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 2100 200 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 2340 200 0 0 {name=QQP2
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 170 2 0 {name=l47 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l48 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 2360 230 2 0 {name=l49 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 2360 200 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 0 400 0 0 {name=QQN1
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l51 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l52 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 20 430 2 0 {name=l53 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 20 400 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 260 400 0 0 {name=QQN2
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 280 370 2 0 {name=l55 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 240 400 0 0 {name=l56 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 280 430 2 0 {name=l57 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 280 400 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 520 400 0 0 {name=QQXP1
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 540 370 2 0 {name=l59 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 500 400 0 0 {name=l60 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 540 430 2 0 {name=l61 sig_type=std_logic lab=EQX}
C {devices/lab_pin.sym} 540 400 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 780 400 0 0 {name=QQXP2
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 800 370 2 0 {name=l63 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 760 400 0 0 {name=l64 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 800 430 2 0 {name=l65 sig_type=std_logic lab=EQX}
C {devices/lab_pin.sym} 800 400 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 1040 400 0 0 {name=QQXN1
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 370 2 0 {name=l67 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l68 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1060 430 2 0 {name=l69 sig_type=std_logic lab=EQX}
C {devices/lab_pin.sym} 1060 400 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 1300 400 0 0 {name=QQXN2
Nx=4
model=npn13G2
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 370 2 0 {name=l71 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l72 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1320 430 2 0 {name=l73 sig_type=std_logic lab=EQX}
C {devices/lab_pin.sym} 1320 400 2 0 {name=l74 sig_type=std_logic lab=VSS}
T {polarity switches and bleeds} 0 510 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MPI
w=160u
l=0.13u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 2 0 {name=l75 sig_type=std_logic lab=EI}
C {devices/lab_pin.sym} -20 600 0 0 {name=l76 sig_type=std_logic lab=POLIB}
C {devices/lab_pin.sym} 20 630 2 0 {name=l77 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 20 600 2 0 {name=l78 sig_type=std_logic lab=VSS}
T {wide enough to stay in triode at 3.9 mA, slow corner} -40 645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MPIX
w=160u
l=0.13u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 570 2 0 {name=l79 sig_type=std_logic lab=EIX}
C {devices/lab_pin.sym} 240 600 0 0 {name=l80 sig_type=std_logic lab=POLI}
C {devices/lab_pin.sym} 280 630 2 0 {name=l81 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 280 600 2 0 {name=l82 sig_type=std_logic lab=VSS}
T {POLI set inverts I} 220 645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MPQ
w=160u
l=0.13u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 570 2 0 {name=l83 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 500 600 0 0 {name=l84 sig_type=std_logic lab=POLQB}
C {devices/lab_pin.sym} 540 630 2 0 {name=l85 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 540 600 2 0 {name=l86 sig_type=std_logic lab=VSS}
T {wide enough to stay in triode at 3.9 mA, slow corner} 480 645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MPQX
w=160u
l=0.13u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 570 2 0 {name=l87 sig_type=std_logic lab=EQX}
C {devices/lab_pin.sym} 760 600 0 0 {name=l88 sig_type=std_logic lab=POLQ}
C {devices/lab_pin.sym} 800 630 2 0 {name=l89 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 800 600 2 0 {name=l90 sig_type=std_logic lab=VSS}
T {POLQ set inverts Q} 740 645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MBEI
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 570 2 0 {name=l91 sig_type=std_logic lab=EI}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l92 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1060 630 2 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 600 2 0 {name=l94 sig_type=std_logic lab=VSS}
T {bleed holds the idle pair's emitters low} 1000 645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MBEIX
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 570 2 0 {name=l95 sig_type=std_logic lab=EIX}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l96 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 630 2 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 600 2 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MBEQ
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 570 2 0 {name=l99 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l100 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1580 630 2 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 600 2 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 600 0 0 {name=MBEQX
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 570 2 0 {name=l103 sig_type=std_logic lab=EQX}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l104 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1840 630 2 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 600 2 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 600 0 0 {name=MPOLIP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 570 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l108 sig_type=std_logic lab=POLI}
C {devices/lab_pin.sym} 2100 630 2 0 {name=l109 sig_type=std_logic lab=POLIB}
C {devices/lab_pin.sym} 2100 600 2 0 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 600 0 0 {name=MPOLIN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 570 2 0 {name=l111 sig_type=std_logic lab=POLIB}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l112 sig_type=std_logic lab=POLI}
C {devices/lab_pin.sym} 2360 630 2 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 600 2 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPOLQP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 2 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l116 sig_type=std_logic lab=POLQ}
C {devices/lab_pin.sym} 20 830 2 0 {name=l117 sig_type=std_logic lab=POLQB}
C {devices/lab_pin.sym} 20 800 2 0 {name=l118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MPOLQN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 770 2 0 {name=l119 sig_type=std_logic lab=POLQB}
C {devices/lab_pin.sym} 240 800 0 0 {name=l120 sig_type=std_logic lab=POLQ}
C {devices/lab_pin.sym} 280 830 2 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 800 2 0 {name=l122 sig_type=std_logic lab=VSS}
T {fixed half cells} 0 910 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MFI
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 2 0 {name=l123 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l124 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l126 sig_type=std_logic lab=VSS}
T {100 uA, never zero weight on I} -40 1045 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=MFQ
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 970 2 0 {name=l127 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l128 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 280 1030 2 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 1000 2 0 {name=l130 sig_type=std_logic lab=VSS}
T {100 uA, never zero weight on Q} 220 1045 0 0 0.16 0.16 {}
C {devices/capa.sym} 520 1000 0 0 {name=CWI
value=20f
m=1
footprint=1206
device="wire estimate"
}
C {devices/lab_pin.sym} 520 970 0 0 {name=l131 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {wire estimate across the cells} 480 1045 0 0 0.16 0.16 {}
C {devices/capa.sym} 780 1000 0 0 {name=CWQ
value=20f
m=1
footprint=1206
device="wire estimate"
}
C {devices/lab_pin.sym} 780 970 0 0 {name=l133 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {wire estimate across the cells} 740 1045 0 0 0.16 0.16 {}
T {steering cells, a set TH bit steers to Q, largest at the quadrant ends} 0 1110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MC0
w=9.08u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l135 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l136 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l138 sig_type=std_logic lab=VSS}
T {1.135 of 200 uA} -40 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MQ0
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1170 2 0 {name=l139 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l140 sig_type=std_logic lab=TH0}
C {devices/lab_pin.sym} 280 1230 2 0 {name=l141 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 280 1200 2 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MI0
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1170 2 0 {name=l143 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l144 sig_type=std_logic lab=THB0}
C {devices/lab_pin.sym} 540 1230 2 0 {name=l145 sig_type=std_logic lab=X0}
C {devices/lab_pin.sym} 540 1200 2 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=MTP0
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1170 2 0 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l148 sig_type=std_logic lab=TH0}
C {devices/lab_pin.sym} 800 1230 2 0 {name=l149 sig_type=std_logic lab=THB0}
C {devices/lab_pin.sym} 800 1200 2 0 {name=l150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MTN0
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1170 2 0 {name=l151 sig_type=std_logic lab=THB0}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l152 sig_type=std_logic lab=TH0}
C {devices/lab_pin.sym} 1060 1230 2 0 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1200 2 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MC1
w=8.66u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1170 2 0 {name=l155 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l156 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 1230 2 0 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 1200 2 0 {name=l158 sig_type=std_logic lab=VSS}
T {1.082 of 200 uA} 1260 1245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MQ1
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1170 2 0 {name=l159 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l160 sig_type=std_logic lab=TH1}
C {devices/lab_pin.sym} 1580 1230 2 0 {name=l161 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1580 1200 2 0 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1200 0 0 {name=MI1
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 1170 2 0 {name=l163 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l164 sig_type=std_logic lab=THB1}
C {devices/lab_pin.sym} 1840 1230 2 0 {name=l165 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1840 1200 2 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1200 0 0 {name=MTP1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1170 2 0 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l168 sig_type=std_logic lab=TH1}
C {devices/lab_pin.sym} 2100 1230 2 0 {name=l169 sig_type=std_logic lab=THB1}
C {devices/lab_pin.sym} 2100 1200 2 0 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1200 0 0 {name=MTN1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1170 2 0 {name=l171 sig_type=std_logic lab=THB1}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l172 sig_type=std_logic lab=TH1}
C {devices/lab_pin.sym} 2360 1230 2 0 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 1200 2 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MC2
w=8.23u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l175 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l176 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1430 2 0 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1400 2 0 {name=l178 sig_type=std_logic lab=VSS}
T {1.029 of 200 uA} -40 1445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MQ2
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1370 2 0 {name=l179 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l180 sig_type=std_logic lab=TH2}
C {devices/lab_pin.sym} 280 1430 2 0 {name=l181 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 280 1400 2 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MI2
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1370 2 0 {name=l183 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l184 sig_type=std_logic lab=THB2}
C {devices/lab_pin.sym} 540 1430 2 0 {name=l185 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 540 1400 2 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1400 0 0 {name=MTP2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1370 2 0 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 1400 0 0 {name=l188 sig_type=std_logic lab=TH2}
C {devices/lab_pin.sym} 800 1430 2 0 {name=l189 sig_type=std_logic lab=THB2}
C {devices/lab_pin.sym} 800 1400 2 0 {name=l190 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MTN2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1370 2 0 {name=l191 sig_type=std_logic lab=THB2}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l192 sig_type=std_logic lab=TH2}
C {devices/lab_pin.sym} 1060 1430 2 0 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1400 2 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MC3
w=7.88u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1370 2 0 {name=l195 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l196 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 1430 2 0 {name=l197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 1400 2 0 {name=l198 sig_type=std_logic lab=VSS}
T {0.985 of 200 uA} 1260 1445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1400 0 0 {name=MQ3
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1370 2 0 {name=l199 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l200 sig_type=std_logic lab=TH3}
C {devices/lab_pin.sym} 1580 1430 2 0 {name=l201 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 1580 1400 2 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1400 0 0 {name=MI3
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 1370 2 0 {name=l203 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 1800 1400 0 0 {name=l204 sig_type=std_logic lab=THB3}
C {devices/lab_pin.sym} 1840 1430 2 0 {name=l205 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 1840 1400 2 0 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1400 0 0 {name=MTP3
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1370 2 0 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1400 0 0 {name=l208 sig_type=std_logic lab=TH3}
C {devices/lab_pin.sym} 2100 1430 2 0 {name=l209 sig_type=std_logic lab=THB3}
C {devices/lab_pin.sym} 2100 1400 2 0 {name=l210 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1400 0 0 {name=MTN3
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1370 2 0 {name=l211 sig_type=std_logic lab=THB3}
C {devices/lab_pin.sym} 2320 1400 0 0 {name=l212 sig_type=std_logic lab=TH3}
C {devices/lab_pin.sym} 2360 1430 2 0 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 1400 2 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MC4
w=7.63u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l215 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l216 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l217 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l218 sig_type=std_logic lab=VSS}
T {0.954 of 200 uA} -40 1645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MQ4
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1570 2 0 {name=l219 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l220 sig_type=std_logic lab=TH4}
C {devices/lab_pin.sym} 280 1630 2 0 {name=l221 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 280 1600 2 0 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MI4
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1570 2 0 {name=l223 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l224 sig_type=std_logic lab=THB4}
C {devices/lab_pin.sym} 540 1630 2 0 {name=l225 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 540 1600 2 0 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1600 0 0 {name=MTP4
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1570 2 0 {name=l227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 1600 0 0 {name=l228 sig_type=std_logic lab=TH4}
C {devices/lab_pin.sym} 800 1630 2 0 {name=l229 sig_type=std_logic lab=THB4}
C {devices/lab_pin.sym} 800 1600 2 0 {name=l230 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MTN4
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1570 2 0 {name=l231 sig_type=std_logic lab=THB4}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l232 sig_type=std_logic lab=TH4}
C {devices/lab_pin.sym} 1060 1630 2 0 {name=l233 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1600 2 0 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=MC5
w=7.46u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1570 2 0 {name=l235 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l236 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 1630 2 0 {name=l237 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 1600 2 0 {name=l238 sig_type=std_logic lab=VSS}
T {0.933 of 200 uA} 1260 1645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1600 0 0 {name=MQ5
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1570 2 0 {name=l239 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l240 sig_type=std_logic lab=TH5}
C {devices/lab_pin.sym} 1580 1630 2 0 {name=l241 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 1580 1600 2 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1600 0 0 {name=MI5
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 1570 2 0 {name=l243 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 1800 1600 0 0 {name=l244 sig_type=std_logic lab=THB5}
C {devices/lab_pin.sym} 1840 1630 2 0 {name=l245 sig_type=std_logic lab=X5}
C {devices/lab_pin.sym} 1840 1600 2 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1600 0 0 {name=MTP5
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1570 2 0 {name=l247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1600 0 0 {name=l248 sig_type=std_logic lab=TH5}
C {devices/lab_pin.sym} 2100 1630 2 0 {name=l249 sig_type=std_logic lab=THB5}
C {devices/lab_pin.sym} 2100 1600 2 0 {name=l250 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1600 0 0 {name=MTN5
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1570 2 0 {name=l251 sig_type=std_logic lab=THB5}
C {devices/lab_pin.sym} 2320 1600 0 0 {name=l252 sig_type=std_logic lab=TH5}
C {devices/lab_pin.sym} 2360 1630 2 0 {name=l253 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 1600 2 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MC6
w=7.38u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l255 sig_type=std_logic lab=X6}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l256 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l257 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l258 sig_type=std_logic lab=VSS}
T {0.923 of 200 uA} -40 1845 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MQ6
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1770 2 0 {name=l259 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l260 sig_type=std_logic lab=TH6}
C {devices/lab_pin.sym} 280 1830 2 0 {name=l261 sig_type=std_logic lab=X6}
C {devices/lab_pin.sym} 280 1800 2 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=MI6
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1770 2 0 {name=l263 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l264 sig_type=std_logic lab=THB6}
C {devices/lab_pin.sym} 540 1830 2 0 {name=l265 sig_type=std_logic lab=X6}
C {devices/lab_pin.sym} 540 1800 2 0 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1800 0 0 {name=MTP6
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1770 2 0 {name=l267 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l268 sig_type=std_logic lab=TH6}
C {devices/lab_pin.sym} 800 1830 2 0 {name=l269 sig_type=std_logic lab=THB6}
C {devices/lab_pin.sym} 800 1800 2 0 {name=l270 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MTN6
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1770 2 0 {name=l271 sig_type=std_logic lab=THB6}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l272 sig_type=std_logic lab=TH6}
C {devices/lab_pin.sym} 1060 1830 2 0 {name=l273 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1800 2 0 {name=l274 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MC7
w=7.34u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1770 2 0 {name=l275 sig_type=std_logic lab=X7}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l276 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 1830 2 0 {name=l277 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 1800 2 0 {name=l278 sig_type=std_logic lab=VSS}
T {0.918 of 200 uA} 1260 1845 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=MQ7
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1770 2 0 {name=l279 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 1540 1800 0 0 {name=l280 sig_type=std_logic lab=TH7}
C {devices/lab_pin.sym} 1580 1830 2 0 {name=l281 sig_type=std_logic lab=X7}
C {devices/lab_pin.sym} 1580 1800 2 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1800 0 0 {name=MI7
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 1770 2 0 {name=l283 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 1800 1800 0 0 {name=l284 sig_type=std_logic lab=THB7}
C {devices/lab_pin.sym} 1840 1830 2 0 {name=l285 sig_type=std_logic lab=X7}
C {devices/lab_pin.sym} 1840 1800 2 0 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1800 0 0 {name=MTP7
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1770 2 0 {name=l287 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1800 0 0 {name=l288 sig_type=std_logic lab=TH7}
C {devices/lab_pin.sym} 2100 1830 2 0 {name=l289 sig_type=std_logic lab=THB7}
C {devices/lab_pin.sym} 2100 1800 2 0 {name=l290 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1800 0 0 {name=MTN7
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1770 2 0 {name=l291 sig_type=std_logic lab=THB7}
C {devices/lab_pin.sym} 2320 1800 0 0 {name=l292 sig_type=std_logic lab=TH7}
C {devices/lab_pin.sym} 2360 1830 2 0 {name=l293 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 1800 2 0 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MC8
w=7.38u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1970 2 0 {name=l295 sig_type=std_logic lab=X8}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l296 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 2030 2 0 {name=l297 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2000 2 0 {name=l298 sig_type=std_logic lab=VSS}
T {0.923 of 200 uA} -40 2045 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2000 0 0 {name=MQ8
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1970 2 0 {name=l299 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 240 2000 0 0 {name=l300 sig_type=std_logic lab=TH8}
C {devices/lab_pin.sym} 280 2030 2 0 {name=l301 sig_type=std_logic lab=X8}
C {devices/lab_pin.sym} 280 2000 2 0 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=MI8
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1970 2 0 {name=l303 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l304 sig_type=std_logic lab=THB8}
C {devices/lab_pin.sym} 540 2030 2 0 {name=l305 sig_type=std_logic lab=X8}
C {devices/lab_pin.sym} 540 2000 2 0 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2000 0 0 {name=MTP8
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1970 2 0 {name=l307 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 2000 0 0 {name=l308 sig_type=std_logic lab=TH8}
C {devices/lab_pin.sym} 800 2030 2 0 {name=l309 sig_type=std_logic lab=THB8}
C {devices/lab_pin.sym} 800 2000 2 0 {name=l310 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=MTN8
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1970 2 0 {name=l311 sig_type=std_logic lab=THB8}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l312 sig_type=std_logic lab=TH8}
C {devices/lab_pin.sym} 1060 2030 2 0 {name=l313 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2000 2 0 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2000 0 0 {name=MC9
w=7.46u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 1970 2 0 {name=l315 sig_type=std_logic lab=X9}
C {devices/lab_pin.sym} 1280 2000 0 0 {name=l316 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 2030 2 0 {name=l317 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 2000 2 0 {name=l318 sig_type=std_logic lab=VSS}
T {0.933 of 200 uA} 1260 2045 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2000 0 0 {name=MQ9
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1970 2 0 {name=l319 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 1540 2000 0 0 {name=l320 sig_type=std_logic lab=TH9}
C {devices/lab_pin.sym} 1580 2030 2 0 {name=l321 sig_type=std_logic lab=X9}
C {devices/lab_pin.sym} 1580 2000 2 0 {name=l322 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2000 0 0 {name=MI9
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 1970 2 0 {name=l323 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 1800 2000 0 0 {name=l324 sig_type=std_logic lab=THB9}
C {devices/lab_pin.sym} 1840 2030 2 0 {name=l325 sig_type=std_logic lab=X9}
C {devices/lab_pin.sym} 1840 2000 2 0 {name=l326 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2000 0 0 {name=MTP9
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1970 2 0 {name=l327 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 2000 0 0 {name=l328 sig_type=std_logic lab=TH9}
C {devices/lab_pin.sym} 2100 2030 2 0 {name=l329 sig_type=std_logic lab=THB9}
C {devices/lab_pin.sym} 2100 2000 2 0 {name=l330 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2000 0 0 {name=MTN9
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1970 2 0 {name=l331 sig_type=std_logic lab=THB9}
C {devices/lab_pin.sym} 2320 2000 0 0 {name=l332 sig_type=std_logic lab=TH9}
C {devices/lab_pin.sym} 2360 2030 2 0 {name=l333 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 2000 2 0 {name=l334 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MC10
w=7.63u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2170 2 0 {name=l335 sig_type=std_logic lab=X10}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l336 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 2230 2 0 {name=l337 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2200 2 0 {name=l338 sig_type=std_logic lab=VSS}
T {0.954 of 200 uA} -40 2245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2200 0 0 {name=MQ10
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2170 2 0 {name=l339 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 240 2200 0 0 {name=l340 sig_type=std_logic lab=TH10}
C {devices/lab_pin.sym} 280 2230 2 0 {name=l341 sig_type=std_logic lab=X10}
C {devices/lab_pin.sym} 280 2200 2 0 {name=l342 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=MI10
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2170 2 0 {name=l343 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l344 sig_type=std_logic lab=THB10}
C {devices/lab_pin.sym} 540 2230 2 0 {name=l345 sig_type=std_logic lab=X10}
C {devices/lab_pin.sym} 540 2200 2 0 {name=l346 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2200 0 0 {name=MTP10
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 2170 2 0 {name=l347 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 2200 0 0 {name=l348 sig_type=std_logic lab=TH10}
C {devices/lab_pin.sym} 800 2230 2 0 {name=l349 sig_type=std_logic lab=THB10}
C {devices/lab_pin.sym} 800 2200 2 0 {name=l350 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2200 0 0 {name=MTN10
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2170 2 0 {name=l351 sig_type=std_logic lab=THB10}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l352 sig_type=std_logic lab=TH10}
C {devices/lab_pin.sym} 1060 2230 2 0 {name=l353 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2200 2 0 {name=l354 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=MC11
w=7.88u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 2170 2 0 {name=l355 sig_type=std_logic lab=X11}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l356 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 2230 2 0 {name=l357 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 2200 2 0 {name=l358 sig_type=std_logic lab=VSS}
T {0.985 of 200 uA} 1260 2245 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2200 0 0 {name=MQ11
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 2170 2 0 {name=l359 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 1540 2200 0 0 {name=l360 sig_type=std_logic lab=TH11}
C {devices/lab_pin.sym} 1580 2230 2 0 {name=l361 sig_type=std_logic lab=X11}
C {devices/lab_pin.sym} 1580 2200 2 0 {name=l362 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2200 0 0 {name=MI11
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 2170 2 0 {name=l363 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 1800 2200 0 0 {name=l364 sig_type=std_logic lab=THB11}
C {devices/lab_pin.sym} 1840 2230 2 0 {name=l365 sig_type=std_logic lab=X11}
C {devices/lab_pin.sym} 1840 2200 2 0 {name=l366 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2200 0 0 {name=MTP11
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 2170 2 0 {name=l367 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 2200 0 0 {name=l368 sig_type=std_logic lab=TH11}
C {devices/lab_pin.sym} 2100 2230 2 0 {name=l369 sig_type=std_logic lab=THB11}
C {devices/lab_pin.sym} 2100 2200 2 0 {name=l370 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2200 0 0 {name=MTN11
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 2170 2 0 {name=l371 sig_type=std_logic lab=THB11}
C {devices/lab_pin.sym} 2320 2200 0 0 {name=l372 sig_type=std_logic lab=TH11}
C {devices/lab_pin.sym} 2360 2230 2 0 {name=l373 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 2200 2 0 {name=l374 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MC12
w=8.23u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l375 sig_type=std_logic lab=X12}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l376 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l377 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2400 2 0 {name=l378 sig_type=std_logic lab=VSS}
T {1.029 of 200 uA} -40 2445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2400 0 0 {name=MQ12
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2370 2 0 {name=l379 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 240 2400 0 0 {name=l380 sig_type=std_logic lab=TH12}
C {devices/lab_pin.sym} 280 2430 2 0 {name=l381 sig_type=std_logic lab=X12}
C {devices/lab_pin.sym} 280 2400 2 0 {name=l382 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=MI12
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2370 2 0 {name=l383 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l384 sig_type=std_logic lab=THB12}
C {devices/lab_pin.sym} 540 2430 2 0 {name=l385 sig_type=std_logic lab=X12}
C {devices/lab_pin.sym} 540 2400 2 0 {name=l386 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2400 0 0 {name=MTP12
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 2370 2 0 {name=l387 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 2400 0 0 {name=l388 sig_type=std_logic lab=TH12}
C {devices/lab_pin.sym} 800 2430 2 0 {name=l389 sig_type=std_logic lab=THB12}
C {devices/lab_pin.sym} 800 2400 2 0 {name=l390 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=MTN12
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2370 2 0 {name=l391 sig_type=std_logic lab=THB12}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l392 sig_type=std_logic lab=TH12}
C {devices/lab_pin.sym} 1060 2430 2 0 {name=l393 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2400 2 0 {name=l394 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2400 0 0 {name=MC13
w=8.66u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 2370 2 0 {name=l395 sig_type=std_logic lab=X13}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l396 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1320 2430 2 0 {name=l397 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 2400 2 0 {name=l398 sig_type=std_logic lab=VSS}
T {1.082 of 200 uA} 1260 2445 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2400 0 0 {name=MQ13
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 2370 2 0 {name=l399 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 1540 2400 0 0 {name=l400 sig_type=std_logic lab=TH13}
C {devices/lab_pin.sym} 1580 2430 2 0 {name=l401 sig_type=std_logic lab=X13}
C {devices/lab_pin.sym} 1580 2400 2 0 {name=l402 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2400 0 0 {name=MI13
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 2370 2 0 {name=l403 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 1800 2400 0 0 {name=l404 sig_type=std_logic lab=THB13}
C {devices/lab_pin.sym} 1840 2430 2 0 {name=l405 sig_type=std_logic lab=X13}
C {devices/lab_pin.sym} 1840 2400 2 0 {name=l406 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2400 0 0 {name=MTP13
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 2370 2 0 {name=l407 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 2400 0 0 {name=l408 sig_type=std_logic lab=TH13}
C {devices/lab_pin.sym} 2100 2430 2 0 {name=l409 sig_type=std_logic lab=THB13}
C {devices/lab_pin.sym} 2100 2400 2 0 {name=l410 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2400 0 0 {name=MTN13
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 2370 2 0 {name=l411 sig_type=std_logic lab=THB13}
C {devices/lab_pin.sym} 2320 2400 0 0 {name=l412 sig_type=std_logic lab=TH13}
C {devices/lab_pin.sym} 2360 2430 2 0 {name=l413 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 2400 2 0 {name=l414 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MC14
w=9.08u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2570 2 0 {name=l415 sig_type=std_logic lab=X14}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l416 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 2630 2 0 {name=l417 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2600 2 0 {name=l418 sig_type=std_logic lab=VSS}
T {1.135 of 200 uA} -40 2645 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2600 0 0 {name=MQ14
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2570 2 0 {name=l419 sig_type=std_logic lab=NQ}
C {devices/lab_pin.sym} 240 2600 0 0 {name=l420 sig_type=std_logic lab=TH14}
C {devices/lab_pin.sym} 280 2630 2 0 {name=l421 sig_type=std_logic lab=X14}
C {devices/lab_pin.sym} 280 2600 2 0 {name=l422 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=MI14
w=6u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2570 2 0 {name=l423 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 500 2600 0 0 {name=l424 sig_type=std_logic lab=THB14}
C {devices/lab_pin.sym} 540 2630 2 0 {name=l425 sig_type=std_logic lab=X14}
C {devices/lab_pin.sym} 540 2600 2 0 {name=l426 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2600 0 0 {name=MTP14
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 2570 2 0 {name=l427 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 2600 0 0 {name=l428 sig_type=std_logic lab=TH14}
C {devices/lab_pin.sym} 800 2630 2 0 {name=l429 sig_type=std_logic lab=THB14}
C {devices/lab_pin.sym} 800 2600 2 0 {name=l430 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=MTN14
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2570 2 0 {name=l431 sig_type=std_logic lab=THB14}
C {devices/lab_pin.sym} 1020 2600 0 0 {name=l432 sig_type=std_logic lab=TH14}
C {devices/lab_pin.sym} 1060 2630 2 0 {name=l433 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 2600 2 0 {name=l434 sig_type=std_logic lab=VSS}
T {pi} -300 -1320 0 0 0.5 0.5 {}
