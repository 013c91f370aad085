* two pairs, a follower and a device of the top cell itself
.subckt top a b c vcc vss
xleft a b c vcc vss pair
xright a b c vcc vss pair
xf a b vcc vss follower
xq0 vcc a b vss npn13G2 Nx=4 m=3 selft=0
.ends
