Design review
=============

Reviewers who had no part in the plan, with only the specification and the plan in hand, worked concrete cases through it and reported the faults they could show. Findings 1 to 10 come from the first review, and findings 11 to 14 from a second reading of the plan. Findings L1 to L9 come from a reading of the first lane (its netlists, benches, lane deck, documents and CI, with short runs on a scratch copy), and C1 to C4 from a further reading of the plan as changed for them. Findings R1 to R8 come from a reading of the lane with its logic, link model and four corners: the RTL, the model and its decks, the benches, the open items and the documents, with a clean-clone CI run, short block decks on a scratch copy, a statistical eye written apart from ours, and slips planted in a scratch copy to see whether the unit tests fail. Findings S1 to S12 come from a reading of the lane with its drawn interpolator, noisy-lane and offset benches, stock flow and planted faults, with a clean-clone CI run and a profile of the lane deck's CPU time on a scratch copy. Finding T1 comes from a reading of the lane after the CI and cost work, with short runs of the offset bench's netlist under the kit's mismatch. Each row says how the design answers the case and which run covers it. A run named here is one that was actually made, and the status says whether that run has been made yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A latch whose data pair hangs from emitter followers has no room for its clock pair and tail at slow_cold, and its off device sees VCE near 1.8 V at fast.
     - blocker
     - Every data pair is driven collector to base at collector level. Followers only shift clocks down by one VBE.
     - Level table of cml_latch from bench ``levels`` at slow_cold and fast.
     - done: at slow_cold the tail drain keeps 0.32 V and the clock pair's VCE is 1.29 V at most; at fast the data pair's VCE is 0.91 V and the clock pair's 1.25 V
   * - 2
     - Both edge flops on one 1.25 GHz phase put one of them within 50 ps of a transition, and the Alexander pairing drifts with corner.
     - blocker
     - E1's flop runs on C1S, which is C1 retimed by one cml_latch on Q2.
     - Edge-flop margins from bench ``dividers`` at every corner.
     - done: at least 72 ps setup and 112 ps hold on C1, 65 and 123 ps on C1S, over the four corners
   * - 3
     - The 100 nF coupling capacitors reach the operating point charged to the first bit, so every level is offset and half the ones read wrong.
     - blocker
     - The far-end driver rests at zero differential through the operating point.
     - Mean sampler input over the first 127 bits, printed by bench ``lane``.
     - done at tt: 2.5 mV over the first 127 bits, against about +3.4 mV expected from the pattern, and 0 errors in 400 bits
   * - 4
     - A CAL twin pair in ctle2 trims an offset the data never sees and leaves ctle1's offset untrimmed.
     - major
     - CAL sits in ctle1, whose twin shares its tails and loads. Pair devices are built from four instances or more.
     - Bench ``offset``, ten mismatch samples at slow and slow_cold, trimmed by the logic's rule, residual with CAL off, outside CI (``make offset``).
     - open after two attempts: worst 17.4 mV at slow and 12.1 mV at slow_cold as committed, with the samplers clocked and loaded as in the lane (S5), against 16.4 and 9.6 mV on the lighter bench. On that lighter bench, with the twin's emitters 110 times RE apart, 14.6 mV at slow (3 of 10 samples above 12 mV) and 9.1 mV at slow_cold (schematic), but that repair left the model's pulse deck without an operating point at slow and is not in the lane. The band over which a sampler keeps its last decision then sets the residual at slow
   * - 5
     - A CDR latency of 10 words makes the bang-bang loop dither over 59 ps, and a combinational phase decode can glitch through a far code.
     - major
     - Latency held to 4 words. Rotator pins come straight from flip-flops, and one control bit changes a step.
     - Bench ``logic_bench``, case cdr_latency, and the model's jitter sweep in bench ``model``. The single-bit step is built into the pi's code table, and the logic bench checks it every word.
     - done: 4.0 and 3.5 words from sampler to rotator pins (Icarus, with the lane's 2 words assumed); 0.6 UIpp of 2 MHz jitter held at every corner (model)
   * - 6
     - The sequencer's time-outs run on the lane clock they are meant to check, so a missing 5 GHz clock hangs the logic.
     - major
     - A REFCLK domain holds the registers and a CLK250 watchdog.
     - Bench ``logic_bench``, cases clock_never_starts and clock_stops_after_lock.
     - done: both end in FAIL_CLOCK with the registers answering (Icarus)
   * - 7
     - demux15 loads on the edge that shifts it, so bits are doubled or dropped with corner.
     - major
     - Shift on the rising edge, load on the falling edge with a one-hot enable from div5.
     - Shift-to-load margins from bench ``demux15`` at every corner.
     - done: at least 361 ps setup and 372 ps hold over the four corners
   * - 8
     - A CML-level clock squares up the bipolar interpolating pairs and makes mid-quadrant steps of 20 to 32 ps.
     - blocker
     - ck_inbuf feeds the pi a near-sinusoidal clock of about 2 VT peak, proportional to absolute temperature. clk_buf restores the swing.
     - Rotator-alone sweep of all 64 codes from bench ``rotator`` at every corner.
     - done: INL 1.05, 0.87 and 1.01 degrees and largest step 3.31, 3.31 and 3.32 ps at tt, slow and slow_cold (schematic)
   * - 9
     - No locked corner puts wcs bipolars and -40 C together with the highest VCC.
     - major
     - The stress bench runs every corner at VDD 1.26 V and VCC 2.625 V.
     - Bench ``stress`` at every corner, VCC 2.625 V and VDD 1.26 V.
     - done: largest VCE 1.562 V (fast); the lv limit is missed in the CMOS back end, see C4
   * - 10
     - Followers on every latch would take the lane to 24 pJ/bit.
     - minor
     - Followers only in clock distribution.
     - Energy per bit from bench ``lane`` at tt.
     - done at tt: 22.1 pJ/bit over the compared words
   * - 11
     - Offset trim starts while VTERM is still charging the two 100 nF coupling capacitors (time constant about 0.4 ms), so the trim misses ctle1's loads and tails.
     - major
     - The sequencer waits at least 3 ms from REFCLK for VTERM before trim.
     - Bench ``term_powerup`` at tt: the pads reach within 50 mV of VTERM 1.50 ms after power-up. The sequencer waits 3.2 ms on REFCLK, checked by bench ``logic_bench``.
     - done
   * - 12
     - The sense of the TRIM, PID_TH and PID_POL bits is not tied to the circuit, so the trim loop could run with positive feedback.
     - major
     - The port table defines every control bit's sense. The model will take the trim slope and the phase table from transistor sweeps driven by the logic's encoding.
     - Port table in the datasheet. Rotator sweep driven by the code table of ``rxlane.phase``. Bench ``lane`` runs the codes the logic trained on the model at every corner.
     - done: the logic trains on each corner's model, and the lane decodes PRBS7 with its codes at every corner (schematic)
   * - 13
     - Rows that must hold with the extracted interpolator are measured on its schematic.
     - major
     - Once pi is drawn, CI extracts it before the benches that use it and fails when that netlist is missing.
     - The interpolator's own configuration extracts the drawn pi and runs the rotator on it at slow and slow_cold (row pi_step_extracted).
     - begun: pi is drawn and its largest step on the extracted netlist, wired as in the lane, is 3.29 and 3.35 ps at slow and slow_cold; the lane and model benches still simulate its schematic, open
   * - 14
     - The CAL steering switches of ctle1 see about 1.6 V with CAL off at VCC 2.625 V and 105 C.
     - major
     - Tail currents are steered by npn13G2 pairs, so no lv MOS drain touches ctle1's emitters.
     - Bench ``frontend`` at every corner with VCC 2.625 V and VDD 1.26 V and CAL low: lv devices see 0.96 V at most. Bench ``stress`` runs CAL on and off at every corner.
     - fixed for the steering; the stress run finds a few of ctle1's lv devices among those over 1.32 V, see C4
   * - L1
     - With the kit's default self-heating every npn13G2 instance gets a thermal node, and groups of identical instances in parallel stop the lane's transient with "timestep too small" (14.9 ns, bias cell Q1).
     - blocker
     - Every npn13G2 carries selft=0 and every device runs at the corner's junction temperature. The rise that the kit's thermal resistance would give is stated once in the datasheet.
     - Bench ``lane`` at tt prints ``npn_self_heating`` and the PRBS rows. Bench ``heating``, in the sign-off, gives the rise per block, and row self_heating_rise holds the largest at 20 K.
     - done: 0 errors in 280 bits at each of the four corners with the trained codes; the largest rise left out is 13.4 K, in a div2 and a clk_buf follower
   * - L2
     - The transistor lane costs about 70 CPU minutes a corner at 470 bits, far above the plan's budget, so CI cannot hold near 30 minutes.
     - blocker
     - The lane deck's cost becomes a design item, aimed at 12 CPU minutes a corner (back end device count first, step control second).
     - ``cpu_s_per_bit`` printed by bench ``lane``.
     - reduced, not met: 4.4 CPU s a simulated bit at tt, 26 CPU minutes for 360 bits in CI (was 68 for 470), from leaner demux15 flops, sinusoidal clock sources and a run cut to the 254 compared bits and their fill; 27 to 35 CPU minutes a corner on a shared machine, with about 3 more for the model steps
   * - L3
     - Every block bench runs on an ideal 100 uA bias, while the bias cell gives 70 to 113 uA over the corners.
     - major
     - Each block bench instantiates the bias cell with its lane load.
     - Block rows at every corner.
     - done: benches levels, dividers, demux15 and frontend run on the bias cell, on a VCC source of their own, with one unit NMOS whose multiplier makes up the lane's 773 unit tails' worth of gate load on VBN. Every row of the four benches was met at all four corners (``signoff sim`` of each bench, schematic, and the clean-clone CI run of the commit "The model's decks join VBN's two halves and drop the pulse deck's shunt, ..."), and the tightest, levels_sink_headroom at slow, fell from 0.521 to 0.389 V against 0.3 V
   * - L4
     - Follower drop resistors carry the PTAT bias current, so a div2 sink sits at the edge of saturation at slow and a clk_buf sink reaches 1.34 V at fast with VCC 2.625 V.
     - major
     - Follower sinks and every rppd drop that sets a level need no PTAT drop.
     - Stress rows and block rows.
     - begun: div2's drop is 0.7 V instead of 1 V, which keeps its sinks at 0.46 V or more at every corner (bench ``levels``), but bench ``dividers`` then finds no operating point at tt; the other followers and rppd drops still carry the PTAT current, open
   * - L5
     - Lane figures in the documents came from runs that no committed command makes, and this page said the plan was reviewed by engineers.
     - major
     - Every figure names a committed command. This page says only what was done.
     - Reading of the documents.
     - lane figures come from bench ``lane``; the model bench's rotator sweep takes its phase table from ``rxlane.phase``, while bench ``rotator`` still keeps its own copy in ngspice
   * - L6
     - Wire loads are missing on I2CK and Q2CK, on the sampler outputs to the demux row, on CTP and CTN, and VBN has no wire resistance.
     - major
     - The floorplan's wire table covers every net that leaves a block, and the deck is loaded from it.
     - Lane and block rows at the slow corners.
     - done: the lane deck carries 5 fF a side on CTP and CTN, 30 fF a side on the four sampler outputs, 20 fF a side on I2CK and Q2CK, and 26 ohm of Metal3 from the bias cell to each half of VBN. The model's decks carry the same capacitors around the samplers, with VBN's two halves joined (Design failures, Link model). The lane decoded PRBS7 without error at all four corners (the clean-clone CI run of the commit "The model's decks join VBN's two halves and drop the pulse deck's shunt, ...", schematic, with the extracted pi), and the wires are in Floorplan sketch and wire loads
   * - L7
     - No block bench has a row, so a divider that drops bits still ends in SIGNOFF OPEN.
     - major
     - The plan's margins become the project's own rows, and their measurements move into rxlane with tests.
     - The project's rows in the sign-off configuration.
     - done on the ideal bias: 30 rows on benches ``levels``, ``dividers``, ``demux15``, ``bias`` and ``rotator``, whose worst-of picks, counts and unwrap moved into ``rxlane.blocks`` with tests, and the lane's edge table and shift margins at every corner. The div2 follower sinks miss their 0.3 V at slow and slow_cold (0.297 and 0.245 V), open
   * - L8
     - The bias bench loads VBN with 148 tails against about 790 in the lane, and one VBN voltage spans 600 um of ground drop.
     - major
     - Bias distributed as currents with a local mirror in each top-level block.
     - Bias bench rows.
     - not yet
   * - L9
     - Benches stand in for neighbours with levels the lane does not have, and no bench decides a 60 mVppd eye.
     - major
     - The front-end bench carries four clocked samplers, and a sampler bench decides 60 mVppd at ctle2's common mode.
     - Bench ``sampler`` at every corner, and bench ``frontend`` with the samplers as ctle2's load.
     - done: bench ``sampler`` compares every one of 254 decisions on a 60 mVppd PRBS7 eye and finds none wrong at the four corners, slowest clock-to-Q 13.5 to 25.6 ps (R2); ctle2's peaking falls by about 0.4 dB under the real load
   * - C1
     - selft=0 written on a kit symbol's instance never reaches the netlist, and extraction writes npn13G2 with nx only, so the drawn pi would bring back the parallel groups behind L1.
     - blocker
     - The project's own npn13G2 symbol writes selft=0 and keeps the kit's LVS format. A bench on an extracted netlist sets selft=0 on its own copy. Every bench prints the count of npn13G2 instances without it, held at zero.
     - Rows ``self_heating_*`` on every bench of the sign-off configuration.
     - done: every bench printed a count of 0 at every corner it ran in the clean-clone CI run. The one extracted netlist, pi's, is simulated by the lane, model, stress, rotator and sampler benches of the lane's configuration and by bench ``rotator`` of the interpolator's own, and each sets selft=0 on its own copy
   * - C2
     - The whole run needs 337 to 568 CPU minutes against a plan of about 200.
     - blocker
     - A budget for each bench, the rotator stepped in one transient, a short stress transient, and each bench printing its CPU time.
     - Each bench's CPU figure.
     - begun: every bench prints its CPU time, the block decks through ``rxlane/deck.py``, and the model bench steps the rotator through its codes in one transient; the lane deck is still over budget (L2), stress takes 416 to 541 CPU s a corner against 2 minutes, and the whole CI run took about 550 CPU minutes in its spec checks
   * - C3
     - A 100 uA reference in each leaf instance would fail the 24 pJ/bit row.
     - major
     - One local reference of 10 to 20 uA for each top-level block, each repair checked against the energy row.
     - Energy row.
     - not yet
   * - C4
     - Stress figures taken at the operating point with an ideal bias miss 0.4 V of ctle2's tail drain under signal.
     - major
     - Device voltages are the largest over a transient with signal on the bias cell.
     - Stress rows.
     - done: bench ``stress`` takes the largest values over a transient with 800 mVppd at the pads on the bias cell. It finds 1.47 to 1.52 V across lv devices of demux15, div5, cml2cmos and ctle2, open
   * - R1
     - The model's rotator deck hung one pi on an ideal 100 uA with 100 fF on DCK, while the lane hangs both pi on one ck_inbuf pair on the bias cell with the real DCK load, so DCK crossed 5 to 9 ps later in the lane than the model assumed.
     - major
     - Every model deck is cut from the lane deck's own lines: the bias cell, both pi on one ck_inbuf pair with the edge one at code + 16, each clk_buf with its lane load, and pads to ctle2 loaded by the four clocked samplers. The samplers' aperture delay is measured in the rotator sweep and enters the sampling instant.
     - Row ``model_dck_instant`` (the lane's DCK against the model's, within one code) and ``model_agreement``, bench ``lane`` at every corner.
     - done: DCK within 0.81, 0.57, 0.68 and 0.87 ps of the model at tt, slow, slow_cold and fast, and the model's margin within 2.6, 0.5, 3.0 and 2.7% of the transistors' (schematic). The samplers decide 7.5 to 8.6 ps before DCK crosses, which cancels most of the extra DCK delay, so the trained codes moved by two codes at most
   * - R2
     - The sampler bench judged an edge only where the input had not crossed zero 140 ps before it or 50 ps after it, so every bit next to a transition was left out.
     - major
     - The four samplers, clocked through the rotator, decide 10 Gb/s PRBS7 with a 60 mVppd eye at ctle2's common mode, and every decision after 1.02 ns is compared with the bit sent.
     - Rows ``sampler_decisions`` and ``sampler_decisions_checked``, bench ``sampler`` at every corner.
     - done: none wrong of 254 decisions at each of the four corners, with 45 to 56 mV of eye at the sampler pins (schematic)
   * - R3
     - The dividers bench lost its operating point at tt, and its fifteen rows once met went to the open items.
     - major
     - The bench's ``.ic`` is gone, and its stand-in clock followers have 0.7 V drop resistors as in div2.
     - The fifteen rows of bench ``dividers`` at every corner, and the crossing tt_hot_low outside CI.
     - done: every row met at tt, slow, slow_cold and fast, and every margin held at tt_hot_low (schematic)
   * - R4
     - sg13_lv devices see 1.47 to 1.52 V at VDD 1.26 V, and the one repair tried lost 107 of 280 bits at slow_cold for a reason not known.
     - major, binding at release
     - The lane bench prints the enable latch's, load register's and CLK250's margins of every demux15. With them the cause was found: with the repair's gentler clock drivers, div5 never raises LOAD in the lane at slow_cold, so no demux15 loads. A third repair held every storage node firmly and kept div5 and cml2cmos at their old sizes.
     - Row ``mos_voltage``, bench ``stress`` at every corner, and the PRBS rows at slow_cold.
     - open after three attempts: the repair's best figures were 1.317 to 1.336 V with the gentler drivers that stop div5, and 1.36 to 1.40 V without them, with the stress run at tt stopping in the bias cell and 297 ps of load setup at slow_cold, so neither is in the lane
   * - R5
     - Slips planted in a scratch copy showed where the unit tests could not fail: swapped pre- and post-cursors in the eye, worst-of picks tested in one order only, PRBS checked only against its own generator, lane figures with no known answer and stress excursions of one sign.
     - major
     - Known-answer tests for each: a long asymmetric pulse worked by hand, unequal values in both orders at every pick of a worst, PRBS7 and PRBS31 against bits worked from their polynomials, the lane's figures from a small synthetic record, and stress cases of either sign and every pair of terminals.
     - The unit tests.
     - done: each slip named, and nine more worst-of picks, now fails at least one unit test, checked by planting it in a scratch copy
   * - R6
     - CI does not fit a 2-core machine: the clean-clone run took 318 CPU minutes, and the whole run would need about 410.
     - major
     - A whole CI run of at most 220 CPU minutes, with the lane deck near 20 CPU minutes a corner with its model steps.
     - The datasheet's CPU sum and CI's time.
     - partly: the lane and model benches at a corner, and the pi configuration's rotator bench at the slow corners, now share one run of each model deck (``model/store.py``), which saves about 140 CPU minutes a CI run, and the block decks, stress bench and flow yield the processor to the lane and model benches. The clean-clone CI run at commit "README and datasheet: the lane and the rotator on the extracted interpolator" took 96.5 minutes on 8 cores and about 550 CPU minutes in its spec checks, with 24 to 33 CPU minutes of model steps and 32 to 52 of deck a lane corner on the extracted pi and 38 for the stock flow, so CI still fits 8 cores and not 2. The store was later removed (S1)
   * - R7
     - The model's decks ran on an ideal 100 uA, the model's lane latency was an assumed 2 words, and the samplers' aperture delay was left out of the sampling instant.
     - minor
     - The bias cell is in every model deck (R1), the aperture delay is in the instant, and the lane bench measures the latency from a bit at the sampler input to its D pin. The model takes 1 word, the whole word nearest the lane's.
     - Row ``model_latency``, bench ``lane`` at every corner.
     - done: the lane measures 0.95, 1.00, 1.02 and 0.91 words at tt, slow, slow_cold and fast, against the model's 1 word (the first three runs were made with the model at 2 words)
   * - R8
     - The link model imported the far-end driver and timing from the lane bench, which imports the model bench.
     - minor
     - The driver, clock source, codes and timing live in ``rxlane.stimulus``, which both read, and only the lane bench calls the model.
     - Reading.
     - done, but ``rxlane.blocks`` still imports ``model.rotator`` for the rotator measurement
   * - S1
     - The lane and model benches at a corner, and the pi configuration's rotator bench at the slow corners, took one shared run of each model deck from a store keyed by a hash, so the analog configuration's one row was judged on a run that another configuration made, and about 140 CPU minutes of a CI run were hidden.
     - blocker
     - The store is gone. Every bench writes and runs its own decks in its own folder, and signoff/pi.toml runs its own rotator bench.
     - Every bench's ``cpu_s`` and CI's time.
     - done: in the clean-clone CI run of the commit "The sampler bench takes a 2^-38 s largest step, ..." every lane and noisy-lane corner printed its own model steps (499 to 642 CPU s) and the model bench its own (540 to 748 s), and the pi configuration's rotator bench ran at both slow corners (374 and 436 s)
   * - S2
     - The noisy lane and the offset bench ran outside CI, so a weakened aggressor, a closed noisy eye or a broken trim ended in SIGNOFF OPEN with exit 0.
     - blocker
     - Benches ``lane_noisy`` and ``offset`` are in signoff/lane.toml, and their rows gate. The row offset_trimmed, still missed, stays on the open items with its figures.
     - Rows eye_height, rail_noise, prbs_errors_noisy and offset_trimmed at both slow corners.
     - done: in the clean-clone CI run of the commit "The sampler bench takes a 2^-38 s largest step, ..." bench ``lane_noisy`` gave 0 errors in 280 bits, eyes of 568.3 and 573.7 mV and rails of 64.3 and 63.2 mVpp at slow and slow_cold (extracted pi), and bench ``offset`` gave a worst residual of 16.4 mV at slow (4 of 10 samples above 12 mV) and 9.6 mV at slow_cold (schematic). offset_trimmed stays open
   * - S3
     - The noisy lane's package is 1 nH a rail with an ideal 100 pF at the die, which the lane does not hold, and the lane at slow lost its operating point with 0.1 ohm a rail.
     - major
     - Package RLC per rail, on-die MIM in the lane top with its area in the floorplan, and a row for the lane's operating point and first word at slow with the die's VCC at 2.30 V.
     - That row, and the noisy rows.
     - done: the noisy lane's package is 0.1 ohm, 1 nH and 2 pF a rail, and rx_lane holds 103 pF of kit MIM on VCC, 68,600 um2 in the floorplan. Bench ``lane_low_vcc`` found the operating point (VBN 0.636 V, 80.3 mA) and decoded its first word, 40 bits without error, at slow with the die's VCC at 2.30 V, and ``lane_noisy`` behind the new package gave eyes of 568.5 and 574.9 mV, rails of 69.4 and 68.4 mVpp and no error at slow and slow_cold (clean-clone CI run of the commit "The offset bench clocks the samplers through ck_inbuf, both pi and clk_buf ..."). The lost operating point is not KLU's: it comes with the bias cell's start-up inside the lane's operating point, which converges with an ideal VBN. Both benches start with the clock pairs resting switched, and lane_low_vcc seeds the cell from its own operating point, but the operating point still fails at 2.275 V, which is not mended (Design failures, CPU levers)
   * - S4
     - No row holds the bias cell's start-up, so a cell that rests in its off state fails only through a device voltage.
     - major
     - Bench ``bias`` ramps VCC and VDD in 1 us and in 100 us and holds the tail current after each ramp within 2% of the cell's own operating point, the start-up time within 1 us of the ramp's end, and the operating point's tail above 50 uA. The 10 ps largest step that the cell stops is not mended yet.
     - Rows bias_tail_after_1us_ramp, bias_tail_after_100us_ramp, bias_startup_1us_ramp, bias_startup_100us_ramp and bias_tail_operating_point at every corner.
     - done for the rows: met at every corner (`signoff sim`, schematic, and the clean-clone CI run named under S10), and with the start-up device's collector open at slow_cold the tail ends at -100% and the start-up at the whole 5 us, on a scratch copy. The larger step stays open (bias_step): at 10 ps the tt lane deck stops in the cell's Q1, and 1 pF on its base or a larger gmin do not carry it further, but with the cell replaced by an ideal source for that test alone the deck at 10 ps kept its step near 4 ps and took 15 Newton iterations a point, so the CML stages set the step and a mended cell would not make the lane cheaper (Design failures, CPU levers)
   * - S5
     - The offset bench loads each sampler with 30 fF of wire and clocks it from ideal sines, so its residual at slow may be optimistic.
     - major
     - Load and clock the samplers as bench sampler does, and rerun the ten samples at each slow corner before the third attempt on offset_trimmed.
     - offset_trimmed at both slow corners.
     - done for the bench, not for the row: bench ``offset`` clocks the samplers through ck_inbuf, both pi and clk_buf and loads them with their demux14 latches and edge-flop masters, with both dividers and the retime latch. In the clean-clone CI run of the commit "The offset bench clocks the samplers through ck_inbuf, both pi and clk_buf ..." the worst residual was 17.4 mV at slow, above 12 mV in four of eight samples that gave a figure, and 12.1 mV at slow_cold, in one of nine, against 16.4 and 9.6 mV with the lighter bench, so the lighter bench was optimistic. Three samples gave no figure, and a sample cost 215 to 329 CPU s (offset_bench). The bench also showed the clock path's duty cycle bent by mismatch, DCK high for 30.5 to 131 ps of 200 ps (clock_path_mismatch). offset_trimmed stays open
   * - S6
     - The model held every sampler offset at zero and took an assumed 1.3 mV trim step, so no slip near the samplers could reach a model row.
     - major
     - The model bench takes the trim step and its sign from its own DC run of the data samplers at the corner, and takes the eye with at least the specification's 12 mV residual offset. The planted trim DAC slip is aimed at the trained row.
     - Row trained at every corner, and fault trim_dac_outputs_swapped.
     - done: ``signoff sim`` of bench model at tt gave a trim step of 1.42 mV a code and a 12 mV offset in the eye (margin 218.5 mV, trained), and on a copy with the slip planted a step of -1.42 mV, every trim walked to 31 and trained 0. In the clean-clone CI run of the commit "The model's decks join VBN's two halves and drop the pulse deck's shunt, ..." the model bench gave trim steps of 1.42, 1.83, 1.03 and 1.07 mV a code at tt, slow, slow_cold and fast and trained at each, and the fault check found trained 0 at all four corners on the planted copy
   * - S7
     - div5 dividing by three was caught only because its 2.4 ns period squeezed the CLK250 hold row, and no row checks the period.
     - medium
     - Bench ``demux15`` takes the CLK250 and LOAD periods that lie farthest from five 800 ps cycles over every word of its run, and rows demux15_clk250_period and demux15_load_period hold them within 20 ps. The planted fault div5_feedback_tap is aimed at demux15_clk250_period.
     - Rows demux15_clk250_period and demux15_load_period at every corner, and the fault check.
     - done: 3999.9 and 4000.1 ps at tt (``signoff sim`` of bench demux15, schematic), and the unit tests take a divide-by-three period and the farthest period in either order
   * - S8
     - Tables of the README and datasheet came from runs of older netlists, and several were histories of earlier runs.
     - medium
     - Every table of the datasheet comes from one named clean-clone CI run of the design as it stands, and history moves to Design failures.
     - Reading.
     - done: the datasheet's transistor and model tables, the self-heating table among them from bench ``heating``, which now runs in the sign-off, come from one clean-clone CI run, named under Lane at every corner. The bring-up on behavioural leaves, the phase scan on transistors and the crossed corners take longer than CI allows, so they moved to Long runs, rerun on the lane as it stands, each naming its run, and the model's long sweeps were made again from the committed sets (Long sweeps). The phase scan now has results at all four corners
   * - S9
     - A clean clone failed its channel test on an AVX2 host, because the regenerated vector fit was compared byte for byte.
     - blocker
     - The test compares the regenerated netlist word by word and each number within a relative 1e-6, and the Touchstone pulse with the line's own S21 as before.
     - The unit tests, and CI on any host.
     - done
   * - S10
     - With every row in CI and no shared runs a whole run costs about 1,000 CPU minutes, because the lane and model decks stop and resume their transients 80 times, all on the sparse solver.
     - blocker
     - No lane or model deck stops and resumes, and ``make lane`` follows each transient from ngspice's own report in its log. KLU runs every transient that holds on it. The largest step and a leaner back end follow.
     - Every bench's ``cpu_s``, CI's time, and a full tt lane run against the run before each lever.
     - partly: the ratios are in Design failures, section CPU levers. The clean-clone CI run of the commit "Documents: the datasheet's tables from the clean-clone CI run of the offset bench's clocked and loaded samplers, ..." took 359 CPU minutes and 3364 s on 8 cores, within the plan's 400 CPU minutes and 60 minutes, with the offset bench clocking and loading its samplers as in the lane (S5) at 62 CPU minutes. The lane deck took 559 and 525 CPU s at tt and slow, within its 600, and 660 and 688 s at slow_cold and fast. The model steps (514 to 666 s against 360), the offset samples (133 to 251 s against 120) and the faults (56 CPU minutes against 40) are still over their own budgets. Shorter holds, a 3 or 4 ps step and reltol 2e-3 in the model's rotator sweep, and one word less of fill in the lane deck, saved too little or failed (lane_cost)
   * - S11
     - Block decks, stress and the flow ran under ``nice``, and a starved stress bench timed out in a loaded clean-clone run.
     - major
     - No bench runs below the others, and every bench's time-out is at least three times its CPU time.
     - Every time-out against the CPU times of the clean-clone CI run named under S10, which ran its benches side by side on 8 cores with no bench below the others.
     - done: the largest CPU time against its time-out is the lane bench at fast, 1630 CPU s against a time-out of 220 minutes (110 minutes with patience 2)
   * - S12
     - The unit tests never called the stress bench's assembly of its two figures, and no test checked that the sweeps' eye is taken at the trims the training found.
     - minor
     - The stress bench builds its two figures in ``stress_figures``, and the sweeps take their eye at the trained trims.
     - ``tests/test_stress.py`` builds both figures from a record in which the largest VCE and the largest lv voltage differ, each way round and with the devices in either order. ``tests/test_sweeps.py`` takes a sweep eye on a set with offsets of 2, -6, 20 and -20 mV, where the trained trims move the data sampler's offset from -40.65 to -19.85 mV, both beyond the 12 mV that the eye takes at least.
     - done: both pass in the unit tests
   * - T1
     - With mismatch, DC-coupled offsets from ck_inbuf and pi hold DCK high for 30.5 to 131 ps of 200, and stop a clock where they exceed pi's swing.
     - blocker
     - MIM coupling into clk_buf, not built yet.
     - Bench ``offset``.
     - open
