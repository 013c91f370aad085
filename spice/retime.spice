* C1S: the 1.25 GHz clock C1 retimed on Q2, for the D1 demultiplexer's second level and the E1 flop

.subckt retime C1P C1N Q2CKP Q2CKN C1SP C1SN C1SCKP C1SCKN VBN VCC VSS

* C1 passed while Q2 is low
* E1 and D1's first level change a quarter of the 2.5 GHz period after E0 and D0, and every
* C1 edge lies on the divider's 200 ps grid, so this latch moves the edge by one Q2 half period.
xlatch C1P C1N Q2CKN Q2CKP C1SP C1SN VBN VCC VSS cml_latch

* clock-level copies for twelve clock pairs at 1.25 GHz
xqp VCC C1SP C1SCKP VSS npn13G2 Nx=1 selft=0
xqn VCC C1SN C1SCKN VSS npn13G2 Nx=1 selft=0
* 1 kohm keeps the sink drains near 0.5 V, and under 1.32 V at VCC 2.625 V
xrp C1SCKP SINKP VSS rppd w=2e-6 l=7.445e-6 m=1 b=0
xrn C1SCKN SINKN VSS rppd w=2e-6 l=7.445e-6 m=1 b=0
xmp SINKP VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=10
xmn SINKN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=10

.ends
