# Design failures

Each failure we met while building the lane, with its cause and the fix. The runs named are schematic simulations.

## bias

**The hv PMOS mirror was too weak.** With w=2u l=2u the mirror gate sat near 0.41 V, Q2 saturated and the reference current came out 40% low. The sg13_hv_pmos has little drive at 50 uA, so we widened the mirror to w=20u l=2u (VSG about 1.25 V), and R2 keeps Q2's VCE under 1.6 V at fast.

**A supply sweep after a transient settled on a wrong state.** A `.dc` sweep of VCC run straight after the start-up transient in the same control block found the core with its base at 0.55 V instead of 0.73 V and reported an 18% current change. A `reset` before the sweep fixed it, and the change is 0.18%.

**Bracketed instance names break ngspice probes.** Instance arrays such as `Q2[31:0]` netlist to names like `XQ2[31]`, and ngspice's expression parser fails on inner nodes below them. Benches probe plain net names only.

**The lane's transient stopped in the bias cell after unrelated changes.** With a repair of the back end's device voltages and div2's shorter drop resistors, the lane at tt stopped at 10.4 ns on "timestep too small" in Q2, the bias cell's group of 32, although neither change touches the cell. Short runs to 12 ns passed with the old drop resistors, with 150 fF on the cell's base node, and with 150 fF on Q2's emitter node, so the stop comes from how ngspice meets the cell's fast internal nodes rather than from one change. The emitter node now carries 150 fF of MIM, which leaves the bias bench's figures as they were.

## ctle1 and ctle2

**Code 0 rolled off instead of peaking.** With only the switched MIM fitted, code 0 gave 1.7 dB of loss at 5 GHz, because the two output poles take more than the emitter parasitics give back. A fixed MIM on every emitter (152 and 139 fF) with the switched MIM at 152 and 341 fF now gives 4.0 dB and 12.1 dB at tt.

**A plain lv NMOS could not pull the steering bases down.** The steering bases sit at 1.1 to 1.5 V, so an NMOS pulling them to VSS would see up to 1.5 V from drain to bulk at VCC 2.625 V. A resistive divider with the switch at its lower node, held under 0.8 V by the bottom resistor, drives each select line instead.

**ctle2's tail drain sat too high.** Its emitters sit one VBE below ctle1's output level, which put the tail drain near 1.46 V at 105 C and VCC 2.625 V. A 230 ohm rppd in series with each tail drops 0.4 V, so the drain is 0.95 V at the high supply and 0.64 V at slow_cold.

**The large-signal runs stopped at the hot crossings.** At ff_hot_low, ss_bcs and tt_hot_low the front-end bench's 30 ns runs at 100 MHz stopped on "timestep too small" in ctle1's input device within the first 70 ps, at some amplitudes only, with ngspice's own largest step of 20 ps. A 1 ps first step or Gear integration moved the stops to other amplitudes. The runs now hold the largest step to 5 ps, and every amplitude finishes at those crossings and at tt. What in the device's model at 105 C made the longer steps fail is not found.

**ngspice read negative numbers in a list as subtractions.** `compose ... values` with negative entries gave a compression of -4.08 dB instead of -0.15 dB. The frontend deck fills its vector one element at a time.

## Samplers

**The sampler bench's first PRBS7 eye opened to 61.6 mV.** The search for each bit's best instant looked only after the pulse's peak, while the typical pulse's best instant lies 10 ps before it. The search now covers half a bit either side, and a test scans the deck's eye at every instant.

**A fixed stimulus left the edge samplers inside the crossings at some corners.** DCK's phase in bench sampler moves by 31 ps over the corners. A first run of 1.2 ns now measures DCK's crossing, and the clock sources are delayed so that DCK crosses at each bit's best instant.

**The decision count changed with the corner.** The first settling time of 1 ns fell exactly on a DCK crossing, so fast counted 255 decisions and the others 254. The comparison now starts at 1.02 ns, 20 ps clear of every clock crossing.

## Channel model

**The vector fit stalled when too much delay was taken out.** Removing the phase delay at 40 GHz (2547 ps) left an S21 error near 5e-3 whatever the order, up to 4 dB at 20 GHz, because the remainder was no longer causal. We take out only the time of flight at infinite frequency (2483 ps), and the fit error fell to about 5e-5 at order 19.

## cml2cmos, div5 and demux15

**One amplifier gave a lopsided clock.** A single five-transistor amplifier and two inverters gave 45% duty at slow and 56% at fast, because the mirrored side moves more slowly and the inverter threshold shifts with corner. Two amplifiers with crossed inputs and a cross-coupled inverter pair keep the converted 1.25 GHz clock between 47% and 52.5%.

**The converter's output inverter was too weak.** A 1u/2u inverter driving about 150 fF of clock net gave 61% duty and 440 ps of delay. A tapered chain ending at 5u/10u fixed it.

**The load enable arrived too late for a mux.** LOAD from a rising-edge flop through buffers and an enable mux reached the load flops about 300 ps after CK rose, which left 68 ps of setup before the falling load edge at tt. A clock-gated load register behind a two-inverter delay balances the window at about 400 ps setup and 375 ps hold.

**The enable latch lost LOAD at slow.** With LOAD registered on the rising edge it reached the enable latch only 136 ps before the latch closed, and nothing loaded. div5 now registers LOAD on the falling edge of CK, which gives 499 ps setup and 279 ps hold at slow.

**A fine time step made the demux15 bench ten times slower.** `tran 1p 113n` limited ngspice's step to about 1 ps. A 10 ps maximum step with interpolated output brought a corner down to 2.5 CPU minutes.

**The back end held two thirds of the lane's CPU time.** With static flops of 20 devices, each with its own clock inverters, the ten demux15 held about 2,200 of the lane deck's 2,980 sg13_lv devices, and every one of them is evaluated at every time point. The shift register now uses shift_dff, a dynamic flop of 8 devices, on one clock pair for all five, because every bit moves on within one 800 ps period. The load register uses load_dff, with a dynamic master that holds only while the load clock is high and a static slave of 12 devices in all. A demux15 holds 118 devices instead of 220, and an 8 ns window of the lane deck at tt took 463 CPU s instead of 637.

**The load register's keeper was more than its function needs.** load_dff's static slave kept its bit for the 4 ns word through a feedback inverter and a gate, four devices a flop and 200 in the lane. A dynamic node holds a bit far longer than a word, so the slave is now dynamic, and a demux15 holds 102 devices instead of 122. Every demux15 row was met at all four corners, the lane decoded without error at all four, and the stress bench's worst sg13_lv device moved by -0.5 to +1.1 mV (1.484, 1.481, 1.522 and 1.490 V at tt, slow, slow_cold and fast, worst still demux15's load clock gate). div5 keeps its static flops. They are 96 devices, 8% of the back end, and two earlier changes to div5 stopped it counting at slow_cold.

**Dynamic shift flops left the demux15 bench without an operating point.** Between its closed gates a dynamic flop's storage node has no DC path, and at slow_cold and fast gmin and source stepping failed. The bench's CMOS supplies now rise in the first nanosecond, as they do in the lane.

