* Edge flops: E0 on C1, E1 on C1S, which is C1 retimed by a quarter of the 2.5 GHz clock

.subckt edge_flop E0P E0N E1P E1N C1P C1N C1CKP C1CKN Q2CKP Q2CKN F0P F0N F1P F1N VBN VCC VSS

* E0, captured on the rising edge of C1
x0m E0P E0N C1CKN C1CKP M0P M0N VBN VCC VSS cml_latch
x0s M0P M0N C1CKP C1CKN F0P F0N VBN VCC VSS cml_latch

* C1S, C1 passed while Q2 is low
* E1 changes 100 ps after E0, and every C1 edge lies on the 200 ps grid of the divider,
* so this latch moves the edge by one Q2 half period instead.
xshift C1P C1N Q2CKN Q2CKP SP SN VBN VCC VSS cml_latch ntail=5

* clock-level copies of C1S for the two clock pairs of the E1 flop
xqsp VCC SP SCKP VSS npn13G2 Nx=1
xqsn VCC SN SCKN VSS npn13G2 Nx=1
* 0.5 mA each for two clock pairs
xmsp SCKP VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=5
xmsn SCKN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=5

* E1, captured on the rising edge of C1S
x1m E1P E1N SCKN SCKP M1P M1N VBN VCC VSS cml_latch
x1s M1P M1N SCKP SCKN F1P F1N VBN VCC VSS cml_latch

.ends
