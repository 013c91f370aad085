* a follower and a model name that only starts like the device
.subckt follower in out vcc vss
xq vcc in out vss npn13G2 Nx=1 selft=0
xd vcc in out vss npn13G2_like Nx=1
.ends
