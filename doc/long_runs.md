# Long runs

These transistor runs take longer than CI allows, so make runs them and this page records what they found, failures included. The model's own sweeps are on their own page, Long sweeps. Every run below simulates the schematic cells with every npn13G2 at `selft=0` and printed `npn_self_heating = 0`. The lane deck of these runs is the one of the commit "The offset bench clocks the samplers through ck_inbuf, both pi and clk_buf ...", with the 103 pF of MIM on VCC, except where a section names another. pi is its schematic here, because `benches/sweeps.toml` and `benches/crossed.toml` name no layout for it.

## Bring-up on behavioural leaves

`make bringup` runs the lane deck with 200 bits at tt, first on behavioural stand-ins of every leaf (`benches/behavioural/leaves.spice`), then with the leaves swapped for their transistors one at a time in the order below, each step keeping the swaps before it. Each step compares 120 bits.

| Step | Leaf on transistors from this step | Errors | Eye at the sampler input | CPU time |
|---|---|---|---|---|
| 0 | none | 0 of 120 | 220 mV | 52 s |
| 1 to 3 | bias, rx_pad, rx_term | 0 of 120 each | 218 to 220 mV | 67 to 73 s |
| 4 | ctle1 | 0 of 120 | 346 mV | 87 s |
| 5 to 8 | ctle2, ck_inbuf, pi, clk_buf | 0 of 120 each | 548 to 549 mV | 83 to 130 s |
| 9 | cml_latch | 0 of 120 | 543 mV | 218 s |
| 10 | trim_dac | 0 of 120 | 544 mV | 241 s |
| 11 | cml2cmos | 0 of 120 | 544 mV | 299 s |
| 12 | shift_dff | 0 of 120 | 544 mV | 349 s |
| 13 | load_dff | 0 of 120 | 544 mV | 356 s |
| 14 | div5, so the whole lane | 0 of 120, 22.2 pJ/bit | 544 mV | 376 s |

The run was made on a copy of the lane with the two stand-in repairs and the 200 bits that the commit "Self-heating shares an instance's power among its m devices, ..." takes, and those are the only differences from the lane deck named above. Before them, steps 0 to 8 lost half their bits and steps 11 and 12 found no operating point (Design failures, Lane deck).

## Phase scan

`make scan CORNER=...` runs the lane deck at eight phase codes (0, 8, ... 56) with 160 bits each, middle trims and CTLE code 3, and compares 80 bits at each. DCK's place is given against the centre of the eye, late positive, wrapped at 100 ps.

| Code | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| 0 | 0 of 80, -24.8 ps | 0 of 80, -16.8 ps | 0 of 80, -17.6 ps | 0 of 80, -35.2 ps |
| 8 | 0 of 80, +0.6 ps | 0 of 80, +8.6 ps | 0 of 80, +7.5 ps | 0 of 80, -9.3 ps |
| 16 | 0 of 80, +25.3 ps | 0 of 80, +33.2 ps | 0 of 80, +32.4 ps | 0 of 80, +14.8 ps |
| 24 | 0 of 80, -49.3 ps | 20 of 80, -41.3 ps | 10 of 40, -42.5 ps | 0 of 80, +40.7 ps |
| 32 | 0 of 80, -24.8 ps | 0 of 80, -16.8 ps | 0 of 80, -17.6 ps | 0 of 80, -35.2 ps |
| 40 | 0 of 80, +0.8 ps | 0 of 80, +8.7 ps | 0 of 80, +7.6 ps | 0 of 80, -9.2 ps |
| 48 | 0 of 80, +25.2 ps | 0 of 80, +33.2 ps | 0 of 80, +32.4 ps | 0 of 80, +14.7 ps |
| 56 | 0 of 80, -49.3 ps | 21 of 80, -41.2 ps | 20 of 80, -42.4 ps | 0 of 80, +40.7 ps |

Each cell gives the errors and DCK against the eye centre. The eye at the sampler input was 544 to 549 mV at tt, 571 to 573 mV at slow, 575 to 578 mV at slow_cold and 487 to 488 mV at fast whatever the code, and at tt and slow a run cost 297 to 370 CPU s. At tt and fast every code decodes, so the scan finds no edge of the eye there. At slow and slow_cold, codes 24 and 56, one bit apart, put the decision about 42 ps before the eye centre, near the bit boundary, and lose a quarter of the bits, so the eye's early edge there lies between codes 16 and 24 of this scan. At slow_cold code 24 fitted one word fewer into its window, and the bench marked that run failed, because its timing measurement needs two rises of CLK250. At fast codes 16 and 24 decoded every bit, but the bench marked them failed, because one demux15's stream had no data transition between two clock edges in the short run. The scans at tt and slow ran on working copies that already held the lane top's MIM, and the scans at slow_cold and fast on the commit "The offset bench clocks the samplers through ck_inbuf, both pi and clk_buf ...", all with the same lane deck.

