* CML master-slave sampler with offset trim on the master

.subckt sampler DP DN CKP CKN QP QN T4 T3 T2 T1 T0 VBN VCC VDD VSS

* master transparent while CKN is high, so the flop captures on the rising edge of CKP
xmaster DP DN CKN CKP MP MN VBN VCC VSS cml_latch
xtrim MP MN T4 T3 T2 T1 T0 VBN VCC VDD VSS trim_dac

xslave MP MN CKP CKN QP QN VBN VCC VSS cml_latch

.ends
