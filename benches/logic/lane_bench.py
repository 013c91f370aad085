"""Clocks, APB master and lane driver shared by the logic's cocotb benches."""

import dataclasses
import pathlib

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from rxlane import phase

ROOT = pathlib.Path(__file__).resolve().parents[2]
TYPICAL_PARAMS = ROOT / "model" / "corners" / "tt.json"

# CLK250 and a REFCLK 200 ppm fast, so REFCLK's edges walk across CLK250's
LANE_PERIOD_PS = 4000
REFCLK_PERIOD_PS = 9998
WORD_NS = 8
VTERM_WAIT_US = 3200
LANE_START_BEFORE_TRIM_US = 20

# register map
CONTROL = 0x00
STATUS = 0x04
PRBS_ERRORS = 0x08
TRIM = 0x0C
PHASE = 0x10
INTEGRAL = 0x14
CDR_GAIN = 0x18
CLOCK_COUNT = 0x1C

STATES = {0: "WAIT_VTERM", 1: "TRIM", 2: "ACQUIRE", 3: "CHECK", 4: "DONE",
          8: "FAIL_CLOCK", 9: "FAIL_TRIM", 10: "FAIL_LOCK", 11: "FAIL_PRBS"}
ENDINGS = {"DONE", "FAIL_CLOCK", "FAIL_TRIM", "FAIL_LOCK", "FAIL_PRBS"}

# every output of lane_logic and its width
OUTPUTS = [("PRDATA", 32), ("PREADY", 1), ("PSLVERR", 1), ("CAL", 1), ("CTLE", 2),
           ("TRIM_D0", 5), ("TRIM_D1", 5), ("TRIM_E0", 5), ("TRIM_E1", 5),
           ("PID_TH", 15), ("PID_POL", 2), ("PIE_TH", 15), ("PIE_POL", 2)]


def rotator_pins(code):
    """(TH, POL) as integers for phase code 0 to 63, from the lane's code table."""
    thermometer, polarity_i, polarity_q = phase.control_bits(code)
    return sum(bit << cell for cell, bit in enumerate(thermometer)), polarity_i | polarity_q << 1


ROTATOR_CODES = {rotator_pins(code): code for code in range(phase.CODES)}


def unknown_count(value):
    """Bits of a sampled value that are not 0 or 1."""
    return sum(1 for character in str(value) if character not in "01")


# The model is imported only where a case uses it, so the reset test runs without it.
def typical_params(**changes):
    from model.params import load
    params = load(TYPICAL_PARAMS)
    return dataclasses.replace(params, **changes) if changes else params


def word_source(params, **options):
    from model.wordsource import WordSource
    return WordSource(params, seed=1, **options)


class Apb:
    """APB master on REFCLK, one transfer at a time."""

    def __init__(self, dut):
        self.dut = dut
        dut.PSEL.value = 0
        dut.PENABLE.value = 0
        dut.PWRITE.value = 0
        dut.PADDR.value = 0
        dut.PWDATA.value = 0

    async def transfer(self, address, value=None):
        dut = self.dut
        await RisingEdge(dut.REFCLK)
        dut.PSEL.value = 1
        dut.PENABLE.value = 0
        dut.PWRITE.value = 0 if value is None else 1
        dut.PADDR.value = address
        dut.PWDATA.value = 0 if value is None else value
        await RisingEdge(dut.REFCLK)
        dut.PENABLE.value = 1

        # PRDATA and PSLVERR are read in the middle of the access phase
        await FallingEdge(dut.REFCLK)
        data, error = dut.PRDATA.value, dut.PSLVERR.value
        await RisingEdge(dut.REFCLK)
        dut.PSEL.value = 0
        dut.PENABLE.value = 0
        dut.PWRITE.value = 0
        if unknown_count(data) or unknown_count(error):
            raise AssertionError(f"APB access to 0x{address:02x} returned unknown bits")
        return data.to_unsigned(), int(error)

    async def read(self, address):
        data, error = await self.transfer(address)
        if error:
            raise AssertionError(f"read of 0x{address:02x} answered PSLVERR")
        return data

    async def write(self, address, value):
        _, error = await self.transfer(address, value)
        if error:
            raise AssertionError(f"write of 0x{address:02x} answered PSLVERR")


