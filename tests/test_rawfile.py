import shutil
import subprocess

import numpy as np
import pytest

from rxlane.rawfile import RawError, read_raw

DECK = """* raw reader check
v1 a 0 pwl(0 0 1n 1 2n 1)
r1 a b 1k
r2 b 0 3k
.control
set filetype=binary
tran 10p 2n
write {raw} v(a) v(b)
.endc
.end
"""


@pytest.fixture
def raw(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / "divider.raw"
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK.format(raw=path))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    return path


def test_divider_waveforms_are_read(raw):
    plot = read_raw(raw)
    assert set(plot) == {"time", "v(a)", "v(b)"}
    ramp = plot["time"] < 1e-9
    assert np.allclose(plot["v(a)"][ramp], plot["time"][ramp] * 1e9, atol=1e-6)
    assert np.allclose(plot["v(b)"], 0.75 * plot["v(a)"], atol=1e-6)


def test_cut_or_empty_file_fails(raw, tmp_path):
    data = raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-100])
    with pytest.raises(RawError):
        read_raw(cut)
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(empty)
