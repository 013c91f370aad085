# Lane logic

The logic sits behind the transistor lane. It takes the forty data bits D[39:0] and ten edge samples E[9:0] at 250 Mb/s, widens them to an 80-bit word at 125 MHz, and closes the lane's two loops from there: offset trim of the four samplers and a second-order bang-bang CDR that drives the rotator. A bring-up sequencer runs the whole start-up with a time-out on every step, and a PRBS7 and PRBS31 checker tells us when the link is clean. The source is synthesisable SystemVerilog in `rtl/`, one module a file, with `lane_logic` at the top.

## Clock domains

There are two domains, and we keep them apart on purpose.

The word domain runs on the lane's own clock. D and E are captured on CLK250's rising edge, which falls in the middle of the lane's 4 ns window because the lane changes its outputs near CLK250's falling edge. The logic divides CLK250 by two on its falling edge to make the 125 MHz word clock, so every word register loads 2 ns after the later of its two lane words was captured. The trim loops, the CDR, the PRBS generator and checker, and the trim and rotator pins all live here.

The REFCLK domain runs on a free-running 100 MHz reference. It holds the APB registers, the CLK250 watchdog and the sequencer, and it drives CAL and CTLE. Since nothing here depends on CLK250, a lane clock that never starts or stops later is reported as a failure and never hangs the sequencer.

The domains meet in three places only. Controls go to the word domain, and status comes back, through two handshake crossings (`handshake_sync`), each a holding register that is copied only after a two-flop synchronised request and loaded again only after a synchronised acknowledge. So the receiving side always sees a consistent snapshot, a few cycles of each clock old. The watchdog's 4-bit Gray counter on CLK250 is the third crossing. For timing, the paths from a holding register into the other domain and from the Gray counter into REFCLK never see a changing value at a sampling edge, so they are asynchronous and carry no setup or hold check.

RESET_N is asserted asynchronously everywhere and released on the second edge of each domain's own clock (REFCLK, CLK250 and the word clock). The capture and word registers of the data path carry no reset, because they fill with lane data before the word domain leaves reset.

## Capture and the 1:2 stage

Each lane word is captured, held for one more CLK250 cycle, and the pair goes into the word register in time order, the earlier lane word as bits 0 to 39. Bit k of a lane word comes from the pin that the bit order table gives, and the 20 edge bits are ordered by the data bit they follow, so edge bit 0 is E[0] (after bit 8), edge bit 1 is E[5] (after bit 9), and so on. E[4] and E[9] come last, since they sample after bits 40 and 41, which are bits 0 and 1 of the next lane word. The edges of the earlier lane word therefore lie after bits 8 to 41 of the 80-bit word and those of the later one after bits 48 to 81. The wiring is generated from the two tables by `python3 rtl/word_order.py`, which writes `rtl/word_order.sv` and `rtl/edge_map.sv`, and `tests/test_logic_order.py` checks the committed files against the tables. The generator refuses a table that puts an even bit on D1's pins (D[39:20]), an edge after an odd bit on E0's pins (E[4:0]), a pin twice, or an edge after bit 48 or later.

## Bring-up sequencer

The sequencer counts on REFCLK. Its state can be read in STATUS at any time.

| Code | State | What happens | Next |
|---|---|---|---|
| 0 | WAIT_VTERM | waits 320,000 REFCLK cycles (3.2 ms) for VTERM and the coupling capacitors | TRIM if the watchdog sees CLK250 in range, else FAIL_CLOCK |
| 1 | TRIM | CAL high, then after 2 us the four trim loops run | ACQUIRE when all four are done, FAIL_TRIM when one fails or after 50 us |
| 2 | ACQUIRE | CAL low, the CDR runs from its last code with the integral cleared | CHECK on lock, FAIL_LOCK after 100 us |
| 3 | CHECK | the error count is cleared and the checker counts for 40 us (about 5,000 words) | DONE with no error, else FAIL_PRBS |
| 4 | DONE | CDR and checker keep running | |
| 8 | FAIL_CLOCK | CLK250 missing or out of range | |
| 9 | FAIL_TRIM | a trim loop at code 0 or 31 still wanting to go on, or the time-out | |
| 10 | FAIL_LOCK | no lock within the time-out, and the CDR stops | |
| 11 | FAIL_PRBS | errors in the check window, with the CDR and the checker left running for diagnosis | |

