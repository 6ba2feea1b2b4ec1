import math
import shutil
from fractions import Fraction

import numpy as np
import pytest

import lin
from postrun import CASES, assert_fails, figures, run_post, write_wrdata
from wrdata import MeasureError

SWEEP = np.round(np.linspace(-1, 1, 2001), 9)     # 1 mV steps


def bernoulli(count):
    numbers = [Fraction(1)]
    for m in range(1, count + 1):
        numbers.append(-sum(math.comb(m + 1, k) * numbers[k] for k in range(m)) / (m + 1))
    return numbers


def tanh_hd3_series(amplitude, scale, terms=30):
    """HD3 of tanh(v / scale) for v = amplitude sin(wt), from the Taylor series of tanh.

    tanh x = sum 2^2n (2^2n - 1) B_2n x^(2n-1) / (2n)!, and sin^(2m+1) splits into
    odd harmonics with binomial weights.
    """
    numbers = bernoulli(2 * terms)
    first = third = 0.0
    a = amplitude / scale
    for n in range(1, terms + 1):
        coefficient = float(2 ** (2 * n) * (2 ** (2 * n) - 1) * numbers[2 * n] / math.factorial(2 * n))
        m = n - 1
        power = coefficient * a ** (2 * m + 1) / 4 ** m
        first += power * math.comb(2 * m + 1, m)
        if m >= 1:
            third -= power * math.comb(2 * m + 1, m - 1)
    return 20 * math.log10(abs(third) / abs(first))


def cubic_drop(positive_edge, negative_edge, gm0=5e-6):
    """Current whose Gm = gm0 (1 - 0.1 (v / edge)^2), with its own edge on each side."""
    edge = np.where(SWEEP >= 0, positive_edge, negative_edge)
    return gm0 * (SWEEP - 0.1 * SWEEP ** 3 / (3 * edge ** 2))


# HD3

@pytest.mark.parametrize("scale", [0.8, 0.5])
def test_hd3_of_tanh_matches_series(scale):
    current = 4e-6 * np.tanh(SWEEP / scale)
    expected = tanh_hd3_series(0.2, scale)
    assert lin.hd3(SWEEP, current) == pytest.approx(expected, abs=0.1)


def test_hd3_series_is_near_small_signal_estimate():
    a = 0.2 / 0.8
    assert tanh_hd3_series(0.2, 0.8) == pytest.approx(20 * math.log10(a ** 2 / 12), abs=0.3)


def test_hd3_needs_the_full_swing():
    narrow = SWEEP[np.abs(SWEEP) <= 0.15]
    with pytest.raises(MeasureError):
        lin.hd3(narrow, np.tanh(narrow))


# LINEAR RANGE

def test_linear_range_of_known_drop():
    assert 1e3 * lin.linear_range(SWEEP, cubic_drop(0.45, 0.45)) == pytest.approx(450, abs=1)


def test_linear_range_picks_positive_side_when_smaller():
    assert 1e3 * lin.linear_range(SWEEP, cubic_drop(0.45, 0.62)) == pytest.approx(450, abs=1)


def test_linear_range_picks_negative_side_when_smaller():
    assert 1e3 * lin.linear_range(SWEEP, cubic_drop(0.62, 0.42)) == pytest.approx(420, abs=1)


def test_linear_range_ignores_sign_of_gm():
    assert 1e3 * lin.linear_range(SWEEP, -cubic_drop(0.62, 0.42)) == pytest.approx(420, abs=1)


def test_linear_range_without_drop_is_sweep_edge():
    assert 1e3 * lin.linear_range(SWEEP, 5e-6 * SWEEP) == pytest.approx(1000)


def test_descending_sweep_gives_same_answer():
    current = cubic_drop(0.45, 0.62)
    assert lin.linear_range(SWEEP[::-1], current[::-1]) == pytest.approx(lin.linear_range(SWEEP, current))


# POST SCRIPT

def test_post_prints_figures(tmp_path):
    current = 5e-6 * 0.8 * np.tanh(SWEEP / 0.8)
    write_wrdata(tmp_path / "lin.txt", "v-sweep", SWEEP, {"vid": SWEEP, "iout": current})
    values = figures(run_post("lin.py", tmp_path))
    assert set(values) == {"vlin_mv", "hd3_dbc", "gm0_us"}
    assert values["gm0_us"] == pytest.approx(5.0, rel=1e-4)
    assert values["hd3_dbc"] == pytest.approx(tanh_hd3_series(0.2, 0.8), abs=0.1)
    # Gm of tanh is sech^2, 0.9 at v = 0.8 atanh(sqrt(0.1))
    assert values["vlin_mv"] == pytest.approx(800 * math.atanh(math.sqrt(0.1)), abs=1)


def test_post_fails_on_missing_file(tmp_path):
    assert_fails(run_post("lin.py", tmp_path))


def test_post_fails_without_signoff_dir(tmp_path):
    assert_fails(run_post("lin.py", tmp_path, signoff_dir=False))


@pytest.mark.parametrize("case", ["lin_garbled.txt", "lin_nan.txt"])
def test_post_fails_on_bad_file(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "lin.txt")
    assert_fails(run_post("lin.py", tmp_path))


def test_post_fails_on_short_file(tmp_path):
    write_wrdata(tmp_path / "lin.txt", "v-sweep", SWEEP[::200], {"vid": SWEEP[::200], "iout": SWEEP[::200]})
    assert_fails(run_post("lin.py", tmp_path))


def test_post_fails_on_wrong_column(tmp_path):
    write_wrdata(tmp_path / "lin.txt", "v-sweep", SWEEP, {"vid": SWEEP, "i(vout)": SWEEP})
    assert_fails(run_post("lin.py", tmp_path))
