import numpy as np
import pytest

from rxlane.eye_plot import folded_traces, main
from rxlane.measure import MeasureError
from rxlane.stimulus import UNIT_INTERVAL as UI


def square_bits(bits, amplitude, t_first, step=1e-12):
    """Ideal NRZ, bit k held over [t_first + k UI, t_first + (k + 1) UI)."""
    time = np.arange(0, t_first + (len(bits) + 1) * UI, step)
    index = np.clip(np.floor((time - t_first) / UI).astype(int), 0, len(bits) - 1)
    signal = np.where(np.asarray(bits)[index] == 1, amplitude, -amplitude) * (time >= t_first)
    return time, signal


def test_traces_put_each_bit_centre_half_a_unit_interval_in():
    bits = [1, 0, 0, 1, 1, 0, 1, 0] * 6
    time, signal = square_bits(bits, 0.3, 1e-9)
    grid, traces = folded_traces(time, signal, 1e-9, UI / 2, 1e-9, time[-1])
    centre = np.argmin(np.abs(grid - UI / 2))
    expected = [0.3 if bit else -0.3 for bit in bits[:len(traces)]]
    assert traces[:, centre] == pytest.approx(expected)
    assert len(traces) >= len(bits) - 3


def test_traces_need_a_whole_trace_in_the_window():
    time, signal = square_bits([1, 0] * 10, 0.3, 1e-9)
    with pytest.raises(MeasureError):
        folded_traces(time, signal, 1e-9, UI / 2, 2e-9, 2.1e-9)


def test_a_missing_raw_file_fails(tmp_path):
    assert main([str(tmp_path / "none.raw"), str(tmp_path / "eye.png")]) == 1
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    assert main([str(tmp_path / "garbled.raw"), str(tmp_path / "eye.png")]) == 1
