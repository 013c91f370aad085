* CML divide-by-two: master and slave outputs are the two quadrature phases

.subckt div2 CKP CKN IP IN QP QN ICKP ICKN QCKP QCKN VBN VCC VSS ni=10 nq=10

* master changes after CKP falls, slave after CKP rises, so Q lags I by a quarter period
xmaster QN QP CKN CKP IP IN VBN VCC VSS cml_latch
xslave IP IN CKP CKN QP QN VBN VCC VSS cml_latch

* clock-level copies of I
* one emitter carries up to 2 mA, within the 3 mA a finger allows
xqip VCC IP ICKP VSS npn13G2 Nx=1
xqin VCC IN ICKN VSS npn13G2 Nx=1
* ni unit tails: 1 mA drives about eight clock pairs with 30 ps edges
xmip ICKP VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m={ni}
xmin ICKN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m={ni}

* clock-level copies of Q
xqqp VCC QP QCKP VSS npn13G2 Nx=1
xqqn VCC QN QCKN VSS npn13G2 Nx=1
xmqp QCKP VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m={nq}
xmqn QCKN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 m={nq}

.ends
