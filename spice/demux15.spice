* Five-stage shift register on the rising edge of CK, loaded in parallel on its falling edge through a clock gate

.subckt demux15 DIN CK LOAD Q0 Q1 Q2 Q3 Q4 VDD VSS

* shift clock pair, shared by the five shift flops
* The same two inverters delay the load clock, standing in for the shift flops' clock to Q,
* so the load edge lands near the middle of the shift register's output window at every corner.
XMC1N CKD1 CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMC1P CKD1 CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMC2N CKD2 CKD1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMC2P CKD2 CKD1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* data delay
* Two slow inverters hold DIN back by about 130 ps at tt, 145 ps at slow_cold and 100 ps at
* fast, so that it tracks the shift clock through CKD1 and CKD2. Without them the lane gave the
* shift flops 111 ps of hold at slow_cold against the 150 ps needed, and over 390 ps of setup.
XMDAN DINB DIN VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1
XMDAP DINB DIN VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1
XMDBN DIND DINB VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1
XMDBP DIND DINB VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1

* shift register, S4 holds the oldest bit
* Dynamic flops are enough here because every bit moves on within one clock period.
XS0 DIND CKD2 CKD1 S0 VDD VSS shift_dff
XS1 S0 CKD2 CKD1 S1 VDD VSS shift_dff
XS2 S1 CKD2 CKD1 S2 VDD VSS shift_dff
XS3 S2 CKD2 CKD1 S3 VDD VSS shift_dff
XS4 S3 CKD2 CKD1 S4 VDD VSS shift_dff

* enable latch, transparent while CKD2 is high
XMLAN LOAD CKD2 LATCH VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMLAP LOAD CKD1 LATCH VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMLIN ENB LATCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMLIP ENB LATCH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMLFN ENF ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMLFP ENF ENB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMLHN ENF CKD1 LATCH VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMLHP ENF CKD2 LATCH VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* load clock, rises at the falling edge of CKD2 while the latched LOAD is high
XMGN1 LCK CKD2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMGN2 LCK ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMGP1 GATE CKD2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMGP2 LCK ENB GATE VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1

* load clock complement
XMLCN LCKB LCK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMLCP LCKB LCK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* load register, Qk takes bit k in arrival order and holds it for the whole word
XL0 S4 LCK LCKB Q0 VDD VSS load_dff
XL1 S3 LCK LCKB Q1 VDD VSS load_dff
XL2 S2 LCK LCKB Q2 VDD VSS load_dff
XL3 S1 LCK LCKB Q3 VDD VSS load_dff
XL4 S0 LCK LCKB Q4 VDD VSS load_dff

.ends
