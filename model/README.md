# Link model

The link model describes the lane by one pulse response: the differential voltage at the sampler input after one 100 ps bit of the far-end driver, on a 1 ps grid. Because the CTLE stays linear, any bit stream gives the sum of shifted pulses, so the same pulse serves a statistical eye over all bit patterns and a bit-level lane for the logic's bench. Every rate it gives is an estimate, and it always states the noise and jitter it assumes.

## Parameter set

One JSON file a corner holds everything the model takes from block runs. The model bench writes `model/corners/tt.json`, `slow.json`, `slow_cold.json` and `fast.json`, and the first line of each names the command.

| Key | Meaning | tt |
|---|---|---|
| pulse_volts | pulse at the sampler input, 1 ps apart, from 1 ns before to 7 ns after its peak | two transistor runs, see below |
| offsets_mv | untrimmed offset of d0, d1, e0 and e1, added to the sample | 0, no mismatch run of the model's own |
| trim_step_mv | offset removed by one trim code, negative for a DAC that moves it the other way | the bench's DC run of the data samplers |
| noise_mv_rms | Gaussian input noise | 1.53, from .noise of the front end and samplers |
| rj_ps_rms | random jitter of the sampling instant | 0.95, the clock source's 0.3 and the rotator's 0.90 |
| phase_table_ps | delay of each of the 64 phase codes after code 0 | rotator sweep, 2.56 to 3.44 ps a code |
| code0_from_peak_ps | where code 0's data sample falls, from the peak of its bit's pulse | -38.1, from the pulse runs, the sweep and the samplers' aperture delay |
| lane_latency_words | words from a sampler's decision to the D and E pins | 1, the whole word nearest to the lane bench's 0.95 |

The `notes` key says where each value comes from, and `load` refuses a set with a key missing or unknown, a phase table that is not 64 long, or a pulse with no positive cursor.

## Pulse responses

Every transistor deck of the model is wired as the lane is. `model/decks.py` cuts the lines it needs out of the `rx_lane` subcircuit in `spice/rx_lane.spice` into a subcircuit of their own: the bias cell, rx_pad, rx_term, ctle1 and ctle2, both ck_inbuf, both pi with the edge one at the data code plus 16, both clk_buf, the four samplers, the first div2 and the wire estimates on the sampler input, DCK and ECK. So ctle2 drives the four clocked samplers, and each clk_buf drives its two samplers (DCK also the divider) and its wire, all from the bias cell. The stages behind the samplers and the divider stay out. The deck's far-end driver, clock source and static codes come from `rxlane/stimulus.py`, which writes them for the lane deck too. A line of the lane that the cut needs and no longer finds stops the bench.

`python3 -m model.extract --corner tt --out FOLDER --params model/corners/tt.json` writes the two pulse decks into FOLDER and runs them with one thread each. Each drives 120 bits of PRBS7 from the lane's far-end driver (800 mVppd, 20 ps edges, 50 ohm a side and a 200 fF pad) through `spice/channel.spice` into the cut at CTLE code 3, phase code 0 and middle trims, with the lane's 5 GHz clock running. The second deck flips the first bit, and the pulse is half the difference of the two at the sampler input. We do it this way because every decision of a clocked sampler kicks its input by a few millivolts. A bit sent alone on a quiet line leaves the later decisions to its own tail and to these kicks, and at tt that left about 10 mV of ripple over the whole tail. With PRBS7 on the line the other bits hold those decisions, the flipped bit changes only its own, and the two runs are the same up to the bit's launch. At tt the tail then agrees with an .ac run of the same circuit within 0.15 mV rms from five bits after the peak on. The pulse decks take the lane deck's 5 ps largest step, which moves the cursor and the first post-cursor by 0.5 and 1.5 mV against a 2 ps step at half the CPU time.

Under signoff the decks read signoff's corner header and netlist. Outside signoff the command builds the corner's model header from `signoff/lane.limits.toml`, loads the kit's compiled models from a `.spiceinit` in FOLDER and takes the leaf netlists from `build/netlist`. A set written this way keeps the stated noise, jitter and phase table of `model/params.py`.

