* Receiver lane: pads to 250 Mb/s outputs

.subckt rx_lane RXP RXN CKIP CKIN CKQP CKQN CTLE0 CTLE1 CAL
+ TRIM_D0_4 TRIM_D0_3 TRIM_D0_2 TRIM_D0_1 TRIM_D0_0
+ TRIM_D1_4 TRIM_D1_3 TRIM_D1_2 TRIM_D1_1 TRIM_D1_0
+ TRIM_E0_4 TRIM_E0_3 TRIM_E0_2 TRIM_E0_1 TRIM_E0_0
+ TRIM_E1_4 TRIM_E1_3 TRIM_E1_2 TRIM_E1_1 TRIM_E1_0
+ PID_TH0 PID_TH1 PID_TH2 PID_TH3 PID_TH4 PID_TH5 PID_TH6 PID_TH7 PID_TH8 PID_TH9 PID_TH10 PID_TH11 PID_TH12 PID_TH13 PID_TH14 PID_POLI PID_POLQ
+ PIE_TH0 PIE_TH1 PIE_TH2 PIE_TH3 PIE_TH4 PIE_TH5 PIE_TH6 PIE_TH7 PIE_TH8 PIE_TH9 PIE_TH10 PIE_TH11 PIE_TH12 PIE_TH13 PIE_TH14 PIE_POLI PIE_POLQ
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 D36 D37 D38 D39
+ E0 E1 E2 E3 E4 E5 E6 E7 E8 E9
+ CLK250 VCC VDD VSS

* bias, beside the samplers in the middle of the strip
xbias VBN VCC VDD VSS bias

* VCC decoupling, a band of MIM along the strip, 103 pF at typical on 68,600 um2
xdecap VCC VSS cap_cmim w=70e-6 l=70e-6 m=14

* pads, termination and equaliser
xpadp RXP VCC VSS rx_pad
xpadn RXN VCC VSS rx_pad
xterm RXP RXN VTERM VCC VSS rx_term
xctle1 RXP RXN CTP CTN CTLE0 CAL VTERM VBN_FRONT VCC VDD VSS ctle1
xctle2 CTP CTN SP SN CTLE1 VBN_FRONT VCC VDD VSS ctle2

* rotator
xckinbufi CKIP CKIN IIP IIN VBN_FRONT VCC VSS ck_inbuf
xckinbufq CKQP CKQN IQP IQN VBN_FRONT VCC VSS ck_inbuf
xpidata IIP IIN IQP IQN PID_TH0 PID_TH1 PID_TH2 PID_TH3 PID_TH4 PID_TH5 PID_TH6 PID_TH7 PID_TH8 PID_TH9 PID_TH10 PID_TH11 PID_TH12 PID_TH13 PID_TH14 PID_POLI PID_POLQ DPIP DPIN VBN_FRONT VCC VDD VSS pi
xpiedge IIP IIN IQP IQN PIE_TH0 PIE_TH1 PIE_TH2 PIE_TH3 PIE_TH4 PIE_TH5 PIE_TH6 PIE_TH7 PIE_TH8 PIE_TH9 PIE_TH10 PIE_TH11 PIE_TH12 PIE_TH13 PIE_TH14 PIE_POLI PIE_POLQ EPIP EPIN VBN_FRONT VCC VDD VSS pi
xbufdata DPIP DPIN DCKP DCKN VBN_FRONT VCC VSS clk_buf
xbufedge EPIP EPIN ECKP ECKN VBN_FRONT VCC VSS clk_buf

* samplers, D1 and E1 on the inverted clocks
xsampd0 SP SN DCKP DCKN S0P S0N TRIM_D0_4 TRIM_D0_3 TRIM_D0_2 TRIM_D0_1 TRIM_D0_0 VBN VCC VDD VSS sampler
xsampd1 SP SN DCKN DCKP S1P S1N TRIM_D1_4 TRIM_D1_3 TRIM_D1_2 TRIM_D1_1 TRIM_D1_0 VBN VCC VDD VSS sampler
xsampe0 SP SN ECKP ECKN T0P T0N TRIM_E0_4 TRIM_E0_3 TRIM_E0_2 TRIM_E0_1 TRIM_E0_0 VBN VCC VDD VSS sampler
xsampe1 SP SN ECKN ECKP T1P T1N TRIM_E1_4 TRIM_E1_3 TRIM_E1_2 TRIM_E1_1 TRIM_E1_0 VBN VCC VDD VSS sampler

* dividers, I2 and Q2 at 2.5 GHz, C1 at 1.25 GHz
xdivide2 DCKP DCKN I2P I2N Q2P Q2N I2CKP I2CKN Q2CKP Q2CKN VBN_BACK VCC VSS div2
* C1's followers drive twelve clock pairs, the unused quadrature copy only a bleed
xdivide4 I2CKP I2CKN C1P C1N C1QP C1QN C1CKP C1CKN C1QCKP C1QCKN VBN_BACK VCC VSS div2 ni=10 nq=1

* C1S, C1 retimed on Q2
xretime C1P C1N Q2CKP Q2CKN C1SP C1SN C1SCKP C1SCKN VBN_BACK VCC VSS retime