**A leaner data converter moved the shift flops' sampling point.** One amplifier and two inverters would have cut a data converter from 26 devices to 9. Its output came about 100 ps earlier than the balanced converter's, which also clocks the shift register, so at slow the demux15 bench's data changed only 50 to 80 ps before the capturing edge and the load register's setup fell from 390 to 336 ps. Clock and data keep the same converter, so their delays track. The bench's alignment of data and clock is its own and not the lane's, so the lane bench measures the shift flops' setup and hold at the converter outputs itself (`shift_setup_ps`, `shift_hold_ps`).

**The lv limit is missed all through the CMOS back end at the high supply.** The stress bench finds 1.47 to 1.52 V across sg13_lv devices at every corner with VDD at 1.26 V, which leaves 60 mV for any overshoot. The worst is demux15's load clock gate, whose node between two stacked PMOS has no path to a rail while both are off, so the clock kicks it about 0.25 V above VDD. The dynamic nodes of shift_dff swing up to 0.19 V below ground, and div5, cml2cmos and ctle2's peaking switches overshoot to 1.34 to 1.40 V. Gentler edges and a gate without a floating stack node are the fixes, and the row stays open until they are made.

**The shift flops lost their hold at the slow corners.** With the trained codes the lane bench gave demux15's shift flops 215 ps of hold at tt but 132 ps at slow and 111 ps at slow_cold, against the 150 ps of the timing table, while setup stayed above 390 ps. The shift clock reaches the flops through the one clock converter, its net to ten demux15 and two inverters, and the data through its own converter alone, so the clock falls further behind at slow. The demux15 bench did not show it, because its data and clock keep their own alignment. Each demux15 now delays its data through two inverters of 0.3 um length, about 130 ps at tt and 145 ps at slow_cold, and the lane bench measures the margins at the delayed input. Rerun at slow_cold (`signoff sim signoff/lane.toml lane --corner slow_cold`), the lane gave 416 ps of setup and 229 ps of hold, with no error in 280 bits.

**The slow data delay left DIND open to the flops' clock edges.** The stress bench found DIND pulled 0.16 V below ground, because the second slow inverter holds it only weakly against the shift flops' transmission gates, and in those runs the flops' input PMOS saw up to 1.46 V. Moving the delay into a long first inverter and driving DIND with an ordinary one made it worse, because the ordinary inverter's gate-to-drain capacitance then kicked the weakly held middle node to 1.61 V. A delay that holds every node firmly, an ordinary inverter into a small capacitor, is the next try.

**A repair of the back end's device voltages broke the lane at slow_cold.** Taking the floating stack node out of demux15's load clock gate, bringing the clock phases of demux15 and div5 within about 10 ps of each other, gentler predrivers in cml2cmos and div5, and wider peaking switches in ctle2 brought the stress bench's worst lv device from 1.47 to 1.52 V down to 1.35 to 1.40 V, and the lane at tt still decoded without error. With demux15's data delay and div2's shorter drop resistors added, the lane at slow_cold then lost 107 of 280 bits. Once the lane bench printed the enable latch's, load register's and CLK250's margins, the cause showed: div5 never raised LOAD in the lane at slow_cold while CLK250 kept running, so no demux15 ever loaded and the outputs stood still (134 errors in 280 in the rerun). The demux15 bench did not show it, because its clock source is not the lane's. We read it as the gentler clock drivers of div5 and cml2cmos slowing div5's counter until its LOAD flop misses its data on CK's falling edge, but div5's inner nodes were not saved in the lane, so that step is inferred. With div5 and cml2cmos at their old sizes the lane decodes again.

**Capacitors on div5's inner nodes stopped it counting at slow_cold.** Small capacitors on div5's clock phases, master and keeper nodes brought its overshoot to about 1.33 V at the high supply, but at VDD 1.14 V and -40 C div5 then no longer counted, in the demux15 bench and in the lane. Only a capacitor on CLK250 was kept.

**Loading the shift outputs slowed the shift flops past the load register.** 10 fF on each shift output with a smaller output inverter and 7 fF on LCK gave the shift flops about 250 ps of clock to Q, and the load register stopped loading at slow_cold. 3.4 fF with the old inverter loads, but the load register then keeps 297 ps of setup at slow_cold against the 300 ps of the timing table.

**The third repair of the lv row stays out of the lane.** With a firmly held data delay (an inverter into 12 fF, then an ordinary inverter), small capacitors on demux15's and shift_dff's kicked nodes and ctle2's switches behind a resistor, and div5 and cml2cmos at their old sizes, the stress bench found 1.36 to 1.40 V at slow, slow_cold and fast, and at tt it stopped in the bias cell's Q2 at 4.80 ns on "timestep too small". The worst devices are div5's flops, cml2cmos's output stage and ctle1's CAL inverter. At slow_cold with VDD at 1.26 V both devices of an inverter are nearly off mid-swing, so its output floats and follows the input through the gate-drain capacitance, which gives the 40 to 90 mV of overshoot that the node's own capacitance must absorb. Stronger drivers together with the capacitors, or a restructured divider proven in the lane at slow_cold, are what is left.

## ck_inbuf, pi and clk_buf

**A clock parked at one level skewed the interpolator.** The clock sources sat at one level through the operating point, so npn13G2 self-heating left the pair devices unequally warm, and the pi output showed 41.8% duty and a -30 mV offset that drifted for tens of nanoseconds. The clock sources of every bench now rest at their midpoint through the operating point and start with half an edge, and the duty is 50.0% within 0.07%.

**Arctangent cell sizes gave uneven steps.** With Nx=1 instances carrying up to 1.55 mA, RE times IC was about 1.7 VT and the current sat near the knee of the model, which compressed the heavily loaded pair's weight. Steps ran from 1.9 to 6.2 ps and INL reached 7.8 degrees. Pair devices of Nx=4 and a DAC retuned from the measured law give steps of 2.8 to 3.3 ps.

**A one-pole filter left 10% third harmonic at the pi inputs.** A second RC pole ahead of the followers brings it to 4.8%. A series resistor after the followers was rejected, because the pairs' input capacitance changes with code and would shift the I and Q delays with code.

**The polarity switches saturated at slow.** At 40 um they dropped 0.43 V and left the DAC sources at 0.25 V. At 160 um they keep 0.35 V at least.

**clk_buf came close to two limits at the high supplies.** The follower sink drain sat at 1.315 V at fast with a 450 ohm drop resistor, and the first stage's VCE reached 1.54 V at slow. A 600 ohm drop resistor and a 125 ohm common load resistor bring them to 1.273 V and 1.44 V.

**A follower with its NMOS sink straight on the emitter breaks the lv limit.** The emitter of a clock follower sits near 1.5 V and up to 1.8 V at slow with VCC 2.625 V, above the 1.32 V an sg13_lv drain may see. Every follower now has an rppd drop resistor between its emitter and its sink.