`python3 -m model.pulse CHANNEL --out SET.json` makes a set from a Touchstone channel alone: SDD21 times the spectrum of the driver's bit, with driver and load matched to the file's reference impedance, so no pad, termination or CTLE. A channel is a differential .s2p or a single-ended .s4p with ports 1 and 2 in and 3 and 4 out, and it must reach 20 GHz. `make touchstone` writes the fitted channel as `build/channel/channel.s4p`, and `make channel_eye` gives the eye of the file named by `CHANNEL` (that one by default).

## Model bench

Signoff runs the model bench at every corner as bench `model`, for example `signoff sim signoff/lane.toml model --corner slow`. Through signoff's corner header and netlist it runs four ngspice decks, one thread each and never more than two at a time, writes the corner's parameter set into the run folder as `params.json`, and prints the eye of that set. `python3 -m model.bench --corner slow --out FOLDER --write-corner` does the same outside signoff, with the header and netlists that `model.extract` takes there, and also writes `model/corners/slow.json`.

| Deck | What we take from it |
|---|---|
| pulse.sp, pulse_flipped.sp | the pulse and its delay, as `model.extract` runs them |
| rotator.sp | the phase table, INL and steps, the samplers' aperture delay and the rotator's random jitter |
| noise.sp | the noise at the sampler input |

The rotator deck runs the cut with the lane deck's sinusoidal 5 GHz I and Q clocks, 0.2 V a side from 50 ohm, each starting at its midpoint 100 ps into the run. Both interpolators' 17 control pins step through their codes in one transient, the data one through 0 to 63 and the edge one 16 codes ahead, on PWL sources whose levels come from `control_bits` in `rxlane/phase.py`. Code 0 settles for 1.4 ns from power-up, as in the rotator bench. Each later code holds for 0.8 ns, and for 2.6 ns after a polarity flip (codes 16, 32 and 48, where the edge interpolator flips too), because pi's polarity switches leave DCK 1.4 to 2.8 ps off for about a nanosecond. A code's delay is the mean lag of DCK's last two rising differential zero crossings before the next code, from the I clock's rising midpoint. The delays are unwrapped along 3.125 ps a code, and INL and steps are the rotator bench's: INL is the peak deviation from a line of 3.125 ps a code, offset for the least peak error, in degrees of the 5 GHz clock, and the step from code 63 round to code 0 counts with the others. The phase table is each code's delay less that of code 0. A code whose two crossings lie more than 1 ps apart has not settled, and the bench fails.

We chose the holds on the earlier rotator deck (two ck_inbuf, one pi and one clk_buf on 100 fF) by comparing its sweep with the rotator bench's 64 runs at tt. The sweep runs with a largest step of 2 ps, which put every code 0.04 to 0.14 ps later than the rotator bench's 1 ps steps did. On the lane's wiring at tt a largest step of 5 ps puts every code 0.27 to 0.55 ps later than 2 ps and saves only a quarter of the CPU time, so the sweep keeps 2 ps.

| Hold of a code, after a polarity flip | Largest difference from the rotator bench | CPU s of the earlier rotator deck |
|---|---|---|
| 1.0 ns, 1.0 ns | 2.29 ps, code 16 | 163 |
| 0.6 ns, 2.0 ns | 0.2004 ps, code 15 | 123 |
| 0.7 ns, 2.6 ns | 0.2023 ps, code 49 | 124 |
| 0.8 ns, 2.6 ns | 0.1799 ps, code 49 | 151 |

So 0.8 ns is the shortest hold, in steps of 0.1 ns, that keeps every code within 0.2 ps of the rotator bench. At fast, where the rotator bench gives 3.79 deg and 4.13 ps, the sweep stayed within 0.18 ps of it as well.

