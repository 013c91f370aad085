* receiver lane
.control
op
tran 1p 4.1500e-08 0 5p
write lane.raw v(d0)
.endc
.end
