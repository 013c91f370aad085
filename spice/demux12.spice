* CML 1:2 demultiplexer, both outputs change on the rising edge of CKP

.subckt demux12 DP DN CKP CKN AP AN BP BN VBN VCC VSS ntail=10

* A, the bit at the rising edge of CKP
xa1 DP DN CKN CKP A1P A1N VBN VCC VSS cml_latch ntail={ntail}
xa2 A1P A1N CKP CKN AP AN VBN VCC VSS cml_latch ntail={ntail}

* B, the bit half a clock earlier, at the falling edge
* The third latch holds B until the next rising edge, so A and B change together.
xb1 DP DN CKP CKN B1P B1N VBN VCC VSS cml_latch ntail={ntail}
xb2 B1P B1N CKN CKP B2P B2N VBN VCC VSS cml_latch ntail={ntail}
xb3 B2P B2N CKP CKN BP BN VBN VCC VSS cml_latch ntail={ntail}

.ends
