"""Channel model against the FFT pulse response of its RLGC line."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

REPOSITORY = Path(__file__).resolve().parents[1]

# plain pytest puts tests/ on the path, not the repository
if str(REPOSITORY) not in sys.path:
    sys.path.insert(0, str(REPOSITORY))

from channel.fit_channel import COUPLING_CAP, LENGTH, R_DC, Z_PORT, stripline  # noqa: E402

CHANNEL_SPICE = REPOSITORY / "spice" / "channel.spice"

STEP = 1e-12
STOP = 8e-9
PULSE_DELAY = 100e-12
EDGE = 20e-12
PULSE_WIDTH = 100e-12

DECK = """channel pulse and loss at 5 GHz
.include {channel}
vsource source 0 pulse(0 1 {delay} {edge} {edge} {flat} 1) ac 1
rsource source inp {z}
rsource_n inn 0 {z}
xchannel inp inn outp outn channel
rload outp 0 {z}
rload_n outn 0 {z}
.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata {waveform} v(outp)
ac lin 1 5g 5g
let loss = -db(v(outp) / 0.5)
echo "LOSS_5GHZ $&loss"
.endc
.end
"""


def source_pulse(time):
    corners = [0, PULSE_DELAY, PULSE_DELAY + EDGE, PULSE_DELAY + PULSE_WIDTH,
               PULSE_DELAY + PULSE_WIDTH + EDGE, 1]
    return np.interp(time, corners, [0, 0, 1, 1, 0, 0])


def reference_pulse(time):
    """Matched-load response from S21 of the RLGC line, with the coupling high-pass."""
    count = 2**15
    grid = np.arange(count) * STEP
    frequency = np.fft.rfftfreq(count, STEP)

    # the line model has no DC point, 1 Hz stands in for it
    s21 = stripline(np.maximum(frequency, 1.0)).s[:, 1, 0]
    line = np.fft.irfft(np.fft.rfft(source_pulse(grid)) * s21 / 2, count)

    # Apply the 100 nF high-pass in time, not in the FFT: its 10 us time
    # constant would wrap round the 33 ns window and offset the whole pulse.
    time_constant = (2 * Z_PORT + R_DC * LENGTH) * COUPLING_CAP
    numerator, denominator = signal.bilinear([time_constant, 0], [time_constant, 1], 1 / STEP)
    received = signal.lfilter(numerator, denominator, line)
    return np.interp(time, grid, received)


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    assert CHANNEL_SPICE.is_file(), f"{CHANNEL_SPICE} is missing, run make channel"

    folder = tmp_path_factory.mktemp("channel")
    waveform = folder / "pulse.txt"
    deck = folder / "channel_pulse.cir"
    deck.write_text(DECK.format(
        channel=CHANNEL_SPICE, z=Z_PORT, delay=PULSE_DELAY, edge=EDGE,
        flat=PULSE_WIDTH - EDGE, step=STEP, stop=STOP, waveform=waveform))

    run = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True,
                         text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert waveform.is_file(), log
    match = re.search(r"LOSS_5GHZ\s+(\S+)", log)
    assert match, log

    data = np.loadtxt(waveform)
    assert data.ndim == 2 and len(data) > 1000, log
    return data[:, 0], data[:, 1], float(match.group(1))


@pytest.fixture(scope="module")
def pulses(simulation):
    time = np.arange(0, STOP, STEP)
    simulated = np.interp(time, simulation[0], simulation[1])
    return time, simulated, reference_pulse(time)


def test_header_marks_generated_file():
    first = CHANNEL_SPICE.read_text().splitlines()[0]
    assert first.startswith("*") and "channel/fit_channel.py" in first and "do not edit" in first


def test_model_loss_at_5ghz():
    loss = -20 * np.log10(abs(stripline([5e9]).s[0, 1, 0]))
    assert loss == pytest.approx(14.0, abs=0.5)


def test_spice_loss_at_5ghz(simulation):
    assert simulation[2] == pytest.approx(14.0, abs=0.5)


def test_pulse_peak(pulses):
    time, simulated, reference = pulses
    peak = np.argmax(reference)
    assert simulated.max() == pytest.approx(reference[peak], rel=0.05)
    assert abs(time[np.argmax(simulated)] - time[peak]) <= 10e-12


def test_pulse_shape(pulses):
    time, simulated, reference = pulses
    peak = np.argmax(reference)
    window = (time > time[peak] - 0.3e-9) & (time < time[peak] + 1e-9)
    error = np.sqrt(np.mean((simulated[window] - reference[window]) ** 2))
    assert error < 0.02 * reference[peak]


def test_reference_pulse_scale(pulses):
    time, _, reference = pulses

    # the pulse must arrive after the line delay, attenuated and spread
    assert 2.4e-9 < time[np.argmax(reference)] < 3.0e-9
    assert 0.15 < reference.max() < 0.3
