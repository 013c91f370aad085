# Receiver lane datasheet

The lane receives 10 Gb/s NRZ on RXP and RXN and delivers it as forty 250 Mb/s CMOS bits on D[39:0], with ten edge samples on E[9:0] and the word clock CLK250. The logic widens this to an 80-bit word at 125 MHz. Every figure below names the run that made it and comes from the schematic (no block is drawn yet).

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| RXP, RXN | in | pad, AC-coupled | line, 50 ohm per side to VTERM, about 0.5 V below VCC |
| CKIP, CKIN, CKQP, CKQN | in | CML, 400 mVppd, 50 ohm per side to VCC | 5 GHz I and Q, Q a quarter period late |
| CTLE[1:0] | in | CMOS | peaking, bit 0 to ctle1 and bit 1 to ctle2; a set bit switches in more emitter capacitance |
| CAL | in | CMOS | high steers ctle1's tails to its twin pair, whose bases share VTERM, for offset trim |
| TRIM_D0, TRIM_D1, TRIM_E0, TRIM_E1 [4:0] | in | CMOS | sampler offset trim, offset binary; codes above 15 pull current from the master latch's positive output, codes below 16 from its negative output, about 1.3 mV a step at 27 C |
| PID_TH[14:0] | in | CMOS | data interpolator; a set bit steers its DAC cell to the Q pair |
| PID_POL[1:0] | in | CMOS | bit 0 (POLI) set inverts the I contribution, bit 1 (POLQ) set inverts Q |
| PIE_TH[14:0], PIE_POL[1:0] | in | CMOS | edge interpolator, driven with the data code plus 16 |
| D[39:0] | out | CMOS | data bits, changing at the falling edge of the internal 1.25 GHz clock once every five cycles |
| E[9:0] | out | CMOS | edge samples, one edge in four of each edge sampler |
| CLK250 | out | CMOS | divide-by-five clock, rising about 2 ns after D and E change |
| VCC, VDD, VSS | supply | | 2.5 V, 1.2 V, ground |

A trim code above 15 lowers the positive side of the master latch, so it favours zeros at the sampler's decision. A higher phase code moves both sampling clocks later.

## Phase code

The rotator takes a phase code p from 0 to 63, 3.125 ps a step of the 200 ps half-rate period, and the edge interpolator always runs at p + 16. Writing j = p mod 16, the 17 control bits are:

| Codes | TH_m set when | POLI | POLQ |
|---|---|---|---|
| 0 to 15 | m < j | 0 | 0 |
| 16 to 31 | m >= j | 1 | 0 |
| 32 to 47 | m < j | 1 | 1 |
| 48 to 63 | m >= j | 0 | 1 |

Every step of the code, 63 to 0 included, changes exactly one of the 17 bits, so the logic drives them straight from flip-flops. `rxlane/phase.py` holds this table as code.

## Bit order

The bit and edge order at D and E is fixed by the divider chain. D0's sampler takes the even bits and D1's the odd ones; each demux14 splits its stream into four in arrival order, and each demux15 puts five bits in arrival order on its outputs. Bit k of a word (k = 0 is the earliest of the 40) comes out on this pin:

| k mod 8 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| pin, k = 8j + (k mod 8) | D[j] | D[20+j] | D[5+j] | D[25+j] | D[10+j] | D[30+j] | D[15+j] | D[35+j] |

for j from 0 to 4. The same table, one row a bit, is `doc/bit_order.csv`, which the lane bench reads and which the logic and the model will read. E[4:0] are E0's samples and E[9:5] E1's, each in arrival order.

## Lane at the typical corner

The lane deck (`signoff sim signoff/lane.toml lane --corner tt`, every block on transistors from its schematic) drives 470 bits of PRBS7 from the far-end driver through the channel and the pads, with the committed codes of `benches/lane_codes.csv` (phase 0, CTLE code 3, every trim at 16). At phase 0 the data clock's rising edges fall 9 ps ahead of the centre of the eye at the sampler input, which we read off the same run.

The run stops at 14.9 ns of its 52.5 ns on an ngspice time-step failure in the bias cell (see the design failures), so the bench prints no figure and the PRBS and energy rows stay open. What the run did deliver before it stopped:

| Figure | Value | Note |
|---|---|---|
| bits compared | 40, with no error | the one whole word after the pipeline filled, at 14.3 ns |
| eye height at the sampler input | 547 mV | over the 108 bits before the stop, no rail noise |
| mean sampler input, first 100 bits | -8.1 mV | PRBS7's first 100 bits hold 49 ones, which gives -8.6 mV from a clean 0.86 Vppd eye, so the coupling capacitors carry no offset |
| VCC and VDD current | 87.5 mA and 4.9 mA | from 5 ns to the stop |
| energy | 22.5 pJ/bit | from VCC and VDD, clock-source terminations included, logic excluded |

## Channel

The channel is our own model of 40 cm of FR-4 stripline, a scikit-rf RLGC line with skin-effect and dielectric loss, vector-fitted at order 19 with its 2483 ps time of flight taken out and an ideal delay line behind the fit. `make channel` regenerates `spice/channel.spice` and `doc/channel_loss.png`, and `tests/test_channel.py` checks the fitted channel's pulse in ngspice against an FFT of the model's S21 (peak within 0.01%, same peak time).

