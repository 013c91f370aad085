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
C {ipin.sym} -400 -400 0 0 {name=p6 lab=VBN}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VCC}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RLP w=2u l=1.04u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 -570 0 0 {name=l2 sig_type=std_logic lab=OUTP}
T {170 ohm, outputs 0.3 V below VCC into 120 fF} -40 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=RLN w=2u l=1.04u model=rppd body=VSS spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RE w=2u l=1.89u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l37 sig_type=std_logic lab=EP}
C {lab_pin.sym} 0 30 0 0 {name=l38 sig_type=std_logic lab=EN}
T {280 ohm, unity gain into the sampler bus} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CFIXP model=cap_cmim w=9.5u l=9.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l39 sig_type=std_logic lab=EP}
C {lab_pin.sym} 200 30 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {139 fF, half of the code 0 peaking} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CFIXN model=cap_cmim w=9.5u l=9.5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l41 sig_type=std_logic lab=EN}
C {lab_pin.sym} 400 30 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CPKP model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l43 sig_type=std_logic lab=EP}
C {lab_pin.sym} 600 30 0 0 {name=l44 sig_type=std_logic lab=SWP}
T {341 fF, about 4 dB more at 5 GHz} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CPKN model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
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
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RDROPP w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l55 sig_type=std_logic lab=EP}
C {lab_pin.sym} 0 430 0 0 {name=l56 sig_type=std_logic lab=TP}
T {drops 0.4 V, keeps the tail drain under 1.32 V} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RDROPN w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l57 sig_type=std_logic lab=EN}
C {lab_pin.sym} 200 430 0 0 {name=l58 sig_type=std_logic lab=TN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MTAILP l=0.5u w=4u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l59 sig_type=std_logic lab=TP}
C {lab_pin.sym} -20 600 0 0 {name=l60 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 630 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 2 0 {name=l62 sig_type=std_logic lab=VSS}
T {17 units, 1.7 mA} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MTAILN l=0.5u w=4u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 2 0 {name=l63 sig_type=std_logic lab=TN}
C {lab_pin.sym} 180 600 0 0 {name=l64 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 630 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 2 0 {name=l66 sig_type=std_logic lab=VSS}
