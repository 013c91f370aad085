# Link model

The link model describes the lane by one pulse response: the differential voltage at the sampler input after one 100 ps bit of the far-end driver, on a 1 ps grid. Because the CTLE stays linear, any bit stream gives the sum of shifted pulses, so the same pulse serves a statistical eye over all bit patterns and a bit-level lane for the logic's bench. Every rate it gives is an estimate, and it always states the noise and jitter it assumes.

## Parameter set

One JSON file a corner holds everything the model takes from block runs. The model bench writes `model/corners/tt.json`, `slow.json`, `slow_cold.json` and `fast.json`, and the first line of each names the command.

| Key | Meaning | tt |
|---|---|---|
| pulse_volts | pulse at ctle2's output, 1 ps apart, from 1 ns before to 7 ns after its peak | transistor run, see below |
| offsets_mv | untrimmed offset of d0, d1, e0 and e1, added to the sample | 0, no mismatch run yet |
| trim_step_mv | offset removed by one trim code | 1.3, the datasheet's figure |
| noise_mv_rms | Gaussian input noise | 1.53, from .noise of the front end |
| rj_ps_rms | random jitter of the sampling instant | 0.86, the clock source's 0.3 and the rotator's 0.81 |
| phase_table_ps | delay of each of the 64 phase codes after code 0 | rotator sweep, 2.71 to 3.41 ps a code |
| code0_from_peak_ps | where code 0's data sample falls, from the peak of its bit's pulse | -34.9, from the pulse run and the sweep |
| lane_latency_words | words from a sampler's decision to the D and E pins | 2, assumed |

The `notes` key says where each value comes from, and `load` refuses a set with a key missing or unknown, a phase table that is not 64 long, or a pulse with no positive cursor.

## Pulse responses

`python3 -m model.extract --corner tt --out FOLDER --params model/corners/tt.json` writes an ngspice deck into FOLDER and runs it with one thread. The deck drives one isolated bit from the lane bench's far-end driver (800 mVppd, 20 ps edges, 50 ohm a side and a 200 fF pad) through `spice/channel.spice` into rx_pad, rx_term, ctle1 and ctle2 at CTLE code 3. 120 fF a side stands in for the four samplers and the bus wire, as in the front-end bench. Under signoff the deck reads signoff's corner header and netlist. Outside signoff the command builds the corner's model header from `signoff/lane.limits.toml`, loads the kit's compiled models from a `.spiceinit` in FOLDER and takes the leaf netlists from `build/netlist`. A set written this way keeps the stated noise, jitter and phase table of `model/params.py`.

`python3 -m model.pulse CHANNEL --out SET.json` makes a set from a Touchstone channel alone: SDD21 times the spectrum of the driver's bit, with driver and load matched to the file's reference impedance, so no pad, termination or CTLE. A channel is a differential .s2p or a single-ended .s4p with ports 1 and 2 in and 3 and 4 out, and it must reach 20 GHz. `make touchstone` writes the fitted channel as `build/channel/channel.s4p`, and `make channel_eye` gives the eye of the file named by `CHANNEL` (that one by default).

## Model bench

Signoff runs the model bench at every corner as bench `model`, for example `signoff sim signoff/lane.toml model --corner slow`. Through signoff's corner header and netlist it runs three ngspice decks, one thread each and never more than two at a time, writes the corner's parameter set into the run folder as `params.json`, and prints the eye of that set. `python3 -m model.bench --corner slow --out FOLDER --write-corner` does the same outside signoff, with the header and netlists that `model.extract` takes there, and also writes `model/corners/slow.json`.

| Deck | What we take from it |
|---|---|
| pulse.sp | the pulse, as `model.extract` runs it |
| rotator.sp | the phase table, INL and steps, and the rotator's random jitter |
| noise.sp | the noise at the sampler input |

The rotator deck holds the circuit of the rotator bench: two ck_inbuf, pi and clk_buf, 100 fF a side on DCK, tails biased from a unit NMOS on 100 uA, and the lane deck's sinusoidal 5 GHz I and Q clocks, 0.2 V a side from 50 ohm, each starting at its midpoint 100 ps into the run. Its 17 control pins step through codes 0 to 63 in one transient, on PWL sources whose levels come from `control_bits` in `rxlane/phase.py`. Code 0 settles for 1.4 ns from power-up, as in the rotator bench. Each later code holds for 0.8 ns, and for 2.6 ns after a polarity flip (codes 16, 32 and 48), because pi's polarity switches leave DCK 1.4 to 2.8 ps off for about a nanosecond. A code's delay is the mean lag of DCK's last two rising differential zero crossings before the next code, from the I clock's rising midpoint. The delays are unwrapped along 3.125 ps a code, and INL and steps are the rotator bench's: INL is the peak deviation from a line of 3.125 ps a code, offset for the least peak error, in degrees of the 5 GHz clock, and the step from code 63 round to code 0 counts with the others. The phase table is each code's delay less that of code 0. A code whose two crossings lie more than 1 ps apart has not settled, and the bench fails.

We chose the holds by comparing the sweep with the rotator bench's 64 runs at tt, which take 546 CPU seconds. The sweep runs with a largest step of 2 ps, which puts every code 0.04 to 0.14 ps later than the rotator bench's 1 ps steps do. A largest step of 5 ps puts them about 0.3 ps later.

| Hold of a code, after a polarity flip | Largest difference from the rotator bench | CPU s of the rotator deck |
|---|---|---|
| 1.0 ns, 1.0 ns | 2.29 ps, code 16 | 163 |
| 0.6 ns, 2.0 ns | 0.2004 ps, code 15 | 123 |
| 0.7 ns, 2.6 ns | 0.2023 ps, code 49 | 124 |
| 0.8 ns, 2.6 ns | 0.1799 ps, code 49 | 151 |

