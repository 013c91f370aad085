* two pairs, one device of each left with the kit's self-heating
.subckt pair cp cn ep vcc vss
XQ1 cp b1 ep vss npn13G2 Nx=1 selft=0
XQ2 cn b2 ep vss
+ npn13G2 Nx=1
XQ3 cp b3 ep vss npn13G2l nx=2 selft = 1
XQ4 cn b4 ep vss npn13g2 selft=0.0
XR1 cp vcc rppd w=1u l=2u
* XQ5 cp b5 ep vss npn13G2 Nx=1
.ends