**Polarity flips in pi settle slowly.** In the model bench's one-transient sweep, DCK sits 1.4 to 2.8 ps off its final phase for about a nanosecond after codes 16, 32 and 48 flip a polarity bit, while a DAC cell step settles within 0.8 ns. The sweep holds those codes 2.6 ns. The likely cause, not checked, is the 160 um polarity switches driven through small inverters. In the lane, a CDR step across a quadrant edge would misplace the sampling instant for about ten bits.

**The first rotator sweeps at slow found three crossings in a code's window.** The measurement took every rising crossing of DCK in a code's window and failed at slow and slow_cold. It now takes the last two rising differential crossings before the next code, and a code whose two crossings lie more than 1 ps apart fails as unsettled.

## pi layout

**A DAC dummy with its gate on the bias line was taken for a device.** The dummies at the ends of the DAC row first had their gates on VBN, with drain and source on VSS, and lvs counted each as an extra transistor because a dummy is dropped only when it is shorted. The dummies' gates now sit on VSS, and VBN crosses over them in Metal3.

**The first drawn rows broke spacing rules where blocks met.** The rppd heads of the load and the common resistor sat 0.2 um apart (pSD.b, EXTB.b), the VBN line 0.19 um from the switches' source bar (M1.e), a via landed off the grid at a mid height (V1.a), and the Metal2 pads of the VBN bridge were under the minimum area (M2.d). The common resistor and the source bar moved, via centres are snapped to the grid, and the pads grew. Risers of the polarity switches that would land on an npn13G2 emitter drop are left out, because the drop already joins that net.

## cml_latch, trim_dac and the CML composites

**Latch parameters fell off the subcircuit line.** xschem 3.4.7 with top_is_subckt takes subcircuit parameters only from a symbol beside the schematic, so a template in the schematic's own block was lost. A `param.sym` instance at the top of the schematic writes `ntail` and `rload` as `.param` defaults in the body, which an instance value overrides in ngspice.

**trim_dac lost its operating point when the code changed side.** The idle cascode's emitter floated with no current and the transient stopped with "timestep too small". An equal half-step bleed on both sides keeps both cascodes conducting.

**One trim cascode could not meet both voltage limits.** With VBE spanning 0.6 to 0.95 V over temperature, no single base voltage keeps VCE under 1.6 V and the lv drain under 1.32 V together. Two stacked npn13G2 with bases at 0.8 and 0.56 of VCC share the voltage.

**A narrow half-step device did not track the tail.** A w=0.4u half-step cell gave 8.9 uA at tt but 7.3 uA at slow_cold against the 100 uA unit, because of the narrow-width effect. Cells of w=1u l=0.5u, two in series for the half step, hold a ratio of 0.48 at every corner.

**`>` and `<` in ngspice `let` lines are redirections.** They gave "RHS invalid" in the margin scripts, which now use `gt` and `lt`.

**The margin loop walked the whole plot.** Measuring margins over a plot with thousands of saved vectors took more than ten minutes. The dividers bench saves only the nets it measures and finishes in about 80 s of post-processing.

**The first divider pattern sampled on the data edges.** The pattern's start put the data clock on the transitions. The bits now start 260 ps in, so the data clock samples mid-bit and the edge clock samples the crossings.

**The rotator sweep ran on other clocks than the lane.** The model bench stepped the rotator on PWL clocks with 37.5 ps ramps, while the lane deck's sources are sinusoidal, so the phase table and the place of code 0 came from a clock the lane never sees. The sweep now uses the lane deck's sources, and its INL at tt moved from 1.03 to 1.37 deg.

**The div2 follower sinks ran out of headroom at the slow corners.** Each follower's sink hangs below a drop resistor that carries the PTAT tail current, and 1 V of drop at tt left the sink drain at 0.297 V at slow and 0.245 V at slow_cold in bench levels, under the 0.3 V a sink needs. The follower's highest level at VCC 2.625 V asks for at least 0.45 V of drop to keep the sink under 1.32 V, so the drop is now 0.7 V, and the sinks sit at 0.46 to 0.78 V over the four corners.

**The dividers bench lost its operating point at tt with div2's shorter drop.** After div2's follower drop was cut from 1 V to 0.7 V, bench dividers at tt stopped on "timestep too small" in its own data-clock follower while solving the operating point, and at the crossed corner tt_hot_low it found none at all, although the lane and bench levels solve the same div2. Two things in the bench did it. Its `.ic` pinned both dividers off balance, which the lane never does, and its stand-in clock followers had their lv sinks straight on the emitters at about 1.54 V. A plain operating point of the same deck converged. The `.ic` is gone, because the bit order does not depend on the state the dividers wake in, and each stand-in follower now has a 0.7 V drop resistor as in div2. The bench runs at tt and tt_hot_low again, with every margin within 3 ps of the figures taken with the 1 V drop.

## Netlisting

**selft=0 on a kit symbol's instance never reached the netlist.** The kit's npn13G2 symbol writes only Nx, so an attribute added on the instance is dropped. Our own symbol in `cells/symbols/` writes `selft=0` in its simulation format and keeps the kit's LVS format, and every schematic places it.

**The kit's xschem settings followed the shell's PDK variable.** The machine's environment named another kit in PDK, so the kit's settings file stopped half-way when sourced from ours, and every instance of our symbol netlisted as missing. `cells/xschemrc` sets PDK to ihp-sg13g2 before it sources the kit's settings.

**Followers written by hand kept the kit's default.** The symbol covers the schematics only, and the followers in div2 and retime, and those in the levels and dividers decks, still had self-heating on. The count that every bench prints found them, and each line now carries `selft=0`.

## Lane deck

**The whole lane floated.** The first lane deck tied the top cell's VSS port to a net named VSS that nothing grounded, so every node sat near VCC, the samplers never switched and the run looked fast. The lane's ground port is now node 0.

**The pads' ESD diodes cost ten Newton iterations a time point.** With ngspice's default current tolerance of 1 pA, the lane took about ten iterations a time point around the diodes' picoampere currents. At 100 pA it takes 2.5, five times faster, and nothing in the lane is measured below microamperes.

**The lane had no operating point that ngspice could find.** Gmin and source stepping failed once the hundred bistable CMOS flops of the back end were in the deck, while the CML part alone converged. VDD and the CMOS controls now rest at zero through the operating point and rise in the first nanosecond, which is also the usual power-up order. The transient's own operating point still failed from a cold start, and a plain `op` run first leaves a solution from which it converges.

