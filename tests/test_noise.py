import math
import shutil

import numpy as np
import pytest

import noise
from postrun import CASES, assert_fails, figures, run_post, write_wrdata
from wrdata import MeasureError

FREQUENCY = np.logspace(3, 9, 121)      # 20 points a decade, as the deck writes
LOW, HIGH = 1e5, 1e9
NAMES = {f"{spot}_{state}_pa" for spot in ("in100k", "in1m", "in100m") for state in ("bal", "pos")}
NAMES |= {"irms_bal_na", "irms_pos_na"}


def flat(level, frequency=FREQUENCY):
    return np.full(len(frequency), level)


def one_over_f(level_at_1m, frequency=FREQUENCY):
    """Density whose square falls as 1/f, level_at_1m at 1 MHz."""
    return level_at_1m * np.sqrt(1e6 / frequency)


def single_pole(level, pole, frequency=FREQUENCY):
    return level / np.sqrt(1 + (frequency / pole) ** 2)


def write_states(folder, bal, pos, frequency=FREQUENCY):
    for name, density in (("noise_bal.txt", bal), ("noise_pos.txt", pos)):
        write_wrdata(folder / name, "frequency", frequency, {"onoise_spectrum": density})


# KNOWN SPECTRA

def test_flat_density():
    result = noise.measure_spectrum(FREQUENCY, flat(3e-12))
    for spot in ("in100k", "in1m", "in100m"):
        assert result[spot] == pytest.approx(3.0, rel=1e-9)
    assert result["irms"] == pytest.approx(3e-12 * math.sqrt(HIGH - LOW) * 1e9, rel=1e-9)


def test_one_over_f():
    result = noise.measure_spectrum(FREQUENCY, one_over_f(10e-12))
    assert result["in100k"] == pytest.approx(10 * math.sqrt(10), rel=1e-9)
    assert result["in1m"] == pytest.approx(10, rel=1e-9)
    assert result["in100m"] == pytest.approx(1, rel=1e-9)
    # integral of K/f is K ln(HIGH/LOW), with K = (10 pA)^2 x 1 MHz
    assert result["irms"] == pytest.approx(math.sqrt(1e-22 * 1e6 * math.log(HIGH / LOW)) * 1e9, rel=1e-9)


@pytest.mark.parametrize("pole", [3e5, 1e6, 2e7])
def test_single_pole(pole):
    result = noise.measure_spectrum(FREQUENCY, single_pole(20e-12, pole))
    for spot, frequency in noise.SPOTS.items():
        assert result[spot] == pytest.approx(20 / math.sqrt(1 + (frequency / pole) ** 2), rel=1e-9)
    power = (20e-12) ** 2 * pole * (math.atan(HIGH / pole) - math.atan(LOW / pole))
    assert result["irms"] == pytest.approx(math.sqrt(power) * 1e9, rel=1e-3)


def test_spot_between_grid_points():
    grid = np.logspace(2.93, 9.07, 50)
    assert not np.any(np.isclose(grid, 1e6, rtol=1e-3))
    density = 5e-12 * (grid / 1e6) ** -0.35
    result = noise.measure_spectrum(grid, density)
    assert result["in1m"] == pytest.approx(5.0, rel=1e-9)
    assert result["in100m"] == pytest.approx(5.0 * 100 ** -0.35, rel=1e-9)


def test_band_edges_off_grid():
    grid = np.logspace(math.log10(9e4), math.log10(1.1e9), 37)
    result = noise.measure_spectrum(grid, flat(2e-12, grid))
    assert result["irms"] == pytest.approx(2e-12 * math.sqrt(HIGH - LOW) * 1e9, rel=1e-9)


def test_factor_two_shows():
    density = single_pole(8e-12, 4e5) + one_over_f(1e-12)
    single = noise.measure_spectrum(FREQUENCY, density)
    double = noise.measure_spectrum(FREQUENCY, 2 * density)
    for name, value in single.items():
        assert double[name] == pytest.approx(2 * value, rel=1e-9)


# FAILURES

@pytest.mark.parametrize("grid", [np.logspace(5.5, 9, 71), np.logspace(3, 8.5, 111)], ids=["starts_late", "ends_early"])
def test_narrow_band_fails(grid):
    with pytest.raises(MeasureError):
        noise.measure_spectrum(grid, flat(1e-12, grid))


def test_zero_density_fails():
    density = flat(1e-12)
    density[50] = 0
    with pytest.raises(MeasureError):
        noise.measure_spectrum(FREQUENCY, density)


def test_falling_frequency_fails():
    with pytest.raises(MeasureError):
        noise.measure_spectrum(FREQUENCY[::-1], flat(1e-12))


# POST SCRIPT

def test_post_prints_figures(tmp_path):
    write_states(tmp_path, flat(3e-12), one_over_f(10e-12))
    values = figures(run_post("noise.py", tmp_path))
    assert set(values) == NAMES
    assert values["in1m_bal_pa"] == pytest.approx(3.0, rel=1e-5)
    assert values["irms_bal_na"] == pytest.approx(3e-12 * math.sqrt(HIGH - LOW) * 1e9, rel=1e-5)
    assert values["in1m_pos_pa"] == pytest.approx(10.0, rel=1e-5)
    assert values["in100k_pos_pa"] == pytest.approx(10 * math.sqrt(10), rel=1e-5)


@pytest.mark.parametrize("missing", ["noise_bal.txt", "noise_pos.txt"])
def test_post_fails_on_missing_file(tmp_path, missing):
    write_states(tmp_path, flat(3e-12), flat(3e-12))
    (tmp_path / missing).unlink()
    assert_fails(run_post("noise.py", tmp_path))


def test_post_fails_without_signoff_dir(tmp_path):
    write_states(tmp_path, flat(3e-12), flat(3e-12))
    assert_fails(run_post("noise.py", tmp_path, signoff_dir=False))


def test_post_fails_on_garbled_file(tmp_path):
    write_states(tmp_path, flat(3e-12), flat(3e-12))
    shutil.copy(CASES / "noise_garbled.txt", tmp_path / "noise_pos.txt")
    assert_fails(run_post("noise.py", tmp_path))


def test_post_fails_on_narrow_band(tmp_path):
    grid = np.logspace(3, 8, 101)
    write_states(tmp_path, flat(3e-12, grid), flat(3e-12, grid), grid)
    assert_fails(run_post("noise.py", tmp_path))


def test_post_fails_on_wrong_column(tmp_path):
    write_states(tmp_path, flat(3e-12), flat(3e-12))
    write_wrdata(tmp_path / "noise_bal.txt", "frequency", FREQUENCY, {"inoise_spectrum": flat(3e-12)})
    assert_fails(run_post("noise.py", tmp_path))
