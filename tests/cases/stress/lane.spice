* a CML stage into an lv inverter, on the kit's device names
.subckt stage inp inn outp outn tail vcc vss
xqa outn inp tail vss npn13G2 Nx=1 selft=0
xqb outp inn tail vss npn13G2 Nx=1 selft=0
xrl vcc outp vss rppd w=2e-6 l={(10000/2 - 35)*2.006e-6/260} m=1 b=0
xmt tail bias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
.ends

.subckt inverter a y vdd vss
xmn y a vss vss sg13_lv_nmos
+ w=1u l=0.13u ng=1 m=1
xmp y a vdd vdd sg13_lv_pmos w = 2u l=0.13u ng=1 m=1
cw y 0 5f
.ends

.subckt top inp inn out vcc vdd vss
xfirst inp inn mp mn t1 vcc vss stage
xinv mp out vdd gnd inverter
.ends
