* termination power-up: VTERM charging the two 100 nF coupling capacitors

* supply rises in 1 us, the far-end driver rests at zero through its 50 ohm
vvcc vcc 0 pwl(0 0 1u {vcc})
rtxp txp 0 50
rtxn txn 0 50
ccoupp txp rxp 100n
ccoupn txn rxn 100n

xpadp rxp vcc 0 rx_pad
xpadn rxn vcc 0 rx_pad
xterm rxp rxn vterm vcc 0 rx_term

.option klu

.control
set num_threads=1
tran 1u 6m 0 5u uic
let final = v(rxp)[length(v(rxp)) - 1]
meas tran vterm_final find v(vterm) at=6m
meas tran rxp_final find v(rxp) at=6m
let target = final - 0.05
meas tran settle when v(rxp)=$&target rise=1
let settle_ms = settle * 1e3
print settle_ms
print vterm_final
.endc
.end
