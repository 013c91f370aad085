# Receiver lane datasheet

The lane receives 10 Gb/s NRZ on RXP and RXN and delivers it as forty 250 Mb/s CMOS bits on D[39:0], with ten edge samples on E[9:0] and the word clock CLK250. The logic widens this to an 80-bit word at 125 MHz. Every figure below names the run that made it and says where it comes from. The interpolator pi is drawn, and every lane, model, rotator and sampler run simulates its extracted netlist, while every other block is simulated from its schematic. The Link model section's figures come from the model built on those runs, and the Logic section's from logic simulation in Icarus and the stock flow.

## Specification

Each locked row of the specification, with its worst figure over the corners it is held at. The source says whether the figure comes from transistors (schematic, with pi from its extracted layout), from the link model built on them, or from the logic. Unless the Run column says otherwise, the figures come from the clean-clone CI run named under Lane at every corner, and the rows on the pending list (signoff/pending) are marked not met. Every transistor figure is for a die without mismatch, except offset_trimmed, whose bench runs the kit's mismatch.

| Row | Limit | Figure | Corners | Source | Run |
|---|---|---|---|---|---|
| prbs_errors_tt, prbs_bits_tt | 0 errors in at least 254 bits | 0 in 280 | tt | transistors | lane |
| prbs_errors, prbs_bits | 0 errors in at least 254 bits | 0 in 280 at each | all four | transistors | lane |
| energy | 24 pJ/bit | 22.1 pJ/bit | tt | transistors | lane |
| model_agreement | 20% | 3.1% (slow_cold) | all four | model against transistors | lane |
| eye_height | at least 60 mV | 568 mV (slow) | slow, slow_cold | transistors | lane_noisy |
| rail_noise | at least 50 mVpp | 68.4 mVpp (slow_cold) | slow, slow_cold | transistors | lane_noisy |
| prbs_errors_noisy | 0 | 0 in 280 at each | slow, slow_cold | transistors | lane_noisy |
| rotator_inl | 16 deg | 0.99 deg (slow_cold) | slow, slow_cold | transistors, extracted pi | model |
| rotator_step | 7 ps | 3.34 ps (slow_cold) | slow, slow_cold | transistors, extracted pi | model |
| pi_step_extracted | 7 ps | 3.34 ps (slow_cold) | slow, slow_cold | extracted pi | rotator, pi configuration |
| offset_trimmed | 12 mV | 17.4 mV at slow, not met, 4 of the 8 samples with a figure above 12 mV, and 12.1 mV at slow_cold, 1 of 9, three samples with no figure | slow, slow_cold | transistors with mismatch | offset |
| hbt_vce | 1.6 V | 1.561 V (slow_cold) | all four, VCC 2.625 V | transistors | stress |
| mos_voltage | 1.32 V | 1.522 V (slow_cold), not met | all four, VDD 1.26 V | transistors | stress |
| trained | 1 | 1 at each | all four | model and logic | model |
| ppm_tracking | log10 BER at most -12 | below -300 | slow, slow_cold | model and logic | model |
| jitter_tolerance | at least 0.3 UIpp | 0.6 UIpp | slow, slow_cold | model and logic | model |
| jitter_tolerance_ppm (stretch) | at least 0.3 UIpp | 0.6 UIpp | slow, slow_cold | model and logic | model |
| logic_bench, logic_cases | 0 failed of at least 8 | 0 of 10 | | logic in Icarus | logic_bench |
| reset_unknowns, reset_checked | 0 unknown of at least 64 | 0 of 91 | | logic in Icarus | logic_reset |
| setup_slack_slow, hold_slack_slow | 0 ns | 1.019 ns, 0.268 ns | slow library, 5% derate | routed logic | logic_flow |
| setup_slack_fast, hold_slack_fast | 0 ns | 1.513 ns, 0.080 ns | fast library, 5% derate | routed logic | logic_flow |
| route_violations, antenna_violations | 0 | 0, 0 | | routed logic | logic_flow |

## Ports

| Port | Direction | Level | Meaning |
|---|---|---|---|
| RXP, RXN | in | pad, AC-coupled | line, 50 ohm per side to VTERM, about 0.5 V below VCC |
| CKIP, CKIN, CKQP, CKQN | in | CML, 400 mVppd, 50 ohm per side to VCC | 5 GHz I and Q, Q a quarter period late |
| CTLE[1:0] | in | CMOS | peaking, bit 0 to ctle1 and bit 1 to ctle2; a set bit switches in more emitter capacitance |
| CAL | in | CMOS | high steers ctle1's tails to its twin pair, whose bases share VTERM, for offset trim |
| TRIM_D0, TRIM_D1, TRIM_E0, TRIM_E1 [4:0] | in | CMOS | sampler offset trim, offset binary; codes above 15 pull current from the master latch's positive output, codes below 16 from its negative output, 1.03 to 1.83 mV a step at the sampler input over the corners (the model bench's DC run) |
| PID_TH[14:0] | in | CMOS | data interpolator; a set bit steers its DAC cell to the Q pair |
| PID_POL[1:0] | in | CMOS | bit 0 (POLI) set inverts the I contribution, bit 1 (POLQ) set inverts Q |
| PIE_TH[14:0], PIE_POL[1:0] | in | CMOS | edge interpolator, driven with the data code plus 16 |
| D[39:0] | out | CMOS | data bits, changing at the falling edge of the internal 1.25 GHz clock once every five cycles |
| E[9:0] | out | CMOS | edge samples, one edge in four of each edge sampler |
| CLK250 | out | CMOS | divide-by-five clock, rising about 2 ns after D and E change |
| VCC, VDD, VSS | supply | | 2.5 V, 1.2 V, ground |

A trim code above 15 lowers the positive side of the master latch, so it favours zeros at the sampler's decision. A higher phase code moves both sampling clocks later.

## Bring-up sequence

The logic brings the lane up on its own once it leaves reset, and software only watches STATUS.

1. Apply VCC (2.5 V) and VDD (1.2 V), the 5 GHz I and Q clocks at 400 mVppd, and REFCLK at 100 MHz. Our runs raise VDD and the CMOS controls after VCC, in the first nanosecond, and no other order has been simulated.
2. Have the far end send PRBS7, or PRBS31 with CONTROL.PATTERN set, from power-up until the sequencer reaches DONE.
3. Release reset. The sequencer waits 3.2 ms in WAIT_VTERM. The pads settle within 50 mV of VTERM 1.50 ms after power-up at tt (bench `term_powerup`, schematic), so the wait covers the board's coupling capacitors with room to spare.
4. In TRIM the logic raises CAL, which steers ctle1's tails to its twin pair, and walks the four sampler trims to balance. In ACQUIRE it lowers CAL and lets the CDR lock the rotator. In CHECK it counts PRBS errors over about 5,000 words.
5. Poll STATUS until bits 3:0 read 4 (DONE) or 8 and above (a failure, listed under Registers). TRIM and PHASE then hold the codes found, and PRBS_ERRORS keeps counting while the far end sends the pattern.