**Two bring-up steps stopped because of the stand-ins, not the leaves.** `make bringup` at tt runs the lane on behavioural leaves and then swaps one leaf at a time for its transistors. Rerun on the lane with shift_dff and load_dff, steps 0 to 8 lost half their bits, steps 11 and 12 (cml2cmos, shift_dff) found no operating point with every node NaN, and steps 9 and 10 decoded every bit but were marked failed. The stand-in cml_latch has an exactly balanced state, and a transient with no noise never leaves it, so the second div2 woke there and stayed. A probe run showed C1P and C1N equal while the first div2 toggled, CK125 at half VDD and the stand-in div5 ringing. The stand-in flop took its input as 2 v(D)/v(VDD) - 1, and VDD is zero through the operating point. A two-line deck gives 0/0 as 0 but 1 nV/0 as 2e23, so once transistor outputs sat slightly off zero at a flop's input, its state ran away. The singular matrices that those runs reported at ctle1's devices and at the bias cell follow from that one expression. The older stop of step 10 at 4.05 ns did not come back. Steps 9 and 10 had too few words in their 150 bits for the lane's timing measurement. The stand-in latch now takes a 10 uA kick for 40 ps at the start, the stand-in flop compares D with half of VDD through a tanh, and bring-up sends 200 bits. A run with those three changes passed every step (Long runs, Bring-up on behavioural leaves).

**Behavioural latches had no slope at the clock's midpoint.** The stand-in latch weighted its regeneration term by half when the clock sat at its midpoint, and with a gain of 2 the state node's conductance vanished, so the operating point met a singular matrix. A regeneration gain of 1.5 keeps a slope there and still holds the state.

