"""Touchstone channels, the channel generator's Touchstone output and the pulse they give."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from channel import fit_channel
from model import pulse
from model.touchstone import ChannelError, read_sdd21

CASES = Path(__file__).resolve().parent / "cases" / "model"
REPOSITORY = Path(__file__).resolve().parents[1]

DELAY = 1e-9
LOSS = 0.5


def write_network(path, f, s, z0=50.0):
    network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=z0)
    path.write_text(network.write_touchstone(filename=path.stem, return_string=True, skrf_comment=False))
    return path


def flat_through(f):
    return LOSS * np.exp(-2j * np.pi * f * DELAY)


@pytest.fixture
def flat_s2p(tmp_path):
    f = np.arange(1, 2001) * 100e6
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = flat_through(f)
    return write_network(tmp_path / "flat.s2p", f, s)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ChannelError, match="no such"):
        read_sdd21(tmp_path / "absent.s4p")


def test_garbled_file_raises():
    with pytest.raises(ChannelError, match="not a readable"):
        read_sdd21(CASES / "garbled.s2p")


def test_band_short_of_20_ghz_raises():
    with pytest.raises(ChannelError, match="20 GHz"):
        read_sdd21(CASES / "short_band.s2p")


def test_three_ports_raise():
    with pytest.raises(ChannelError, match="3 ports"):
        read_sdd21(CASES / "three_port.s3p")


def test_two_port_reads_the_forward_path(tmp_path):
    f = np.arange(1, 301) * 100e6
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 1, 0] = flat_through(f)
    s[:, 0, 1] = 0.1
    _, sdd21 = read_sdd21(write_network(tmp_path / "one_way.s2p", f, s))
    assert np.allclose(sdd21, flat_through(f), atol=1e-9)


def test_flat_through_gives_the_driver_bit_halved_and_delayed(flat_s2p):
    f, sdd21 = read_sdd21(flat_s2p)
    received = pulse.channel_pulse(f, sdd21)
    time = np.arange(len(received)) * pulse.STEP

    # matched at both ends: half the open-circuit bit, times the loss, after the delay
    expected = LOSS * pulse.driver_bit(time - pulse.LAUNCH - DELAY) / 2
    assert expected.max() == pytest.approx(0.2)
    assert received.max() == pytest.approx(expected.max(), rel=0.01)
    assert np.sqrt(np.mean((received - expected) ** 2)) < 0.003 * expected.max()
    peak_times = time[received > 0.99 * received.max()]
    assert peak_times.min() == pytest.approx(pulse.LAUNCH + DELAY + 10e-12, abs=3e-12)
    assert peak_times.max() == pytest.approx(pulse.LAUNCH + DELAY + 90e-12, abs=3e-12)


def test_pulse_window_keeps_the_peak_one_nanosecond_in(flat_s2p):
    volts = pulse.from_touchstone(flat_s2p)
    assert len(volts) == 8001
    assert int(np.argmax(volts)) == 1000
    assert volts.max() == pytest.approx(0.2, rel=0.01)


def four_port(f, straight, crossed):
    """P to P and N to N carry straight, P to N and N to P carry crossed; reverse paths are empty."""
    s = np.zeros((len(f), 4, 4), dtype=complex)
    s[:, 2, 0] = s[:, 3, 1] = straight
    s[:, 3, 0] = s[:, 2, 1] = crossed
    return s


def test_four_port_takes_ports_one_two_in_and_three_four_out(tmp_path):
    f = np.linspace(0.1e9, 30e9, 300)
    path = write_network(tmp_path / "straight.s4p", f, four_port(f, flat_through(f), 0))
    _, sdd21 = read_sdd21(path)
    assert np.allclose(sdd21, flat_through(f), atol=1e-9)

    # the sides swapped on the way makes the differential signal change sign
    path = write_network(tmp_path / "swapped.s4p", f, four_port(f, 0, flat_through(f)))
    _, sdd21 = read_sdd21(path)
    assert np.allclose(sdd21, -flat_through(f), atol=1e-9)


def test_four_port_averages_unequal_sides(tmp_path):
    f = np.linspace(0.1e9, 30e9, 300)
    s = four_port(f, 0, 0)
    s[:, 2, 0] = 0.6
    s[:, 3, 1] = 0.2
    _, sdd21 = read_sdd21(write_network(tmp_path / "unequal.s4p", f, s))
    assert np.allclose(sdd21, 0.4)


def test_four_port_in_another_reference_is_renormalised_to_50_ohm(tmp_path):
    f = np.linspace(0.1e9, 30e9, 300)
    matched = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"),
                           s=four_port(f, flat_through(f), 0), z0=50.0)
    other = matched.copy()
    other.renormalize(75.0)
    _, sdd21 = read_sdd21(write_network(tmp_path / "other.s4p", f, other.s, z0=75.0))
    assert np.allclose(sdd21, flat_through(f), atol=1e-6)


def test_generator_network_is_fit_then_delay_then_capacitor():
    f = np.linspace(10e6, 40e9, 400)

    def lossless(i, j, frequency):
        return np.ones(len(frequency)) if i != j else np.zeros(len(frequency))

    network = fit_channel.channel_network(lossless, DELAY, f)
    z_cap = 1 / (2j * np.pi * f * fit_channel.COUPLING_CAP)
    expected = np.exp(-2j * np.pi * f * DELAY) * 2 * fit_channel.Z_PORT / (z_cap + 2 * fit_channel.Z_PORT)
    assert np.allclose(network.s[:, 2, 0], expected, atol=1e-12)
    assert np.allclose(network.s[:, 3, 1], expected, atol=1e-12)
    assert np.allclose(network.s[:, 3, 0], 0) and np.allclose(network.s[:, 2, 1], 0)


def test_generator_writes_files_the_reader_takes_alike(tmp_path):
    f = np.linspace(10e6, 40e9, 400)

    def lossy(i, j, frequency):
        return 0.5 * np.exp(-frequency / 20e9) if i != j else 0.1 * np.ones(len(frequency))

    network = fit_channel.channel_network(lossy, DELAY, f)
    fit_channel.write_touchstone(tmp_path / "fit.s4p", network, 19, 14.0)
    fit_channel.write_touchstone(tmp_path / "fit.s2p", network, 19, 14.0)
    assert (tmp_path / "fit.s4p").read_text().startswith("! Generated by channel/fit_channel.py")
    _, four = read_sdd21(tmp_path / "fit.s4p")
    _, two = read_sdd21(tmp_path / "fit.s2p")
    assert np.allclose(four, network.s[:, 2, 0], atol=1e-9)
    assert np.allclose(two, four, atol=1e-9)
    with pytest.raises(SystemExit):
        fit_channel.write_touchstone(tmp_path / "fit.txt", network, 19, 14.0)


# The vector fit's coefficients differ from about the 12th digit on between hosts, with the BLAS
# kernel that the processor selects, so a regenerated netlist is compared number by number.
FIT_TOLERANCE = 1e-6


def same_netlist(first, second, tolerance=FIT_TOLERANCE):
    """Whether two netlists hold the same words, and numbers within a relative tolerance."""
    words = [text.split() for text in (first, second)]
    if len(words[0]) != len(words[1]):
        return False
    for one, other in zip(*words):
        try:
            a, b = float(one), float(other)
        except ValueError:
            if one != other:
                return False
            continue
        if abs(a - b) > tolerance * max(abs(a), abs(b)):
            return False
    return True


def test_netlist_comparison_passes_a_last_digits_change_only():
    netlist = "Gr1_re_1_1 0 s1 x1_re_a1 0 -10227919.221623013\nR1 s1 0 50.0\n"
    assert same_netlist(netlist, netlist.replace("-10227919.221623013", "-10227919.221623987"))
    assert not same_netlist(netlist, netlist.replace("-10227919.221623013", "-10237919.221623013"))
    assert not same_netlist(netlist, netlist.replace("-10227919.221623013", "10227919.221623013"))
    assert not same_netlist(netlist, netlist.replace("x1_re_a1", "x1_im_a1"))
    assert not same_netlist(netlist, netlist + "C1 s1 0 1p\n")
    assert not same_netlist(netlist, "")


def test_generated_channel_keeps_its_spice_and_its_pulse(tmp_path):
    """The generator, run with --touchstone, still writes spice/channel.spice, to the fit's own
    precision, and the Touchstone pulse matches the RLGC line's own S21."""
    run = subprocess.run([sys.executable, "-m", "channel.fit_channel", "--out", str(tmp_path / "channel.spice"),
                          "--touchstone", str(tmp_path / "channel.s4p")],
                         cwd=REPOSITORY, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert same_netlist((tmp_path / "channel.spice").read_text(), (REPOSITORY / "spice" / "channel.spice").read_text())

    f, sdd21 = read_sdd21(tmp_path / "channel.s4p")
    loss = -20 * np.log10(np.abs(np.interp(5e9, f, np.abs(sdd21))))
    assert loss == pytest.approx(14.0, abs=0.05)

    # reference: the line model's S21, one side matched, for the same driver bit
    received = pulse.channel_pulse(f, sdd21)
    time = np.arange(len(received)) * pulse.STEP
    grid = np.fft.rfftfreq(len(time), pulse.STEP)
    s21 = fit_channel.stripline(np.maximum(grid, 1.0)).s[:, 1, 0]
    reference = np.fft.irfft(np.fft.rfft(pulse.driver_bit(time - pulse.LAUNCH)) * s21 / 2, len(time))
    peak = int(np.argmax(reference))
    window = slice(peak - 300, peak + 1000)
    assert received.max() == pytest.approx(reference.max(), rel=0.01)
    assert int(np.argmax(received)) == pytest.approx(peak, abs=2)
    assert np.sqrt(np.mean((received[window] - reference[window]) ** 2)) < 0.005 * reference.max()
