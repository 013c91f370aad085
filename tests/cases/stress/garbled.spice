* the inverter instance misses its ground
.subckt inverter a y vdd vss
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends

.subckt top in out vdd vss
xinv in out vdd inverter
.ends
