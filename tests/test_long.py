import numpy as np
import pytest

import long as runs
from wrdata import MeasureError


def lfsr31(count):
    state, bits = (1 << 31) - 1, []
    for _ in range(count):
        bit = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | bit) & ((1 << 31) - 1)
        bits.append(bit)
    return bits


def test_prbs31_is_the_lfsr():
    assert list(runs.prbs31(2000)) == lfsr31(2000)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_stretch_in_both_orders(sign):
    bits = np.array([1, 0] * 50 + [1] * 6 + [1, 0] * 50 + [0] * 9 + [1, 0] * 50)
    if sign < 0:
        bits = 1 - bits
    start, disparity = runs.worst_stretch(bits, 9)
    assert disparity == -9 * sign
    assert list(bits[start:start + 9]) == [0 if sign > 0 else 1] * 9


def write_record(folder, t, icorr):
    rows = "\n".join(f"{a:.6e} {a:.6e} {b:.6e}" for a, b in zip(t, icorr))
    (folder / "loop.txt").write_text(f" time time icorr\n{rows}\n")


def test_baseline_peak_and_recovery(tmp_path):
    step = 0.8e-9
    t = np.arange(0, 20e-6, step)
    # 2 uA (10 mV at 5 kOhm) of offset, then a 6 uA bump from 10 us decaying with 1 us
    icorr = 2e-6 + np.where(t >= 10e-6, 6e-6 * np.exp(-(t - 10e-6) / 1e-6), 0)
    write_record(tmp_path, t, icorr)
    peak, back = runs.baseline(tmp_path, 10e3, 10e3)
    period = 127 * 0.8e-9 / 1e-6
    assert peak == pytest.approx(30 * (1 - np.exp(-period)) / period, rel=0.01)
    assert back == pytest.approx(np.log(3), rel=0.1)


def test_baseline_that_never_settles(tmp_path):
    t = np.arange(0, 20e-6, 0.8e-9)
    write_record(tmp_path, t, np.where(t >= 10e-6, 5e-6, 0))
    peak, back = runs.baseline(tmp_path, 10e3, 10e3)
    assert peak == pytest.approx(25, rel=0.01)
    assert np.isnan(back)


def test_baseline_needs_an_even_grid(tmp_path):
    t = np.sort(np.random.default_rng(1).uniform(0, 20e-6, 5000))
    write_record(tmp_path, t, np.zeros_like(t))
    with pytest.raises(MeasureError, match="even time grid"):
        runs.baseline(tmp_path, 10e3, 10e3)


def test_missing_loop_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        runs.baseline(tmp_path, 10e3, 10e3)


def test_narrow_model_keeps_gm0():
    cards = (".model integrator karlin_int gm0=6.7e-06 vl=0.77 c3=0.39 c5=0.77 vos=0 ro=6e9\n"
             ".model buffer karlin_buf a0=1e5 vl=3")
    narrow = runs.narrow(cards).splitlines()
    assert narrow[0].split()[3] == "gm0=6.7e-06"
    assert "vl=0.15" in narrow[0] and "c3=0" in narrow[0] and "c5=0" in narrow[0] and "vl=0.77" not in narrow[0]
    assert narrow[1] == ".model buffer karlin_buf a0=1e5 vl=3"


def test_step_error_is_taken_from_the_new_level(tmp_path):
    t = np.arange(0, 20e-6, 0.8e-9)
    # -35 uA to +35 uA, settling with 1 us from 10 us
    icorr = np.where(t >= 10e-6, 35e-6 - 70e-6 * np.exp(-(t - 10e-6) / 1e-6), -35e-6)
    write_record(tmp_path, t, icorr)
    peak, back = runs.baseline(tmp_path, 10e3, 10e3, step=True)
    assert peak == pytest.approx(350, rel=0.05)
    assert back == pytest.approx(np.log(35), rel=0.05)
    peak, back = runs.baseline(tmp_path, 10e3, 10e3)
    assert peak == pytest.approx(350, rel=0.01)
    assert np.isnan(back)
