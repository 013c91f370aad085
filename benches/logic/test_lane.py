"""Self-checking cases of the lane logic, closed around the link model's word source."""

import cocotb
from cocotb.triggers import First, Timer
from cocotb.utils import get_sim_time

from lane_bench import (CDR_GAIN, CLOCK_COUNT, CONTROL, ENDINGS, INTEGRAL, PHASE, PRBS_ERRORS, STATUS,
                        TRIM, VTERM_WAIT_US, WORD_NS, Bench, typical_params, word_source)

HOLD_WORDS = 10_000
TRIM_HALF_RANGE_CODES = 15.5
LATENCY_LIMIT_WORDS = 4

# CONTROL bits
RESTART = 0x01
PRBS31 = 0x02
LOOPBACK = 0x04
INSERT_ERROR = 0x08
CTLE_RESET = 0x30


def trim_codes(value):
    return [(value >> shift) & 0x1F for shift in (0, 8, 16, 24)]


async def done_with_no_errors(bench):
    assert await bench.state() == "DONE"
    status = await bench.apb.read(STATUS)
    assert status & 0x20, "CDR lock is not set"
    errors = await bench.apb.read(PRBS_ERRORS)
    assert errors == 0, f"{errors} PRBS errors"


@cocotb.test()
async def bring_up_typical(dut):
    """Typical corner, PRBS7, CLK250 running from reset: DONE with no PRBS error."""
    bench = Bench(dut)
    state = await bench.bring_up(word_source(typical_params(), pattern="prbs7"), lane_clock_from_reset=True)
    assert state == "DONE", f"bring-up ended in {state}"
    await done_with_no_errors(bench)

    # trims near the middle with no offset, and CAL raised for the trim and low again
    codes = trim_codes(await bench.apb.read(TRIM))
    dut._log.info("trim codes %s, phase code %d, CAL high for %d lane words", codes,
                  await bench.apb.read(PHASE), bench.lane.cal_words)
    assert all(13 <= code <= 18 for code in codes), f"trim codes {codes}"
    assert bench.lane.cal_words > 0 and int(dut.CAL.value) == 0
    bench.finish()


@cocotb.test()
async def trim_out_of_range(dut):
    """An offset on D1 beyond the trim range ends in FAIL_TRIM with D1 at 31, and a restart without it in DONE."""
    params = typical_params()
    offset = 1.5 * TRIM_HALF_RANGE_CODES * params.trim_step_mv
    params = typical_params(offsets_mv={"d0": 0.0, "d1": offset, "e0": 0.0, "e1": 0.0})
    bench = Bench(dut)
    state = await bench.bring_up(word_source(params, pattern="prbs7"))
    assert state == "FAIL_TRIM", f"bring-up ended in {state}"
    codes = trim_codes(await bench.apb.read(TRIM))
    dut._log.info("offset %.1f mV on D1, trim codes %s", offset, codes)
    assert codes[1] == 31, f"D1 trim code {codes[1]}"
    assert int(dut.CAL.value) == 0

    # restart on a lane whose offset is gone, with no second VTERM wait
    bench.lane.source = word_source(typical_params(), pattern="prbs7")
    await bench.apb.write(CONTROL, CTLE_RESET | RESTART)
    await bench.wait_until(lambda state: state != "FAIL_TRIM", "the restart", 1)
    state = await bench.wait_state(ENDINGS, 400)
    assert state == "DONE", f"restart ended in {state}"
    bench.finish()


@cocotb.test()
async def clock_never_starts(dut):
    """No CLK250 at all: FAIL_CLOCK at the end of the VTERM wait, registers still answer."""
    bench = Bench(dut)
    await bench.reset(lane_clock=False)
    await Timer(VTERM_WAIT_US - 20, unit="us")
    state = await bench.wait_state(ENDINGS, 40)
    assert state == "FAIL_CLOCK", f"bring-up ended in {state}"
    assert await bench.apb.read(CLOCK_COUNT) == 0
    assert (await bench.apb.read(STATUS)) & 0x10 == 0, "CLOCK_OK is set"
    assert await bench.apb.read(TRIM) == 0x10101010
    bench.finish()