## Crossed corners

The four locked corners pair fast MOS with best-case passives, the high supplies and -40 C, and slow MOS with worst-case passives and the low supplies. The specification's supply and temperature ranges also allow the five crossings below, so we ran each block's bench once at each of them with `signoff sim` on `benches/crossed.toml`, which holds the lane's block benches and these corners. `make crossed` runs the whole set.

| Crossing | MOS | HBT, R, C | VDD | VCC | Temperature |
|---|---|---|---|---|---|
| ff_hot_low | ff | bcs | 1.14 V | 2.375 V | 105 C |
| ss_cold_high | ss | wcs | 1.26 V | 2.625 V | -40 C |
| ss_bcs | ss | bcs | 1.14 V | 2.375 V | 105 C |
| ff_wcs | ff | wcs | 1.26 V | 2.625 V | -40 C |
| tt_hot_low | tt | typ | 1.14 V | 2.375 V | 105 C |

The block benches ran on the commit "The model bench's notes say how the offsets before trim are set ...", whose block netlists are those of the lane named above.

| Bench, figure | ff_hot_low | ss_cold_high | ss_bcs | ff_wcs | tt_hot_low | Needed |
|---|---|---|---|---|---|---|
| rotator, INL | 2.07 deg | 0.95 deg | 2.04 deg | 0.95 deg | 0.82 deg | 16 deg at most |
| rotator, largest and smallest step | 3.59, 2.58 ps | 3.32, 2.72 ps | 3.59, 2.60 ps | 3.31, 2.75 ps | 3.27, 2.77 ps | 7 ps at most |
| rotator, output swing, least over codes | 660 mVppd | 441 mVppd | 646 mVppd | 457 mVppd | 642 mVppd | |
| sampler, wrong decisions on a 60 mVppd PRBS7 eye | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 | 0 |
| sampler, slowest clock to Q | 15.5 ps | 21.0 ps | 15.5 ps | 20.9 ps | 19.9 ps | |
| sampler, ECK's clearance | 14.4 ps | 17.4 ps | 14.6 ps | 17.1 ps | 14.8 ps | |
| dividers, sampler to demux12, setup and hold | 103, 97 ps | 104, 95 ps | 103, 96 ps | 104, 95 ps | 104, 96 ps | 40 ps each |
| dividers, edge sampler to edge flop on C1 | 74, 125 ps | 84, 116 ps | 74, 125 ps | 84, 116 ps | 80, 120 ps | 40 ps each |
| dividers, edge sampler to edge flop on C1S | 67, 133 ps | 74, 126 ps | 67, 133 ps | 73, 126 ps | 71, 129 ps | 40 ps each |
| dividers, demux14 outputs against the middle of their bit | 373, 424 ps | 363, 432 ps | 373, 424 ps | 364, 431 ps | 367, 428 ps | 150 ps each |
| dividers, edge-flop outputs against the middle of their bit | 382, 416 ps | 375, 421 ps | 382, 416 ps | 375, 421 ps | 378, 419 ps | 150 ps each |
| dividers, divider and demux14 errors | 0, 0 of 128 | 0, 0 of 128 | 0, 0 of 128 | 0, 0 of 128 | 0, 0 of 128 | 0 |
| demux15, data to shift flops at DIND | 389, 381 ps | 423, 339 ps | 464, 326 ps | 385, 374 ps | 417, 353 ps | 150 ps each |
| demux15, shift to load register | 409, 369 ps | 400, 378 ps | 364, 409 ps | 414, 370 ps | 397, 380 ps | 300 ps each |
| demux15, Q outputs to CLK250 | 1909, 2057 ps | 1899, 2052 ps | 1909, 2034 ps | 1919, 2052 ps | 1901, 2054 ps | 1.5 ns each |
| demux15, CLK250 and LOAD periods | 4000.1, 4000.0 ps | 4000.1, 4000.1 ps | 4000.1, 3999.9 ps | 4000.1, 4000.0 ps | 4000.2, 4000.1 ps | 3980 to 4020 ps |
| demux15, bit errors | 0 of 125 | 0 of 125 | 0 of 125 | 0 of 125 | 0 of 125 | 0 |
| levels, data input common mode, swing | 2.218, 0.367 V | 2.528, 0.252 V | 2.221, 0.361 V | 2.525, 0.258 V | 2.221, 0.358 V | |
| levels, tail drain, lowest | 0.557 V | 0.604 V | 0.561 V | 0.598 V | 0.534 V | 0.3 V at least |
| levels, follower sink drain, lowest and highest | 0.382, 0.628 V | 0.891, 1.065 V | 0.403, 0.648 V | 0.863, 1.042 V | 0.385, 0.624 V | 0.3 V, 1.32 V |
| levels, data pair VCE, VBC at most | 0.807, 0.312 V | 0.932, 0.193 V | 0.805, 0.305 V | 0.932, 0.200 V | 0.813, 0.304 V | 1.6 V VCE |
| levels, clock pair and follower VCE at most | 1.210, 1.170 V | 1.254, 1.160 V | 1.207, 1.163 V | 1.258, 1.168 V | 1.220, 1.169 V | 1.6 V |
| frontend, low-frequency gain | 0.45 dB | 0.11 dB | 0.39 dB | 0.17 dB | 0.12 dB | |
| frontend, peaking at codes 0 and 3 | 2.7, 10.0 dB | 4.5, 13.1 dB | 2.8, 10.0 dB | 4.5, 13.1 dB | 3.6, 11.2 dB | about 4 and 12 dB |
| frontend, gain change at 800 mVppd, 100 MHz | -0.05 dB | -0.21 dB | -0.06 dB | -0.19 dB | -0.04 dB | under 1 dB |
| frontend, 1 dB compression at the input | 1678 mVppd | 1175 mVppd | 1676 mVppd | 1218 mVppd | 1654 mVppd | above 800 mVppd |
| frontend, largest npn13G2 VCE and lv voltage at 800 mVppd | 1.265, 0.634 V | 1.483, 1.066 V | 1.256, 0.634 V | 1.475, 1.042 V | 1.268, 0.616 V | 1.6 V, 1.32 V |
| bias, unit tail current | 139.1 uA | 70.3 uA | 135.7 uA | 72.9 uA | 124.9 uA | 50 uA at least |
| bias, VBN | 0.571 V | 0.566 V | 0.674 V | 0.469 V | 0.602 V | |
| bias, start-up after 1 us and 100 us ramps | 0, 0 ns | 0, 0 ns | 0, 0 ns | 0, 0 ns | 0, 0 ns | 1000 ns at most |
| bias, largest VCE and lv voltage | 0.81, 0.67 V | 1.25, 0.90 V | 0.67, 0.72 V | 1.37, 0.88 V | 0.78, 0.70 V | 1.6 V, 1.32 V |