The samplers' aperture delay comes from the same transient. The matched line sends a 5.02 GHz tone of 0.1 V a side through the board's 100 nF into the pads, so the tone's zero crossings slide 0.8 ps a clock period past DCK's, and with the codes' own steps they pass the data samplers' instants several times over the sweep. D0 decides on DCK's rising crossing and D1 on its falling one, and each decision is read from the sampler's output half a period later. For each sampler we find the delays after its clock's crossing at which the sign of its input agrees with the most decisions, and take the middle of them. The aperture delay is the mean over D0 and D1. At tt both decide on their input about 7.6 ps before DCK crosses, within 0.35 ps (the `--write-corner` run above). The bench fails when more than 1% of a sampler's decisions stay unexplained, or when the delays that agree best spread over more than one phase code or are not bounded within 40 ps either side. One stray decision can break them into two pieces a fraction of a picosecond apart, as it did at slow and slow_cold, so we take the span from the first to the last.

The rotator's random jitter is its differential noise at DCK, taken by .noise at the operating point of the same deck, over the slowest slope of DCK at its crossings in the sweep. In that operating point the clock sources rest at their midpoints, so every pair of ck_inbuf, pi and clk_buf sits at balance, and the estimate errs high. The clock sources' 50 ohm carry `noisy=0`, because the source's own 0.3 ps rms is counted apart. The two add as independent sources.

The trim deck holds the clock as the noise deck does, so one of D0 and D1 has its master tracking the input, and drives a DC current between SP and SN through ctle2's loads, 200 uA either way in 2 uA steps. With both data samplers' trims at code 0, then at 31, the tracking master's output crosses zero at one sampler input each, and the trim step is their difference over the 31 codes between. At tt the crossings lie at -22.0 and +22.0 mV, 1.42 mV a code. A step comes out negative when the DAC moves the offset the other way, and the logic's trim loop then walks to a rail, which is how the planted slip trim_dac_outputs_swapped is caught. The deck runs on the sparse solver, because on KLU its operating point at fast met a singular matrix.

The lane deck sends bit k from the far-end driver at 1.5 ns + k UI, and its clock sources cross zero rising 100 ps into the run. The pulse runs find the bit's peak at the samplers a delay after its launch (2627 ps at tt), and the sweep finds DCK's rising crossing at code 0 a delay after the source's (96.8 ps at tt, 4.7 ps later than on the earlier rotator deck). The samplers take their input the aperture delay after that. Taken together they place code 0's data sample against the bit's pulse peak, within half a UI either side, and the set keeps it as `code0_from_peak_ps`. So the word source samples where the lane deck's samplers do, and the phase code the logic trains on the model is the one the lane deck needs.

The noise deck feeds the pads through 100 nF from 50 ohm a side, the impedance of the matched line, instead of through the channel, whose fitted network holds resistors that are not physical. The clock source is held where I and Q both stand at 0.71 of their peak, so DCK and ECK sit at full swing and D0 and D1, and E0 and E1, are in opposite phases, as a running clock leaves them. With the clock at its midpoint every latch sits at balance and amplifies through its own positive feedback, which put 1.67 mV at the sampler input at tt instead of 1.53 mV. Each sample takes in all of the noise at the sampler input, so both noise figures integrate from 1 MHz to 100 GHz.

| Corner, `--write-corner` run | pi_inl_deg | pi_step_max_ps | noise_mv_rms | rj_ps_rms (rotator) | trim_step_mv | aperture_ps | code0_from_peak_ps | margin_mv | opening_ps | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.39 | 3.44 | 1.48 | 0.95 (0.90) | 1.42 | -7.59 | -37.8 | 220 | 72.5 | 417 |
| slow | 0.80 | 3.27 | 1.48 | 0.95 (0.91) | 1.83 | -8.95 | -28.2 | 226 | 70.2 | 425 |
| slow_cold | 0.95 | 3.31 | 1.30 | 1.09 (1.05) | 1.03 | -7.68 | -31.0 | 241 | 70.5 | 485 |
| fast | 3.28 | 3.93 | 1.42 | 1.07 (1.03) | 1.07 | -7.21 | -47.8 | 193 | 73.2 | 534 |

