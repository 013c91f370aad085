# 10 Gb/s NRZ receiver lane on IHP SG13G2

This is the receiver half of a serial lane for chip-to-chip links across a board. It takes 10 Gb/s NRZ from a pad pair, equalises the roughly 40 cm of FR-4 in front of it, samples at half rate with a phase-rotator clock and hands 250 Mb/s CMOS bits to the logic. The fast path is npn13G2 current-mode logic on VCC = 2.5 V. Bias, trims, the last demultiplexing and the logic are sg13_lv CMOS on VDD = 1.2 V. Every block of the data path is a transistor-level schematic on the kit's devices.

```
RXP/RXN -> rx_pad -> rx_term -> ctle1 -> ctle2 -+-> sampler D0 (DCK)  -> demux14 -> 4 x cml2cmos -> 4 x demux15 -> D[19:0]
                                                 +-> sampler D1 (DCKB) -> demux14 -> 4 x cml2cmos -> 4 x demux15 -> D[39:20]
                                                 +-> sampler E0 (ECK)  -> edge flop (C1)  -> cml2cmos -> demux15 -> E[4:0]
                                                 +-> sampler E1 (ECKB) -> edge flop (C1S) -> cml2cmos -> demux15 -> E[9:5]
CKI, CKQ (5 GHz) -> ck_inbuf x2 -> pi (data) -> clk_buf -> DCK -> div2 (I2, Q2) -> div2 (C1) -> cml2cmos -> div5 -> CLK250
                                -> pi (edge) -> clk_buf -> ECK          Q2 latch -> C1S
```

## Results

Every figure here comes from the schematic, with every npn13G2 at `selft=0`, except pi, which every bench of the lane simulates from its drawn layout's extracted netlist. The transistor figures are for a die without mismatch, except the sampler offset row. Logic figures come from Icarus and the stock flow. Unless the Run column says otherwise, the runs are the clean-clone CI run (`bash .ci/run`) of the commit "Documents: the datasheet's tables from the clean-clone CI run of the offset bench's clocked and loaded samplers, ...", and the datasheet (doc/datasheet.md) gives the full tables.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 errors, with the codes the logic trained on the model | 0 in 280 bits compared at each of tt, slow, slow_cold and fast, 360 simulated | 0 in at least 254 | lane |
| sampling margin, model against transistors | 1.3, 0.3, 3.1 and 2.0% | 20% | lane, tt, slow, slow_cold, fast |
| the lane's DCK against the model's for the trained code | +0.28, +0.19, +0.26 and +0.55 ps | one code, 3.125 ps | lane, tt, slow, slow_cold, fast |
| latency from the sampler input to the D pins | 0.94, 1.00, 1.02 and 0.91 words, the model 1 word | within one word | lane, tt, slow, slow_cold, fast |
| energy per bit | 22.1 pJ/bit | 24 pJ/bit | lane, tt |
| eye height at the sampler input, no rail noise | 546 mV | (60 mV at slow with rail noise) | lane, tt |
| with VCC behind the package's R, L and C and a 6 mA aggressor on the die's rail: errors, eye height, rail noise at the die | 0 in 280, 569 and 575 mV, 69.4 and 68.4 mVpp | 0, 60 mV, at least 50 mVpp | lane_noisy, slow and slow_cold |
| operating point and first word at slow with the die's VCC at 2.30 V | found, 0 errors in 40 bits | found, 0 errors | lane_low_vcc, slow |
| trained on the model | at every corner | | model |
| estimated BER at plus and minus 200 ppm | below 1e-300 | 1e-12 | model |
| sinusoidal jitter tolerated at 2 MHz, with and without +100 ppm | 0.6 UIpp | 0.3 UIpp | model |
| rotator INL, extracted pi on the lane's wiring | 1.37, 0.91, 0.99 and 2.84 deg | 16 deg at slow and slow_cold | model, tt, slow, slow_cold, fast |
| largest rotator step, extracted pi on the lane's wiring | 3.39, 3.29, 3.34 and 3.79 ps | 7 ps at slow and slow_cold | model |
| drawn interpolator, drc errors and lvs | 0, match | 0, match | `signoff run signoff/pi.toml` |
| largest npn13G2 VCE at VCC 2.625 V | 1.46 to 1.56 V | 1.6 V | stress |
| largest voltage across an sg13_lv device at VDD 1.26 V | 1.48 to 1.52 V | 1.32 V, not met | stress |
| sampler decisions on a 60 mVppd PRBS7 eye at ctle2's common mode | none wrong of 254 at each corner | | sampler |
| sampler offset after trim, worst of ten samples, samplers clocked and loaded as in the lane | 17.4 mV at slow, 4 of the 8 samples with a figure above 12 mV, and 12.1 mV at slow_cold, 1 of 9, three samples with no figure | 12 mV, not met | offset |
| logic bench, failed cases (Icarus around the model) | 0 of 10 | 0 of at least 8 | logic_bench |
| output bits unknown after reset (Icarus) | 0 of 91 | 0 of at least 64 | logic_reset |
| logic's slack at the slow and fast library corners, 5% derate, setup and hold | 1.019 and 0.268 ns, 1.513 and 0.080 ns | 0 ns | logic_flow |
| logic's routing DRC and antenna violations | 0 and 0 | 0 | logic_flow |
| planted faults caught | 4 of 4 in the lane's configuration, 1 of 1 in pi's | every one | faults |
| blocks at crossed corners (fast hot at low supply, slow cold at high supply, passives against transistors) | every bounded figure of seven block benches holds at every crossing, and the model bench has run at two of them | | `make crossed`, outside CI, schematic pi (Long runs) |
| bring-up from behavioural leaves, one leaf swapped for its transistors at a time | 0 errors in 120 bits at every one of the 15 steps | | `make bringup`, outside CI, tt, schematic pi (Long runs) |
| phase scan on transistors, eight codes at each corner | every code decodes at tt and fast, codes 24 and 56 lose a quarter of their bits at slow and slow_cold | | `make scan`, outside CI, schematic pi (Long runs) |
| largest self-heating rise that selft=0 leaves out | 13.4 K, div2 and clk_buf followers | 20 K (project row) | heating, tt |
| channel loss at 5 GHz | 14.00 dB | 14 dB | make channel (model) |
| CPU time of a whole CI run | 359 CPU minutes (303 in the lane's rows and the interpolator's, 56 in the faults), 3364 s on 8 cores | 400 CPU minutes and 60 minutes planned | CI |

