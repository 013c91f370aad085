"""Noise at the sampler input: integration over the band, the raw file and a kT/C run in ngspice."""

import shutil
import subprocess

import numpy as np
import pytest

from model import noise
from model.noise import NoiseError

BOLTZMANN = 1.380649e-23


def grid():
    return np.logspace(6, 11, 101)


def write_raw(path, names, columns):
    """A binary raw file of one real plot, as ngspice writes one."""
    header = [
        "Title: test",
        "Date: none",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(columns[0])}",
        "Variables:",
        *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)),
        "Binary:",
    ]
    table = np.column_stack(columns).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def test_white_noise_over_the_band_and_part_of_it():
    frequency = grid()
    density = np.full_like(frequency, 2e-8)
    assert noise.integrated_rms(frequency, density, 1e6, 1e11) == pytest.approx(2e-8 * np.sqrt(1e11 - 1e6), rel=1e-9)
    assert noise.integrated_rms(frequency, density, 1e6, 1e10) == pytest.approx(2e-8 * np.sqrt(1e10 - 1e6), rel=1e-9)


def test_flicker_and_falling_spectra_are_exact():
    frequency = grid()
    flicker = np.sqrt(1e-12 / frequency)
    assert noise.integrated_rms(frequency, flicker, 1e6, 1e11) == pytest.approx(np.sqrt(1e-12 * np.log(1e5)), rel=1e-9)
    falling = 1e-3 / frequency
    expected = np.sqrt(1e-6 * (1 / 1e6 - 1 / 1e11))
    assert noise.integrated_rms(frequency, falling, 1e6, 1e11) == pytest.approx(expected, rel=1e-9)


def test_spectrum_that_misses_the_band_or_is_garbled_fails():
    frequency = grid()
    density = np.full_like(frequency, 1e-8)
    with pytest.raises(NoiseError, match="band"):
        noise.integrated_rms(frequency[:-1], density[:-1], 1e6, 1e11)
    with pytest.raises(NoiseError, match="band"):
        noise.integrated_rms(frequency[1:], density[1:], 1e6, 1e11)
    with pytest.raises(NoiseError, match="missing"):
        noise.integrated_rms(frequency, density[:-1], 1e6, 1e11)
    spoiled = density.copy()
    spoiled[40] = np.nan
    with pytest.raises(NoiseError, match="finite"):
        noise.integrated_rms(frequency, spoiled, 1e6, 1e11)
    with pytest.raises(NoiseError, match="increasing"):
        noise.integrated_rms(frequency[::-1], density, 1e6, 1e11)
    with pytest.raises(NoiseError, match="negative"):
        noise.integrated_rms(frequency, -density, 1e6, 1e11)


def test_raw_file_gives_the_sampler_noise_in_millivolts(tmp_path):
    frequency = grid()
    write_raw(tmp_path / "noise.raw", ["frequency", "onoise_spectrum"], [frequency, np.full_like(frequency, 3e-9)])
    assert noise.sampler_noise_mv(tmp_path / "noise.raw") == pytest.approx(3e-6 * np.sqrt(1e11 - 1e6), rel=1e-9)


def test_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.sampler_noise_mv(tmp_path / "absent.raw")
    frequency = grid()
    write_raw(tmp_path / "other.raw", ["frequency", "inoise_spectrum"], [frequency, frequency])
    with pytest.raises(NoiseError, match="onoise_spectrum"):
        noise.sampler_noise_mv(tmp_path / "other.raw")
    write_raw(tmp_path / "short.raw", ["frequency", "onoise_spectrum"], [frequency, frequency])
    (tmp_path / "short.raw").write_bytes((tmp_path / "short.raw").read_bytes()[:-80])
    with pytest.raises(NoiseError, match="cut short"):
        noise.sampler_noise_mv(tmp_path / "short.raw")


def test_front_end_deck_runs_noise_on_the_sparse_solver(tmp_path):
    text = noise.deck(tmp_path / "header.spice", [tmp_path / "cells.spice"], tmp_path / "noise.raw", 2.375, 1.14)
    lines = text.splitlines()
    assert "set num_threads=1" in lines and ".option sparse" in lines
    assert "noise v(sp,sn) vsrcp dec 20 1e+06 1e+11" in lines
    assert "rsrcp SRCP LINEP 50" in lines and "ccouplep LINEP RXP 100n" in lines
    assert "vctle0 CTLE0 0 1.14" in lines and "vctle1 CTLE1 0 1.14" in lines
    assert "channel.spice" not in text

    # the samplers load ctle2, clocked from the lane's clock path on the bias cell
    assert any(line.startswith("xsampe1 SP SN ECKN ECKP ") for line in lines)
    assert any(line.startswith("xpiedge ") for line in lines) and "xbias VBN VCC VDD VSS bias" in lines
    assert not any(line.lower().startswith(("cload", "ibias")) for line in lines)


def test_resistor_and_capacitor_give_kt_over_c(tmp_path):
    """Runs ngspice's .noise on 1 kohm and 1 pF at 27 C, well inside the band, for sqrt(kT/C)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "\n".join([
        "* kT/C",
        "vin in 0 dc 0 ac 1",
        "r1 in out 1k",
        "c1 out 0 1p",
        ".temp 27",
        ".option sparse",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"noise v(out) vin dec {noise.POINTS_PER_DECADE} {noise.BAND[0]:g} {noise.BAND[1]:g}",
        "setplot noise1",
        f"write {tmp_path / 'noise.raw'} onoise_spectrum",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "ktc.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "ktc.sp"], cwd=tmp_path, check=True, capture_output=True)
    expected = np.sqrt(BOLTZMANN * 300.15 / 1e-12) * 1e3
    assert noise.sampler_noise_mv(tmp_path / "noise.raw") == pytest.approx(expected, rel=5e-3)
