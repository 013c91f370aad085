* Edge flops: E0 on C1, E1 on C1S

.subckt edge_flop E0P E0N E1P E1N C1CKP C1CKN C1SCKP C1SCKN F0P F0N F1P F1N VBN VCC VSS

* E0, captured on the rising edge of C1
x0m E0P E0N C1CKN C1CKP M0P M0N VBN VCC VSS cml_latch
x0s M0P M0N C1CKP C1CKN F0P F0N VBN VCC VSS cml_latch

* E1, captured on the rising edge of C1S
x1m E1P E1N C1SCKN C1SCKP M1P M1N VBN VCC VSS cml_latch
x1s M1P M1N C1SCKP C1SCKN F1P F1N VBN VCC VSS cml_latch

.ends
