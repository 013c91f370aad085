v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=PAD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VCC}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/bondpad.sym} 0 -100 0 0 {name=PAD1 model=bondpad spiceprefix=X size=80u shape=0 padtype=0}
C {lab_pin.sym} 0 -60 0 0 {name=l1 sig_type=std_logic lab=PAD}
T {kit bondpad, its model is empty} -40 -50 0 0 0.2 0.2 {}
C {capa.sym} 200 -100 0 0 {name=CPAD m=1 value=200f}
C {lab_pin.sym} 200 -130 0 0 {name=l2 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 200 -70 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {estimated pad parasitic, not a device} 160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 400 -100 0 0 {name=DUP model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l4 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 400 -70 0 0 {name=l5 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 370 -100 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {ESD to VCC} 360 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 600 -100 0 0 {name=DDOWN model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 570 -100 0 0 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 600 -130 0 0 {name=l8 sig_type=std_logic lab=PAD}
C {lab_pin.sym} 600 -70 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {ESD to VSS} 560 -50 0 0 0.2 0.2 {}