@cocotb.test()
async def clock_stops_after_lock(dut):
    """CLK250 stopping in DONE is reported as FAIL_CLOCK within two watchdog windows."""
    bench = Bench(dut)
    state = await bench.bring_up(word_source(typical_params(), pattern="prbs7"))
    assert state == "DONE", f"bring-up ended in {state}"
    bench.lane.stop()
    bench.lane_clock.stop()
    stopped = get_sim_time(unit="ns")
    state = await bench.wait_state({"FAIL_CLOCK"}, 2, poll_us=0.1)
    dut._log.info("FAIL_CLOCK %.0f ns after CLK250 stopped", get_sim_time(unit="ns") - stopped)
    assert (await bench.apb.read(STATUS)) & 0x10 == 0, "CLOCK_OK is still set"
    bench.finish()


async def hold_in_lock(dut, ppm):
    bench = Bench(dut)
    state = await bench.bring_up(word_source(typical_params(), pattern="prbs7", ppm=ppm))
    assert state == "DONE", f"bring-up ended in {state}"
    first = bench.lane.words
    await bench.wait_words(HOLD_WORDS)
    await done_with_no_errors(bench)

    # The far end fast means the data drifts later in the bit, so the phase code must fall.
    integral = await bench.apb.read(INTEGRAL)
    integral = (integral - (1 << 32) if integral >> 31 else integral) / 65536
    expected = -ppm * 1e-6 * 80 * 32
    codes = set(bench.lane.codes[first:])
    dut._log.info("%+g ppm: integral %.3f code a word against %.3f, %d codes visited over %d words",
                  ppm, integral, expected, len(codes), HOLD_WORDS)
    assert integral * expected > 0 and 0.5 < integral / expected < 1.5, f"integral {integral:.3f}"
    assert len(codes) == 64, f"only {len(codes)} phase codes visited"
    bench.finish()


@cocotb.test()
async def plus_200_ppm(dut):
    """+200 ppm held in lock for 10000 words with no PRBS error."""
    await hold_in_lock(dut, 200.0)


@cocotb.test()
async def minus_200_ppm(dut):
    """-200 ppm held in lock for 10000 words with no PRBS error."""
    await hold_in_lock(dut, -200.0)


@cocotb.test()
async def prbs31_bring_up(dut):
    """PRBS31 on the lane: DONE with no error, then one flipped lane bit counts three."""
    async def select_prbs31(bench):
        await bench.apb.write(CONTROL, CTLE_RESET | PRBS31)

    bench = Bench(dut)
    source = word_source(typical_params(), pattern="prbs31")
    state = await bench.bring_up(source, configure=select_prbs31)
    assert state == "DONE", f"bring-up ended in {state}"
    await done_with_no_errors(bench)

    # one bit flipped on D[7] in one lane word
    bench.lane.flips[bench.lane.words + 4] = 1 << 7
    await bench.wait_words(64)
    errors = await bench.apb.read(PRBS_ERRORS)
    assert errors == 3, f"one flipped bit counted {errors} errors"
    bench.finish()


@cocotb.test()
async def registers(dut):
    """Reset values, write and read back, read-only registers, PSLVERR, CTLE pins, saturation."""
    bench = Bench(dut)
    await bench.reset(lane_clock=False)
    apb = bench.apb

    # reset values, with CLK250 not started yet
    expected = {CONTROL: CTLE_RESET, STATUS: 0, PRBS_ERRORS: 0, TRIM: 0x10101010, PHASE: 0,
                INTEGRAL: 0, CDR_GAIN: 0x0080009A, CLOCK_COUNT: 0}
    for address, value in expected.items():
        read = await apb.read(address)
        assert read == value, f"register 0x{address:02x} reads 0x{read:08x} after reset, not 0x{value:08x}"
    assert int(dut.CTLE.value) == 3

    # write and read back; RESTART and INSERT_ERROR read as zero
    await apb.write(CONTROL, 0x1F)
    assert await apb.read(CONTROL) == 0x16
    assert int(dut.CTLE.value) == 1
    await apb.write(CDR_GAIN, 0x00400100)
    assert await apb.read(CDR_GAIN) == 0x00400100
    await apb.write(CDR_GAIN, 0xFFFFFFFF)
    assert await apb.read(CDR_GAIN) == 0x00FF01FF

    # read-only registers ignore writes, and a hole answers PSLVERR
    await apb.write(TRIM, 0)
    assert await apb.read(TRIM) == 0x10101010
    data, error = await apb.transfer(0x40)
    assert (data, error) == (0, 1), f"unmapped read gave 0x{data:x} with PSLVERR {error}"
    _, error = await apb.transfer(0x20, 0x1234)
    assert error == 1

    # CLK250 in range, then a lane of zeros saturates the error count until it is cleared
    await apb.write(CONTROL, CTLE_RESET)
    bench.lane_clock.start()
    await Timer(3, unit="us")
    count = await apb.read(CLOCK_COUNT)
    assert 156 <= count <= 164, f"CLOCK_COUNT {count}"
    assert (await apb.read(STATUS)) & 0x10, "CLOCK_OK not set"
    await Timer(10, unit="us")
    assert await apb.read(PRBS_ERRORS) == 0xFFFF
    await apb.write(PRBS_ERRORS, 0)

    # status reaches REFCLK through the crossing, a few cycles of each clock late
    await Timer(500, unit="ns")
    errors = await apb.read(PRBS_ERRORS)
    assert 0 < errors < 0xFFFF and errors % 80 == 0, f"{errors} errors after clearing"
    bench.finish()