**Supply nodes named vcc and vdd came apart.** In the lane deck the top-level supply nodes were named VCC and VDD, the same as the corner parameters `vcc` and `vdd`. Below every OSDI device (the kit's MOS and rppd models) ngspice read those node names as the parameters and wrote them as `{vdd}` and `{vcc}`, so every rppd load and CMOS gate hung on a floating node while the npn13G2 collectors stayed on the real supply. VDD drew no current at all, which gave it away. The deck's supply nodes are now VCC_LANE and VDD_LANE.

**Lane transients stop on "timestep too small".** With a 10 ps largest step, runs stopped on one npn13G2 or another at times from 0.35 to 7 ns, trapezoidal or Gear alike. Gear integration with a 5 ps largest step runs further, but with the supplies connected the phase-scan runs still stopped within the first 4 ns at seven of eight codes, in ctle1's input pair, its steering device or the bias cell's start-up device, and the typical lane run stopped at 14.9 ns in the bias cell's diode Q1. Every device named is one of a group of identical npn13G2 instances in parallel on the same nodes, each with its own self-heating node, or sits next to one; stepping VDD up through a chain of operating points instead of a ramp did not converge. In a scratch copy of the lane deck with self-heating turned off on every npn13G2 (`selft=0` on each instance), phases 0 and 8 both ran to 17 ns without a stop, the word at 14.3 ns matched PRBS7 with no error, and the energy came out at 22.4 pJ/bit. The same scratch copy ran the whole 52.5 ns at phase 0 and compared 400 bits with no error, with 22.1 pJ/bit, a 544 mV eye and a 2.5 mV mean over the first 127 bits. The stops therefore come from the kit model's self-heating nodes. Every npn13G2 now carries `selft=0`, which is also what the kit's maintainers suggest for the same failure ("Transient simulation converges on one computer but not on another", IHP-Open-PDK issue tracker), and the datasheet states the rise that the thermal resistance would add.

**A 10 ps largest step still stops in the bias cell.** With `selft=0` on every npn13G2, 8 ns windows of the lane deck with a 10 or 20 ps largest step stopped on "timestep too small" between 1.7 and 6.4 ns in the bias cell's reference groups Q1 and Q2. With each group made one instance with a multiplier, the stop moved to the bias cell's start-up device Q3 at 3.1 ns. The run that got furthest also took more CPU time a nanosecond than the 5 ps step, so the lane keeps 5 ps. We have not found what in the bias cell the larger step trips on.

**The clock sources' corners set the time step.** Each piecewise-linear clock source puts a breakpoint at every corner of its edges, and the four of them at 5 GHz gave ngspice a breakpoint every 12 ps or so, after each of which it restarts with a short step. An 8 ns window of the lane deck took 2,636 time points and 11,405 Newton iterations. With sinusoidal clock sources of the same amplitude it took 1,680 and 8,572, and a quarter less CPU time. ck_inbuf filters its input to a near-sinusoidal clock either way.

**The edge table placed every edge eight bits early.** The first edge table put E[j] after bit 8j and E[5 + j] after bit 8j + 1, read off the divider chain without a run. The lane bench now checks edge samples that lie between two equal data bits, which must equal them at any clock phase, and 21 of 33 disagreed at tt. The edge flops hand their samples on one 1.25 GHz period later than we had assumed, so E[j] holds the transition after bit 8j + 8 and E[5 + j] the one after 8j + 9, and E[4] and E[9] sample after the next word's first bits. With that table none of the 33 disagree. The logic gives those two edges of each 80-bit word no vote, because waiting for their neighbours would add a word of CDR latency.

**The stress deck stopped without a path to ground on some nodes.** The whole-lane deck at VCC 2.625 V stopped on "timestep too small" at 3.15 ns at tt, also with ITL4 raised to 100. Nodes left floating are the likely cause, such as ctle1's main emitters while CAL is high and the dynamic nodes of the back end. The stress deck puts 10 Gohm from every node to ground (`rshunt`), and over the 1.5 to 3.14 ns that both decks ran, the largest figures agreed within 0.3 mV.

**The lane bench refused its own last instant.** The energy window ran to the requested stop time, which lies a rounding error past the last point of the record, so the measurement rejected a complete run. The window now ends at the record's last point.

**The lane deck found no operating point at slow with the extracted pi.** With pi's extracted netlist in the lane, the CI run stopped the lane bench at slow before its transient: the plain operating point, dynamic and true gmin stepping, source stepping and the transient ramp all failed, with VDD at zero, and every node voltage came back as not a number. tt, slow_cold and fast ran. A copy of that deck with `rshunt=1e12` (1 Tohm from every node to ground) found the operating point, and one with 1 Gohm did too, so the lane deck now carries 1 Tohm.

**The noisy lane at slow found no operating point with a resistive package.** With 0.1 ohm and 1 nH in each of VCC and VSS, the lane deck at slow failed dynamic and true gmin stepping and source stepping, and its pseudo-transient operating point had not finished after 20 CPU minutes, while slow_cold went through. The same deck with 1 uohm in each rail converged within a minute, and starting the transient's operating point from that solution after raising the resistors back to 0.1 ohm failed gmin stepping again. So 16 mV less VCC at the die is enough to lose the lane's operating point at slow, which has been close to failing since the lane took the extracted pi. The package now has no series resistance, and the decoupling's 0.5 ohm damps its ring.

**The aggressor sized on a resistor left the rail under 50 mVpp.** On a 32 ohm stand-in for the lane, 4 mA rang the die's VCC to 64 mVpp, but in the lane bench it gave 43.3 mVpp at slow and 42.4 mVpp at slow_cold. The lane damps the package's ring more than the resistor did, and we have not looked at which of its paths does it. The ring is nearly linear in the aggressor's current, so the aggressor is now 6 mA.

## Link model

**A change of jitter amplitude made the data jump.** The word source first applied a new sinusoidal jitter amplitude at the first word after the sine's zero, up to 4 ns late, which at a 24 ns jitter period moved every bit of that word by 17 ps. Its test caught it. The new amplitude now starts at the first bit after the zero, so at 2 MHz and 2 UIpp no bit moves by more than 0.13 ps.

**A single-bit pulse on clocked samplers carried their kicks.** With the four samplers clocked as in the lane, every decision kicks ctle2's outputs, and a pulse taken from one isolated bit kept about 10 mV of that ripple along its whole tail. The pulse is now half the difference of two PRBS7 runs that differ only in their first bit, so the kicks cancel.

**The noise run read high at a balanced clock.** `.noise` with the samplers' clocks at their crossing gave 1.67 mV rms against 1.53 mV, because the latches at balance amplify their own noise. The noise deck holds the clock in one phase.

**The aperture fit broke on one stray decision.** At slow and slow_cold one decision of the rotator sweep's tone split the best-matching delays into two pieces 0.2 ps apart, and the fit stopped on "two separate ranges". It now takes the span of the best delays, up to one phase code.

**The lane's latency row missed at tt with the assumed 2 words.** The lane bench measured 0.95 words from a bit at the sampler input to its D pin at tt, 1.052 words short of the model's assumed 2. The model now takes 1 word, the whole word nearest the 0.91 to 1.02 words measured at the four corners.

**The pulse deck found no operating point with every trim at one end.** Pinning the samplers' decisions with all trims at code 0 or 31 left ngspice without an operating point after 2 minutes. We dropped the idea, and the cause is not found.

**The CDR tracks 250 to 300 ppm, not 390.** The frequency-offset sweep (`make ppm_sweep`, model, on the committed sets as they stand) held -250 to +250 ppm at every corner, and plus and minus 300 ppm at slow. At plus or minus 300 ppm the lock flag cleared with error-free data at slow_cold, or the bring-up ended in FAIL_LOCK at tt and fast, and from 325 ppm on it always ended in FAIL_LOCK. The integral is held within 0.75 code a word, about 293 ppm, so beyond that the proportional step works from one-sided votes and the lock test fails. That step is inferred, because the votes were not recorded. The specification's 200 ppm holds with 50 ppm to spare.

**The pulse deck's operating point was marginal at slow.** It converged only by true gmin stepping, and with pi's I polarity switches on each other's lines every method failed, 1 Tohm shunts included. Stepping gmin down by a factor of 2 with 300 Newton iterations converges in both cases, at the same point within 1 uV at every corner (operating point alone at tt, slow_cold and fast, whole model bench at slow).

**A backward rotator stopped the model bench.** With pi's polarity slip the rotator steps back about 3.1 ps a code, which nearly cancels the aperture tone's slide, so the samplers stayed on one side of the tone and the aperture could not be placed. The bench now prints the sweep's INL and largest step when a code steps DCK backwards, and leaves out what needs a parameter set.

**VBN's wire cost the model's pulse deck its operating point on planted slips.** With the lane's 26 ohm from the bias cell to each half of VBN carried into the model's decks, and the 10 Gohm shunt that the schematic pi then needed outside signoff, the pulse deck's operating point failed on two copies with a planted slip in the clean-clone CI run of the commit "The model bench takes the trim step and its sign from a DC run of the data samplers, ...": pi_polarity_swap at slow and trim_dac_outputs_swapped at tt, with a singular matrix at a PSP noise node of the edge interpolator, so both fault checks failed. The wire carries no current, so the model's decks now join VBN's halves and drop the shunt, which leaves their operating point the one that converged before. Both copies then ran through (`signoff sim` of bench model on each patched copy), with rotator_inl at 354.65 deg at slow and trained 0 at tt.

## Sign-off runs

**A 4 mA aggressor left the rail short of 50 mVpp.** The first noisy-lane runs, with 4 mA switched on the die's rail, gave 43.3 and 42.4 mVpp at slow and slow_cold with the same eye and no error, so the aggressor is now 6 mA.

**Benches ran out of time when they shared the machine.** A whole sign-off run on 8 cores starts the four lane benches, the four model benches and the stress benches together, each lane and model bench with two ngspice processes, beside the interpolator's own sign-off. Under that load the model bench at slow_cold passed its 30-minute limit in one clean-clone run, and a later run failed its lane check after 6,888 s, of which only the last lines are kept, so the row that failed there is not known. The lane and model benches at one corner also simulated the same four model decks twice. The model's decks now write a file of their own cells, so that both benches write the same decks, and each deck's run is kept in build/steps under the hash of everything it reads (model/store.py). The first bench to reach a deck runs it and the other waits for it and copies its files, so a corner's model steps run once. Both configurations also double every time-out (`patience = 2`).

**The store's key depended on the lengths of the paths.** The first key fed the included files' contents to the hash in order of path length, so the same deck written into folders of other lengths could get another key and run twice. Run outside CI, a lane bench at slow did not find the model runs a CI clone had stored. The contents now go in in the deck's reading order, and a test writes the same deck into a short and a long folder.

**Block decks at a lower priority still slowed the lane.** With `nice` alone, other sessions on the machine took an equal share of the processor whatever their priority, because the kernel groups processes by session. Within one sign-off run the priority works as meant, so the lane and model benches keep their share against the block decks.

**The noisy lane took CI past its time.** With lane_noisy in the lane's sign-off, the clean-clone run of the commit "Open items: the noisy lane's rows leave the list" had its eight sign-off threads held by the six lane decks and the two model benches for most of an hour, so the block benches started only as the lane decks ended, and the run took 7205 s, with its spec check at 5755 s against 4820 s before, against the 120 minutes that CI allows on 8 cores. signoff starts the runs in the order of the specification's rows, which puts the noisy lane before every block bench. The bench now runs outside CI, by `make noisy` (`benches/noisy.toml`), and its rows stay open.

**make lane could not show its progress.** ngspice prints its reference value during a transient, but signoff's start-up file sets `norefvalue`, and neither `unset norefvalue` nor setting it to 0 in the deck clears the flag it raises, so the bench logs stayed silent. A run paused by `stop when time > T` did not resume past the first pause, because that condition stays true and stops every later resume at once. Deleting each condition once it has fired and setting the next one lets the run go on, so the lane deck and the model's rotator sweep now run in 80 segments, and after each one write the time reached into a small file that `make lane`'s watcher prints every 50 s. The pauses add a few time points, so the run is not bit for bit the unpaused one.

**The store hid CPU time and shared runs across configurations.** Keeping each model deck's run under a hash let the lane, model and interpolator benches take one run, so a row of one configuration was judged on a run another made, and the key followed neither the kit's .lib files nor its compiled models. The store is gone, every bench runs its own decks, and the time it saved is won back by the levers below.

## CPU levers

We compared each lever on the run before it at tt, the same deck with one thing changed, on a machine loaded with other runs (load 4 to 12 on 8 cores), so a ratio near 1 means little.

| Lever | Where | CPU before, after | Ratio | Kept |
|---|---|---|---|---|
| KLU and one piece instead of 80 segments | lane deck, tt, code 8 | 2484 s, 1386 s | 0.56 | yes, with every row's figure unchanged (eye 545.023 against 545.005 mV, sampling margin 265.363 against 265.364 mV, 0 errors in both) |
| the same, with the model steps on KLU too | model steps of bench lane, tt | 1356 s, 1052 s | 0.78 | yes |
| reltol 2e-3 on top | lane deck, tt, code 9 | 1376 s, 1342 s | 0.98 | no, the gain is within the machine's noise |
| KLU | noisy lane deck, slow | 2748 s (CI run of an earlier commit), 1259 s | 0.46 | yes, eye 568.3 mV and rail 64.3 mVpp as before |
| KLU | block benches levels, demux15, term_powerup | 111, 5.0 and 0.4 s at tt | 0.93, 0.75, 0.55 | yes, every figure bit for bit at all four corners |
| KLU | block benches dividers, sampler, frontend, rotator | 393, 545, 399, 529 s at tt | 0.79, 0.91, 0.98, none | no, see below |
| KLU | offset bench, samples 1 to 3 at slow | 269 to 286 s a sample | 0.83 to 0.88 | no, see below |
| the 64 codes in one transient instead of one transient a code, on the bias cell, largest step 2^-38 s instead of 2 ps | rotator bench, tt | 529 s (the row above), 84 s | 0.16 | yes, INL 1.14 against 1.09 deg and largest step 3.36 against 3.34 ps |
| largest step 2^-38 s instead of 2 ps in the model's rotator sweep | model steps of bench lane, tt | 613 s (clean-clone CI run of commit "The rotator bench steps its 64 codes in one transient on the bias cell, ..."), 444 s | 0.72 | no, the logic trained code 8 instead of 9, so the sampling margin moved by 2.4% (265.5 against 259.2 mV), with 0 errors in both and the eye at 545.0 against 544.1 mV |
| largest step 2^-38 s instead of 2^-39 s | sampler bench, all four corners | 280 to 307 s (clean-clone CI run of commit "The rotator bench steps its 64 codes in one transient on the bias cell, ..."), 197 to 214 s (223 to 245 s in the clean-clone CI run of the commit that took it) | 0.70 | yes, 0 wrong of 254 decisions at every corner, clock-to-Q within 0.1 ps, sampler input within 0.5 mV and the clock placement within 0.4 ps |
| largest step 4, 3 and 7 ps instead of 5 ps | lane deck, tt, first 5 ns (first 3 ns for 7 ps), schematic pi | 172 s, 195 and 208 s (102 s, 180 s) | 1.13, 1.21 (1.76) | no, 5 ps is the cheapest step that runs |
| load_dff without its keeper, a dynamic slave of 8 devices instead of 12 | lane deck, 8 ns window at tt and at fast, scratch copy | 146.5 and 197.2 s, 134.0 and 185.5 s | 0.91, 0.94 | yes, every demux15 row met at all four corners (`signoff sim` of bench demux15) and the lane without error at all four |
| trapezoidal integration instead of Gear | lane deck, 8 ns window at fast | 197.2 s, 168.0 s (12,422 and 10,300 Newton iterations) | 0.85 | yes, see below |
| reltol 2e-3 instead of 1e-3 | lane deck, 8 ns window at fast | 197.2 s, 189.5 s | 0.96 | yes, with trapezoidal integration every figure of the tt lane run within 0.01% of the run at 1e-3 |
| all three | lane deck, 8 ns window at fast | 197.2 s, 135.9 s | 0.69 | yes |
| all three, whole bench lane | lane deck, tt, code 9 | 688.9 s (Gear at 1e-3 with the wire loads and the dynamic load_dff), 606.3 s | 0.88 | yes, 0 errors in both, eye 545.6 against 544.5 mV, sampling margin 264.8 against 262.1 mV (1.04%) |
| the same three with the wire loads, whole CI runs | lane deck, tt, slow, slow_cold, fast | 713, 630, 777 and 1001 s (clean-clone CI run of commit "The sampler bench takes a 2^-38 s largest step, ..."), 600, 550, 681 and 737 s (clean-clone CI run of commit "The model's decks join VBN's two halves and drop the pulse deck's shunt, ...") | 0.84, 0.87, 0.88, 0.74 | yes, 0 errors at every corner |
| abstol 1e-9 instead of 1e-10 | lane deck, 8 ns window at fast | 197.2 s, 207.8 s (12,905 iterations) | 1.05 | no, the iterations did not fall |
| identical parallel devices merged into one instance with a multiplier | lane deck, 8 ns window, tt and fast | 131.1 and 135.9 s, 115.2 and 136.4 s | 0.88, 1.00 | no, the gain is within the machine's noise, and in a mismatch run one instance of m=4 would carry the spread of one device |
| reltol 2e-3 instead of 1e-3 | model's rotator sweep, tt, scratch copy | 317.4 s, 344.7 s (28,987 time points in both) | 1.09 | no, the phase table came out the same within 0.001 ps, so the 2 ps step sets its cost |
| 0.6 ns a code instead of 0.8 ns | model's rotator sweep, tt, scratch copy | 328.5 s, 261.4 s | 0.80 | no, code 1's last two crossings lay 1.36 ps apart, so it had not settled |
| largest step 3 ps instead of 2 ps | model's rotator sweep, tt, scratch copy | 328.5 s, 279.1 s (28,987 and 19,475 time points) | 0.85 | no, the table moved by 0.05 ps at most and INL from 1.375 to 1.362 deg, but each point took more Newton iterations, and the model steps stay far over their 6 minutes while every committed set would change |
| largest step 4 ps instead of 2 ps | model's rotator sweep, tt, scratch copy | 328.5 s, none | none | no, the transient stopped on "timestep too small" at 32.2 ns, where code 35's pins switch, with a time step of 5e-24 s, also with a 1 ps first step |
| trapezoidal integration instead of Gear | model's pulse deck, tt, scratch copy | 60.2 s, 71.3 s | 1.18 | no |
| the lane top's 103 pF of MIM on VCC left out | lane deck, 8 ns window at tt, scratch copy of the CI run's deck | 130.4 s with it, 133.2 s without (1,787 time points in both) | 1.02 | the MIM stays, as it costs nothing. The lane deck's 608 to 825 CPU s in the CI run that took it, against 550 to 737 s before, came with a machine loaded by other runs, and the next CI run of the same deck took 525 to 688 s |
| one word of pipeline fill after the channel instead of two, and 320 bits sent instead of 360 (a 37.5 ns run instead of 41.5 ns) | bench lane, fast, scratch copy | none | none | no, the transient ran and the logic trained, but the latency measurement found an output of the first compared word changing before its bit reached the sampler input, so the bench stopped without figures |

**Trapezoidal integration moved the sampling margin by 1%, toward a finer step.** With trapezoidal integration the tt lane run placed DCK 1.1 ps later against the data (clock offset 10.34 against 9.20 ps) and gave a sampling margin of 264.8 against 262.1 mV, with the same errors and latency. In 8 ns windows of the tt lane deck we compared DCK's rising crossings from 2.5 to 5 ns with a run at a 1.25 ps largest step. Gear at 5 ps lay 0.75 ps late, trapezoidal at 5 ps 0.37 ps, and Gear at 1.25 ps within 0.06 ps. So the trapezoidal rule is the more accurate one at the lane's step, and we took it, although the margin moved by a little more than the 1% that we hold a step change to.

**The lane's operating point at a lower VCC is lost while the bias cell starts up inside it.** On a scratch copy of the slow lane deck we solved the operating point alone with the die's VCC stepped from 2.375 down to 2.20 V. With the clock balanced at rest it failed at 2.25 and 2.30 V, on KLU and on the sparse solver alike at 2.25 V, and converged at 2.20, 2.35 and 2.375 V. Every failure ended on a singular matrix at the second div2's one-unit quadrature follower (xdivide4's SINKQN), with ngspice naming the bias cell's Q1. That follower is not the cause. At ten units, or with the kit's induced-gate-noise switch off, it failed the same way, and the dividers alone converge at every VCC from 2.20 to 2.375 V. With an ideal VBN at the cell's own 0.636 V in place of the bias cell, every operating point converged, at 2.25, 2.275 and 2.30 V. So the failures come when gmin stepping has to start the cell up with 773 tails on VBN, which we infer but have not shown inside ngspice. The bias cell alone is flat from 1.8 to 2.7 V. With every clock pair resting switched through the operating point the deck converges at 2.30 V and behind the package, and once the cell's nets are seeded from its own operating point it also converges at 2.25 V, but not at 2.275 V. Bench lane_low_vcc and the noisy lane start that way, and the start-up of the cell inside the lane's operating point is not mended.

