* CML 1:4 demultiplexer from 5 Gb/s to four 1.25 Gb/s streams

* O0 to O3 are the bits in the order they arrived. All four change on the rising edge of CK1P.
.subckt demux14 DP DN CK2P CK2N CK1P CK1N O0P O0N O1P O1N O2P O2N O3P O3N VBN VCC VSS

xfirst DP DN CK2P CK2N AP AN BP BN VBN VCC VSS demux12 ntail=10

* 1.25 GHz stages run at half the tail current
xeven BP BN CK1P CK1N O2P O2N O0P O0N VBN VCC VSS demux12 ntail=5
xodd AP AN CK1P CK1N O3P O3N O1P O1N VBN VCC VSS demux12 ntail=5

.ends