Margin and opening are the eye's with the set's noise, random jitter and the offset left by trim, taken as at least the specification's 12 mV, and no deterministic jitter. These runs used the schematic pi, outside signoff, on the netlist with the lane's wire loads. Their CPU times include the training below and were taken with other runs sharing the machine, against the plan's 3 CPU minutes a corner. Most of it is the rotator sweep, whose deck carries both interpolators, both clk_buf, the four samplers with their trim DACs, the divider and the bias cell, and the two pulse runs take about 60 CPU s each. The bench also prints log10_ber, pi_step_min_ps, pulse_peak_mv, pulse_delay_ps, aperture_range_ps and the count of npn13G2 instances without selft=0 (npn_self_heating) in every file the four decks read.

## Training

After the eye, the model bench hands its set to the logic in Icarus (`model/training.py`, cocotb cases in `benches/logic/test_training.py`), which brings the lane up on the word source as the logic bench does and then measures what the specification asks of the trained lane. The word source keeps each data sample's instant from its bit's pulse peak, without the random jitter, for the words a case counts. The estimated BER of a case is the statistical eye's BER at each of those instants, averaged, with the eye carrying the set's noise, random jitter and the offset left by the trained trims, at least the specification's 12 mV. A case that leaves DONE or counts a PRBS error gets a BER of one.

| Case | What it runs | Figures |
|---|---|---|
| train | bring-up at PRBS7, then 64 words in DONE | `trained` (1 for DONE, lock and no PRBS error), `phase_code` (the circular mean of the data code over the last 64 words), `trim_d0` to `trim_e1` (the trims when CAL falls), `train_log10_ber` |
| track_plus_200_ppm, track_minus_200_ppm | bring-up with the far end 200 ppm fast or slow, then 2000 words | `ppm_plus_log10_ber`, `ppm_minus_log10_ber`, and the worse as `ppm_log10_ber` |
| jitter_2mhz | bring-up, then sinusoidal jitter at 2 MHz of 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5 and 2.0 UIpp in turn, four periods each | `jtol_uipp`, the largest amplitude held at or below 1e-12 with every smaller one |
| jitter_2mhz_plus_100_ppm | the same with the far end 100 ppm fast | `jtol_ppm_uipp` |

A new jitter amplitude starts at a zero of the sine, so the data never jumps, and the sweep stops at the first amplitude that leaves DONE or counts an error. The bench writes the trained codes to `codes.json` in its run folder. The lane bench runs the same model steps and the train case itself before its deck, and takes its codes from there. `python3 -m model.training SET.json --out FOLDER [--cases train]` runs the cases on any set.

The lane bench then compares the lane with the model in three figures. `model_error_pct` compares the sampling margin, the smallest sampler input on the side of its bit an aperture delay after each of DCK's crossings, with the model's at the trained code's instant for the same bits. `dck_against_model_ps` is the mean of DCK's crossings in the lane against where the model puts them for the trained code, its sampling instant less the aperture delay, and the project holds it within one code. `latency_words` is the mean time over the compared bits from a bit's eye centre at the sampler input to the change of the D pins that carries it, in 4 ns words. The word source hands a word to the pins `lane_latency_words` calls after the one that sampled it, which is that many words on average over a word's bits, and the project holds the two within one word.

| Training, `--write-corner` run | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| trained, phase code | 1, 10 | 1, 8 | 1, 8 | 1, 14 |
| trims | 16, 16, 16, 16 | 16, 16, 16, 16 | 16, 16, 16, 16 | 16, 16, 16, 16 |
| ppm_log10_ber | -300 | -300 | -300 | -300 |
| jtol_uipp, jtol_ppm_uipp | 0.6, 0.6 | 0.6, 0.6 | 0.6, 0.6 | 0.6, 0.6 |

At every corner 0.8 UIpp is lost, because at 2 MHz its phase moves 4 ps a word, more than the one code a word that the CDR may step.