From TRIM on, including DONE, every watchdog window is checked, and a window that finds CLK250 missing or out of range ends the bring-up in FAIL_CLOCK. The watchdog counts CLK250's rising edges in 64 REFCLK cycles (640 ns), where we expect 160, and calls the clock good from 144 to 176. A failure state stays until reset or until software writes RESTART, which runs the bring-up again from TRIM. RESTART skips the VTERM wait once it has been served, and does nothing during it.

## Offset trim

Each of the four samplers (D0, D1, E0 and E1) has its own loop, and all four share one window. A window waits 8 words for the last step to come back through the pins, the lane and the capture, then counts the sampler's ones over 16 words. D0 takes the even bits of the word and D1 the odd ones, 640 bits a window each, and E0 and E1 take E[4:0] and E[9:5] of both lane words, 160 bits a window each. At the end of the window each loop compares its count with half, and too many ones raise its code by one, because a code above 15 lowers the positive side of the master latch and so favours zeros. A loop is done after three reversals (a window of exactly half counts as one), which leaves it within one code of balance, and it fails when it sits at code 0 or 31 and still wants to go on. Every loop starts from code 16.

## CDR

The Alexander detector looks at 18 of the 20 edge samples of a word, each with its two neighbouring data bits. E[4] and E[9] of the later lane word get no vote, because the bits around them (80 to 82) come with the next word, and waiting for it would add a word to the loop's latency. Where the bits differ, an edge sample equal to the bit before says the edge clock came before the transition (early, so the code must rise), and one equal to the bit after says late. The vote stage registers both counts.

The filter takes the sign of early minus late and keeps a phase accumulator of 6 integer and 16 fractional bits. Each word it adds a proportional step of KP/256 code (0.602 at reset) in the direction of the vote, plus the integral, which moves by KI/65536 code a word with each vote (128, so 1/512 code, at reset) and is held within 0.75 code a word. The sum is limited to one code a word, so the integer code moves at most one step a word and wraps from 63 to 0. That caps tracking at 3.125 ps in 8 ns (390 ppm), and 200 ppm takes 0.51 code a word. The rotator pins load the table's 17 bits for the next code, and for the next code plus 16 on PIE, at the same edge as the accumulator, so all 34 pins are flip-flops and a code step toggles exactly one bit of each interpolator. A higher code samples later.

Lock is judged over windows of 256 words. A window is good when at least 1152 of its 4608 voting edge samples saw a transition and early minus late is within a quarter of them, two good windows in a row set lock, and one bad window clears it.

### Latency

A bang-bang loop dithers over about (2L + 1) x KP codes for a latency of L words, so we hold L to 4 words of 8 ns. Counted from the lane word whose bits changed, stage by stage:

| Stage | Change in the earlier lane word | Change in the later lane word |
|---|---|---|
| lane pipeline, sampler to D and E (model, 2 lane words) | 8 ns | 8 ns |
| capture, D changes at CLK250's falling edge and is taken at its rising edge | 2 ns | 2 ns |
| 1:2 stage, waiting for the later lane word and the word clock | 6 ns | 2 ns |
| vote | 8 ns | 8 ns |
| filter, with the pin register loading at the same edge | 8 ns | 8 ns |
| total | 32 ns, 4.0 words | 28 ns, 3.5 words |

The bench case `cdr_latency` measures it. It sets KP to one code and KI to zero, so that one word of early votes moves the code by exactly one step, lets the lane go quiet (no transitions, so no votes), then switches to a pattern where every edge votes early, once in each half of the word. From D and E changing to the first rotator pin changing it measured 24.0 and 20.0 ns, which with the model's 8 ns of lane pipeline gives 4.0 and 3.5 words.

## PRBS

The generator makes PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) 80 bits a word, each bit straight from the 31 bits of history, and only runs while LOOPBACK is set. The checker predicts each bit from the bits received before it, so it needs no seed and follows any starting point of the sequence. A single wrong bit therefore counts three errors, itself and the two bits it predicts. Zeros satisfy both recurrences, so a word of 80 zeros counts 80 errors, and a dead lane cannot pass the check. The count is a 16-bit saturating counter. With LOOPBACK set the checker takes the generator's word instead of the lane's, and INSERT_ERROR flips one bit of one generated word.

## Registers

The register map is in the datasheet (Logic, Registers). The CTLE field's reset value of 3 is the code the typical lane runs with.