| Frequency | 1 GHz | 2.5 GHz | 5 GHz | 10 GHz |
|---|---|---|---|---|
| loss of model and fit | 4.50 dB | 8.43 dB | 14.00 dB | 23.95 dB |

![channel loss](channel_loss.png)

## Front end

From `signoff sim signoff/lane.toml frontend` at each corner, schematic. Peaking is the gain at 5 GHz over the gain at 10 MHz, both referred to the pad, with 120 fF a side of sampler and wire load.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| low-frequency gain | 0.22 dB | -0.41 dB | 0.52 dB | 0.81 dB |
| peaking, codes 0, 1, 2, 3 | 4.0, 8.0, 8.2, 12.1 dB | 5.0, 8.8, 8.5, 12.4 dB | 5.0, 9.1, 9.2, 13.3 dB | 3.1, 6.8, 7.3, 11.0 dB |
| 1 dB compression at the input, 100 MHz | 1420 mVppd | 1488 mVppd | 1374 mVppd | 1364 mVppd |
| VTERM | 1.992 V | 1.878 V | 1.893 V | 2.096 V |
| ctle2 output common mode | 2.191 V | 2.057 V | 2.060 V | 2.325 V |
| VCC current, pads to ctle2 | 7.00 mA | 6.67 mA | 6.56 mA | 7.34 mA |

With VCC at 2.625 V and VDD at 1.26 V the largest npn13G2 VCE is 1.39 V during an 800 mVppd input and no lv device sees more than 0.96 V. `signoff sim signoff/lane.toml term_powerup` shows the pads settling within 50 mV of VTERM 1.50 ms after power-up at tt, so offset trim must wait for that.

## Rotator

From `signoff sim signoff/lane.toml rotator`, the rotator alone (two ck_inbuf, one pi, one clk_buf with 100 fF a side) over all 64 codes, schematic. INL is against the best straight line of 3.125 ps a code.

| Figure | tt | slow | slow_cold | limit |
|---|---|---|---|---|
| INL | 1.01 deg | 0.94 deg | 0.98 deg | 16 deg |
| largest step | 3.30 ps | 3.31 ps | 3.31 ps | 7 ps |
| smallest step | 2.77 ps | 2.80 ps | 2.87 ps | |
| output swing, least over codes | 541 mVppd | 543 mVppd | 555 mVppd | |
| duty cycle | 49.95 to 50.05% | 49.94 to 50.06% | 49.94 to 50.07% | |

These rows are held by the specification with the extracted interpolator, which does not exist yet.

## CML latch levels

From `signoff sim signoff/lane.toml levels` (a div2 toggling at 5 GHz into a second div2), schematic. Swings include overshoot.

| Figure | slow_cold | fast |
|---|---|---|
| data input common mode, swing | 2.253 V, 0.300 V | 2.508 V, 0.293 V |
| clock input common mode, swing | 1.247 V, 0.246 V | 1.541 V, 0.248 V |
| follower output common mode | 1.319 V | 1.595 V |
| tail drain, lowest | 0.341 V | 0.650 V |
| data pair VCE, VBC at most | 0.932 V, 0.244 V | 0.909 V, 0.235 V |
| hold pair VCE, VBC at most | 0.926 V, 0.256 V | 0.908 V, 0.251 V |
| clock pair VCE at most | 1.264 V | 1.224 V |
| follower VCE at most | 1.206 V | 1.183 V |

## Timing margins

Setup and hold, from `signoff sim signoff/lane.toml dividers` (PRBS7 into four samplers, both dividers, C1S, both demux14 and the edge flops) and `signoff sim signoff/lane.toml demux15`, schematic.

| Interface | tt | needed at the slow corners |
|---|---|---|
| sampler to demux12 | 103 ps, 95 ps | 40 ps each |
| edge sampler to edge flop on C1 | 80 ps, 119 ps | 40 ps each |
| edge sampler to edge flop on C1S | 70 ps, 129 ps | 40 ps each |
| demux12 first to second level | 203 ps, 188 ps | |
| demux14 outputs against the middle of their bit | 368 ps, 428 ps | 150 ps each at cml2cmos |
| demux15 shift to load register | 400 ps, 373 ps (slow: 382 ps, 382 ps) | 300 ps each |
| Q outputs to CLK250 | 1883 ps, 2096 ps (slow: 1853 ps, 2118 ps) | 1.5 ns each |

The dividers bench has been run at tt only.

## Bias

From `signoff sim signoff/lane.toml bias`, one unit tail (w=4u l=0.5u) with its drain at 0.5 V on the bias line, schematic.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| unit tail current | 99.9 uA | 112.7 uA | 70.0 uA | 87.0 uA |
| VBN | 0.554 V | 0.636 V | 0.565 V | 0.488 V |
| start-up from a 1 us supply ramp | 633 ns | 747 ns | 625 ns | 535 ns |
| VCC current of the cell | 0.54 mA | 0.61 mA | 0.39 mA | 0.47 mA |

The current is VT ln 8 over an rppd resistor, so it follows absolute temperature and the resistor's corner, and a CML swing of current times an rppd load follows VT alone.