**KLU lost operating points that the sparse solver finds.** With the lane deck's 1 Tohm shunts, KLU found no operating point at slow (NaN in every node, after dynamic and true gmin stepping and source stepping), and a transient started from a sparse operating point failed the same way. With 10 Gohm from every node the operating point converges at every corner, with the quiet and the noisy supplies, so the lane deck now carries 10 Gohm. On KLU the stress bench's transient operating point failed at slow, the dividers bench's at fast, the sampler bench's first operating point at slow_cold and the rotator bench's at code 13 at tt, each with a singular matrix reported at a PSP noise node, so those decks stay on the sparse solver. The front-end bench converged on KLU, but two samplers' holding latches rested balanced instead of resolved, which moved its 5 GHz gain by 0.006 dB, so it stays on sparse too. In the offset bench one sample of three settled its four latches the other way at the operating point on KLU and trimmed to a residual 1.5 mV higher, so it stays on sparse.

**The trained phase code moved by one at tt.** With the model's decks on KLU the logic trained code 9 at tt instead of 8 (pulse and rotator sweep within a few tenths of a picosecond of the sparse runs). The lane at code 9 decodes every bit with the model within 2.5% of the transistors, so the move is the training's own resolution, not an error.

**make lane's progress now costs nothing.** ngspice reports the simulated time in its log once the bench hands it a copy of signoff's start-up file without `norefvalue`, so the transients run in one piece and the watcher reads the last reported time.

