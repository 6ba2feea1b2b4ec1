import math
import shutil

import numpy as np
import pytest

import loop
from postrun import CASES, assert_fails, figures, run_post, write_wrdata
from stimuli import BIT_NS, EDGE_NS, prbs7
from wrdata import MeasureError

PERIOD = 10.16e-6
STEP = 21 * PERIOD
END = 33 * PERIOD
BIT = 80e-9
EDGE = 8e-9
SWING = 0.4
START = 0.6         # V, start-up transient at t = 0
TAU = 8e-6


def data_corners(end=END):
    """Corners of a +-400 mV PRBS7 at the TIA output, with 8 ns edges from each bit boundary.

    PRBS7 has one more one than zeros, so the levels are shifted by SWING / 127 to give the
    data a mean of exactly zero over every whole period.
    """
    count = int(round(end / BIT))
    bits = np.array(list(prbs7(count)))
    level = np.where(bits == 1, SWING, -SWING) - SWING / 127
    times, values = [0.0], [level[0]]
    for index in np.nonzero(bits[1:] != bits[:-1])[0] + 1:
        times += [index * BIT, index * BIT + EDGE]
        values += [level[index - 1], level[index]]
    times.append(end)
    values.append(level[-1])
    return np.array(times), np.array(values)


def waveform(offsets, wander=0.0, pulse=None, end=END, seed=5):
    """Synthetic vout on an irregular time grid that holds every data corner, as ngspice's breakpoints do.

    The imbalance steps at STEP, so that instant is held twice, first with the phase 1 value.
    """
    corners, corner_values = data_corners(end)
    random = np.random.default_rng(seed).uniform(0, end, 40000)
    time = np.sort(np.concatenate([np.unique(np.concatenate([corners, random, [STEP]])), [STEP]]))
    phase_one = time < STEP
    phase_one[np.searchsorted(time, STEP)] = True

    value = np.interp(time, corners, corner_values)
    value += np.where(phase_one, offsets[0], offsets[1])
    value += np.where(phase_one, START * np.exp(-time / TAU), -START * np.exp(-(time - STEP) / TAU))
    value += wander * np.sin(2 * np.pi * time / PERIOD + 0.3)
    if pulse is not None:
        period, height = pulse
        value += np.where((time >= period * PERIOD) & (time < (period + 1) * PERIOD), height, 0.0)
    return time, value


def transient_mean(period):
    """Exact mean of the transients over one period, with the sign of each phase."""
    sign, first = (1, 0) if period < 21 else (-1, 21)
    late = period - first
    return sign * START * TAU / PERIOD * (math.exp(-late * PERIOD / TAU) - math.exp(-(late + 1) * PERIOD / TAU))


def settled_period(offset):
    means = [offset + transient_mean(period) for period in range(21)]
    for period in range(21):
        if all(abs(mean) <= 0.010 for mean in means[period:]):
            assert all(abs(abs(mean) - 0.010) > 0.5e-3 for mean in means), "case too close to the window edge"
            return period
    raise AssertionError("case never settles")


# CONSTANTS

def test_constants_match_stimuli():
    assert loop.PERIOD_US == pytest.approx(127 * BIT_NS / 1e3)
    assert (BIT_NS, EDGE_NS) == (80.0, 8.0)
    assert loop.PHASES == ((0, 21), (21, 33))
    assert loop.WINDOW_MV == 10.0


# INTEGRATION

def test_integral_is_exact_for_piecewise_linear():
    time = np.array([0.0, 1.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 4.0, 0.0, 1.0])
    assert loop.integral(time, value, np.array([0.5]), np.array([3.5]))[0] == pytest.approx(0.75 + 4.0 + 0.125)


def test_period_means_are_exact():
    time, value = waveform((3.7e-3, -2.9e-3), wander=0.02)
    # Period 0 has no data edge at t = 0, so its data mean is not zero.
    expected = [(3.7e-3 if period < 21 else -2.9e-3) + transient_mean(period) for period in range(33)]
    assert 1e3 * loop.period_means(time, value)[1:] == pytest.approx(1e3 * np.array(expected[1:]), abs=1e-3)


# DR4 CASE: KNOWN OFFSETS AND START

@pytest.mark.parametrize("offsets, larger", [((3.7e-3, -2.9e-3), 3.7), ((1.2e-3, -5.3e-3), 5.3)])
def test_residual_and_start(offsets, larger):
    time, value = waveform(offsets, wander=0.02)
    means = loop.period_means(time, value)
    assert 1e3 * loop.residual(means) == pytest.approx(larger, abs=0.1)
    period = settled_period(offsets[0])
    assert period >= 2
    assert 1e6 * loop.start_time(means) == pytest.approx(period * 10.16, abs=1e-6)


def test_late_excursion_moves_start():
    time, value = waveform((3.7e-3, -2.9e-3), pulse=(12, 0.030))
    assert settled_period(3.7e-3) < 12
    assert 1e6 * loop.start_time(loop.period_means(time, value)) == pytest.approx(13 * 10.16, abs=1e-6)


def test_never_settling_fails():
    time, value = waveform((12e-3, -2.9e-3))
    with pytest.raises(MeasureError):
        loop.start_time(loop.period_means(time, value))


# WANDER

def test_wander_of_known_baseline():
    time, value = waveform((3.7e-3, -2.9e-3), wander=0.02)
    assert 1e3 * loop.wander(time, value) == pytest.approx(20.0, abs=0.2)


def test_wander_removes_data():
    time, value = waveform((3.7e-3, -2.9e-3))
    assert 1e3 * loop.wander(time, value) < 0.2


# POST SCRIPT

def test_post_prints_figures(tmp_path):
    time, value = waveform((3.7e-3, -2.9e-3), wander=0.02)
    write_wrdata(tmp_path / "loop.txt", "time", time, {"vout": value})
    values = figures(run_post("loop.py", tmp_path))
    assert set(values) == {"resid_mv", "start_us", "wander_mv"}
    assert values["resid_mv"] == pytest.approx(3.7, abs=0.1)
    assert values["start_us"] == pytest.approx(settled_period(3.7e-3) * 10.16, abs=1e-3)
    assert values["wander_mv"] == pytest.approx(20.0, abs=0.2)


def test_post_fails_on_short_run(tmp_path):
    time, value = waveform((3.7e-3, -2.9e-3))
    keep = time < 300e-6
    write_wrdata(tmp_path / "loop.txt", "time", time[keep], {"vout": value[keep]})
    assert_fails(run_post("loop.py", tmp_path))


def test_post_fails_on_missing_file(tmp_path):
    assert_fails(run_post("loop.py", tmp_path))


def test_post_fails_on_garbled_file(tmp_path):
    shutil.copy(CASES / "loop_garbled.txt", tmp_path / "loop.txt")
    assert_fails(run_post("loop.py", tmp_path))