## Statistical eye

For every sampling instant of one UI, 1 ps apart, the eye convolves the two-valued distribution of each ISI tap into the distribution of the sample over all bit patterns, and adds Gaussian noise and the sampler's offset. Jitter moves the sampling instant along the pulse, so the BER at an instant is the average of the jitter-free BER over the jitter's distribution. Random jitter is Gaussian, CDR dither is uniform over its peak-to-peak width, and sinusoidal jitter follows the arcsine law.

`python3 -m model.eye SET.json [--dither-ps PP] [--sj-ps PP] [--plot BATHTUB.png]` prints one figure a line:

| Figure | Meaning |
|---|---|
| margin_mv | distance from the 1e-12 contour to the threshold at the eye centre, the smaller side |
| opening_ps | width of the bathtub below 1e-12 |
| log10_ber | estimated BER at the eye centre, -300 being the floor of the arithmetic |
| centre_ps | eye centre from the pulse peak |
| noise_mv_rms, rj_ps_rms, dither_ps_pp, sj_ps_pp | what the estimate assumes |
| offset_mv | offset of the worse data sampler after the nearest trim code, at least the specification's 12 mV |

A rail's 1e-12 contour is the level that its samples cross with that probability, so a single ISI tap h that comes half the time gives a margin of the cursor less |h| less Q(2e-12) = 6.93 noise sigmas. At tt the transistor pulse peaks at 354 mV with a -47 mV post-cursor and a 6 mV pre-cursor.

| Eye of model/corners/tt.json, 1.48 mV rms noise, 0.95 ps rms RJ, 12 mV offset | margin | opening |
|---|---|---|
| no deterministic jitter | 220 mV | 72.5 ps |
| 17 ps pp CDR dither | 202 mV | 57.2 ps |
| 17 ps pp dither and 30 ps pp sinusoidal jitter | 129 mV | 28.4 ps |

## Word source

The logic's bench drives the model lane one 4 ns word at a time:

```python
from model.params import load
from model.wordsource import WordSource

source = WordSource(load("model/corners/tt.json"), seed=1, pattern="prbs7", ppm=0.0, sj_uipp=0.0,
                    sj_hz=2e6, start_phase_ps=0.0)
d_pins, e_pins = source.word(phase=0, trims={"d0": 16, "d1": 16, "e0": 16, "e1": 16}, cal=False)
```

| Behaviour | How it is modelled |
|---|---|
| pins | bit n of d_pins is D[n] and bit n of e_pins is E[n], in the order of `doc/bit_order.csv` and `doc/edge_order.csv` |
| samplers | D0 takes the even bits and D1 the odd ones, E0 and E1 sample 16 codes later, after the even and the odd bits |
| sample | pulses of the bits sent, plus the sampler's offset, minus (trim - 15.5) trim steps, plus seeded Gaussian noise, one when above zero |
| phase | code p samples code0_from_peak_ps + phase_table_ps[p] + start_phase_ps from the peak of the bit's pulse, and a step across code 0 is one code, not a turn of 200 ps |
| latency | the pins of a call carry the word sampled lane_latency_words calls before, so a change of phase or trim shows that many words later, and the first calls return zeros |
| CAL | the samplers see no signal, only offset, trim and noise |
| ppm | the far end's bit period is 100 ps / (1 + ppm 1e-6), so positive ppm drifts the sampling later in the bit |
| sj_uipp, sj_hz | sinusoidal jitter on the far end's bit times; `set_sinusoidal_jitter(uipp)` changes its amplitude at the sine's next zero, up to the sj_uipp_max given at the start |
| recording | between `start_recording()` and `recording()`, each data sample's instant from its bit's pulse peak, without the random jitter, one row a word |
| start | the far end rests at zero before bit 0, and bit 0 is the first bit of the pattern |

A call takes about 0.3 ms of CPU time with the 8 ns typical pulse, and the eye about 0.3 s.
