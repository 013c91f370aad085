# Block interfaces

This page fixes what the blocks of the lane agree on, so that each one can be designed and simulated on its own and still drop into the lane deck. Every leaf is an xschem schematic in `cells/`, netlisted as a subcircuit into `build/netlist/NAME.spice`. The composites above them are hand-written SPICE in `spice/`, and they instantiate leaves by name without including them, because the benches get the leaves from `$SIGNOFF_NETLIST`.

## Supplies and bias

| Net | Value | Use |
|---|---|---|
| VCC | 2.5 V (corner parameter `vcc`) | every npn13G2 stage, the termination, the pads' ESD |
| VDD | 1.2 V (corner parameter `vdd`) | sg13_lv CMOS, gates of switches, trims |
| VSS | 0 V | common ground and substrate |
| VBN | about 0.55 V | gate line of every tail current source |

Every CML tail is an sg13_lv_nmos to VSS with its gate on VBN. A unit tail is `w=4u l=0.5u`, and it carries 100 uA at 27 C with its drain at 0.5 V (92 uA at 0.3 V, 112 uA at 1 V, because the short channel has a low output resistance). The current follows the bias cell's reference, which is proportional to absolute temperature, so the CML swing scales with VT. A tail of 1 mA is ten units (`m=10` or `ng` and `w` scaled together). No sg13_lv device may see more than 1.32 V across any two terminals, at VCC 2.625 V and VDD 1.26 V.

Every bench that holds CML takes VBN from the bias cell, on a VCC source of its own, with one unit NMOS whose multiplier makes up the rest of the lane's 773 unit tails' worth of gate load.

## Signal levels

| Level | Common mode | Swing at tt | Driven into |
|---|---|---|---|
| collector level | VCC minus half the swing | 250 mV single-ended, 500 mVppd | data pairs of latches, CTLE outputs |
| clock level | collector level minus one VBE (emitter follower) | same | clock pairs of latches |
| interpolator level | set by ck_inbuf | about 2 VT peak, near-sinusoidal | the pi's interpolating pairs |
| CMOS | 0 and VDD | full | controls, cml2cmos outputs, demux15, div5 |

Data pairs are driven collector to base at collector level, never from a follower, because a data pair fed from a follower leaves no headroom at slow_cold and exceeds VCE 1.6 V at fast. Followers appear only where a clock pair needs the level one VBE lower. A follower is an npn13G2 from VCC with an rppd drop resistor into an NMOS sink on VBN. The follower's emitter sits near 1.5 V and reaches 1.8 V at VCC 2.625 V, so the resistor keeps the sink's drain under 1.32 V there and above 0.3 V at slow_cold. Any other tail whose emitters sit that high gets the same resistor.

## Ports

Port order is the order of the subcircuit line. P and N are the two sides of a differential pair, P being the true side.

| Cell | Ports |
|---|---|
| rx_pad | PAD VCC VSS |
| rx_term | INP INN VTERM VCC VSS |
| ctle1 | INP INN OUTP OUTN PEAK CAL VTERM VBN VCC VDD VSS |
| ctle2 | INP INN OUTP OUTN PEAK VBN VCC VDD VSS |
| cml_latch | DP DN CKP CKN QP QN VBN VCC VSS |
| trim_dac | OUTP OUTN T4 T3 T2 T1 T0 VBN VCC VDD VSS |
| ck_inbuf | INP INN OUTP OUTN VBN VCC VSS |
| pi | IP IN QP QN TH0 ... TH14 POLI POLQ OUTP OUTN VBN VCC VDD VSS |
| clk_buf | INP INN OUTP OUTN VBN VCC VSS |
| cml2cmos | INP INN OUT VBN VCC VDD VSS |
| shift_dff | D CK CKB Q VDD VSS |
| load_dff | D CK CKB Q VDD VSS |
| div5 | CK CLK250 LOAD VDD VSS |
| bias | VBN VCC VDD VSS |

A latch is transparent while CKP is above CKN. The CMOS flops take their clock and its complement from the demux15 that holds them, and capture on the rising edge of CK. Both are dynamic flops of eight devices. shift_dff holds a bit for at most half of an 800 ps period, and load_dff holds its output for a whole 4 ns word, far inside the leakage time of its storage node. The two are the same circuit, kept as two cells because load_dff's output drives the logic and its wire. Composites are sampler, div2, demux12, demux14 and demux15, each in `spice/NAME.spice`, and the lane top `rx_lane` in `spice/rx_lane.spice`.

## npn13G2 self-heating

Every npn13G2 in the schematics is placed from our own symbol, `cells/symbols/npn13G2.sym`, which netlists the device with `selft=0` and keeps the kit's LVS format. `cells/xschemrc` puts that symbol on xschem's path after the kit's settings. Hand-written SPICE writes `selft=0` on each npn13G2 line too. With the kit's default every instance gets a thermal node of its own, and groups of identical instances in parallel stop the lane's transient with "timestep too small". So every junction runs at the corner's temperature, which is the junction temperature the specification gives, and the datasheet states the rise that the kit's thermal resistance would add. Our symbol also passes the instance multiplier `m`. The bias cell's two reference groups (4 and 32 units) are one instance each with `m=4` and `m=32`, because groups of identical instances in parallel on the same nodes also stopped the transient with self-heating off. In a mismatch run such an instance draws once for the whole group, which overstates the group's spread. Every bench prints `npn_instances` and `npn_self_heating`, the count of npn13G2 instances without `selft=0`, and the sign-off configuration holds that count at zero.

## Wire loads

Wire loads are estimated parasitics from the floorplan sketch in the datasheet, drawn in the schematics as plain capacitors labelled as wire estimates, in the same way as the 200 fF pad. Every designed resistor and capacitor is the kit's (rppd, cmim). MOS junction areas come from the kit's model, which computes them from w and ng when none are given.