The lane is not signed off: `signoff run signoff/lane.toml` ends in SIGNOFF OPEN at best, with the rows of signoff/pending still to be met, and only SIGNOFF PASS on its last line is a sign-off. The drawn interpolator on its own, `signoff run signoff/pi.toml`, ends in SIGNOFF PASS.

## Using it

Two commands do all the set-up on a fresh machine. The first runs the main job, the lane at the typical corner: the link model built from the blocks, the logic's training on it, and PRBS7 through the channel with the codes it found. The second runs everything CI runs: it netlists every schematic, draws pi, runs the unit tests, runs both sign-offs (the drawn interpolator's beside the lane's) and prints the open items.

```
make lane
make check
```

Both install the Python packages of `requirements.txt` (NumPy, SciPy, matplotlib, scikit-rf, pytest and cocotb) with pip. The project also needs, as installed on the machine: `signoff`, the sign-off command, whose last line is the verdict and where only SIGNOFF PASS is signed off; ngspice 45; xschem; Icarus Verilog 13; KLayout's Python module in `$PYTHON_EXE`, which draws pi from the kit's PCells; and the IHP SG13G2 kit under `$PDK_ROOT`.

`make lane` runs `signoff sim signoff/lane.toml lane --corner tt --out build/lane` and prints every 50 s how far each transient of the model steps and the lane deck has got in simulated time against its stop time. ngspice reports that time in its log as it runs, once the bench hands it a copy of signoff's start-up file without `norefvalue`, so the report costs nothing and every transient runs in one piece. While designing we run one bench at one corner in the same way, for example `signoff sim signoff/lane.toml rotator --corner slow`. The link model reads the channel as a Touchstone file: `make touchstone` writes the fitted stripline to `build/channel/channel.s4p`, and `make channel_eye CHANNEL=FILE` gives the eye of another channel. Sweeps too long for CI are make targets, and Long sweeps (doc/sweeps.md) records what they found. `make ppm_sweep`, `make jtol_curve` and `make training_trace` run the model's frequency-offset sweep, jitter-tolerance curve and training trace at the corners in `SWEEP_CORNERS` (all four unless set), and `make sweeps_doc` writes doc/sweeps.md and its plots from `model/sweep_results`. The transistor lane's sweeps live in `benches/sweeps.toml`: `make scan CORNER=slow` (the lane at eight phase codes, tt unless CORNER is given), `make bringup` (the behavioural lane, then one leaf at a time on transistors) and `make heating` (the self-heating rise that `selft=0` leaves out). `make crossed` runs the block benches and the model at the five crossings of the supply and temperature ranges that the locked corners leave out (`benches/crossed.toml`). `make gds` draws pi into `build/gds/pi.gds`, and `make doc/pi_layout.png` redraws its picture. `make flow` takes the logic through the stock OpenROAD flow and times it (about 13 CPU minutes in the CI run), `make noisy` runs the lane under rail noise at both slow corners, and `make offset` runs the samplers' offset bench with ten mismatch samples at each slow corner, each as the sign-off runs it. Every bench simulates what it measures in its own run folder, and nothing is kept between benches or runs.

