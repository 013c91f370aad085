v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -520 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -480 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=PEAK}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=CAL}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=VTERM}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=VBN}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=VCC}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RLP w=2u l=1.79u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 -570 0 0 {name=l2 sig_type=std_logic lab=OUTP}
T {267 ohm, 0.4 V drop sets the input level of ctle2} -40 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=RLN w=2u l=1.79u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -630 0 0 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 200 -570 0 0 {name=l4 sig_type=std_logic lab=OUTN}
C {symbols/npn13G2.sym} 0 -400 0 0 {name=QINPA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -430 2 0 {name=l5 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 -400 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -370 2 0 {name=l7 sig_type=std_logic lab=EP}
C {lab_pin.sym} 20 -400 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {one of four, one mismatch draw each} -40 -350 0 0 0.2 0.2 {}
C {symbols/npn13G2.sym} 200 -400 0 0 {name=QINPB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -430 2 0 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 -400 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -370 2 0 {name=l11 sig_type=std_logic lab=EP}
C {lab_pin.sym} 220 -400 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 400 -400 0 0 {name=QINPC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -430 2 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 -400 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 -370 2 0 {name=l15 sig_type=std_logic lab=EP}
C {lab_pin.sym} 420 -400 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 600 -400 0 0 {name=QINPD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -430 2 0 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 580 -400 0 0 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 -370 2 0 {name=l19 sig_type=std_logic lab=EP}
C {lab_pin.sym} 620 -400 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 0 -200 0 0 {name=QINNA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 2 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 -200 0 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 -170 2 0 {name=l23 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -200 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 200 -200 0 0 {name=QINNB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 2 0 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 -200 0 0 {name=l26 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -170 2 0 {name=l27 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 -200 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 400 -200 0 0 {name=QINNC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -230 2 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 -200 0 0 {name=l30 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 -170 2 0 {name=l31 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 -200 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 600 -200 0 0 {name=QINND model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 2 0 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 -200 0 0 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -170 2 0 {name=l35 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 -200 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RE w=2u l=3.59u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l37 sig_type=std_logic lab=EP}
C {lab_pin.sym} 0 30 0 0 {name=l38 sig_type=std_logic lab=EN}
T {500 ohm, unity gain and linear past 800 mVppd} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CFIXP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l39 sig_type=std_logic lab=EP}
C {lab_pin.sym} 200 30 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {152 fF, half of the code 0 peaking} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CFIXN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l41 sig_type=std_logic lab=EN}
C {lab_pin.sym} 400 30 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CPKP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l43 sig_type=std_logic lab=EP}
C {lab_pin.sym} 600 30 0 0 {name=l44 sig_type=std_logic lab=SWP}
T {152 fF, about 4 dB more at 5 GHz} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CPKN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l45 sig_type=std_logic lab=EN}
C {lab_pin.sym} 800 30 0 0 {name=l46 sig_type=std_logic lab=SWN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MPKP l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 2 0 {name=l47 sig_type=std_logic lab=SWP}
C {lab_pin.sym} 580 200 0 0 {name=l48 sig_type=std_logic lab=PEAK}
C {lab_pin.sym} 620 230 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {source at VSS so a 1.2 V gate turns it on} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MPKN l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 2 0 {name=l51 sig_type=std_logic lab=SWN}
C {lab_pin.sym} 780 200 0 0 {name=l52 sig_type=std_logic lab=PEAK}
C {lab_pin.sym} 820 230 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 0 400 0 0 {name=QTWPA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 2 0 {name=l55 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 400 0 0 {name=l56 sig_type=std_logic lab=VTERM}
C {lab_pin.sym} 20 430 2 0 {name=l57 sig_type=std_logic lab=ETP}
C {lab_pin.sym} 20 400 2 0 {name=l58 sig_type=std_logic lab=VSS}
T {twin pair, bases on VTERM} -40 450 0 0 0.2 0.2 {}
C {symbols/npn13G2.sym} 200 400 0 0 {name=QTWPB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 370 2 0 {name=l59 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 180 400 0 0 {name=l60 sig_type=std_logic lab=VTERM}
C {lab_pin.sym} 220 430 2 0 {name=l61 sig_type=std_logic lab=ETP}
C {lab_pin.sym} 220 400 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 400 400 0 0 {name=QTWPC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 2 0 {name=l63 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 400 0 0 {name=l64 sig_type=std_logic lab=VTERM}
C {lab_pin.sym} 420 430 2 0 {name=l65 sig_type=std_logic lab=ETP}
C {lab_pin.sym} 420 400 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 600 400 0 0 {name=QTWPD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 370 2 0 {name=l67 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 580 400 0 0 {name=l68 sig_type=std_logic lab=VTERM}
C {lab_pin.sym} 620 430 2 0 {name=l69 sig_type=std_logic lab=ETP}
C {lab_pin.sym} 620 400 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 0 600 0 0 {name=QTWNA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 2 0 {name=l71 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 600 0 0 {name=l72 sig_type=std_logic lab=VTERM}
C {lab_pin.sym} 20 630 2 0 {name=l73 sig_type=std_logic lab=ETN}
C {lab_pin.sym} 20 600 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 200 600 0 0 {name=QTWNB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 570 2 0 {name=l75 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 600 0 0 {name=l76 sig_type=std_logic lab=VTERM}
C {lab_pin.sym} 220 630 2 0 {name=l77 sig_type=std_logic lab=ETN}
C {lab_pin.sym} 220 600 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 400 600 0 0 {name=QTWNC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 570 2 0 {name=l79 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 600 0 0 {name=l80 sig_type=std_logic lab=VTERM}
C {lab_pin.sym} 420 630 2 0 {name=l81 sig_type=std_logic lab=ETN}
C {lab_pin.sym} 420 600 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 600 600 0 0 {name=QTWND model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 570 2 0 {name=l83 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 600 0 0 {name=l84 sig_type=std_logic lab=VTERM}
C {lab_pin.sym} 620 630 2 0 {name=l85 sig_type=std_logic lab=ETN}
C {lab_pin.sym} 620 600 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RETW w=2u l=3.59u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l87 sig_type=std_logic lab=ETP}
C {lab_pin.sym} 0 830 0 0 {name=l88 sig_type=std_logic lab=ETN}
T {copy of RE} -40 850 0 0 0.2 0.2 {}
C {symbols/npn13G2.sym} 0 1000 0 0 {name=QSMP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 970 2 0 {name=l89 sig_type=std_logic lab=EP}
C {lab_pin.sym} -20 1000 0 0 {name=l90 sig_type=std_logic lab=MAINSEL}
C {lab_pin.sym} 20 1030 2 0 {name=l91 sig_type=std_logic lab=TP}
C {lab_pin.sym} 20 1000 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {steers the tail to the main pair} -40 1050 0 0 0.2 0.2 {}
C {symbols/npn13G2.sym} 200 1000 0 0 {name=QSTP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 970 2 0 {name=l93 sig_type=std_logic lab=ETP}
C {lab_pin.sym} 180 1000 0 0 {name=l94 sig_type=std_logic lab=TWINSEL}
C {lab_pin.sym} 220 1030 2 0 {name=l95 sig_type=std_logic lab=TP}
C {lab_pin.sym} 220 1000 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {steers the tail to the twin pair} 160 1050 0 0 0.2 0.2 {}
C {symbols/npn13G2.sym} 400 1000 0 0 {name=QSMN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 970 2 0 {name=l97 sig_type=std_logic lab=EN}
C {lab_pin.sym} 380 1000 0 0 {name=l98 sig_type=std_logic lab=MAINSEL}
C {lab_pin.sym} 420 1030 2 0 {name=l99 sig_type=std_logic lab=TN}
C {lab_pin.sym} 420 1000 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {symbols/npn13G2.sym} 600 1000 0 0 {name=QSTN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 970 2 0 {name=l101 sig_type=std_logic lab=ETN}
C {lab_pin.sym} 580 1000 0 0 {name=l102 sig_type=std_logic lab=TWINSEL}
C {lab_pin.sym} 620 1030 2 0 {name=l103 sig_type=std_logic lab=TN}
C {lab_pin.sym} 620 1000 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MTAILP l=0.5u w=4u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 2 0 {name=l105 sig_type=std_logic lab=TP}
C {lab_pin.sym} -20 1200 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1230 2 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {15 units, 1.5 mA} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MTAILN l=0.5u w=4u ng=1 m=15 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 2 0 {name=l109 sig_type=std_logic lab=TN}
C {lab_pin.sym} 180 1200 0 0 {name=l110 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 1230 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RMTOP w=1u l=61.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l113 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 1430 0 0 {name=l114 sig_type=std_logic lab=MAINSEL}
T {16k, select high at 0.58 VCC, low at 0.42 VCC} -40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1400 0 0 {name=RMMID w=1u l=44.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1370 0 0 {name=l115 sig_type=std_logic lab=MAINSEL}
C {lab_pin.sym} 200 1430 0 0 {name=l116 sig_type=std_logic lab=MAINLOW}
T {11.6k} 160 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=RMBOT w=1u l=40.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1370 0 0 {name=l117 sig_type=std_logic lab=MAINLOW}
C {lab_pin.sym} 400 1430 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {10.5k, holds the switch drain under 0.8 V} 360 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MMSEL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 2 0 {name=l119 sig_type=std_logic lab=MAINLOW}
C {lab_pin.sym} 580 1400 0 0 {name=l120 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 620 1430 2 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1400 2 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RTTOP w=1u l=61.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l123 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 1630 0 0 {name=l124 sig_type=std_logic lab=TWINSEL}
T {16k} -40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1600 0 0 {name=RTMID w=1u l=44.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1570 0 0 {name=l125 sig_type=std_logic lab=TWINSEL}
C {lab_pin.sym} 200 1630 0 0 {name=l126 sig_type=std_logic lab=TWINLOW}
T {11.6k} 160 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1600 0 0 {name=RTBOT w=1u l=40.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1570 0 0 {name=l127 sig_type=std_logic lab=TWINLOW}
C {lab_pin.sym} 400 1630 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {10.5k} 360 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MTSEL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 2 0 {name=l129 sig_type=std_logic lab=TWINLOW}
C {lab_pin.sym} 580 1600 0 0 {name=l130 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 620 1630 2 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1600 2 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 2 0 {name=l133 sig_type=std_logic lab=CALB}
C {lab_pin.sym} -20 1800 0 0 {name=l134 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 1770 2 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1800 2 0 {name=l136 sig_type=std_logic lab=VDD}
T {CAL inverter} -40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 2 0 {name=l137 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 180 1800 0 0 {name=l138 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 220 1830 2 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1800 2 0 {name=l140 sig_type=std_logic lab=VSS}