Writing RESTART runs steps 4 and 5 again without the wait. CTLE in CONTROL picks the peaking code, 3 after reset. The lane bench takes its codes from this same sequence run on the corner's link model (Link model).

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

for j from 0 to 4. The same table, one row a bit, is `doc/bit_order.csv`, which the lane bench, the logic and the model read. E[4:0] are E0's samples and E[9:5] E1's, each in arrival order. E[j] holds the transition after bit 8j + 8 and E[5 + j] the one after bit 8j + 9, so E[4] and E[9] sample after bits 0 and 1 of the next word. `doc/edge_order.csv` lists this, and the lane bench checks it against the edge samples it sees.

## Lane at every corner

The lane bench (`signoff sim signoff/lane.toml lane --corner CORNER`) is one command per corner. It first builds the corner's link model from its blocks on transistors and lets the logic train on it in Icarus (Link model, below), then runs the whole lane deck with the codes the logic found. The deck has every block on transistors from its schematic, the floorplan's wire loads on every net that leaves a block (Floorplan sketch and wire loads) and every npn13G2 at `selft=0`. It drives 360 bits of PRBS7 from the far-end driver through the channel and the pads, with sinusoidal 5 GHz clock sources. The comparison starts two words after the pipeline has filled, 13.5 ns into the run, and the run stops at 41.5 ns, which leaves room for seven words wherever CLK250's edges fall.

| Figure | tt | slow | slow_cold | fast | Note |
|---|---|---|---|---|---|
| codes from the logic: phase, CTLE, trims | 9, 3, 16 | 7, 3, 16 | 6, 3, 16 | 11, 3, 16 | every trim at 16, the phase averaged over the last 64 words |
| bits compared, errors | 280, 0 | 280, 0 | 280, 0 | 280, 0 | seven 40-bit words |
| edge samples against the edge table, differing | 0 of 30 | 0 of 33 | 0 of 33 | 0 of 35 | samples between two equal bits, which must equal them at any clock phase |
| eye height at the sampler input | 546 mV | 568 mV | 576 mV | 480 mV | no rail noise |
| data clock against the eye centre | +10.3 ps | +12.0 ps | +7.6 ps | +7.0 ps | DCK's crossings against the middle of the open window at the sampler input, positive when late |
| samplers' aperture delay | -8.0 ps | -8.6 ps | -7.6 ps | -6.9 ps | from the model steps' sweep: the samplers decide this long before DCK crosses |
| DCK against the model | +0.28 ps | +0.19 ps | +0.26 ps | +0.55 ps | where DCK crosses in the lane against where the model puts it for the trained code, at most one code (3.125 ps) |
| sampling margin, transistors | 265 mV | 277 mV | 283 mV | 238 mV | the smallest sampler input an aperture delay after DCK's crossings, on the side of its bit |
| sampling margin, model | 268 mV | 276 mV | 292 mV | 243 mV | the corner's pulse superposed for the same bits at the trained code's instant |
| model against transistors | 1.3% | 0.3% | 3.1% | 2.0% | at most 20% |
| latency from the sampler input to the D pins | 0.94 words | 1.00 words | 1.02 words | 0.91 words | the model takes 1 word, within one word |
| demux15 shift flops at DIND, setup and hold | 322, 310 ps | 366, 271 ps | 417, 228 ps | 295, 339 ps | each demux15's delayed data against its shift clock, 150 ps needed |
| demux15 enable latch, setup and hold | 601, 178 ps | 521, 255 ps | 523, 249 ps | 658, 128 ps | LOAD against the shift clock's falling edge, worst of the ten |
| demux15 load register, setup and hold | 396, 382 ps | 371, 398 ps | 315, 453 ps | 409, 373 ps | shift outputs against each load clock, 300 ps needed |
| D and E against CLK250, setup and hold | 1926, 2037 ps | 1922, 2028 ps | 1971, 1972 ps | 1934, 2041 ps | 1.5 ns needed |
| energy | 22.1 pJ/bit | 22.5 pJ/bit | 15.1 pJ/bit | 21.6 pJ/bit | from VCC and VDD over the compared words, clock-source terminations included, logic excluded |
| CPU time, model steps and deck | 527 s, 559 s | 531 s, 525 s | 587 s, 660 s | 666 s, 688 s | one ngspice thread, the lane bench's own model steps |

These figures come from the clean-clone CI run of the commit "Documents: the datasheet's tables from the clean-clone CI run of the offset bench's clocked and loaded samplers, ..." (`bash .ci/run` with CI=true and an empty HOME on 8 cores), which we call the CI run below. Its lane bench simulates the extracted pi and every other cell from its schematic, with the lane top's 103 pF of MIM on VCC, trapezoidal integration and a 5 ps largest step. The energy row of the specification holds at tt alone. DCK crosses 7 to 12 ps after the eye centre, but the samplers decide 6.9 to 8.6 ps before DCK crosses, so the instant the samplers see lies within 4 ps of the centre, and the model places it within a third of a code of where the lane puts it. The lane deck carries 10 Gohm from every node to ground, without which its operating point failed at slow on the extracted pi (Design failures, CPU levers).

### Lane with rail noise

Bench `lane_noisy` is the lane bench with VCC behind a package. Each of VCC and VSS comes through 0.1 ohm and 1 nH, with the package's own 2 pF from the die end to the board's ground, the die's VCC is decoupled by the lane's own 103 pF of MIM (Floorplan sketch and wire loads), and an aggressor on the same die rail switches 6 mA on or off at random whole nanoseconds, with 100 ps edges, from a fixed seed, so a run repeats exactly. The lane's ground is the die's, behind the VSS package, while the far-end driver, the channel and the 5 GHz sources stay on the die's ground, so the lane's inputs see none of the board's ground bounce. VDD stays an ideal source at the die, which keeps the 2.5 V rail's noise apart from the CMOS rail's. The bench takes its codes from the same model steps as the lane bench at the corner and leaves out the energy, because VCC's current holds the aggressor's. The package's resistance and the lane's 85 mA put the die's VCC about 17 mV under the pins. Bench `lane_low_vcc` holds the lane at slow with the die's VCC at 2.30 V, from its operating point to its first compared word, at the middle codes.

The bench runs in the lane's sign-off at both slow corners, and `make noisy` runs it the same way (`signoff sim signoff/lane.toml lane_noisy --corner CORNER`). The table comes from the CI run.

