demux15 bench, 1.25 GHz clock and PRBS7 at 1.25 Gb/s through two cml2cmos
.include $ROOT/spice/demux15.spice

* supplies, one source a block for the currents
VCCCK vcc_ck 0 {vcc}
VCCDATA vcc_data 0 {vcc}
* The CMOS supplies rise in the first nanosecond, as in the lane, because the
* dynamic shift flops leave floating nodes that give no operating point.
VDDCK vdd_ck 0 pwl(0 0 100p 0 500p {vdd})
VDDDATA vdd_data 0 pwl(0 0 100p 0 500p {vdd})
VDDDIV vdd_div 0 pwl(0 0 100p 0 500p {vdd})
VDDDMX vdd_dmx 0 pwl(0 0 100p 0 500p {vdd})

* bias cell, as in the lane, on supplies of its own
VCCBIAS vcc_bias 0 {vcc}
VDDBIAS vdd_bias 0 {vdd}
XBIAS vbn vcc_bias vdd_bias 0 bias

* The lane's other tail devices load VBN with their gates. Of the 773 unit tails' worth in the lane,
* this bench holds 9: the two converters' 4 and the bias cell's 5.
XMVBNLOAD 0 vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=764

* CML clock at collector level, 250 ohm loads, rising mid-bit
VCKP ck_source_p 0 pulse({vcc-0.25} {vcc} 1.37n 60p 60p 340p 800p)
VCKN ck_source_n 0 pulse({vcc} {vcc-0.25} 1.37n 60p 60p 340p 800p)
RCKP ck_source_p ckin_p 250
RCKN ck_source_n ckin_n 250
CCKP ckin_p 0 20f
CCKN ckin_n 0 20f

* CML data, PRBS7 from 1 ns, 60 ps edges
VDATAP data_source_p 0 pwl(
+ 0 {vcc} 6.600n {vcc} 6.660n {vcc-0.25} 11.400n {vcc-0.25} 11.460n {vcc} 12.200n {vcc}
+ 12.260n {vcc-0.25} 16.200n {vcc-0.25} 16.260n {vcc} 17.800n {vcc} 17.860n {vcc-0.25} 21.000n {vcc-0.25}
+ 21.060n {vcc} 21.800n {vcc} 21.860n {vcc-0.25} 22.600n {vcc-0.25} 22.660n {vcc} 23.400n {vcc}
+ 23.460n {vcc-0.25} 25.800n {vcc-0.25} 25.860n {vcc} 29.000n {vcc} 29.060n {vcc-0.25} 30.600n {vcc-0.25}
+ 30.660n {vcc} 31.400n {vcc} 31.460n {vcc-0.25} 33.800n {vcc-0.25} 33.860n {vcc} 34.600n {vcc}
+ 34.660n {vcc-0.25} 35.400n {vcc-0.25} 35.460n {vcc} 37.000n {vcc} 37.060n {vcc-0.25} 38.600n {vcc-0.25}
+ 38.660n {vcc} 41.000n {vcc} 41.060n {vcc-0.25} 41.800n {vcc-0.25} 41.860n {vcc} 42.600n {vcc}
+ 42.660n {vcc-0.25} 43.400n {vcc-0.25} 43.460n {vcc} 44.200n {vcc} 44.260n {vcc-0.25} 45.800n {vcc-0.25}
+ 45.860n {vcc} 49.800n {vcc} 49.860n {vcc-0.25} 50.600n {vcc-0.25} 50.660n {vcc} 51.400n {vcc}
+ 51.460n {vcc-0.25} 54.600n {vcc-0.25} 54.660n {vcc} 57.000n {vcc} 57.060n {vcc-0.25} 59.400n {vcc-0.25}
+ 59.460n {vcc} 60.200n {vcc} 60.260n {vcc-0.25} 61.800n {vcc-0.25} 61.860n {vcc} 62.600n {vcc}
+ 62.660n {vcc-0.25} 64.200n {vcc-0.25} 64.260n {vcc} 65.800n {vcc} 65.860n {vcc-0.25} 66.600n {vcc-0.25}
+ 66.660n {vcc} 68.200n {vcc} 68.260n {vcc-0.25} 69.000n {vcc-0.25} 69.060n {vcc} 69.800n {vcc}
+ 69.860n {vcc-0.25} 70.600n {vcc-0.25} 70.660n {vcc} 72.200n {vcc} 72.260n {vcc-0.25} 73.000n {vcc-0.25}
+ 73.060n {vcc} 76.200n {vcc} 76.260n {vcc-0.25} 77.000n {vcc-0.25} 77.060n {vcc} 78.600n {vcc}
+ 78.660n {vcc-0.25} 81.000n {vcc-0.25} 81.060n {vcc} 82.600n {vcc} 82.660n {vcc-0.25} 83.400n {vcc-0.25}
+ 83.460n {vcc} 84.200n {vcc} 84.260n {vcc-0.25} 85.800n {vcc-0.25} 85.860n {vcc} 86.600n {vcc}
+ 86.660n {vcc-0.25} 87.400n {vcc-0.25} 87.460n {vcc} 89.800n {vcc} 89.860n {vcc-0.25} 90.600n {vcc-0.25}
+ 90.660n {vcc} 93.000n {vcc} 93.060n {vcc-0.25} 94.600n {vcc-0.25} 94.660n {vcc} 96.200n {vcc}
+ 96.260n {vcc-0.25} 97.800n {vcc-0.25} 97.860n {vcc} 98.600n {vcc} 98.660n {vcc-0.25} 99.400n {vcc-0.25}
+ 99.460n {vcc} 100.200n {vcc} 100.260n {vcc-0.25} 101.000n {vcc-0.25} 101.060n {vcc} 101.800n {vcc}
+ 101.860n {vcc-0.25} 102.600n {vcc-0.25} 102.660n {vcc} 108.200n {vcc} 108.260n {vcc-0.25}
+ )

