"""Reset test: every output bit of the lane logic known after reset, one case a bit."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

from lane_bench import LANE_PERIOD_PS, OUTPUTS, REFCLK_PERIOD_PS, Apb, unknown_count

RESET_NS = 200
RUN_AFTER_RESET_NS = 400
BITS = [(name, index) for name, width in OUTPUTS for index in range(width)]

samples = {}


def bit_values(dut):
    values = {}
    for name, width in OUTPUTS:
        text = str(getattr(dut, name).value)
        if len(text) != width:
            raise AssertionError(f"{name} reads {len(text)} bits, not {width}")
        for index in range(width):
            values[(name, index)] = text[width - 1 - index]
    return values


async def reset_once(dut):
    """From time zero, with every flop unknown: reset for 200 ns with both clocks, then run 400 ns."""
    if "after" in samples:
        return
    if samples:
        raise AssertionError("the reset sequence already failed")
    samples["start"] = bit_values(dut)

    # The check must see the unknowns that Icarus starts every flop with.
    if not any(unknown_count(value) for value in samples["start"].values()):
        raise AssertionError("no output is unknown at time zero, so this test cannot see an unknown")

    dut.RESET_N.value = 0
    dut.D.value = 0
    dut.E.value = 0
    Apb(dut)
    Clock(dut.REFCLK, REFCLK_PERIOD_PS, unit="ps", impl="gpi").start()
    Clock(dut.CLK250, LANE_PERIOD_PS, unit="ps", impl="gpi").start()
    await Timer(RESET_NS, unit="ns")
    samples["reset"] = bit_values(dut)
    dut.RESET_N.value = 1
    await Timer(RUN_AFTER_RESET_NS, unit="ns")
    samples["after"] = bit_values(dut)


@cocotb.test()
@cocotb.parametrize(output=[f"{name}_{index}" for name, index in BITS])
async def known(dut, output):
    """The output bit is 0 or 1 at the end of reset and 400 ns after it."""
    await reset_once(dut)
    name, index = output.rsplit("_", 1)
    values = [samples[moment][(name, int(index))] for moment in ("reset", "after")]
    assert all(value in "01" for value in values), f"{output} reads {values} in and after reset"
