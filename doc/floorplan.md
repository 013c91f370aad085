# Floorplan sketch and wire loads

Nothing is drawn yet except what the kit gives, so the wire loads in the schematics come from this sketch. We place the lane as a strip about 600 um long between the pad pair and the logic, with the fast CML at the pad end and the CMOS back end at the logic end. Wires are Metal2 to Metal4 at minimum width, which we take as 0.2 fF/um to everything around them, about twice the plate value to account for neighbours. The bias cell sits beside the samplers, and VBN runs from it to the front end and to the back end on Metal3 at the kit's typical 88 mohm/sq. Its resistance only filters what the tails couple onto VBN, because the tail gates draw no current.

```
 pads   term  ctle1 ctle2 | samplers D0 D1 E0 E1 | dividers, demux14 x2, edge flops | cml2cmos x11 | demux15 x10, div5 | logic
 RXP/N  ----- 60 um ----- | 4 x 40 um bus        | 150 um                           | 60 um        | 200 um           |
        clock inputs --- ck_inbuf x2 --- pi x2 --- clk_buf x2 --- 150 um to the samplers and div2
```

VCC is decoupled on the die by a band of the kit's MIM capacitor (cap_cmim) along the strip, 14 plates of 70 by 70 um, which is 68,600 um2 of capacitor, a band about 115 um wide beside the 600 um strip before spacing. It gives 103 pF at typical and 93 to 113 pF over the corners, with about 4 mohm in series, and it sits in rx_lane, so every lane deck carries it. VDD has no decoupling yet, because every bench holds VDD at the die with an ideal source.

| Net | Length | Estimate | Where it is drawn |
|---|---|---|---|
| pad parasitic | | 200 fF | rx_pad, beside the kit's empty bondpad |
| ctle2 output bus to four samplers | 300 um | 60 fF a side | rx_lane |
| data clock DCK to four samplers and div2 | 250 um | 50 fF a side | rx_lane |
| edge clock ECK to two samplers | 150 um | 30 fF a side | rx_lane |
| C1 and C1S to the second demux levels and edge flops | 150 um | 30 fF a side | rx_lane |
| demux14 and edge-flop outputs to cml2cmos | 150 um | 30 fF a side | rx_lane |
| ctle1 output CTP and CTN to ctle2 | 25 um | 5 fF a side | rx_lane |
| sampler outputs to demux14 and the edge flops | 150 um | 30 fF a side | rx_lane |
| I2CK and Q2CK from div2 to demux14, the second div2 and retime | 100 um | 20 fF a side | rx_lane |
| VBN from the bias cell to each end of the strip | 300 um of 1 um Metal3 | 26 ohm to each half | rx_lane |
| converted 1.25 GHz clock to ten demux15 and div5 | 750 um | 150 fF | rx_lane |
| LOAD to ten demux15 | 300 um | 60 fF | rx_lane |
| latch outputs to the next latch | 25 um | 5 fF a side | cml_latch |
| converter output to its demux15 | 25 um | 5 fF | cml2cmos |
| ck_inbuf outputs to two interpolators | 100 um | 20 fF a side | ck_inbuf |

The block benches load each block with the same wire plus an estimate of the next block's inputs (for example 120 fF a side at ctle2's outputs), and the lane deck loads every block with its real neighbours and the wire above.
