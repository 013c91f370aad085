"""Training of the lane logic on one corner's model, with the sampling instants it leaves for the eye."""

import json
import os
import pathlib

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge
from cocotb.utils import get_sim_time

from lane_bench import PRBS_ERRORS, ROTATOR_CODES, STATUS, WORD_NS, Bench
from model.sweeps import (OFFSETS_PPM, TOLERANCE_AMPLITUDES_UIPP, TOLERANCE_KHZ, TOLERANCE_MIN_WORDS, offset_case,
                          tolerance_case)

# A word of the logic is two lane words, and the phase handed to the lane is averaged over 64 of them.
LANE_WORDS_PER_WORD = 2
AVERAGED_WORDS = 64
HOLD_WORDS = 2000
SJ_HZ = 2e6
SJ_AMPLITUDES_UIPP = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0)
SJ_PERIODS = 4
LOCK = 0x20


def params():
    from model.params import load
    return load(os.environ["LANE_PARAMS"])


def source(**options):
    from model.wordsource import WordSource
    return WordSource(params(), seed=1, pattern="prbs7", **options)


def save(name, result, **arrays):
    folder = pathlib.Path(os.environ["TRAINING_OUT"])
    np.savez_compressed(folder / f"{name}.npz", **arrays)
    (folder / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")


async def summary(bench, state):
    status = await bench.apb.read(STATUS)
    return {"state": state, "lock": bool(status & LOCK), "prbs_errors": await bench.apb.read(PRBS_ERRORS)}


async def hold(bench, lane_source, words):
    """Run words of the logic in DONE with the source recording; its instants and the PRBS errors."""
    await bench.apb.write(PRBS_ERRORS, 0)
    lane_source.start_recording()
    await bench.wait_words(words)
    instants = lane_source.recording()
    return instants, await summary(bench, await bench.state())


@cocotb.test()
async def train(dut):
    """Bring-up at PRBS7: the trims at the end of calibration and the phase code over the last 64 words."""
    bench = Bench(dut)
    lane_source = source()
    state = await bench.bring_up(lane_source)
    result = await summary(bench, state)
    instants = np.zeros((0, 40))
    if state == "DONE":
        instants, result = await hold(bench, lane_source, AVERAGED_WORDS)
    from model.training import circular_code

    codes = bench.lane.codes[-AVERAGED_WORDS * LANE_WORDS_PER_WORD:]
    result.update(phase=circular_code(codes), trims=bench.lane.calibrated_trims, ctle=int(dut.CTLE.value),
                  words=len(bench.lane.codes))
    save("train", result, instants=instants, codes=np.array(codes))
    bench.finish()
    assert result["state"] == "DONE" and result["lock"] and result["prbs_errors"] == 0, f"training ended {result}"


async def track(dut, name, ppm):
    bench = Bench(dut)
    lane_source = source(ppm=ppm)
    state = await bench.bring_up(lane_source)
    result = await summary(bench, state)
    instants = np.zeros((0, 40))
    if state == "DONE":
        instants, result = await hold(bench, lane_source, HOLD_WORDS)
    result.update(ppm=ppm, words=HOLD_WORDS)
    save(name, result, instants=instants)
    bench.finish()
    assert result["state"] == "DONE" and result["prbs_errors"] == 0, f"{ppm:+g} ppm ended {result}"


@cocotb.test()
async def track_plus_200_ppm(dut):
    """Far end 200 ppm fast, held for 2000 words after bring-up."""
    await track(dut, "track_plus_200_ppm", 200.0)


@cocotb.test()
async def track_minus_200_ppm(dut):
    """Far end 200 ppm slow, held for 2000 words after bring-up."""
    await track(dut, "track_minus_200_ppm", -200.0)


async def jitter_sweep(dut, name, ppm, sj_hz=SJ_HZ, amplitudes=SJ_AMPLITUDES_UIPP, least_words=0):
    """After bring-up, each sinusoidal jitter amplitude in turn for SJ_PERIODS of its periods.

    A new amplitude starts at a zero of the sine, so it is waited for before the count starts.
    The sweep stops at the first amplitude that leaves DONE or counts a PRBS error.
    """
    bench = Bench(dut)
    lane_source = source(ppm=ppm, sj_hz=sj_hz, sj_uipp_max=max(amplitudes))
    state = await bench.bring_up(lane_source)
    result = await summary(bench, state)
    steps, arrays = [], {}
    words = max(int(round(SJ_PERIODS / sj_hz / (WORD_NS * 1e-9))), least_words)
    if state == "DONE":
        for index, amplitude in enumerate(amplitudes):
            lane_source.set_sinusoidal_jitter(amplitude)
            while abs(lane_source.sj_uipp - amplitude) > 1e-9:
                await bench.wait_words(1)
            instants, outcome = await hold(bench, lane_source, words)
            steps.append(dict(outcome, uipp=amplitude))
            arrays[f"instants_{index}"] = instants
            if outcome["state"] != "DONE" or outcome["prbs_errors"]:
                break
    result.update(ppm=ppm, sj_hz=sj_hz, words_per_step=words, steps=steps)
    save(name, result, **arrays)
    bench.finish()
    assert result["state"] == "DONE", f"bring-up for the jitter sweep ended in {result['state']}"


@cocotb.test()
async def jitter_2mhz(dut):
    """Sinusoidal jitter at 2 MHz from 0.1 to 2 UIpp."""
    await jitter_sweep(dut, "jitter_2mhz", 0.0)


@cocotb.test()
async def jitter_2mhz_plus_100_ppm(dut):
    """Sinusoidal jitter at 2 MHz from 0.1 to 2 UIpp with the far end 100 ppm fast."""
    await jitter_sweep(dut, "jitter_2mhz_plus_100_ppm", 100.0)


# Sweeps run by make outside sign-off (model/sweeps.py), each point a case of its own

@cocotb.test()
@cocotb.parametrize(ppm=OFFSETS_PPM)
async def frequency_offset(dut, ppm):
    """Far end off by ppm, held for 2000 words after bring-up."""
    await track(dut, offset_case(ppm)[1], float(ppm))


@cocotb.test()
@cocotb.parametrize(khz=TOLERANCE_KHZ)
async def jitter_tolerance(dut, khz):
    """Sinusoidal jitter at khz, each amplitude for four periods and at least 250 words."""
    await jitter_sweep(dut, tolerance_case(khz)[1], 0.0, sj_hz=khz * 1e3, amplitudes=TOLERANCE_AMPLITUDES_UIPP,
                       least_words=TOLERANCE_MIN_WORDS)


@cocotb.test()
async def training_trace(dut):
    """Bring-up at PRBS7 as in train, with the rotator code, trims, CAL and CTLE read every lane word."""
    bench = Bench(dut)
    lane_source = source()
    rows = []

    async def watch():
        while True:
            await RisingEdge(dut.CLK250)
            pins = (int(dut.PID_TH.value), int(dut.PID_POL.value))
            trims = [int(pin.value) for pin in (dut.TRIM_D0, dut.TRIM_D1, dut.TRIM_E0, dut.TRIM_E1)]
            rows.append([get_sim_time(unit="ns"), ROTATOR_CODES.get(pins, -1), *trims, int(dut.CAL.value),
                         int(dut.CTLE.value)])

    watcher = cocotb.start_soon(watch())
    state = await bench.bring_up(lane_source)
    ended_ns = get_sim_time(unit="ns")
    result = await summary(bench, state)
    if state == "DONE":
        await bench.wait_words(AVERAGED_WORDS)
    watcher.cancel()
    result.update(ended_ns=ended_ns, columns=["time_ns", "phase", "trim_d0", "trim_d1", "trim_e0", "trim_e1", "cal",
                                              "ctle"])
    save("training_trace", result, trace=np.array(rows, dtype=float))
    bench.finish()
    assert result["state"] == "DONE" and result["lock"], f"training ended {result}"