* edge flops, E1 on C1S
xedge T0P T0N T1P T1N C1CKP C1CKN C1SCKP C1SCKN F0P F0N F1P F1N VBN_BACK VCC VSS edge_flop

* data demultiplexers, D1 a quarter of the 2.5 GHz period later
xdemuxd0 S0P S0N I2CKP I2CKN C1CKP C1CKN A0P A0N A1P A1N A2P A2N A3P A3N VBN_BACK VCC VSS demux14
xdemuxd1 S1P S1N Q2CKP Q2CKN C1SCKP C1SCKN B0P B0N B1P B1N B2P B2N B3P B3N VBN_BACK VCC VSS demux14

* CMOS clock, rising at the falling edge of C1 so the shift registers sample mid-bit
xconvclock C1N C1P CK125 VBN_BACK VCC VDD VSS cml2cmos
xdivide5 CK125 CLK250 LOAD VDD VSS div5

* data and edge converters
xconva0 A0P A0N A0 VBN_BACK VCC VDD VSS cml2cmos
xconva1 A1P A1N A1 VBN_BACK VCC VDD VSS cml2cmos
xconva2 A2P A2N A2 VBN_BACK VCC VDD VSS cml2cmos
xconva3 A3P A3N A3 VBN_BACK VCC VDD VSS cml2cmos
xconvb0 B0P B0N B0 VBN_BACK VCC VDD VSS cml2cmos
xconvb1 B1P B1N B1 VBN_BACK VCC VDD VSS cml2cmos
xconvb2 B2P B2N B2 VBN_BACK VCC VDD VSS cml2cmos
xconvb3 B3P B3N B3 VBN_BACK VCC VDD VSS cml2cmos
xconvf0 F0P F0N F0 VBN_BACK VCC VDD VSS cml2cmos
xconvf1 F1P F1N F1 VBN_BACK VCC VDD VSS cml2cmos

* 1:5 demultiplexers, D and E in the order of the datasheet's table
xdemuxa0 A0 CK125 LOAD D0 D1 D2 D3 D4 VDD VSS demux15
xdemuxa1 A1 CK125 LOAD D5 D6 D7 D8 D9 VDD VSS demux15
xdemuxa2 A2 CK125 LOAD D10 D11 D12 D13 D14 VDD VSS demux15
xdemuxa3 A3 CK125 LOAD D15 D16 D17 D18 D19 VDD VSS demux15
xdemuxb0 B0 CK125 LOAD D20 D21 D22 D23 D24 VDD VSS demux15
xdemuxb1 B1 CK125 LOAD D25 D26 D27 D28 D29 VDD VSS demux15
xdemuxb2 B2 CK125 LOAD D30 D31 D32 D33 D34 VDD VSS demux15
xdemuxb3 B3 CK125 LOAD D35 D36 D37 D38 D39 VDD VSS demux15
xdemuxf0 F0 CK125 LOAD E0 E1 E2 E3 E4 VDD VSS demux15
xdemuxf1 F1 CK125 LOAD E5 E6 E7 E8 E9 VDD VSS demux15

* wire estimates from the floorplan sketch, 0.2 fF/um
cwiresp SP VSS 60f
cwiresn SN VSS 60f
cwiredckp DCKP VSS 50f
cwiredckn DCKN VSS 50f
cwireeckp ECKP VSS 30f
cwireeckn ECKN VSS 30f
cwirec1p C1CKP VSS 30f
cwirec1n C1CKN VSS 30f
cwirec1sp C1SCKP VSS 30f
cwirec1sn C1SCKN VSS 30f
cwireck125 CK125 VSS 150f
cwireload LOAD VSS 60f
cwirea0p A0P VSS 30f
cwirea0n A0N VSS 30f
cwirea1p A1P VSS 30f
cwirea1n A1N VSS 30f
cwirea2p A2P VSS 30f
cwirea2n A2N VSS 30f
cwirea3p A3P VSS 30f
cwirea3n A3N VSS 30f
cwireb0p B0P VSS 30f
cwireb0n B0N VSS 30f
cwireb1p B1P VSS 30f
cwireb1n B1N VSS 30f
cwireb2p B2P VSS 30f
cwireb2n B2N VSS 30f
cwireb3p B3P VSS 30f
cwireb3n B3N VSS 30f
cwiref0p F0P VSS 30f
cwiref0n F0N VSS 30f
cwiref1p F1P VSS 30f
cwiref1n F1N VSS 30f
cwirectp CTP VSS 5f
cwirectn CTN VSS 5f
cwires0p S0P VSS 30f
cwires0n S0N VSS 30f
cwires1p S1P VSS 30f
cwires1n S1N VSS 30f
cwiret0p T0P VSS 30f
cwiret0n T0N VSS 30f
cwiret1p T1P VSS 30f
cwiret1n T1N VSS 30f
cwirei2p I2CKP VSS 20f
cwirei2n I2CKN VSS 20f
cwireq2p Q2CKP VSS 20f
cwireq2n Q2CKN VSS 20f

* VBN from the bias cell to each end of the strip, 300 um of 1 um Metal3 at 88 mohm/sq
rwirevbnfront VBN VBN_FRONT 26
rwirevbnback VBN VBN_BACK 26

.ends rx_lane