## Where things are

| Folder | What it holds |
|---|---|
| cells/ | the leaf cells as xschem schematics, netlisted into build/netlist by `make netlist`, with our npn13G2 symbol and the xschem settings that find it |
| spice/ | the composites written by hand (sampler, div2, retime, demux12, demux14, edge_flop, demux15), the lane top rx_lane, and the generated channel |
| channel/ | the channel generator, which fits the stripline and writes spice/channel.spice |
| benches/ | ngspice decks of the block benches, the logic's cocotb bench, the behavioural stand-ins used to bring the lane up, the lane's code table and the sweeps' configuration |
| rxlane/ | the lane and stress benches, the logic's bench runner, PRBS generators, the comparison, the waveform measurements and the netlist checks |
| model/ | the link model: the statistical eye from pulse responses, the word source the logic bench runs on, the model bench that measures a corner's blocks for it, and the long sweeps with their recorded results |
| rtl/ | the logic behind the lane in SystemVerilog, with the generator of its bit and edge wiring |
| flow/ | the stock flow's configuration, constraints and timing script for the logic |
| layout/ | the layout script of pi, the generator of the netlist lvs compares it with, its picture and the rotator bench on its extracted netlist |
| signoff/ | the sign-off configurations of the lane and of the drawn interpolator, the locked limits and the list of open items |
| doc/ | the datasheet, the long runs' and long sweeps' results, the logic's description, block interfaces, floorplan sketch, design review, design failures, the bit and edge tables, and the plots |
| tests/ | unit tests of the measurements, the comparison, the netlist checks, the channel, the model and the logic's runner, with their inputs in tests/cases/ |

## Status

This is the first lane, and every block is a first cut. At each of the four corners the lane bench builds the link model from the blocks on transistors, wired as the lane is, lets the logic train on it in Icarus, and then carries PRBS7 through the channel on the transistor lane with the codes it found. The interpolator pi is drawn, signs off on its own, and every bench of the lane simulates its extracted netlist. In the last clean-clone CI run the lane carried 280 bits without error at each corner with the codes the logic found, with the model within 3.1% of the transistors on the sampling margin and within a code on the sampling instant. With VCC behind a package of 0.1 ohm, 1 nH and 2 pF a rail, the lane's own 103 pF of MIM and an aggressor ringing the die's rail to about 69 mVpp, it decoded every bit at both slow corners with the eye unchanged, and it finds its operating point and first word at slow with the die's VCC at 2.30 V. The logic passes the stock flow with positive slack at both library corners and no routing or antenna violation. Every locked row runs in the sign-off, every bench simulates what it measures, and the whole run took 56 minutes and 359 CPU minutes on 8 cores, within the plan's 60 and 400, although the lane deck at slow_cold and fast, the model steps, each offset sample and the faults cost more than their own budgets. The stress bench finds sg13_lv devices above 1.32 V in the CMOS back end after three attempts at a repair, the samplers' trimmed offset misses 12 mV at both slow corners, and mismatch in the clock path bends the clock's duty cycle far from 50% and can stop a clock at some codes, so no run shows the lane working on a die with mismatch. The list of what is not met or not built yet is `signoff/pending`, which CI prints at the end of every run.