| Figure | slow | slow_cold | Limit |
|---|---|---|---|
| codes from the logic: phase, CTLE, trims | 7, 3, 16 | 6, 3, 16 | |
| bits compared, errors | 280, 0 | 280, 0 | 0 errors |
| edge samples against the edge table, differing | 0 of 32 | 0 of 36 | |
| eye height at the sampler input | 569 mV | 575 mV | at least 60 mV |
| VCC at the die, peak to peak over the compared words | 69.4 mV | 68.4 mV | at least 50 mV |
| VCC at the die, mean and lowest over the compared words | 2.356 V, 2.320 V | 2.362 V, 2.327 V | |
| model against transistors | 0.4% | 3.4% | |
| demux15 load register, setup and hold | 369, 398 ps | 290, 454 ps | |
| CPU time, model steps and deck | 528 s, 530 s | 593 s, 651 s | |

The die's VCC rings at about 285 MHz, the package's resonance with the decoupling, and the eye at the sampler input is all but unchanged from the quiet runs (568 and 576 mV), as the CML loads carry the ripple to both outputs alike. The rail noise takes 25 ps of setup from the load register at slow_cold, which keeps 290 ps against the 300 ps of the timing table. No row holds that margin in the noisy lane, and every bit was still decoded. In the CI run the noisy deck cost within 1% of the quiet one.

Bench `lane_low_vcc` found the lane's operating point at slow with the die's VCC at 2.30 V, VBN at 0.636 V and 80.3 mA from VCC, and decoded its first compared word, 40 bits, without error, in 266 CPU s (CI run). Its deck rests every clock pair switched through the operating point and seeds the bias cell's nets from the cell's own operating point, because without them the operating point was lost at 2.25 and 2.30 V while the cell starts up inside it, and even with them it is lost at 2.275 V (Design failures, CPU levers).

![eye at the sampler input with rail noise](eye_noisy.png)

### Runs outside CI

The bring-up on behavioural leaves, the phase scan on transistors and the block benches at the crossed corners take longer than CI allows, so make runs them and Long runs records what they found. The model's frequency-offset sweep, jitter-tolerance curve, training trace and bathtub are on their own page, Long sweeps. The transistor and model tables of this datasheet come from the clean-clone CI run named under Lane at every corner.

## Self-heating

The benches simulate every npn13G2 with `selft=0`, so each junction sits at the corner's temperature. The kit's thermal resistance, 3.26 K/mW times (4/Nx)^0.9 for each device of an instance, would add the rise below. Bench `heating`, in the lane's sign-off, takes each device's power averaged over the last five clock periods of a 3 ns run of the whole lane at tt, and the table gives the hottest device of each block, from the CI run. Its row self_heating_rise holds the largest rise to 20 K, so that no junction at slow would pass the 125 C to which the kit's HBT model is characterised.

| Block | Hottest device | Rise |
|---|---|---|
| div2 | clock follower, Nx=1 | 13.4 K |
| clk_buf | output follower, Nx=1 | 13.4 K |
| retime | clock follower, Nx=1 | 12.3 K |
| edge_flop | clock pair, Nx=1 | 7.2 K |
| demux14 | clock pair, Nx=1 | 7.0 K |
| ck_inbuf | output follower, Nx=1 | 6.1 K |
| ctle1 | CAL steering device, Nx=2 | 6.1 K |
| sampler | slave clock pair, Nx=1 | 6.0 K |
| ctle2 | input device, Nx=1 | 5.2 K |
| pi | interpolating pair, Nx=4 | 2.8 K |
| cml2cmos | input follower, Nx=1 | 1.3 K |
| bias | reference diode, one of four, Nx=1 | 0.1 K |

The bench shares an instance's power among its m devices, each with its own thermal resistance, which the bias cell's mirror of 32 devices needs. The followers of clk_buf and the dividers are the hottest. The same bench at slow, outside CI, gave 14.1 K in div2 and 13.9 K in clk_buf, so those junctions would reach about 119 C, which no run covers.

## Channel

The channel is our own model of 40 cm of FR-4 stripline, a scikit-rf RLGC line with skin-effect and dielectric loss, vector-fitted at order 19 with its 2483 ps time of flight taken out and an ideal delay line behind the fit. `make channel` regenerates `spice/channel.spice` and `doc/channel_loss.png`, and `tests/test_channel.py` checks the fitted channel's pulse in ngspice against an FFT of the model's S21. The test holds the peak within 5%, its time within 10 ps, and the rms difference around the peak within 2% of it.

| Frequency | 1 GHz | 2.5 GHz | 5 GHz | 10 GHz |
|---|---|---|---|---|
| loss of model and fit | 4.50 dB | 8.43 dB | 14.00 dB | 23.95 dB |

![channel loss](channel_loss.png)

## Block benches

Every table below comes from `signoff sim signoff/lane.toml BENCH --corner CORNER` or the CI run, as each says, on the schematic cells with every npn13G2 at `selft=0`, and on the extracted pi where a bench holds pi (rotator and sampler). Each bench also prints `npn_self_heating`, which was 0 in every run. Every bench runs on the bias cell with the lane's load on VBN. The plan's margins among these figures are the project's own rows in the sign-off configuration, and `rxlane/blocks.py` measures them from each run's waveforms.

Each block deck runs as a command through `rxlane/deck.py`, which writes the deck after the corner's header and the bench's own copy of its cells (with `selft=0` set on the extracted pi), runs ngspice, passes on the figures the deck prints and adds its CPU time. Every bench runs at the same priority. The CPU time of every bench at every corner is in section CPU time.

### Front end

Bench `frontend` runs pads, termination and both CTLE stages on the bias cell, loaded by the four samplers on 60 fF a side of bus wire. Peaking is the gain at 5 GHz over the gain at 10 MHz, both referred to the pad. The table comes from the CI run.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| low-frequency gain | 0.26 dB | -0.22 dB | 0.08 dB | 0.70 dB |
| peaking, codes 0, 1, 2, 3 | 3.6, 7.6, 7.8, 11.7 dB | 4.5, 8.4, 8.1, 12.0 dB | 4.6, 8.6, 8.6, 12.7 dB | 2.8, 6.5, 7.0, 10.6 dB |
| 1 dB compression at the input, 100 MHz | 1442 mVppd | 1648 mVppd | 1083 mVppd | 1252 mVppd |
| VTERM | 1.992 V | 1.875 V | 1.895 V | 2.096 V |
| ctle2 output common mode | 2.187 V | 2.015 V | 2.131 V | 2.356 V |
| VCC current, pads to ctle2 | 7.09 mA | 7.55 mA | 5.02 mA | 6.56 mA |
| largest npn13G2 VCE, 800 mVppd input | 1.31 V | 1.27 V | 1.44 V | 1.44 V |
| largest lv device voltage | 0.83 V | 0.61 V | 0.85 V | 1.05 V |