## Ports

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| REFCLK | in | | 100 MHz free-running reference |
| RESET_N | in | async | reset, active low |
| PSEL, PENABLE, PWRITE, PADDR[7:0], PWDATA[31:0] | in | REFCLK | APB |
| PRDATA[31:0], PREADY, PSLVERR | out | REFCLK | APB, PREADY always high |
| CLK250 | in | | the lane's word clock |
| D[39:0], E[9:0] | in | CLK250 | the lane's data bits and edge samples |
| CAL | out | REFCLK | high during the trim |
| CTLE[1:0] | out | REFCLK | from CONTROL |
| TRIM_D0, TRIM_D1, TRIM_E0, TRIM_E1 [4:0] | out | word clock | offset trim codes |
| PID_TH[14:0], PID_POL[1:0] | out | word clock | data interpolator, POL bit 0 is POLI |
| PIE_TH[14:0], PIE_POL[1:0] | out | word clock | edge interpolator at the data code plus 16 |

Every output comes straight from a flip-flop, except PREADY, which is tied high.

## Bench and reset test

`python3 -m rxlane.logic bench` runs the cases below in Icarus through cocotb, closing the loops around the link model's word source at the typical corner, and prints `failures`, `cases` and `cpu_s`, counting the cases from cocotb's results file and naming each failed case on stderr. `python3 -m rxlane.logic reset` runs the reset test and prints `unknown_bits` and `checked_bits`. Both build into `$SIGNOFF_DIR` when it is set, and the seeds are fixed.

The bench drives CLK250 at 4 ns and REFCLK at 9.998 ns, so REFCLK's edges walk across CLK250's. Each lane word it reads the rotator, trim and CAL pins at CLK250's rising edge, asks the model for the next word and drives it at the falling edge. The VTERM wait runs on a constant lane word with no model calls. Only the typical case runs CLK250 through the whole wait. The other cases that wait start it 20 us before the trim, because the wait then costs a fifth of the simulation time. In every case the bench also checks each word that the rotator pins are a code of the table, that PIE is PID plus 16, and that a code step moves one code and one pin of each interpolator.

| Case | What it checks | Result |
|---|---|---|
| bring_up_typical | PRBS7, typical model, CLK250 from reset: DONE, lock, no PRBS error, trims within 13 to 18, CAL raised for the trim and low again | pass, trims 16, 16, 16, 16 |
| trim_out_of_range | 30.2 mV on D1 (1.5 times the trim range) ends in FAIL_TRIM with D1 at 31, and a restart without the offset ends in DONE | pass |
| clock_never_starts | no CLK250: FAIL_CLOCK at the end of the VTERM wait, CLOCK_COUNT 0, registers answer | pass |
| clock_stops_after_lock | CLK250 stopped in DONE gives FAIL_CLOCK within 2 us | pass, 420 ns |
| plus_200_ppm | far end at +200 ppm held 10,000 words after DONE with no PRBS error, all 64 codes visited, integral of the right sign within half of 0.512 code a word | pass, integral -0.619 |
| minus_200_ppm | the same at -200 ppm | pass, integral +0.605 |
| prbs31_bring_up | PRBS31 on the lane and in the checker: DONE with no error, and one flipped lane bit counts three errors | pass |
| registers | reset values, write and read back, read-only registers, PSLVERR, CTLE pins, CLOCK_COUNT, saturation at 65535 and clearing | pass |
| loopback | generator into checker for PRBS7 and PRBS31 with no error, and one inserted error counting three | pass |
| cdr_latency | sampler to rotator pins in at most 4 words | pass, 4.0 and 3.5 words |

The last run printed `failures = 0`, `cases = 10` and `cpu_s = 167.0`. The two ppm cases take about 30 s each and the typical case 41 s, since it runs CLK250 through the whole 3.2 ms wait.

The model bench and the lane bench run a third module, `benches/logic/test_training.py`, on each corner's model rather than the committed typical one. Its cases bring the lane up, hold it at plus and minus 200 ppm, and sweep sinusoidal jitter at 2 MHz, and they hand the instants the lane sampled to the link model, which turns them into the estimated BER of each case (Link model, Training). The train case also gives the codes the lane deck runs with, the trims when CAL falls and the phase code averaged over the last 64 words.

The reset test starts at time zero with every flop unknown, first checks that it can see those unknowns on the outputs, then holds RESET_N low for 200 ns with both clocks running and the lane inputs at zero, and releases it for another 400 ns. Each of the 91 output bits is one case, and a bit fails if it is X or Z at the end of reset or 400 ns later. The last run printed `unknown_bits = 0` and `checked_bits = 91` in 1.9 CPU seconds.

Yosys (`read_slang rtl/*.sv --top lane_logic; synth -top lane_logic`) maps the logic to 4964 generic cells, 999 of them flip-flops. The stock OpenROAD flow has not been run on it yet, so there is no slack or routing figure.
