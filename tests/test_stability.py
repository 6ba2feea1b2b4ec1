import math
import shutil

import numpy as np
import pytest

import stability
from postrun import CASES, assert_fails, figures, run_post, write_wrdata
from wrdata import MeasureError

FREQUENCY = np.logspace(0, 8, 1601)     # 200 points a decade


# LOOP SHAPES
# Each factor returns its value and its own continuous phase in degrees, so that the
# expected margins need no unwrapping.

def pole(f, p):
    return 1 / (1 + 1j * f / p), -np.degrees(np.arctan(f / p))


def zero(f, z):
    return 1 + 1j * f / z, np.degrees(np.arctan(f / z))


def resonance(f, f0, q_zero, q_pole):
    """Second-order zero pair over pole pair at f0, a magnitude peak of q_pole / q_zero."""
    u = f / f0
    numerator = 1 - u ** 2 + 1j * u / q_zero
    denominator = 1 - u ** 2 + 1j * u / q_pole
    phase = np.degrees(np.arctan2(u / q_zero, 1 - u ** 2) - np.arctan2(u / q_pole, 1 - u ** 2))
    return numerator / denominator, phase


def loop(gain, factors):
    def evaluate(f):
        value, phase = gain + 0j, 0.0
        for factor, *arguments in factors:
            part, angle = factor(f, *arguments)
            value, phase = value * part, phase + angle
        return value, phase
    return evaluate


def exact_crossings(shape):
    """Unity crossings of an analytic loop by bisection, as (frequency, phase margin)."""
    grid = np.logspace(0, 8, 20001)
    level = np.log(np.abs(shape(grid)[0]))
    result = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        low, high = grid[index], grid[index + 1]
        rising = level[index] < 0
        for _ in range(100):
            middle = math.sqrt(low * high)
            above = abs(shape(middle)[0]) > 1
            if above != rising:
                low = middle
            else:
                high = middle
        result.append((low, 180 + float(shape(low)[1])))
    return result


def sampled(shape):
    return shape(FREQUENCY)[0]


# SINGLE CROSSING

def test_one_pole():
    gain, p1 = 1000.0, 100.0
    fc, pm = stability.worst_crossing(FREQUENCY, sampled(loop(gain, [(pole, p1)])))
    expected = p1 * math.sqrt(gain ** 2 - 1)
    assert fc == pytest.approx(expected, rel=1e-3)
    assert pm == pytest.approx(180 - math.degrees(math.atan(expected / p1)), abs=0.05)