The currents follow the bias cell's, 70 uA a unit tail at slow_cold and 113 uA at slow, so the 1 dB point falls to 1083 mVppd at slow_cold, still above the 800 mVppd the plan asks at the pads. The fast corner runs VCC at 2.625 V and VDD at 1.26 V, so its column is the high-supply case for this bench. Bench `term_powerup` shows the pads settling within 50 mV of VTERM 1.50 ms after power-up at tt, so offset trim must wait for that.

### Rotator

Bench `rotator` runs the rotator alone (two ck_inbuf, the extracted pi, one clk_buf with 100 fF a side) on the bias cell, whose VBN also carries the gates of the lane's other 652 unit tails. Its pins step through all 64 codes in one transient, as in the model's sweep, each code held 0.8 ns and a code after a polarity flip 2.6 ns, with a largest step of 2^-38 s (about 3.6 ps). `rxlane/blocks.py` reads each code back from the pins and takes its delay, duty and swing from the last two periods before the next code. INL is against the best straight line of 3.125 ps a code. 

| Figure | tt | slow | slow_cold | fast | limit |
|---|---|---|---|---|---|
| INL | 1.14 deg | 0.90 deg | 1.09 deg | 2.72 deg | 16 deg |
| largest step | 3.36 ps | 3.30 ps | 3.34 ps | 3.76 ps | 7 ps |
| smallest step | 2.75 ps | 2.80 ps | 2.58 ps | 2.41 ps | |
| output swing, least over codes | 544 mVppd | 622 mVppd | 418 mVppd | 467 mVppd | |
| duty cycle | 50.0% | 50.0% | 49.9 to 50.1% | 50.0% | |
| VCC current, without the bias cell | 12.1 mA | 13.0 mA | 8.5 mA | 11.1 mA | |
| largest move of a code over its two periods | 0.17 ps | 0.17 ps | 0.24 ps | 0.13 ps | |
| CPU time | 75 s | 70 s | 75 s | 80 s | |

The table comes from the CI run. The swing and current follow the bias cell's tail current, which is 70 uA at slow_cold and 113 uA at slow (bench bias).

