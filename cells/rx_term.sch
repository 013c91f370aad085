v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -520 0 0 {name=p3 lab=VTERM}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=VCC}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RTP w=8u l=1.27u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=VTERM}
T {50 ohm, wide for 4 mA of peak line current} -40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RTN w=8u l=1.27u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l3 sig_type=std_logic lab=INN}
C {lab_pin.sym} 200 -70 0 0 {name=l4 sig_type=std_logic lab=VTERM}
T {50 ohm} 160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RUP w=1u l=9.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 400 -70 0 0 {name=l6 sig_type=std_logic lab=VTERM}
T {2.5k, VTERM 0.5 V below VCC} 360 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RDOWN w=1u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=l7 sig_type=std_logic lab=VTERM}
C {lab_pin.sym} 600 -70 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {10k, 0.2 mA in the divider} 560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CBYP model=cap_cmim w=40u l=40u m=2 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l9 sig_type=std_logic lab=VTERM}
C {lab_pin.sym} 800 -70 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {4.8 pF common-mode return} 760 -50 0 0 0.2 0.2 {}