def two_pole_crossing(gain, p1, p2):
    """Crossing and margin of gain / ((1 + s/p1)(1 + s/p2)), from (1 + u/p1^2)(1 + u/p2^2) = gain^2 with u = fc^2."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def test_two_poles():
    gain, p1, p2 = 1000.0, 100.0, 200e3
    fc, pm = stability.worst_crossing(FREQUENCY, sampled(loop(gain, [(pole, p1), (pole, p2)])))
    expected, expected_pm = two_pole_crossing(gain, p1, p2)
    assert expected_pm == pytest.approx(66, abs=1)
    assert fc == pytest.approx(expected, rel=1e-3)
    assert pm == pytest.approx(expected_pm, abs=0.1)


def test_integrator_loop_with_third_pole():
    # Phase starts near -90 degrees, as for the DC-restore loop.
    shape = loop(1e5, [(pole, 0.5), (pole, 150e3), (pole, 400e3)])
    fc, pm = stability.worst_crossing(FREQUENCY, sampled(shape))
    (expected_fc, expected_pm), = exact_crossings(shape)
    assert fc == pytest.approx(expected_fc, rel=1e-3)
    assert pm == pytest.approx(expected_pm, abs=0.1)


# SEVERAL CROSSINGS

WORST_FIRST = loop(2000, [(pole, 10), (pole, 5e3), (zero, 20e3), (resonance, 100e3, 1, 20), (zero, 50e3), (pole, 3e6)])
WORST_LATER = loop(2000, [(pole, 10), (pole, 200e3), (resonance, 100e3, 1, 10)])


@pytest.mark.parametrize("shape, worst", [(WORST_FIRST, 0), (WORST_LATER, 2)])
def test_worst_of_several_crossings(shape, worst):
    expected = exact_crossings(shape)
    assert len(expected) == 3
    assert min(range(3), key=lambda index: expected[index][1]) == worst
    margins = sorted(pm for _, pm in expected)
    assert margins[1] - margins[0] > 10

    found = stability.crossings(FREQUENCY, sampled(shape))
    assert len(found) == 3
    fc, pm = stability.worst_crossing(FREQUENCY, sampled(shape))
    assert fc == pytest.approx(expected[worst][0], rel=2e-3)
    assert pm == pytest.approx(expected[worst][1], abs=0.3)


# FAILURES

def test_no_crossing_within_sweep_fails():
    shape = loop(1000, [(pole, 100)])
    with pytest.raises(MeasureError):
        stability.worst_crossing(FREQUENCY[FREQUENCY < 1e4], sampled(shape)[FREQUENCY < 1e4])


def test_low_gain_at_start_fails():
    with pytest.raises(MeasureError):
        stability.worst_crossing(FREQUENCY, sampled(loop(0.8, [(pole, 100)])))


# POSITIVE FEEDBACK
# A loop whose sign is inverted is measured, with a margin at or below zero, so that a row of
# at least 60 degrees fails on a figure rather than on a missing one.

def test_inverted_return_ratio_has_negative_margin():
    fc, pm = stability.worst_crossing(FREQUENCY, -sampled(loop(1000, [(pole, 100)])))
    assert fc == pytest.approx(100 * math.sqrt(1000 ** 2 - 1), rel=1e-3)
    assert pm == pytest.approx(-math.degrees(math.atan(fc / 100)), abs=0.05)


def test_inverted_integrator_loop_has_negative_margin():
    shape = loop(1e5, [(pole, 0.5), (pole, 150e3), (pole, 400e3)])
    (expected_fc, expected_pm), = exact_crossings(shape)
    fc, pm = stability.worst_crossing(FREQUENCY, -sampled(shape))
    assert fc == pytest.approx(expected_fc, rel=1e-3)
    assert pm == pytest.approx(expected_pm - 180, abs=0.1)
    assert pm < 0


# POST SCRIPT

def test_post_prints_figures(tmp_path):
    ratio = sampled(loop(1000, [(pole, 100), (pole, 200e3)]))
    write_wrdata(tmp_path / "loopgain.txt", "frequency", FREQUENCY, {"tre": ratio.real, "tim": ratio.imag})
    values = figures(run_post("stability.py", tmp_path))
    assert set(values) == {"pm_deg", "fc_khz"}
    fc, pm = two_pole_crossing(1000, 100, 200e3)
    assert values["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert values["fc_khz"] == pytest.approx(fc / 1e3, rel=1e-3)


def test_post_fails_on_missing_file(tmp_path):
    assert_fails(run_post("stability.py", tmp_path))


@pytest.mark.parametrize("case", ["loopgain_garbled.txt", "loopgain_complex.txt"])
def test_post_fails_on_bad_file(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "loopgain.txt")
    assert_fails(run_post("stability.py", tmp_path))


# THREE LOOP STATES

LOOPSTAB_FILES = {"0": "loopgain_bal.txt", "p": "loopgain_pos.txt", "n": "loopgain_neg.txt"}


def write_states(folder, gains, second_poles):
    expected = {}
    for (state, name), gain, p2 in zip(LOOPSTAB_FILES.items(), gains, second_poles):
        ratio = sampled(loop(gain, [(pole, 1), (pole, p2)]))
        write_wrdata(folder / name, "frequency", FREQUENCY, {"tre": ratio.real, "tim": ratio.imag})
        expected[state] = two_pole_crossing(gain, 1, p2)
    return expected


@pytest.mark.parametrize("second_poles", [(300e3, 150e3, 400e3), (300e3, 400e3, 150e3)])
def test_loopstab_reports_each_state_and_worst_margin(tmp_path, second_poles):
    expected = write_states(tmp_path, (40e3, 25e3, 30e3), second_poles)
    values = figures(run_post("loopstab.py", tmp_path))
    for state, (fc, pm) in expected.items():
        assert values[f"fc{state}_khz"] == pytest.approx(fc / 1e3, rel=1e-3)
        assert values[f"pm{state}_deg"] == pytest.approx(pm, abs=0.1)
    assert values["pm_deg"] == pytest.approx(min(pm for _, pm in expected.values()), abs=0.1)
    assert values["fc0_khz"] > values["fcn_khz"] > values["fcp_khz"]


def test_loopstab_fails_on_a_missing_state(tmp_path):
    write_states(tmp_path, (40e3, 25e3, 30e3), (300e3, 300e3, 300e3))
    (tmp_path / "loopgain_neg.txt").unlink()
    assert_fails(run_post("loopstab.py", tmp_path))


def test_loopstab_fails_on_a_garbled_state(tmp_path):
    write_states(tmp_path, (40e3, 25e3, 30e3), (300e3, 300e3, 300e3))
    shutil.copy(CASES / "loopgain_garbled.txt", tmp_path / "loopgain_pos.txt")
    assert_fails(run_post("loopstab.py", tmp_path))