The model bench (below) steps the rotator through its 64 codes in one transient on the lane's sinusoidal clocks and the lane's wiring, with both extracted interpolators on one ck_inbuf pair and the real DCK load. It gives INL 1.37, 0.91, 0.99 and 2.84 deg and largest steps 3.39, 3.29, 3.34 and 3.79 ps at tt, slow, slow_cold and fast (CI run), where the schematic pi gave 1.39, 0.80, 0.95 and 3.28 deg and 3.44, 3.27, 3.31 and 3.93 ps (the `--write-corner` runs in the model's own description). After each polarity flip (codes 16, 32 and 48) DCK sits 1.4 to 2.8 ps off its final phase for about a nanosecond, so the sweep holds those codes 2.6 ns instead of 0.8 ns.

### Drawn interpolator

pi is drawn (`layout/pi.py`, run by `make gds`, from the kit's PCells with its wires drawn by the script). The DAC row runs cells 13, 11, ... 1, the two fixed half-size sources, then cells 0, 2, ... 14, with a dummy at each end, so that the odd and even cells share a centre. The 16 interpolating devices stand upright above the polarity switches, mirrored about the output axis, and each half runs P1 N1 XP1 XN1 XN2 XP2 N2 P2 outward so that each pair shares a centroid. The rppd loads sit at the centre on top. IP and IN enter from the left edge and QP and QN from the right, on Metal3 and at the same length.

![pi layout](pi_layout.png)

| Figure | Value |
|---|---|
| area | 9126 um2, about 128 by 71 um |
| drc errors in the kit's deck, lvs | 0, match |
| wiring capacitance (pex, capacitance only) | 516 fF |
| OUTP and OUTN, each to everything | 31.9 and 32.0 fF, of which 11.3 fF between the two |

Both configurations take pi's layout. `signoff/pi.toml` signs pi off on its own, and its bench `rotator` runs the model bench's rotator deck with the extracted pi and the schematic cells around it. In `signoff/lane.toml` pi has its layout key too, so the lane, model, stress, rotator and sampler benches all simulate the extracted pi for both rotator outputs, and the schematic's estimated wire loads on pi are simulated nowhere in the lane's sign-off. The extracted netlist gives the kit's npn13G2 its size alone, so each of those benches sets `selft=0` on its own copy of it (block decks through `rxlane/deck.py`).

| Corner | largest step, extracted and schematic | INL, extracted and schematic |
|---|---|---|
| tt | 3.39, 3.44 ps | 1.37, 1.39 deg |
| slow | 3.29, 3.27 ps | 0.91, 0.80 deg |
| slow_cold | 3.34, 3.31 ps | 0.99, 0.95 deg |
| fast | 3.79, 3.93 ps | 2.84, 3.28 deg |

The extracted figures come from the model bench in the CI run, whose slow and slow_cold sweeps give the same figures as the pi configuration's own rotator bench (row pi_step_extracted), and the schematic ones from the `--write-corner` runs of the model bench outside signoff. The locked rows pi_step_extracted, rotator_inl and rotator_step are met on the extracted pi.

Two planted slips guard the layout. Every DAC cell's steering drains sent to the wrong buses (`tests/faults/pi_layout_dac_buses.patch`) is caught by lvs in the pi configuration. The I pairs' polarity switches on each other's gate line, in the schematic and the layout alike so that lvs matches (`tests/faults/pi_polarity_swap.patch`), is caught by the model's row rotator_inl in the lane's configuration.

### CML latch levels

Bench `levels` runs a div2 toggling at 5 GHz into a second div2, on the bias cell. Swings include overshoot. The table comes from the CI run.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| data input common mode, swing | 2.375 V, 0.306 V | 2.225 V, 0.347 V | 2.286 V, 0.237 V | 2.523 V, 0.266 V |
| clock input common mode, swing | 1.418 V, 0.247 V | 1.312 V, 0.247 V | 1.257 V, 0.246 V | 1.529 V, 0.248 V |
| follower output common mode | 1.488 V | 1.377 V | 1.353 V | 1.603 V |
| tail drain, lowest | 0.568 V | 0.509 V | 0.363 V | 0.638 V |
| data pair VCE, VBC at most | 0.868 V, 0.248 V | 0.821 V, 0.293 V | 0.927 V, 0.177 V | 0.910 V, 0.207 V |
| hold pair VCE, VBC at most | 0.865 V, 0.259 V | 0.817 V, 0.303 V | 0.916 V, 0.193 V | 0.904 V, 0.225 V |
| clock pair VCE at most | 1.239 V | 1.231 V | 1.248 V | 1.236 V |
| follower VCE at most | 1.168 V | 1.170 V | 1.141 V | 1.163 V |
| follower sink drain, lowest | 0.635 V | 0.389 V | 0.692 V | 0.883 V |

The swing follows the bias cell's tail current, so it is largest at slow (113 uA a unit tail) and smallest at slow_cold (70 uA). The follower sinks need 0.3 V, and their tightest corner is slow, at 0.389 V.

### Samplers

Bench `sampler` runs pads, termination and both CTLE stages on the bias cell with the four samplers clocked through the two ck_inbuf, the rotator at codes 0 and 16 and both clk_buf. Two PWL sources in series with ctle2's outputs carry 10 Gb/s PRBS7 built from the typical corner's pulse (`model/corners/tt.json`) and scaled so that its eye is 60 mVppd at its best instant, the same waveform at every corner (`python3 -m rxlane.sampler --sources` writes it). A first run of 1.2 ns measures where DCK crosses, and the clock sources are then delayed so that DCK crosses at each bit's best instant. From 1.02 ns on, every decision counts: the 127 bits of one PRBS7 period from D0 and D1, each against the bit sent, and the 127 bit boundaries from E0 and E1, each against the bit on its side of the crossing where the neighbours differ (64 transitions) and against the bit itself where they are equal.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| decisions compared, wrong | 254, 0 | 254, 0 | 254, 0 | 254, 0 |
| slowest clock to Q | 18.0 ps | 25.5 ps | 21.4 ps | 13.5 ps |
| eye at the sampler pins | 50.9 mV | 45.1 mV | 50.1 mV | 56.1 mV |
| smallest data sample on its bit's side | 20.1 mV | 18.1 mV | 18.7 mV | 20.9 mV |
| ECK's clearance from the crossing it samples, least | 15.9 ps | 15.3 ps | 18.1 ps | 16.3 ps |
| CPU time | 187 s | 194 s | 204 s | 207 s |

The table comes from the CI run, with a largest step of 2^-38 s. The eye at the sampler pins is smaller than the source's 60 mV, because ctle2's output resistance with the samplers' load filters the source once more, so the samplers decide a smaller eye than the row asks. The same filtering delays the pin waveform by 13 to 15 ps, which places DCK that much early against the best instant at the pins and gives each edge decision a single right answer.

### Sampler offset after trim

Bench `offset` (`benches/offset.sp`, in the lane's sign-off, `make offset`) runs the bias cell, pads, termination, ctle1 with CAL, ctle2 at code 3 and the four samplers with the kit's mismatch. The samplers are clocked as in the lane, from 5 GHz I and Q through both ck_inbuf, both pi at the lane's typical codes (data 0, edge 16) and both clk_buf, and loaded as in the lane, D0 and D1 by their demux14 input latches on I2 and Q2, E0 and E1 by their edge-flop masters on C1 and C1S, with both div2 and the retime latch running. With CAL on, each sampler's trim walks by the logic's rule, one code a decision towards balance until it reverses. With CAL off and the codes held, a test voltage on the sampler bus finds both edges of each sampler's decision from a set state, and the residual is the edge farther from zero, referred to the sampler input. The eight edges are bisected a step at a time to 0.25 mV, and edges of one kind whose brackets meet share a trial, since every sampler decides on the one bus. A decision that has not resolved when it is read is taken by its sign if it lies within 1 mV of the edge the search finds, and fails the sample otherwise. The figures come from the CI run, ten samples at each slow corner (schematic cells and the extracted pi, with the kit's mismatch).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| worst residual at slow | 17.4 mV | 10.1 mV | none | 17.1 mV | 12.9 mV | none | 9.4 mV | 13.6 mV | 7.9 mV | 9.6 mV |
| trim codes D0, D1, E0, E1 at slow | 15, 19, 19, 17 | 18, 19, 15, 19 | | 18, 14, 17, 16 | 11, 12, 12, 12 | | 14, 14, 15, 17 | 12, 17, 17, 13 | 17, 17, 17, 19 | 17, 16, 16, 19 |
| worst residual at slow_cold | 7.4 mV | 7.4 mV | 9.6 mV | 12.1 mV | 6.9 mV | 5.4 mV | 4.4 mV | none | 6.1 mV | 6.1 mV |
| trim codes D0, D1, E0, E1 at slow_cold | 14, 17, 17, 16 | 19, 19, 17, 19 | 12, 6, 10, 8 | 22, 15, 17, 16 | 10, 10, 10, 12 | 15, 14, 16, 12 | 14, 15, 15, 16 | | 17, 17, 17, 19 | 17, 14, 14, 16 |

A sample that gave a figure took 175 to 251 CPU s, against the plan's 2 minutes, in 33 to 47 trials. Slow sample 6 and slow_cold sample 8 found no operating point, with the bus at zero and 20 mV either way through it, and slow sample 3's trim walk had not ended after its 40 windows, so those three give no figure. Seven other samples needed the bus 20 mV off through the operating point.

The row offset_trimmed (12 mV at most) is missed at slow in 4 of the 8 samples that gave a figure, worst 17.4 mV, and at slow_cold in 1 of 9, worst 12.1 mV. Before the samplers were clocked and loaded as in the lane, the same row gave 16.4 and 9.6 mV, so that lighter bench was optimistic. The band over which a sampler keeps its last decision is 1.25 to 19 mV at slow in the CI run against 0.75 to 9.25 mV at slow_cold, and it both widens the residual and leaves the trim walk's end anywhere within it. Another part is ctle1's CAL twin, whose own VBE mismatch the trim nulls in place of the main pair's, because the twin carries its own copy of RE. With the twin's emitters 110 times RE apart, on the lighter bench, the row was missed at slow in 3 of 10 samples (worst 14.6 mV), and that repair is not in the lane, because with it the model's pulse deck found no operating point at slow.

The clock path itself bends under mismatch. Over the samples DCK is high for 48 to 131 ps of its 200 ps period and ECK for 54 to 156 ps, where the same deck without mismatch gives 100 ps, and in slow sample 3, whose trim never ended, DCK was high for 30.5 ps in a `signoff sim` run of the same bench. Where the offset that reaches clk_buf's slicing pair exceeds pi's swing at a code, that clock stops toggling at that code, so no run shows the lane carrying data on a die with mismatch. No other bench runs the clock path with mismatch, and this is an open item (clock_path_mismatch). The runs and the causes are in the design failures.

### Timing margins

Setup and hold from bench `dividers` (PRBS7 into four samplers, both dividers, C1S, both demux14 and the edge flops) and bench `demux15`.

| Interface | tt | slow | slow_cold | fast | needed at the slow corners |
|---|---|---|---|---|---|
| sampler to demux12 | 104, 96 ps | 105, 94 ps | 105, 94 ps | 103, 97 ps | 40 ps each |
| edge sampler to edge flop on C1 | 79, 121 ps | 86, 113 ps | 85, 115 ps | 72, 127 ps | 40 ps each |
| edge sampler to edge flop on C1S | 70, 130 ps | 76, 124 ps | 74, 126 ps | 65, 134 ps | 40 ps each |
| demux12 first to second level | 203, 189 ps | 204, 186 ps | 204, 186 ps | 202, 191 ps | |
| demux14 outputs against the middle of their bit | 368, 427 ps | 361, 434 ps | 363, 432 ps | 375, 422 ps | 150 ps each at cml2cmos |
| edge-flop outputs against the middle of their bit | 378, 419 ps | 373, 423 ps | 374, 422 ps | 383, 415 ps | 150 ps each at cml2cmos |
| demux15 data to shift flops, at DIND | 412, 348 ps | 451, 321 ps | 468, 304 ps | 390, 372 ps | 150 ps each |
| demux15 shift to load register | 404, 378 ps | 377, 396 ps | 371, 403 ps | 412, 372 ps | 300 ps each |
| Q outputs to CLK250 | 1905, 2054 ps | 1896, 2046 ps | 1898, 2039 ps | 1920, 2051 ps | 1.5 ns each |
| CLK250 and LOAD periods farthest from 4 ns | 4000.1, 4000.0 ps | 4000.1, 3999.8 ps | 4000.1, 4000.0 ps | 4000.2, 4000.0 ps | 3980 to 4020 ps each |

The table comes from the CI run. The dividers bench runs div2 with its 0.7 V drop and stand-in clock followers with drop resistors of their own and no `.ic`, and the divider chain and demux14 send their 128 bits with no error at every corner. Bench `demux15` sends 125 bits through the converters, div5 and demux15 at each corner with no error, and takes the CLK250 and LOAD periods between successive rising edges over every word. The bench's alignment of data and clock is its own, and the lane bench measures the same margins in the lane (Lane at every corner).

### Bias

Bench `bias` runs the bias cell with one unit tail (w=4u l=0.5u) at 0.5 V drain on the bias line. It takes the cell's plain operating point at full supply, then ramps VCC and VDD from zero in 1 us and in 100 us and follows the tail for 5 us after each ramp. The table comes from the CI run.

| Figure | tt | slow | slow_cold | fast | Limit |
|---|---|---|---|---|---|
| unit tail current, operating point | 100.1 uA | 112.9 uA | 70.2 uA | 87.2 uA | at least 50 uA |
| VBN | 0.555 V | 0.636 V | 0.566 V | 0.488 V | |
| tail 5 us after a 1 us and a 100 us ramp, against the operating point | 0.0%, 0.0% | 0.0%, 0.0% | 0.0%, 0.0% | 0.0%, 0.0% | within 2% |
| start-up after the end of each ramp | 0 ns, 0 ns | 0 ns, 0 ns | 0 ns, 0 ns | 0 ns, 0 ns | at most 1 us |
| VCC current of the cell | 0.54 mA | 0.61 mA | 0.39 mA | 0.47 mA | |

The tail is within 2% of its operating point when either ramp ends, so the start-up time reads zero. With the start-up device's collector left open the tail stays off, at -100% and for the whole 5 us, which we checked on a scratch copy at slow_cold.

The current is VT ln 8 over an rppd resistor, so it follows absolute temperature and the resistor's corner, and a CML swing of current times an rppd load follows VT alone.

## Link model

The link model (`model/`) describes the lane by one pulse response at the sampler input and builds a statistical eye from it over all bit patterns, with Gaussian input noise, random jitter and, where asked, CDR dither and sinusoidal jitter. The model bench (`signoff sim signoff/lane.toml model --corner CORNER`) runs decks cut from the lane deck's own lines, so the bias cell, both interpolators on one ck_inbuf pair with the edge one at code + 16, each clk_buf with its lane load and the four clocked samplers are in every one. It takes each corner's pulse from two transistor runs of the pads, termination and both CTLE stages through the channel, PRBS7 in both and differing only in the first bit, so that the samplers' kicks cancel. The phase table, the rotator's jitter and the samplers' aperture delay come from the one-transient rotator sweep, the noise from `.noise` of the front end with the clocks held, and the place of code 0 from the pulse's delay, the sweep and the aperture. The logic then trains on that model in Icarus, holds lock at plus and minus 200 ppm, and rides sinusoidal jitter at 2 MHz. The committed sets `model/corners/CORNER.json` come from the same steps run outside signoff with `--write-corner`. The pulse, noise and phase table come from transistor runs on the schematic cells and the extracted pi, and the margin, opening and BER are the model's. Every rate is an estimate under the noise and jitter in the table.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| pulse peak at the sampler input | 353 mV | 376 mV | 385 mV | 320 mV |
| input noise assumed, from .noise | 1.48 mV rms | 1.48 mV rms | 1.30 mV rms | 1.42 mV rms |
| random jitter assumed, clock source and rotator | 0.93 ps rms | 0.98 ps rms | 1.11 ps rms | 1.05 ps rms |
| rotator INL, largest step (extracted pi) | 1.37 deg, 3.39 ps | 0.91 deg, 3.29 ps | 0.99 deg, 3.34 ps | 2.84 deg, 3.79 ps |
| samplers' aperture delay | -8.04 ps | -8.61 ps | -7.55 ps | -6.85 ps |
| code 0's sample from the pulse peak | -31.8 ps | -21.3 ps | -24.3 ps | -41.3 ps |
| trim step, from the DC run of the data samplers | 1.42 mV | 1.83 mV | 1.03 mV | 1.07 mV |
| vertical margin at 1e-12, at the eye centre, with 12 mV of offset | 218 mV | 227 mV | 242 mV | 193 mV |
| horizontal opening at 1e-12 | 72.7 ps | 69.7 ps | 70.1 ps | 73.6 ps |
| trained, phase code | 1, 9 | 1, 7 | 1, 6 | 1, 11 |
| estimated BER at +200 and -200 ppm, the worse | below 1e-300 | below 1e-300 | below 1e-300 | below 1e-300 |
| sinusoidal jitter tolerated at 2 MHz, 1e-12 | 0.6 UIpp | 0.6 UIpp | 0.6 UIpp | 0.6 UIpp |
| the same with the far end at +100 ppm | 0.6 UIpp | 0.6 UIpp | 0.6 UIpp | 0.6 UIpp |
| CPU time of the bench, its own model steps and training | 514 s | 567 s | 624 s | 652 s |

These figures come from the model bench in the CI run, with the extracted pi. The bench runs its own model decks, on KLU except the noise decks, and the lane and noisy-lane benches run theirs.

The jitter sweep steps 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8 UIpp and on, and at every corner the CDR held 0.6 UIpp with an estimated BER far below 1e-12 and lost 0.8 UIpp. At 2 MHz and 0.8 UIpp the far end's phase moves faster than one code a word, which is as fast as the CDR may step the rotator, so the loop slews. The estimated BER at the eye centre is below 1e-300 at every corner, the floor of the arithmetic. The committed sets in `model/corners/` were written by `python3 -m model.bench --corner CORNER --out FOLDER --write-corner` on the schematic pi, with the lane's wire loads. The logic bench and the sampler bench's source generator read them. The model takes the trim step and its sign from its own DC run of the data samplers at each corner, keeps the samplers' offsets before trim at zero, and takes the eye with the specification's 12 mV as the residual offset, because it has no mismatch run of its own. The lane latency is 1 word, nearest the 0.91 to 1.02 words the lane bench measures, and the figures above carry the CDR's dither only through the sampling instants the training recorded. The lane bench compares the model's sampling margin with the transistors' (Lane at every corner).

The bathtub below is the slow corner's, from its committed set, and the training trace shows the logic bringing the lane up on the typical set: the four trim loops under CAL, then the CDR acquiring and holding its code through the PRBS check. Longer runs on the model, the frequency-offset sweep from -600 to +600 ppm and the jitter-tolerance curve from 0.1 to 20 MHz at every corner, are make targets recorded in Long sweeps, the sweeps' own page. They hold plus and minus 250 ppm at every corner, 300 ppm at slow, and 0.5 UIpp or more from 2 to 20 MHz. The bathtub, the training trace and the long sweeps were made again by `make sweeps` from the committed sets as they stand, and the bathtub, like the model bench, takes at least the specification's 12 mV of residual offset.

![bathtub at slow, from the model](bathtub.png)

![training on the model at tt](training_trace.png)

## Device stress

Bench `stress` (`signoff sim signoff/lane.toml stress --corner CORNER`, schematic) runs the whole lane at VCC 2.625 V and VDD 1.26 V at each corner, with the far-end driver's 800 mVppd PRBS7 straight at the pads and no channel, CAL high for the first 32 bits and low for the next 32, and the codes of the typical corner. It takes the largest value over the run from the first bit to 7.9 ns, for every device of the lane.

| Figure | tt | slow | slow_cold | fast | Limit |
|---|---|---|---|---|---|
| largest npn13G2 VCE | 1.486 V | 1.459 V | 1.561 V | 1.560 V | 1.6 V |
| largest voltage across an sg13_lv device | 1.484 V | 1.481 V | 1.522 V | 1.490 V | 1.32 V |
| CPU time | 162 s | 148 s | 179 s | 173 s | |

The table comes from the CI run.

The VCE figure is set by ctle1's input pair at tt, slow_cold and fast and by a clk_buf input device at slow. The lv limit is missed at every corner, and it stays open. At tt, slow_cold and fast the worst device is the lower PMOS of demux15's load clock gate (XMGP2). Its source is the node between the two stacked PMOS, which has no path to either rail while both are off, so the clock kicks it to 1.48 to 1.52 V while the gate's output LCK sits at ground. At slow it is the NMOS of demux15's first data-delay inverter (XMDAN), at its drain DINB. div5, cml2cmos and ctle2's peaking switches also overshoot the rails. With VDD at 1.26 V the limit leaves 60 mV for any overshoot, so the CMOS back end needs gentler edges or no floating stack nodes.

## Logic

The logic behind the lane (`rtl/`, SystemVerilog, top `lane_logic`) captures D and E on CLK250, widens them to an 80-bit word at 125 MHz, trims the four samplers' offsets under CAL, runs a second-order bang-bang CDR on the rotator codes and checks PRBS7 or PRBS31, all under a bring-up sequencer with a time-out on every step. Its design is described in Lane logic, the logic's own document.

| Bench | Figure | Value | Limit |
|---|---|---|---|
| `logic_bench` (cocotb and Icarus around the link model's typical corner) | failed cases | 0 of 10 | 0, with at least 8 cases |
| `logic_reset` (Icarus, every flop unknown at time zero) | output bits unknown after reset | 0 of 91 | 0, with at least 64 checked |
| `logic_bench`, case `cdr_latency` | sampler to rotator pins | 4.0 and 3.5 words | 4 words |

The figures come from benches `logic_bench` and `logic_reset` in the CI run (65 and 1 CPU s), logic simulation in Icarus with the lane stood in for by the link model's word source.

### Stock flow

`make flow` (bench `logic_flow`, `python3 -m rxlane.flow`) takes the logic through the kit's stock OpenROAD flow with our `flow/config.mk` and `flow/constraint.sdc`, reading the RTL through Yosys's `read_slang`, to a routed block. The flow repairs at the slow and fast library corners together. The script then times the routed block at each library corner alone, in its own OpenROAD session, with a 5% derate early and late on cells and nets, and reads the router's DRC count and the antenna check from the flow's own reports.

| Figure | Value | Limit |
|---|---|---|
| setup and hold slack, slow library (1.08 V, 125 C) | 1.019 ns, 0.268 ns | 0 ns |
| setup and hold slack, fast library (1.32 V, -40 C) | 1.513 ns, 0.080 ns | 0 ns |
| routing DRC violations, antenna violations | 0, 0 | 0, 0 |
| standard cells (fill excluded), cell area, utilisation | 7,216, 120,814 um2, 45% | |
| CPU time, wall time | 720 s, 491 s | |

REFCLK is constrained at 10 ns and CLK250 at 4 ns, with the word clock CLK250 divided by two. D and E arrive in a window of 1.5 to 2.5 ns after CLK250, the lane's 1.5 ns margin either side of mid-period, and the APB and lane control ports get 2 ns. The slowest setup path is in the CDR filter (the early-vote count into the edge thermometer), and the tightest hold is the register block's crossing into the word domain. One parasitic extraction serves both corners, so the figures carry no separate worst and best RC. The figures come from the CI run (809 CPU s and 543 s of wall time), which gave the same figures as earlier runs on loaded machines. In an earlier run on a loaded machine detailed routing took about 27 of 35 CPU minutes. With logic_bench and logic_reset the logic's three benches took 15 CPU minutes in the CI run, against the plan's 12.

### Registers

APB on REFCLK, 8-bit word addresses, no wait states. An address outside the map answers PSLVERR, and writes to read-only registers are ignored. Status from the word domain crosses into REFCLK, so a read can be up to about 100 ns old.

| Address | Name | Access | Reset value | Meaning |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | 0x0000_0030 | bit 0 RESTART (write 1, reads 0), bit 1 PATTERN (1 for PRBS31), bit 2 LOOPBACK, bit 3 INSERT_ERROR (write 1, reads 0), bits 5:4 CTLE |
| 0x04 | STATUS | RO | 0x0000_0000 | bits 3:0 sequencer state, bit 4 CLOCK_OK, bit 5 LOCK, bit 6 TRIM_DONE, bit 7 TRIM_FAIL |
| 0x08 | PRBS_ERRORS | RO, write clears | 0x0000_0000 | bits 15:0 errors since the last clear, saturating at 65535 |
| 0x0C | TRIM | RO | 0x1010_1010 | trim codes, D0 in bits 4:0, D1 in 12:8, E0 in 20:16, E1 in 28:24 |
| 0x10 | PHASE | RO | 0x0000_0000 | bits 5:0 data phase code |
| 0x14 | INTEGRAL | RO | 0x0000_0000 | CDR integral, signed, in 1/65536 code a word |
| 0x18 | CDR_GAIN | RW | 0x0080_009A | bits 8:0 KP in 1/256 code, bits 23:16 KI in 1/65536 code |
| 0x1C | CLOCK_COUNT | RO | 0x0000_0000 | CLK250 rising edges in the last 640 ns window |

The sequencer's states, read in STATUS bits 3:0, are 0 WAIT_VTERM (3.2 ms on REFCLK), 1 TRIM, 2 ACQUIRE, 3 CHECK, 4 DONE, and the failures 8 FAIL_CLOCK, 9 FAIL_TRIM, 10 FAIL_LOCK and 11 FAIL_PRBS.

## Planted faults

Each planted fault is a patch under `tests/faults/` whose first lines say it is a deliberate test bug. The sign-off plants it in a copy of the project, rebuilds what it touches and requires a passing row to fail. The figures come from the CI run, whose fault check took 789 s.

| Fault | Slip | Caught by | Configuration |
|---|---|---|---|
| cdr_vote_sign | the CDR's early and late votes swapped in the logic | logic_bench, 7 of 10 cases failed | lane, CI |
| pi_polarity_swap | pi's I polarity switches on each other's gate line, in schematic and layout alike | the model's rotator_inl, 354.65 deg against 16 at slow and slow_cold | lane, CI |
| div5_feedback_tap | div5's next-state nor on Q0 in place of Q2, so it divides by three | demux15_clk250_period, 2399.8 to 2400.0 ps against 3980 to 4020 at every corner | lane, CI |
| pi_layout_dac_buses | every DAC cell's steering drains drawn to the wrong buses | lvs | pi, CI |
| trim_dac_outputs_swapped | the trim DAC's outputs on the other latch side | the model's trained, 0 at every corner, with trim steps of -1.03 to -1.83 mV from the bench's DC run | lane, CI |

The specification asks that one circuit slip move a row of the model, and pi_polarity_swap and trim_dac_outputs_swapped both do. With the I polarity switches crossed the rotator turns backwards, and the fault check, which reruns the model bench at both slow corners on the patched copy, found rotator_inl at 354.66 deg against 16. When the rotator turns backwards the bench reports its sweep and builds no parameter set, so that rerun skips the logic's training. Before, the slip was aimed at the rotator bench's rotator_alone_inl, which it failed at about 355 deg. The demux15 bench's error count does not see div5's wrong ratio, because every word it compares is still a correct window of five bits. So the bench takes the CLK250 and LOAD periods farthest from five 800 ps cycles over every word, and the fault is aimed at the CLK250 period row, where dividing by three gives 2.4 ns. With the trim DAC's outputs swapped, the model bench's DC run of the data samplers finds a negative trim step, so under CAL the logic walks every trim to code 31 and reports the failure, and trained falls to 0.

## CPU time

Every bench prints its own CPU time as `cpu_s`, one ngspice thread a run, and the lane and noisy-lane benches print their model steps apart as `cpu_s_model`. The table comes from the CI run, in which `signoff run` took 2516 s for the lane's rows and 789 s for its planted faults, the interpolator's sign-off ran beside it, and the whole of `bash .ci/run` took 3364 s on 8 cores.

| Bench | tt | slow | slow_cold | fast | Sum |
|---|---|---|---|---|---|
| lane, model steps and deck | 527 s, 559 s | 531 s, 525 s | 587 s, 660 s | 666 s, 688 s | 4743 s |
| lane_noisy, model steps and deck | | 528 s, 530 s | 593 s, 651 s | | 2302 s |
| lane_low_vcc | | 266 s | | | 266 s |
| model | 514 s | 567 s | 624 s | 652 s | 2357 s |
| offset, ten samples | | 1815 s | 1887 s | | 3702 s |
| sampler | 187 s | 194 s | 204 s | 207 s | 792 s |
| stress | 162 s | 148 s | 179 s | 173 s | 662 s |
| dividers | 135 s | 158 s | 146 s | 185 s | 624 s |
| frontend | 158 s | 166 s | 150 s | 153 s | 627 s |
| rotator | 75 s | 70 s | 75 s | 80 s | 300 s |
| demux15 | 50 s | 49 s | 51 s | 51 s | 202 s |
| levels, bias, term_powerup | 4 s | 4 s | 4 s | 4 s | 17 s |
| logic_flow, logic_bench, logic_reset | 720 s, 65 s, 1 s | | | | 786 s |
| rotator of the pi configuration | | 393 s | 427 s | | 820 s |
| fault div5_feedback_tap, bench demux15 | 53 s | 52 s | 55 s | 56 s | 214 s |
| fault pi_polarity_swap, bench model | | 473 s | 517 s | | 990 s |
| fault trim_dac_outputs_swapped, bench model | 476 s | 485 s | 535 s | 589 s | 2084 s |
| fault cdr_vote_sign, bench logic_bench | 54 s | | | | 54 s |
| whole run | | | | | 21543 s, 359 CPU minutes |

Bench `heating` prints no CPU time of its own (a `signoff sim` run of it took 54 s), and the two offset samples that found no operating point printed none either, so the whole run took a little more than the table's sum. The plan's budgets are 400 CPU minutes and 60 minutes for the whole run, and for each bench a corner: the lane deck 10 CPU minutes, the model steps 6, the noisy deck 14, a block bench 5, an offset sample 2 and the faults 40 in all. The CI run meets the whole run's two, with 359 CPU minutes and 56 minutes. The lane deck meets its budget at tt and slow and misses it at slow_cold and fast (11.0 and 11.5 minutes), and the model steps (8.6 to 11.1 minutes), every offset sample (133 to 251 s) and the faults (56 CPU minutes, of which the trim DAC slip's four model benches take 35) are over theirs. The offset bench doubled its cost when it came to clock and load its samplers as in the lane (62 CPU minutes against 40 before). The clean-clone CI run of the commit "The offset bench clocks the samplers through ck_inbuf, both pi and clk_buf ...", with the same lane and benches on a machine loaded with other runs, took 426 CPU minutes and 4458 s and gave every row the same figure, and the MIM on VCC does not change the lane deck's cost (130 against 133 s in an 8 ns window at tt). The levers and their ratios are in Design failures, section CPU levers.