Every figure with a bound holds at every crossing. A start-up of 0 ns means the tail was already within 2% of its operating point when the ramp ended. The hot crossings give the latches their largest swing, 0.367 V at ff_hot_low, and their largest forward base-collector voltage, and the cold high-supply crossings the largest VCE in the front end (1.483 V). The bias cell gives 139 uA a unit tail at ff_hot_low, 23% over slow, because VT ln 8 over an rppd resistor is largest when hot on best-case resistors, and 70 uA at the cold worst-case crossings.

The model bench failed at every crossing in these runs, because `benches/crossed.toml` then left cml_latch and trim_dac out of its netlist while the model's decks hold the samplers. The commit "Self-heating shares an instance's power among its m devices, ..." gives it the lane's cells. Three crossings are a locked corner at other supplies and temperature, so we ran the model bench through `signoff/lane.toml` with `--at` at those three, with the extracted pi.

| Figure | tt_hot_low | ss_cold_high | ff_hot_low |
|---|---|---|---|
| rotator INL, largest step | 1.16 deg, 3.35 ps | 1.02 deg, 3.33 ps | no operating point |
| pulse peak at the sampler input | 341 mV | 397 mV | |
| input noise, random jitter | 1.52 mV, 0.87 ps rms | 1.37 mV, 1.10 ps rms | |
| trim step | 1.84 mV | 1.04 mV | |
| margin and opening at 1e-12 | 219 mV, 72.7 ps | 243 mV, 69.9 ps | |
| trained, phase code | 1, 9 | 1, 6 | |
| estimated BER at plus and minus 200 ppm | below 1e-300 | below 1e-300 | |
| jitter tolerated at 2 MHz, with and without +100 ppm | 0.6, 0.6 UIpp | 0.6, 0.6 UIpp | |

At ff_hot_low the rotator deck found no operating point, with ngspice reporting trouble at the bias cell's Q1 and a singular matrix in the edge pi, and the pulse deck's transient stopped at 1.08 ns. With `benches/crossed.toml` giving the model bench the lane's cells, on the commit "Self-heating shares an instance's power among its m devices, ...", the pulse deck's transient again stopped at ff_hot_low, and at ss_bcs too, on singular matrices reported at a PSP noise node of the data pi and at an rppd's inner node in clk_buf. So the model's decks, on KLU, do not run at the two hot crossings with best-case passives, and we have not found why. ss_bcs and ff_wcs mix process corners, which `--at` cannot reach, and the model bench has not been run at ff_wcs to its end.
