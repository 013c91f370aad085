* CML divide-by-two: master and slave outputs are the two quadrature phases

.subckt div2 CKP CKN IP IN QP QN ICKP ICKN QCKP QCKN VBN VCC VSS ni=10 nq=10

* master changes after CKP falls, slave after CKP rises, so Q lags I by a quarter period
xmaster QN QP CKN CKP IP IN VBN VCC VSS cml_latch
xslave IP IN CKP CKN QP QN VBN VCC VSS cml_latch

* clock-level copies of I
* one emitter carries up to 2 mA, within the 3 mA a finger allows
xqip VCC IP ICKP VSS npn13G2 Nx=1 selft=0
xqin VCC IN ICKN VSS npn13G2 Nx=1 selft=0
* 0.7 V across the drop resistor keeps each sink drain near 0.8 V at tt. The drop follows the
* PTAT tail current, and with 1 V the sinks fell to 0.25 V at slow_cold, while the follower's
* highest level at VCC 2.625 V needs at least 0.45 V of drop to hold the sink under 1.32 V.
xrip ICKP SINKIP VSS rppd w=2e-6 l={(7000/ni - 35)*2.006e-6/260} m=1 b=0
xrin ICKN SINKIN VSS rppd w=2e-6 l={(7000/ni - 35)*2.006e-6/260} m=1 b=0
* ni unit tails: 1 mA drives about eight clock pairs with 30 ps edges
xmip SINKIP VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m={ni}
xmin SINKIN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m={ni}

* clock-level copies of Q
xqqp VCC QP QCKP VSS npn13G2 Nx=1 selft=0
xqqn VCC QN QCKN VSS npn13G2 Nx=1 selft=0
xrqp QCKP SINKQP VSS rppd w=2e-6 l={(7000/nq - 35)*2.006e-6/260} m=1 b=0
xrqn QCKN SINKQN VSS rppd w=2e-6 l={(7000/nq - 35)*2.006e-6/260} m=1 b=0
xmqp SINKQP VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m={nq}
xmqn SINKQN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m={nq}

.ends
