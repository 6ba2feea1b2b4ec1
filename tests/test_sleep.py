import numpy as np
import pytest

import sleep
from postrun import assert_fails, figures, run_post, write_wrdata
from wrdata import MeasureError

VDD = 3.3
START = 5e-6
SPAN = 1e-3
STOP = 1120e-6


def pulse(edge):
    """Corners of the SLEEP pulse: high for 1 ms between edges of the given length."""
    fall = START + edge + SPAN
    return [0.0, START, START + edge, fall, fall + edge, STOP], [0.0, 0.0, VDD, VDD, 0.0, 0.0], fall


def shape(corners, levels, time):
    return np.interp(time, corners, levels)


def run(edge=10e-9, wake=1.5e-6, droop=20e-6, stop=STOP):
    """A power-down with known currents and a TIA output that returns wake after SLEEP crosses VDD/2."""
    sleep_corners, sleep_levels, fall = pulse(edge)
    cross = fall + edge / 2
    extra = np.random.default_rng(5).uniform(0, stop, 20000)
    time = np.unique(np.concatenate([extra, [t for t in sleep_corners if t <= stop], [cross + wake, cross + wake + 2e-6, stop]]))
    time = time[time <= stop]
    asleep = (time > START + edge + 1e-6) & (time < fall)
    columns = {
        "sleep": shape(sleep_corners, sleep_levels, time),
        "idd": np.where(asleep, 0.2e-6, 75e-6),
        "iref": np.full_like(time, 2e-6),
        "viref": np.where(asleep, 1.6e-3, 0.99),
        "isleep": np.where(asleep, 1.75e-6, 0.0),
        "icorp": np.where(asleep, 0.3e-9, 41e-6),
        "icorn": np.where(asleep, -0.1e-9, 6e-6),
    }
    high = START + edge
    columns["vint"] = 0.825 + shape([0, high, high + 1e-6, fall, STOP], [0, 0, -1.5e-3, -1.5e-3 + droop, 0], time)
    recover = shape([0, START, START + 0.1e-6, cross, cross + wake, cross + wake + 2e-6, STOP],
                    [0, 0, -0.175, -0.175, -0.01, 0, 0], time)
    columns["vout"] = -33e-6 + recover
    return time, columns


@pytest.mark.parametrize("edge", [10e-9, 50e-6])
def test_power_down_figures(edge):
    found = sleep.figures(*run(edge))
    assert found["idd_pd_ua"] == pytest.approx(0.2)
    assert found["icorp_pd_na"] == pytest.approx(0.3)
    assert found["icorn_pd_na"] == pytest.approx(0.1)
    assert found["iref_pd_ua"] == pytest.approx(2.0)
    assert found["isleep_pd_ua"] == pytest.approx(1.75)
    assert found["cm_step_ua"] == pytest.approx(47.0 - 0.0002, abs=1e-6)
    assert found["wake_us"] == pytest.approx(1.5, abs=0.01)
    assert found["wake_edge_us"] == pytest.approx(1.5 + 1e6 * edge * (0.5 - (1 - sleep.TOP)), abs=0.02)
    assert found["settled_mv"] == pytest.approx(-0.033, abs=1e-6)


def test_droop_spans_the_high_level():
    found = sleep.figures(*run(droop=30e-6))
    assert found["droop_uv"] == pytest.approx(30 * (1 - 10e-6 / SPAN), abs=0.05)
    assert found["hold_step_uv"] == pytest.approx(-1500, abs=1)


def test_output_back_before_the_crossing_reads_zero():
    time, columns = run(edge=50e-6)
    back = columns["sleep"] < 0.6 * VDD
    settled = columns["vout"][-1]
    columns["vout"] = np.where(back & (time > START + 60e-6), settled, columns["vout"])
    assert sleep.figures(time, columns)["wake_us"] == 0.0


def test_output_still_moving_at_the_end_fails():
    time, columns = run(wake=110e-6)
    with pytest.raises(MeasureError, match="still outside"):
        sleep.figures(time, columns)


def test_short_power_down_fails():
    time, columns = run()
    columns["sleep"] = np.where(time > 500e-6, 0.0, columns["sleep"])
    with pytest.raises(MeasureError):
        sleep.figures(time, columns)


def test_post_prints_figures(tmp_path):
    time, columns = run()
    write_wrdata(tmp_path / "sleep.txt", "time", time, columns)
    values = figures(run_post("sleep.py", tmp_path))
    assert set(values) == {"idd_pd_ua", "icorp_pd_na", "icorn_pd_na", "iref_pd_ua", "viref_pd_mv", "isleep_pd_ua",
                           "cm_step_ua", "hold_step_uv", "droop_uv", "wake_us", "wake_edge_us", "settled_mv",
                           "before_mv"}
    assert values["wake_us"] == pytest.approx(1.5, abs=0.01)


def test_post_fails_on_missing_file(tmp_path):
    assert_fails(run_post("sleep.py", tmp_path))


def test_cold_start_from_the_release(tmp_path):
    time = np.unique(np.concatenate([np.random.default_rng(6).uniform(0, 270e-6, 5000), [52e-6, 52.01e-6, 60e-6, 92.005e-6, 270e-6]]))
    sleep_pin = shape([0, 2e-6, 52e-6, 52.01e-6, 270e-6], [0, VDD, VDD, 0, 0], time)
    vout = shape([0, 60e-6, 92.005e-6, 270e-6], [-0.175, -0.175, -0.01, 0.0], time)
    found = sleep.start_figures(time, sleep_pin, vout)
    assert found["start_us"] == pytest.approx(40.0, abs=0.02)
    write_wrdata(tmp_path / "sleepstart.txt", "time", time, {"vout": vout, "sleep": sleep_pin})
    values = figures(run_post("sleep.py", tmp_path, arguments=["start"]))
    assert values["start_us"] == pytest.approx(40.0, abs=0.02)


def test_post_refuses_an_unknown_mode(tmp_path):
    time, columns = run()
    write_wrdata(tmp_path / "sleep.txt", "time", time, columns)
    assert_fails(run_post("sleep.py", tmp_path, arguments=["release"]))
