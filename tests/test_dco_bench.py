import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import dco  # noqa: E402


def write_bands(path, frequencies, chirp=None, step=10e-12):
    """Ring waveform at a frequency for each band's hold, continuous in phase, with a linear frequency ramp
    in one band."""
    end = dco.band_end_ns(len(frequencies) - 1) * 1e-9
    t = np.arange(0.0, end + step / 2, step)
    f = np.empty_like(t)
    for band, value in enumerate(frequencies):
        inside = (t >= dco.band_start_ns(band) * 1e-9) & (t <= dco.band_end_ns(band) * 1e-9 + step / 2)
        f[inside] = value
    if chirp is not None:
        band, per_ns = chirp
        start = dco.band_start_ns(band) * 1e-9
        inside = (t >= start) & (t <= dco.band_end_ns(band) * 1e-9 + step / 2)
        f[inside] *= 1 + per_ns * (t[inside] - start) * 1e9
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    v = 0.6 * np.sin(phase)
    rows = ["time v(out000) v(out180)"] + [f"{a:.12e} {0.6 + b:.9f} {0.6 - b:.9f}" for a, b in zip(t, v)]
    path.write_text("\n".join(rows) + "\n")


# measure_bands

def test_each_band_reads_its_own_frequency(tmp_path):
    path = tmp_path / "bands.txt"
    write_bands(path, [1.3e9, 1.25e9, 1.2e9])
    found = dco.measure_bands(path, range(3))
    assert sorted(found) == [0, 1, 2]
    for band, expected in enumerate([1.3e9, 1.25e9, 1.2e9]):
        assert found[band][0] == pytest.approx(expected, rel=1e-4)
        assert found[band][1] == pytest.approx(0.0, abs=1e-3)


def test_rising_frequency_gives_positive_drift(tmp_path):
    path = tmp_path / "bands.txt"
    write_bands(path, [1.3e9, 1.2e9], chirp=(1, 1e-4))
    whole, drift = dco.measure_bands(path, range(2))[1]
    # halves 7 ns apart at 0.01 % a nanosecond
    assert drift == pytest.approx(0.07, rel=0.1)
    assert whole > 1.2e9


def test_falling_frequency_gives_negative_drift(tmp_path):
    path = tmp_path / "bands.txt"
    write_bands(path, [1.3e9, 1.2e9], chirp=(1, -1e-4))
    assert dco.measure_bands(path, range(2))[1][1] == pytest.approx(-0.07, rel=0.1)


def test_run_shorter_than_its_bands_fails(tmp_path):
    path = tmp_path / "bands.txt"
    write_bands(path, [1.3e9])
    with pytest.raises(ValueError):
        dco.measure_bands(path, range(2))


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "bands.txt"
    path.write_text("time v(out000) v(out180)\n0 0.1 0.2\n1e-12 0.3\n")
    with pytest.raises(ValueError):
        dco.measure_bands(path, range(1))


# steps_a_period

def test_steps_count_at_the_fastest_band_of_each_run():
    table = {(0, 255): (1.4e9, 0.0), (1, 255): (0.7e9, 0.0), (0, 0): (0.5e9, 0.0), (1, 0): (1.0e9, 0.0)}
    steps = dco.steps_a_period(table)
    assert steps[255] == pytest.approx(1e12 / (1.4e9 * dco.STEP_PS[255]))
    assert steps[0] == pytest.approx(1e12 / (1.0e9 * dco.STEP_PS[0]))


def test_steps_of_a_fine_code_without_a_step_fail():
    with pytest.raises(KeyError):
        dco.steps_a_period({(0, 128): (1.2e9, 0.0)})
