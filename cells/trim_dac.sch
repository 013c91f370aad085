v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Codes above 15 pull current from OUTP, codes below 16 from OUTN. One step is about 23 uA, 1.3 mV at the sampler input with a 1 mA master at 27 C.} -600 -700 0 0 0.25 0.25 {}
C {opin.sym} -600 -640 0 0 {name=p1 lab=OUTP}
C {opin.sym} -600 -610 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -600 -580 0 0 {name=p3 lab=T4}
C {ipin.sym} -600 -550 0 0 {name=p4 lab=T3}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=T2}
C {ipin.sym} -600 -490 0 0 {name=p6 lab=T1}
C {ipin.sym} -600 -460 0 0 {name=p7 lab=T0}
C {ipin.sym} -600 -430 0 0 {name=p8 lab=VBN}
C {iopin.sym} -600 -400 0 0 {name=p9 lab=VCC}
C {iopin.sym} -600 -370 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 -340 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/rppd.sym} -300 -600 0 0 {name=RB1
w=0.5e-6
l=17.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -300 -630 0 0 {name=l12 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -300 -570 0 0 {name=l13 sig_type=std_logic lab=VB1}
T {divider, 50 uA} -260 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -300 -480 0 0 {name=RB2
w=0.5e-6
l=21.1e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -300 -510 0 0 {name=l14 sig_type=std_logic lab=VB1}
C {lab_pin.sym} -300 -450 0 0 {name=l15 sig_type=std_logic lab=VB2}
C {sg13g2_pr/rppd.sym} -300 -360 0 0 {name=RB3
w=0.5e-6
l=54.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} -300 -390 0 0 {name=l16 sig_type=std_logic lab=VB2}
C {lab_pin.sym} -300 -330 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -160 -480 0 0 {name=CB1
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -160 -510 0 0 {name=l18 sig_type=std_logic lab=VB1}
C {lab_pin.sym} -160 -450 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {holds VB1 against collector swing} -120 -440 0 0 0.15 0.15 {}
T {VB1 at 0.8 VCC and VB2 at 0.56 VCC split the collector level over two HBTs, so neither sees VCE above 1.5 V and EP, EN stay under 1.2 V} -300 -260 0 0 0.15 0.15 {}
C {symbols/npn13G2.sym} 100 -600 0 0 {name=QUP
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 120 -630 0 1 {name=l20 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 -600 0 0 {name=l21 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 120 -570 0 1 {name=l22 sig_type=std_logic lab=XP}
C {lab_pin.sym} 120 -600 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {Nx=1, at most 0.35 mA} 140 -560 0 0 0.15 0.15 {}
C {symbols/npn13G2.sym} 100 -480 0 0 {name=QLP
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 120 -510 0 1 {name=l24 sig_type=std_logic lab=XP}
C {lab_pin.sym} 80 -480 0 0 {name=l25 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 120 -450 0 1 {name=l26 sig_type=std_logic lab=EP}
C {lab_pin.sym} 120 -480 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 400 -600 0 0 {name=QUN
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 420 -630 0 1 {name=l28 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 -600 0 0 {name=l29 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 420 -570 0 1 {name=l30 sig_type=std_logic lab=XN}
C {lab_pin.sym} 420 -600 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 400 -480 0 0 {name=QLN
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 420 -510 0 1 {name=l32 sig_type=std_logic lab=XN}
C {lab_pin.sym} 380 -480 0 0 {name=l33 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 420 -450 0 1 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 -480 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {capa.sym} 600 -600 0 0 {name=CWP
m=1
value=5f}
C {lab_pin.sym} 600 -630 0 0 {name=l36 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 600 -570 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {wire estimate} 640 -560 0 0 0.15 0.15 {}
C {capa.sym} 720 -600 0 0 {name=CWN
m=1
value=5f}
C {lab_pin.sym} 720 -630 0 0 {name=l38 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 720 -570 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {wire estimate} 760 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MIP4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 -570 0 1 {name=l40 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 880 -600 0 0 {name=l41 sig_type=std_logic lab=T4}
C {lab_pin.sym} 920 -630 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -600 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {small inverter, the code is static} 940 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -480 0 0 {name=MIN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 -510 0 1 {name=l44 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 880 -480 0 0 {name=l45 sig_type=std_logic lab=T4}
C {lab_pin.sym} 920 -450 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -480 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MIP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1120 -570 0 1 {name=l48 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 1080 -600 0 0 {name=l49 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1120 -630 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -600 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -480 0 0 {name=MIN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1120 -510 0 1 {name=l52 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 1080 -480 0 0 {name=l53 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1120 -450 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -480 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=MIP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 -570 0 1 {name=l56 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1280 -600 0 0 {name=l57 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1320 -630 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -600 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -480 0 0 {name=MIN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -510 0 1 {name=l60 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1280 -480 0 0 {name=l61 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1320 -450 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -480 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MIP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 1 {name=l64 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1480 -600 0 0 {name=l65 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1520 -630 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -600 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -480 0 0 {name=MIN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 1 {name=l68 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1480 -480 0 0 {name=l69 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1520 -450 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -480 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=MIP0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1720 -570 0 1 {name=l72 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1680 -600 0 0 {name=l73 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1720 -630 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -600 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -480 0 0 {name=MIN0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1720 -510 0 1 {name=l76 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1680 -480 0 0 {name=l77 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1720 -450 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -480 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=MKAP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l80 sig_type=std_logic lab=EP}
C {lab_pin.sym} -320 -200 0 0 {name=l81 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -280 -170 0 1 {name=l82 sig_type=std_logic lab=KP}
C {lab_pin.sym} -280 -200 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {bleed of half a step} -260 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=MKBP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l84 sig_type=std_logic lab=KP}
C {lab_pin.sym} -320 -100 0 0 {name=l85 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -280 -70 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -100 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -200 0 0 {name=MKAN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -130 -230 0 1 {name=l88 sig_type=std_logic lab=EN}
C {lab_pin.sym} -170 -200 0 0 {name=l89 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -130 -170 0 1 {name=l90 sig_type=std_logic lab=KN}
C {lab_pin.sym} -130 -200 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -100 0 0 {name=MKBN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -130 -130 0 1 {name=l92 sig_type=std_logic lab=KN}
C {lab_pin.sym} -170 -100 0 0 {name=l93 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -130 -70 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -130 -100 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MHAP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l96 sig_type=std_logic lab=EP}
C {lab_pin.sym} -20 -300 0 0 {name=l97 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -270 0 1 {name=l98 sig_type=std_logic lab=H1P}
C {lab_pin.sym} 20 -300 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {two in series give half a step} 40 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MHBP
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l100 sig_type=std_logic lab=H1P}
C {lab_pin.sym} -20 -200 0 0 {name=l101 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -170 0 1 {name=l102 sig_type=std_logic lab=H2P}
C {lab_pin.sym} 20 -200 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MHSP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l104 sig_type=std_logic lab=H2P}
C {lab_pin.sym} -20 -100 0 0 {name=l105 sig_type=std_logic lab=T4}
C {lab_pin.sym} 20 -70 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MHAN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l108 sig_type=std_logic lab=EN}
C {lab_pin.sym} 280 -300 0 0 {name=l109 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 -270 0 1 {name=l110 sig_type=std_logic lab=H1N}
C {lab_pin.sym} 320 -300 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MHBN
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l112 sig_type=std_logic lab=H1N}
C {lab_pin.sym} 280 -200 0 0 {name=l113 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 -170 0 1 {name=l114 sig_type=std_logic lab=H2N}
C {lab_pin.sym} 320 -200 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MHSN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l116 sig_type=std_logic lab=H2N}
C {lab_pin.sym} 280 -100 0 0 {name=l117 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 320 -70 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MSP0
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l120 sig_type=std_logic lab=EP}
C {lab_pin.sym} 680 -300 0 0 {name=l121 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 -270 0 1 {name=l122 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 720 -300 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {1 step} 740 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MGP0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l124 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 680 -200 0 0 {name=l125 sig_type=std_logic lab=T4}
C {lab_pin.sym} 720 -170 0 1 {name=l126 sig_type=std_logic lab=AP0}
C {lab_pin.sym} 720 -200 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {switches scale with the source} 740 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MBP0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l128 sig_type=std_logic lab=AP0}
C {lab_pin.sym} 680 -100 0 0 {name=l129 sig_type=std_logic lab=T0}
C {lab_pin.sym} 720 -70 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -100 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MSN0
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l132 sig_type=std_logic lab=EN}
C {lab_pin.sym} 980 -300 0 0 {name=l133 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 -270 0 1 {name=l134 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 1020 -300 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MGN0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l136 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 980 -200 0 0 {name=l137 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 1020 -170 0 1 {name=l138 sig_type=std_logic lab=AN0}
C {lab_pin.sym} 1020 -200 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MBN0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l140 sig_type=std_logic lab=AN0}
C {lab_pin.sym} 980 -100 0 0 {name=l141 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1020 -70 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MSP1
l=0.5u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l144 sig_type=std_logic lab=EP}
C {lab_pin.sym} 1280 -300 0 0 {name=l145 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 -270 0 1 {name=l146 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1320 -300 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {2 steps} 1340 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=MGP1
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l148 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1280 -200 0 0 {name=l149 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1320 -170 0 1 {name=l150 sig_type=std_logic lab=AP1}
C {lab_pin.sym} 1320 -200 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=MBP1
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l152 sig_type=std_logic lab=AP1}
C {lab_pin.sym} 1280 -100 0 0 {name=l153 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1320 -70 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -100 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MSN1
l=0.5u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l156 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1580 -300 0 0 {name=l157 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 -270 0 1 {name=l158 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 1620 -300 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MGN1
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l160 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 1580 -200 0 0 {name=l161 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 1620 -170 0 1 {name=l162 sig_type=std_logic lab=AN1}
C {lab_pin.sym} 1620 -200 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MBN1
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l164 sig_type=std_logic lab=AN1}
C {lab_pin.sym} 1580 -100 0 0 {name=l165 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1620 -70 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -100 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=MSP2
l=0.5u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=l168 sig_type=std_logic lab=EP}
C {lab_pin.sym} 1880 -300 0 0 {name=l169 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1920 -270 0 1 {name=l170 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1920 -300 0 1 {name=l171 sig_type=std_logic lab=VSS}
T {4 steps} 1940 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -200 0 0 {name=MGP2
l=0.13u
w=2u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l172 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1880 -200 0 0 {name=l173 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1920 -170 0 1 {name=l174 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 1920 -200 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=MBP2
l=0.13u
w=2u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l176 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 1880 -100 0 0 {name=l177 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1920 -70 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -100 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -300 0 0 {name=MSN2
l=0.5u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l180 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2180 -300 0 0 {name=l181 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2220 -270 0 1 {name=l182 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 2220 -300 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MGN2
l=0.13u
w=2u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l184 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 2180 -200 0 0 {name=l185 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 2220 -170 0 1 {name=l186 sig_type=std_logic lab=AN2}
C {lab_pin.sym} 2220 -200 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -100 0 0 {name=MBN2
l=0.13u
w=2u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l188 sig_type=std_logic lab=AN2}
C {lab_pin.sym} 2180 -100 0 0 {name=l189 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 2220 -70 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -100 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -300 0 0 {name=MSP3
l=0.5u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l192 sig_type=std_logic lab=EP}
C {lab_pin.sym} 2480 -300 0 0 {name=l193 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2520 -270 0 1 {name=l194 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 2520 -300 0 1 {name=l195 sig_type=std_logic lab=VSS}
T {8 steps} 2540 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -200 0 0 {name=MGP3
l=0.13u
w=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l196 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 2480 -200 0 0 {name=l197 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2520 -170 0 1 {name=l198 sig_type=std_logic lab=AP3}
C {lab_pin.sym} 2520 -200 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -100 0 0 {name=MBP3
l=0.13u
w=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=l200 sig_type=std_logic lab=AP3}
C {lab_pin.sym} 2480 -100 0 0 {name=l201 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2520 -70 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -100 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=MSN3
l=0.5u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l204 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2780 -300 0 0 {name=l205 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2820 -270 0 1 {name=l206 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 2820 -300 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=MGN3
l=0.13u
w=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l208 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 2780 -200 0 0 {name=l209 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 2820 -170 0 1 {name=l210 sig_type=std_logic lab=AN3}
C {lab_pin.sym} 2820 -200 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=MBN3
l=0.13u
w=2u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l212 sig_type=std_logic lab=AN3}
C {lab_pin.sym} 2780 -100 0 0 {name=l213 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 2820 -70 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -100 0 1 {name=l215 sig_type=std_logic lab=VSS}