VDATAN data_source_n 0 pwl(
+ 0 {vcc-0.25} 6.600n {vcc-0.25} 6.660n {vcc} 11.400n {vcc} 11.460n {vcc-0.25} 12.200n {vcc-0.25}
+ 12.260n {vcc} 16.200n {vcc} 16.260n {vcc-0.25} 17.800n {vcc-0.25} 17.860n {vcc} 21.000n {vcc}
+ 21.060n {vcc-0.25} 21.800n {vcc-0.25} 21.860n {vcc} 22.600n {vcc} 22.660n {vcc-0.25} 23.400n {vcc-0.25}
+ 23.460n {vcc} 25.800n {vcc} 25.860n {vcc-0.25} 29.000n {vcc-0.25} 29.060n {vcc} 30.600n {vcc}
+ 30.660n {vcc-0.25} 31.400n {vcc-0.25} 31.460n {vcc} 33.800n {vcc} 33.860n {vcc-0.25} 34.600n {vcc-0.25}
+ 34.660n {vcc} 35.400n {vcc} 35.460n {vcc-0.25} 37.000n {vcc-0.25} 37.060n {vcc} 38.600n {vcc}
+ 38.660n {vcc-0.25} 41.000n {vcc-0.25} 41.060n {vcc} 41.800n {vcc} 41.860n {vcc-0.25} 42.600n {vcc-0.25}
+ 42.660n {vcc} 43.400n {vcc} 43.460n {vcc-0.25} 44.200n {vcc-0.25} 44.260n {vcc} 45.800n {vcc}
+ 45.860n {vcc-0.25} 49.800n {vcc-0.25} 49.860n {vcc} 50.600n {vcc} 50.660n {vcc-0.25} 51.400n {vcc-0.25}
+ 51.460n {vcc} 54.600n {vcc} 54.660n {vcc-0.25} 57.000n {vcc-0.25} 57.060n {vcc} 59.400n {vcc}
+ 59.460n {vcc-0.25} 60.200n {vcc-0.25} 60.260n {vcc} 61.800n {vcc} 61.860n {vcc-0.25} 62.600n {vcc-0.25}
+ 62.660n {vcc} 64.200n {vcc} 64.260n {vcc-0.25} 65.800n {vcc-0.25} 65.860n {vcc} 66.600n {vcc}
+ 66.660n {vcc-0.25} 68.200n {vcc-0.25} 68.260n {vcc} 69.000n {vcc} 69.060n {vcc-0.25} 69.800n {vcc-0.25}
+ 69.860n {vcc} 70.600n {vcc} 70.660n {vcc-0.25} 72.200n {vcc-0.25} 72.260n {vcc} 73.000n {vcc}
+ 73.060n {vcc-0.25} 76.200n {vcc-0.25} 76.260n {vcc} 77.000n {vcc} 77.060n {vcc-0.25} 78.600n {vcc-0.25}
+ 78.660n {vcc} 81.000n {vcc} 81.060n {vcc-0.25} 82.600n {vcc-0.25} 82.660n {vcc} 83.400n {vcc}
+ 83.460n {vcc-0.25} 84.200n {vcc-0.25} 84.260n {vcc} 85.800n {vcc} 85.860n {vcc-0.25} 86.600n {vcc-0.25}
+ 86.660n {vcc} 87.400n {vcc} 87.460n {vcc-0.25} 89.800n {vcc-0.25} 89.860n {vcc} 90.600n {vcc}
+ 90.660n {vcc-0.25} 93.000n {vcc-0.25} 93.060n {vcc} 94.600n {vcc} 94.660n {vcc-0.25} 96.200n {vcc-0.25}
+ 96.260n {vcc} 97.800n {vcc} 97.860n {vcc-0.25} 98.600n {vcc-0.25} 98.660n {vcc} 99.400n {vcc}
+ 99.460n {vcc-0.25} 100.200n {vcc-0.25} 100.260n {vcc} 101.000n {vcc} 101.060n {vcc-0.25} 101.800n {vcc-0.25}
+ 101.860n {vcc} 102.600n {vcc} 102.660n {vcc-0.25} 108.200n {vcc-0.25} 108.260n {vcc}
+ )

RDATAP data_source_p din_p 250
RDATAN data_source_n din_n 250
CDATAP din_p 0 20f
CDATAN din_n 0 20f

* converters
XCK ckin_p ckin_n ck vbn vcc_ck vdd_ck 0 cml2cmos
XDATA din_p din_n din vbn vcc_data vdd_data 0 cml2cmos

* divider and demultiplexer
XDIV ck clk250 load vdd_div 0 div5
XDMX din ck load q0 q1 q2 q3 q4 vdd_dmx 0 demux15

* nine more demux15 clock and LOAD pins with their wires, and the logic inputs
CCK ck 0 150f
CLOAD load 0 60f
CDIN din 0 5f
CCLK250 clk250 0 10f
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f
CQ4 q4 0 10f

.option klu

.control
set num_threads=1
set filetype=binary
save ck din xdmx.dind xdmx.lck xdmx.ckd2 load clk250 ckin_p ckin_n xdmx.s0 xdmx.s1 xdmx.s2 xdmx.s3 xdmx.s4 q0 q1 q2 q3 q4 data_source_p vdd_dmx vcc_ck vccck#branch vccdata#branch vddck#branch vdddata#branch vdddiv#branch vdddmx#branch
tran 1p 113n 0 10p

* bits, margins and currents are measured by rxlane.blocks from this file
write demux15.raw
.endc

.end