**The lane deck does not run at a 10 ps largest step, and the bias cell is not why.** With a 10 ps largest step the tt lane deck stops on "timestep too small" at 2.33 ns, and ngspice names the bias cell's Q1, also with ITL4 at 40. A 150 fF MIM on Q1's base moved the stop to 1.33 ns, with another on Q2's collector it came at 1.02 ns and named Q2. In that last run the cell's nodes, saved to the stop, held within 0.2 mV of their operating point, so the cell is only the first device whose convergence test fails when Newton fails elsewhere, not what moves. Up to the stop, the 10 ps run had spent more CPU per simulated nanosecond than the 5 ps run, with many rejected steps, and 7 ps ran through but cost 1.76 times as much. We kept the cell as it was and the deck at 5 ps.

**Without the bias cell a 10 ps step runs, but it is no cheaper.** We took 8 ns windows of the tt lane deck on a scratch copy with ngspice's own accounting (`rusage all`). With trapezoidal integration and a 10 ps largest step the deck stopped at 0.93 ns (0.66 ns at fast), again naming Q1. Left without the CMOS back end it stopped at 3.7 ns, and 1 pF of MIM on Q1's base (4.7 ns) or gmin at 1e-10 (3.9 ns) carried it no further. With the bias cell replaced by an ideal 100 uA into a unit NMOS, a stand-in for this test alone, the same deck without the back end ran the whole 8 ns, but in 2,019 time points and 30,299 Newton iterations, where the whole lane at a 5 ps step takes 1,819 points and 8,703 iterations. The step control held the step near 4 ps on its own, so the CML stages set the step, and a cell that ran at 10 ps would still leave the lane at about 5 ps. The deck keeps its 5 ps largest step, and the bias_step row stays open with this finding.

**A niced bench starved.** In a clean-clone run on a loaded host the stress bench at tt, run under `nice`, had not finished after its 40 minutes, about five times its CPU time. No bench runs under `nice` any more, and every time-out is at least three times the bench's CPU time.

## Sampler offset bench

**A second operating point with CAL off failed in two samples of ten.** The first version solved a fresh operating point for the residual search after the trim. The search now runs in the same transient as the trim, paused and resumed to change the sources.

**The first operating point failed with the clocks held at their peaks, and one sample in ten met a singular matrix at an rppd's inner node.** The clocks now start balanced and the deck carries `rshunt=1e12`.

**Four searches at once disturbed each other, and a plain bisection landed on whichever edge of a sampler's hysteresis its path met.** One test source on the sampler bus now serves all four, searched in turn, and each edge is found from a set state.

**The residual misses 12 mV at slow.** In sample 1 the sampler bus read +8.8 mV with CAL on at code 16 and -3.1 mV with CAL off, so 11.9 mV between ctle1's main pair and its CAL twin is never trimmed. With only the bipolars' mismatch on, that difference was 6.4 mV, and with only the resistors' 0.02 mV, so it is the npn13G2 pairs. More instances a side (16 instead of 4 halves the spread) or a trim through the main pair itself would shrink it. The samplers also hold their last decision over 1 to 9.5 mV: D1 held a one at 7.0 and 7.5 mV coming from 16 mV and a zero at the same voltages coming from 0 mV, the same with a 1 ps largest step. We think the master latch does not forget its last decision within its 100 ps track phase at slow, which is not confirmed. Setting E1 to code 24 moved ctle2's output by 5 mV during the transient, so the four walks disturb each other.

**Samples at slow_cold ran past 30 minutes.** On a machine loaded with about 14 runs, the first two slow_cold samples passed signoff's default limit during the search. The bench may now run 90 minutes a sample, and no slow_cold sample has been completed since.