@cocotb.test()
async def loopback(dut):
    """Generator into checker for PRBS7 and PRBS31: no error, and one inserted error counts three."""
    bench = Bench(dut)
    await bench.reset()
    for pattern in (0, PRBS31):
        await bench.apb.write(CONTROL, CTLE_RESET | LOOPBACK | pattern)
        await bench.wait_words(16)
        await bench.apb.write(PRBS_ERRORS, 0)
        await bench.wait_words(256)
        errors = await bench.apb.read(PRBS_ERRORS)
        assert errors == 0, f"pattern {pattern}: {errors} errors in loopback"
        await bench.apb.write(CONTROL, CTLE_RESET | LOOPBACK | pattern | INSERT_ERROR)
        await bench.wait_words(16)
        errors = await bench.apb.read(PRBS_ERRORS)
        assert errors == 3, f"pattern {pattern}: one inserted error counted {errors}"
    bench.finish()


@cocotb.test()
async def cdr_latency(dut):
    """Sampler to rotator pins in at most four 8 ns words, stepped in each half of the word."""
    from model.wordsource import read_pin_order

    # With kp one code and ki zero, every word of early votes moves the code by exactly one.
    async def one_code_steps(bench):
        await bench.apb.write(CDR_GAIN, 0x100)

    params = typical_params()
    bench = Bench(dut)
    await bench.reset(lane_clock=False)
    await one_code_steps(bench)
    await Timer(VTERM_WAIT_US - 20, unit="us")
    bench.lane_clock.start()
    bench.lane.source = word_source(params, pattern="prbs7")
    bench.lane.start()
    state = await bench.wait_state({"ACQUIRE"} | ENDINGS, 400)
    assert state == "ACQUIRE", f"bring-up reached {state} instead of ACQUIRE"

    # alternating bits, each edge sample equal to the bit before it: every edge votes early
    data_pins, edges = read_pin_order()
    early_data = sum((bit % 2) << pin for bit, pin in enumerate(data_pins))
    early_edges = sum((after_bit % 2) << pin for pin, after_bit in edges)

    latencies = []
    for offset in (4, 5):
        bench.lane.source = None
        bench.lane.constant = (0, 0)
        await bench.wait_words(32)
        code = bench.lane.codes[-1]
        step_word = bench.lane.words + offset
        times = {}

        def step(index, step_word=step_word, times=times):
            if index == step_word:
                times["step"] = get_sim_time(unit="ns") + 2
            return (early_data, early_edges) if index >= step_word else (0, 0)

        seen = len(bench.lane.codes)
        bench.lane.source = step
        await First(dut.PID_TH.value_change, dut.PID_POL.value_change)
        moved = get_sim_time(unit="ns")
        await bench.wait_words(2)
        assert "step" in times, "the rotator pins moved before the step reached D and E"
        first_move = next(new for new in bench.lane.codes[seen:] if new != code)
        assert first_move == (code + 1) % 64, f"early votes moved code {code} to {first_move}"
        latencies.append(moved - times["step"])

    lane_ns = params.lane_latency_words * WORD_NS / 2
    words = [(latency + lane_ns) / WORD_NS for latency in latencies]
    dut._log.info("D and E to rotator pins %s ns, with %.0f ns of lane pipeline %s words",
                  latencies, lane_ns, words)
    assert sorted(latencies)[1] - sorted(latencies)[0] == WORD_NS / 2
    assert max(words) <= LATENCY_LIMIT_WORDS, f"latency {max(words)} words"
    bench.finish()
