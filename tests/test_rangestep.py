import shutil

import numpy as np
import pytest

import rangestep
from postrun import CASES, assert_fails, figures, run_post, write_wrdata
from wrdata import MeasureError

SETTLED = -0.3e-3
HOLD = 2e-6


def waveform(plateaus, spike=None, stop=345e-6):
    """A settled level with a plateau of the given height for 2 us from 1 us after each toggle.

    The grid is irregular, as ngspice's is, and holds every corner of the shape twice.
    """
    corners, levels = [0.0], [SETTLED]
    for moment, height in zip(sorted(rangestep.TOGGLES_US.values()), plateaus):
        begin = moment * 1e-6 + 1e-6
        corners += [begin, begin, begin + HOLD, begin + HOLD]
        levels += [SETTLED, SETTLED + height, SETTLED + height, SETTLED]
    if spike is not None:
        begin, height = spike
        corners += [begin, begin, begin + 10e-9, begin + 10e-9]
        levels += [SETTLED, SETTLED + height, SETTLED + height, SETTLED]
    order = np.argsort(corners, kind="stable")
    corners, levels = np.array(corners)[order], np.array(levels)[order]
    corners, levels = np.append(corners, stop), np.append(levels, SETTLED)
    extra = np.random.default_rng(3).uniform(0, stop, 3000)
    time = np.sort(np.concatenate([corners, extra]))
    inside = np.isin(time, extra)
    value = np.where(inside, np.interp(time, corners, levels), 0.0)
    value[~inside] = levels
    return time, value


@pytest.mark.parametrize("plateaus, worst", [((3e-3, -4e-3, 2e-3, -1e-3, 1e-3, -5e-3), 5.0),
                                              ((5e-3, -2e-3, 4e-3, -3e-3, 1e-3, -1e-3), 5.0),
                                              ((1e-3, -2e-3, 2e-3, -1e-3, 6e-3, -1e-3), 6.0)])
def test_deviation_after_each_toggle(plateaus, worst):
    found = rangestep.deviations(*waveform(plateaus))
    names = sorted(rangestep.TOGGLES_US, key=rangestep.TOGGLES_US.get)
    assert [1e3 * found[name] for name in names] == pytest.approx([1e3 * abs(one) for one in plateaus], abs=1e-6)
    assert 1e3 * found["settled"] == pytest.approx(-0.3, abs=1e-9)
    assert max(1e3 * found[name] for name in names) == pytest.approx(worst, abs=1e-6)


def test_short_spike_is_averaged_over_100_ns():
    found = rangestep.deviations(*waveform((1e-3, -1e-3, 1e-3, -1e-3, 1e-3, -1e-3), spike=(20e-6, 80e-3)))
    assert 1e3 * found["rise_fast"] == pytest.approx(8.0, abs=1e-6)


def test_level_that_moves_is_seen_at_the_end():
    time, value = waveform((1e-3, -1e-3, 1e-3, -1e-3, 1e-3, -1e-3))
    value = np.where(time > 330e-6, value + 2e-3, value)
    found = rangestep.deviations(time, value)
    assert 1e3 * found["end"] == pytest.approx(2.0, abs=1e-6)
    assert 1e3 * found["fall_ramp"] == pytest.approx(2.0, abs=1e-6)


def test_post_prints_figures(tmp_path):
    time, value = waveform((3e-3, -4e-3, 2e-3, -7e-3, 1e-3, -1e-3))
    write_wrdata(tmp_path / "rangestep.txt", "time", time, {"vout": value, "vint": value})
    values = figures(run_post("rangestep.py", tmp_path))
    assert set(values) == {"rise_fast_mv", "fall_fast_mv", "rise_slow_mv", "fall_slow_mv", "rise_ramp_mv",
                           "fall_ramp_mv", "range_step_mv", "settled_mv", "end_mv"}
    assert values["range_step_mv"] == pytest.approx(7.0, abs=1e-4)
    assert values["fall_fast_mv"] == pytest.approx(4.0, abs=1e-4)


def test_short_run_fails(tmp_path):
    time, value = waveform((3e-3, -4e-3, 2e-3, -5e-3, 1e-3, -1e-3), stop=300e-6)
    with pytest.raises(MeasureError):
        rangestep.deviations(time, value)
    write_wrdata(tmp_path / "rangestep.txt", "time", time, {"vout": value})
    assert_fails(run_post("rangestep.py", tmp_path))


def test_post_fails_on_missing_file(tmp_path):
    assert_fails(run_post("rangestep.py", tmp_path))


def test_post_fails_on_garbled_file(tmp_path):
    shutil.copy(CASES / "rangestep_garbled.txt", tmp_path / "rangestep.txt")
    assert_fails(run_post("rangestep.py", tmp_path))