**A sample at slow_cold stopped on a decision that had not resolved.** In a clean-clone CI run, slow_cold sample 3 read -16 mV on E0's slave 80 ps after its capture edge, at a trial of 0.5 mV in the falling edge's eighth bisection step, within 0.5 mV of the edge. The deck's bisection took its sign, but `rxlane/offset.py` failed the whole sample, so the row had no value. A sampler this close to its flip point may still be deciding when it is read, so the reader now takes the sign of an unresolved decision within 1 mV of the edge that the search found, as the deck did, and still fails one farther away. The same sample then gave 5.1 mV (`signoff sim` at slow_cold).

**Loading and clocking the samplers as in the lane costs twice the plan's sample.** A first version of the deck with ck_inbuf, both interpolators, both dividers, the retime latch and each sampler's demux or edge-flop latches, whose search packed its 72 trials into nine pauses, found no transient operating point in sample 6 at both slow corners and had spent 4.8 CPU minutes a sample when we stopped it. The committed deck carries the same clock path and loads (the two demux14 input latches of D0 and D1, the edge-flop masters of E0 and E1, both div2 and the retime latch) and bisects all eight band edges a step at a time, so that edges of one kind whose brackets meet share a trial on the one bus. That takes 33 to 47 trials a sample in nine pauses instead of 72 trials in 144, and 209 to 341 CPU s a sample at both slow corners on a loaded machine, against the plan's 120. On a 6 ns window of slow sample 1, ck_inbuf and both pi took 57% of the transient and the dividers 2%. A 6.25 ps largest step stopped at 0.72 ns in one sample, and reltol 2e-3 or KLU lost the transient operating point, so none of those is in the deck. Slow sample 6 and slow_cold sample 8 find no operating point with the bus at 0 or 20 mV either way, and seeding the load latches' outputs mended sample 6 but lost another's, so it is not in the deck.

**Mismatch in the clock path bends the clock's duty cycle.** With the kit's mismatch on ck_inbuf, pi and clk_buf, DCK stays high for 30.5 to 131 ps and ECK for 54 to 156 ps of their 200 ps period over the samples at slow, where the same deck without mismatch gives 100.0 ps at every node. In slow sample 3 ck_inbuf's I output sits 13.7 mV off on a swing of 32 mV either way, and the data pi's output 96 mV off on its 120 mV swing, so DCK is high for 30.5 ps and that sample's trim walk never ends. Where the offset that reaches clk_buf's slicing pair exceeds pi's swing at a code, the clock stops toggling at that code. ck_inbuf's pair is one instance a side. No lane bench runs the clock path with mismatch, so nothing else sees this, and it is not repaired (clock_path_mismatch).

**Packing the search into nine pauses moved the residuals.** The same packed search on the committed deck, with every edge's trial in one pause a bisection step and each trial held 390 ps before its read instead of 600 ps, cost 76 to 130 CPU s a sample against 109 to 155 s, but it moved the worst residuals by up to 3 mV either way (slow sample 1 19.4 against 16.4 mV, sample 2 11.4 against 13.4 mV), still four of ten above 12 mV at slow and none at slow_cold. A search that reads a different figure and still misses the 2 minutes at slow_cold is not a saving we keep, so the search still pauses twice a trial.

**The twin's own mismatch was half of what the trim could not reach.** The twin pair had its own copy of RE, so under CAL its VBE mismatch reached the loads as strongly as the main pair's does in use, and the untrimmed part was the difference of two independent pairs. The twin's emitters are now joined by 110 times RE (rppd 0.5 by 100 um), so each twin side passes its own tail to its load, and what stays untrimmed is the main pair's VBE mismatch and about 8% of the tails' mismatch (2 re against RE). In the operating point of slow sample 1 under CAL at code 16, the bus read 8.8 mV with the old twin and 4.4 mV with the twin's emitters apart. Over samples 1 to 5 at slow, the mean of the four samplers' offsets fell from 7.2 to 4.8 mV rms. The row was still missed at slow (Sampler offset after trim in the datasheet), because the samplers' own band then set the residual. The repair is not in the lane. With the twin's emitters 110 times RE apart, the model's pulse deck, where CAL is off and the twin's emitters float, found no operating point at slow in the clean-clone CI run of the commit that took it, and the same deck with the old twin converged at once. So ctle1 keeps its copy of RE, and the twin's emitters need a defined level while CAL is off before the repair can come back.

**Some mismatch samples found no operating point.** At the operating point every latch sits half way through its clock. For about one sample in ten at slow, Newton, gmin stepping, source stepping and the transient operating point all failed, and ngspice named the bias cell's Q1 at the end. Nodesets on the bias cell and on every latch output, a larger gmin, KLU and the ramp of .optran did not help. The same sample solved with the bus 20 mV off, while other samples then failed. The bench now runs a sample again with the bus 20 mV off, then -20 mV, when no operating point is found (`rxlane.deck --retry`), and the bus returns to zero 1 ns in, before the trim. One sample in twenty needed it.

**Echoed lines broke apart.** ngspice writes the message of each paused transient to stderr, and in 8 of 20 logs one landed in the middle of an echoed line on stdout, whose end was then lost, so `rxlane.offset` refused the log. `rxlane.deck` now runs ngspice with its stdout line-buffered, and no log has broken since.

**The samplers' band sets the residual at slow.** With the twin repaired, as above but outside the lane, the residual at slow is the band over which a sampler keeps its last decision (0.75 to 8.75 mV at slow, 0.25 to 5.5 mV at slow_cold) added to a trimmed offset that the same band leaves anywhere within it. The band is the samplers' own. Without mismatch at slow it is 5.75 mV on each sampler with the bus driven from an ideal source, and D0 alone on the bus shows 6.5 mV. Reading the decision 100 ps later, in the slave's hold, finds the same edges. On D0 with the ideal bus, a master load of 300 instead of 240 ohm narrows it to 5.25 mV, loads of 200 to 160 ohm widen it to 6.5 to 8 mV, and a slave load of 180 ohm narrows it to 4.5 mV. So the band grows as the master's gain falls and shrinks as the slave tracks faster, which points at the slave not forgetting its last decision within its track phase when the master hands it a small signal. That is inferred, not shown. The next attempt is the sampler itself, with more master gain or a faster slave, checked on every lane row.

## Stock flow

**False hold misses on the word clock.** With both library corners loaded in one OpenROAD session, the divided word clock took the fast corner's latency at launch and the slow corner's at capture, about 1.1 ns of hold that is not there, at 1,290 endpoints, and the flow began adding hold buffers (20% more area before we stopped it). During the flow the word clock is now a clock on the divider's output with a fixed 0.8 ns source latency, between the 0.45 and 1.15 ns the two corners give, and the one-corner timing afterwards uses the real divided clock. The flow then added 114 hold buffers.

**The flow ran past an hour on a loaded machine.** A run at a load of about 13 on 8 cores was still in detailed routing after 60 minutes. The bench may now run 120 minutes and the flow yields the processor to the lane and model benches.