class Lane:
    """Drives D and E each lane word and watches the logic's control pins.

    The pins are read at CLK250's rising edge, between their changes, and the word they select
    is driven at the next falling edge. With no source the lane sends a constant word, which
    costs no model call. A source may also be a function of the word's index, and flips maps a
    word's index to data bits to invert in it.
    """

    def __init__(self, dut):
        self.dut = dut
        self.source = None
        self.constant = (0, 0)
        self.words = 0
        self.codes = []
        self.cal_words = 0
        self.calibrated_trims = None
        self.faults = []
        self.flips = {}
        self.task = None
        self.last_pins = None
        dut.D.value = 0
        dut.E.value = 0

    def start(self):
        if self.task is None:
            self.task = cocotb.start_soon(self.run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    def pins(self):
        dut = self.dut
        values = [dut.PID_TH.value, dut.PID_POL.value, dut.PIE_TH.value, dut.PIE_POL.value, dut.CAL.value,
                  dut.TRIM_D0.value, dut.TRIM_D1.value, dut.TRIM_E0.value, dut.TRIM_E1.value]
        if any(unknown_count(value) for value in values):
            raise AssertionError(f"unknown control pins at lane word {self.words}")
        return [int(value) for value in values]

    def check_rotator(self, pins):
        data_pins, edge_pins = (pins[0], pins[1]), (pins[2], pins[3])
        code = ROTATOR_CODES.get(data_pins)
        edge_code = ROTATOR_CODES.get(edge_pins)
        if code is None or edge_code is None:
            self.faults.append(f"word {self.words}: rotator pins {pins[:4]} are not a code of the table")
            return 0
        if edge_code != (code + 16) % 64:
            self.faults.append(f"word {self.words}: edge code {edge_code} is not data code {code} plus 16")
        if self.last_pins is not None:
            last_code = ROTATOR_CODES[(self.last_pins[0], self.last_pins[1])]
            toggled = [bin((pins[index] ^ self.last_pins[index])).count("1") for index in range(4)]
            if (code - last_code) % 64 not in (0, 1, 63):
                self.faults.append(f"word {self.words}: phase code jumped from {last_code} to {code}")
            elif code != last_code and (toggled[0] + toggled[1] != 1 or toggled[2] + toggled[3] != 1):
                self.faults.append(f"word {self.words}: code step {last_code} to {code} toggled {toggled} pins")
        self.last_pins = pins
        return code

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.CLK250)
            pins = self.pins()
            code = self.check_rotator(pins)
            cal = bool(pins[4])
            trims = dict(zip(("d0", "d1", "e0", "e1"), pins[5:9]))
            self.codes.append(code)
            if self.cal_words and not cal and self.calibrated_trims is None:
                self.calibrated_trims = trims
            self.cal_words += cal
            if self.source is None:
                data, edges = self.constant
            elif callable(self.source):
                data, edges = self.source(self.words)
            else:
                data, edges = self.source.word(phase=code, trims=trims, cal=cal)
            data ^= self.flips.pop(self.words, 0)
            await FallingEdge(dut.CLK250)
            dut.D.value = data
            dut.E.value = edges
            self.words += 1


class Bench:
    """One lane logic under test: reset, clocks, registers and lane."""

    def __init__(self, dut):
        self.dut = dut
        self.apb = Apb(dut)
        self.lane = Lane(dut)
        self.lane_clock = Clock(dut.CLK250, LANE_PERIOD_PS, unit="ps", impl="gpi")
        self.reference_clock = Clock(dut.REFCLK, REFCLK_PERIOD_PS, unit="ps", impl="gpi")
        dut.CLK250.value = 0
        dut.RESET_N.value = 0

    async def reset(self, lane_clock=True):
        self.reference_clock.start()
        if lane_clock:
            self.lane_clock.start()
        await Timer(200, unit="ns")
        self.dut.RESET_N.value = 1
        await Timer(100, unit="ns")

    async def state(self):
        return STATES.get((await self.apb.read(STATUS)) & 0xF, "unknown")

    async def wait_state(self, names, limit_us, poll_us=1):
        """Poll STATUS until the state is one of names; a time-out is a hang."""
        return await self.wait_until(lambda state: state in names, sorted(names), limit_us, poll_us)

    async def wait_until(self, wanted, description, limit_us, poll_us=1):
        waited = 0.0
        while True:
            state = await self.state()
            if wanted(state):
                return state
            if waited >= limit_us:
                raise AssertionError(f"still in {state} after {limit_us} us, waiting for {description}")
            await Timer(poll_us, unit="us")
            waited += poll_us

    async def wait_words(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.CLK250)
            await RisingEdge(self.dut.CLK250)

    async def bring_up(self, source, lane_clock_from_reset=False, configure=None, limit_us=400):
        """Reset, wait out VTERM with a constant lane, then run the bring-up on source to its end.

        Unless lane_clock_from_reset, CLK250 starts 20 us before the trim, because the sequencer
        needs it only from there on and the wait then costs a fifth of the simulation time.
        """
        await self.reset(lane_clock=lane_clock_from_reset)
        if configure is not None:
            await configure(self)
        await Timer(VTERM_WAIT_US - LANE_START_BEFORE_TRIM_US, unit="us")
        if not lane_clock_from_reset:
            self.lane_clock.start()
        self.lane.source = source
        self.lane.start()
        await self.wait_until(lambda state: state != "WAIT_VTERM", "the end of the VTERM wait",
                              2 * LANE_START_BEFORE_TRIM_US)
        return await self.wait_state(ENDINGS, limit_us)

    def finish(self):
        self.lane.stop()
        if self.lane.faults:
            raise AssertionError(f"{len(self.lane.faults)} rotator pin faults, first: {self.lane.faults[0]}")
