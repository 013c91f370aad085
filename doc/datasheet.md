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

BENCH_SECTIONS