So 0.8 ns is the shortest hold, in steps of 0.1 ns, that keeps every code within 0.2 ps of the rotator bench. At fast, where the rotator bench gives 3.79 deg and 4.13 ps, the sweep stays within 0.18 ps of it as well. The CPU times were taken with other runs sharing the machine, and they move by about 15% from run to run.

The rotator's random jitter is its differential noise at DCK, taken by .noise at the operating point of the same deck, over the slowest slope of DCK at its crossings in the sweep. In that operating point the clock sources rest at their midpoints, so every pair of ck_inbuf, pi and clk_buf sits at balance, and the estimate errs high. The clock sources' 50 ohm carry `noisy=0`, because the source's own 0.3 ps rms is counted apart. The two add as independent sources.

The lane deck sends bit k from the far-end driver at 1.5 ns + k UI, and its clock sources cross zero rising 100 ps into the run. The pulse run finds the bit's peak at the samplers a delay after its launch (2627 ps at tt), and the sweep finds DCK's rising crossing at code 0 a delay after the source's (92.1 ps at tt). Taken together they place code 0's data sample against the bit's pulse peak, within half a UI either side, and the set keeps it as `code0_from_peak_ps`. So the word source samples where the lane deck's samplers do, taking a sample at DCK's crossing, and the phase code the logic trains on the model is the one the lane deck needs. The samplers' own aperture delay is not in it.

The noise deck feeds the pads through 100 nF from 50 ohm a side, the impedance of the matched line, instead of through the channel, whose fitted network holds resistors that are not physical. Each sample takes in all of the noise at ctle2's output, so both noise figures integrate from 1 MHz to 100 GHz. Above 30 GHz the front end adds under 0.1 mV.

| Corner, under signoff | pi_inl_deg | pi_step_max_ps | noise_mv_rms | rj_ps_rms (rotator) | margin_mv | opening_ps | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 1.37 | 3.41 | 1.53 | 0.87 (0.82) | 225 | 74.4 | 316 |
| slow | 0.79 | 3.26 | 1.50 | 0.85 (0.80) | 224 | 72.2 | 294 |
| slow_cold | 0.83 | 3.28 | 1.52 | 1.04 (1.00) | 250 | 70.6 | 320 |
| fast | 3.99 | 4.17 | 1.51 | 1.15 (1.11) | 203 | 73.7 | 330 |

Margin and opening are the eye's with the set's noise, random jitter and the 0.65 mV left by trim, and no deterministic jitter. The CPU times include the training below and were taken with the lane decks of all four corners sharing the machine. With the sinusoidal clocks the rotator's INL moved from 1.03 to 1.37 deg at tt and from 3.76 to 3.99 deg at fast against the PWL clocks of the rotator bench, and the slow corners moved by less than 0.2 deg. The bench also prints log10_ber, pi_step_min_ps, pulse_peak_mv and the count of npn13G2 instances without selft=0 (npn_self_heating) in every file the three decks read.

## Training

After the eye, the model bench hands its set to the logic in Icarus (`model/training.py`, cocotb cases in `benches/logic/test_training.py`), which brings the lane up on the word source as the logic bench does and then measures what the specification asks of the trained lane. The word source keeps each data sample's instant from its bit's pulse peak, without the random jitter, for the words a case counts. The estimated BER of a case is the statistical eye's BER at each of those instants, averaged, with the eye carrying the set's noise, random jitter and the offset left by the trained trims. A case that leaves DONE or counts a PRBS error gets a BER of one.

| Case | What it runs | Figures |
|---|---|---|
| train | bring-up at PRBS7, then 64 words in DONE | `trained` (1 for DONE, lock and no PRBS error), `phase_code` (the circular mean of the data code over the last 64 words), `trim_d0` to `trim_e1` (the trims when CAL falls), `train_log10_ber` |
| track_plus_200_ppm, track_minus_200_ppm | bring-up with the far end 200 ppm fast or slow, then 2000 words | `ppm_plus_log10_ber`, `ppm_minus_log10_ber`, and the worse as `ppm_log10_ber` |
| jitter_2mhz | bring-up, then sinusoidal jitter at 2 MHz of 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5 and 2.0 UIpp in turn, four periods each | `jtol_uipp`, the largest amplitude held at or below 1e-12 with every smaller one |
| jitter_2mhz_plus_100_ppm | the same with the far end 100 ppm fast | `jtol_ppm_uipp` |

A new jitter amplitude starts at a zero of the sine, so the data never jumps, and the sweep stops at the first amplitude that leaves DONE or counts an error. The bench writes the trained codes to `codes.json` in its run folder. The lane bench runs the same model steps and the train case itself before its deck, and takes its codes from there. `python3 -m model.training SET.json --out FOLDER [--cases train]` runs the cases on any set.

| Training at each corner, bench `model` under signoff | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| trained, phase code | 1, 10 | 1, 7 | 1, 8 | 1, 12 |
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
| offset_mv | offset of the worse data sampler after the nearest trim code |

A rail's 1e-12 contour is the level that its samples cross with that probability, so a single ISI tap h that comes half the time gives a margin of the cursor less |h| less Q(2e-12) = 6.93 noise sigmas. At tt the transistor pulse peaks at 349 mV with a -47 mV post-cursor and a 5 mV pre-cursor.

| Eye of model/corners/tt.json, 1.53 mV rms noise, 0.86 ps rms RJ, 0.65 mV offset | margin | opening |
|---|---|---|
| no deterministic jitter | 225 mV | 74.5 ps |
| 17 ps pp CDR dither | 209 mV | 59.0 ps |
| 17 ps pp dither and 30 ps pp sinusoidal jitter | 138 mV | 30.2 ps |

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
