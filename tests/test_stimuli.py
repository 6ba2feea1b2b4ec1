import re
import subprocess

import numpy as np
import pytest

import stimuli
from wrdata import read_wrdata

FIRST_BITS = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]   # x^7 + x^6 + 1 from all ones


def pwl_points(text):
    body = text[text.index("PWL(") + 4:text.index(")")]
    pairs = re.findall(r"\+\s*(\S+)n\s+(\S+)u", body)
    return np.array([[float(time), float(value)] for time, value in pairs])


def bits_from_pwl(points, count):
    """Level in the middle of each bit, as +1 or -1."""
    middle = (np.arange(count) + 0.5) * stimuli.BIT_NS
    return np.interp(middle, points[:, 0], points[:, 1])


# PATTERN

def test_prbs7_period_and_balance():
    bits = list(stimuli.prbs7(3 * 127))
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert bits[:20] == FIRST_BITS
    period = bits[:127]
    assert all(period[shift:] + period[:shift] != period for shift in range(1, 127))


def test_prbs7_longest_runs():
    text = "".join(str(bit) for bit in stimuli.prbs7(2 * 127))
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text


# DATA PWL

def test_data_pwl(tmp_path):
    stimuli.write_data(tmp_path / "prbs7.inc", 30.0)
    text = (tmp_path / "prbs7.inc").read_text()
    assert re.search(r"^idata N P PWL\(", text, re.M)
    points = pwl_points(text)
    times, levels = points[:, 0], points[:, 1]
    assert set(np.round(levels, 6)) == {40.0, -40.0}
    assert np.all(np.diff(times) > 0)

    # Each edge is 8 ns long and starts on a bit boundary.
    starts, ends = times[1::2], times[2::2]
    assert np.allclose(ends - starts, 8.0)
    assert np.allclose(np.round(starts / 80.0) * 80.0, starts)
    assert np.all(levels[1::2] == -levels[2::2])

    count = int(30.0e3 / 80.0)
    bits = list(stimuli.prbs7(count))
    level = bits_from_pwl(points, count)
    assert np.array_equal(level, np.where(np.array(bits) == 1, 40.0, -40.0))
    assert np.array_equal(level[:127], level[127:254])


def test_data_and_rail_in_ngspice(tmp_path):
    stimuli.write_data(tmp_path / "prbs7.inc", 12.0)
    stimuli.write_rail(tmp_path / "rail.inc")
    assert "{vdd}" in (tmp_path / "rail.inc").read_text()
    (tmp_path / "check.spice").write_text("""* stimuli in ngspice
.param vdd=3.3
.include rail.inc
.include prbs7.inc
.option num_threads=1
xrail vdd rail
xdata p n data_prbs7
rp p 0 1k
rn n 0 1k
.control
tran 5n 12u
let rail = v(vdd)
let idiff = (v(p) - v(n)) / 1k
set wr_singlescale
set wr_vecnames
wrdata out.txt rail idiff
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "check.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    time, columns = read_wrdata(tmp_path / "out.txt", ["rail", "idiff"], 100)
    rail, idiff = columns["rail"], columns["idiff"]

    settled = time > 3e-6
    assert rail[np.argmin(abs(time - 1e-6))] == pytest.approx(1.65, abs=0.03)
    assert np.mean(rail[settled]) == pytest.approx(3.3, abs=0.005)
    assert np.ptp(rail[settled]) <= 0.050 + 1e-6
    assert np.ptp(rail[settled]) > 0.030
    assert np.max(idiff) == pytest.approx(80e-6, rel=1e-6)
    assert np.min(idiff) == pytest.approx(-80e-6, rel=1e-6)

    # Differential current in the middle of each bit follows the pattern.
    bits = np.array(list(stimuli.prbs7(140)))
    middle = np.interp((np.arange(140) + 0.5) * 80e-9, time, idiff)
    assert np.allclose(middle, np.where(bits == 1, 80e-6, -80e-6), rtol=1e-6)


# LINE-RATE PWL

def area(time, value):
    return np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2)


def line_points(text, subckt):
    block = text[text.index(f".subckt {subckt} "):text.index(f".ends {subckt}")]
    return pwl_points(block)


def test_line_pwl(tmp_path):
    stimuli.write_line(tmp_path / "prbs7_line.inc")
    text = (tmp_path / "prbs7_line.inc").read_text()
    assert re.search(r"^idata N P PWL\(", text, re.M)
    points = line_points(text, "data_line")
    times, levels = points[:, 0], points[:, 1]
    assert np.all(np.diff(times) > 0)

    # Nothing until 500 ns, then one 80 ps edge to the first bit.
    assert points[:3].tolist() == [[0.0, 0.0], [500.0, 0.0], [500.08, -40.0]]
    assert set(np.round(levels[2:], 6)) == {40.0, -40.0}

    # Every later edge is 80 ps long and starts on a bit boundary.
    starts, ends = times[3::2] - 500.0, times[4::2] - 500.0
    assert np.allclose(ends - starts, 0.08)
    assert np.allclose(np.round(starts / 0.8) * 0.8, starts, atol=1e-9)
    assert np.all(levels[3::2] == -levels[4::2])

    count = 20 * 127
    middle = 500.0 + (np.arange(count) + 0.5) * 0.8
    level = np.interp(middle, times, levels)
    assert np.array_equal(level, np.where(np.array(list(stimuli.prbs7(count))) == 1, 40.0, -40.0))
    assert times[-1] < 500.0 + count * 0.8


def test_line_mean_is_pattern_mean(tmp_path):
    stimuli.write_line(tmp_path / "prbs7_line.inc")
    text = (tmp_path / "prbs7_line.inc").read_text()
    step = re.search(r"^imean N P PWL\((.*)\)$", text, re.M).group(1).split()
    assert step[:5] == ["0", "0", "500.000n", "0", "500.080n"]
    assert float(step[5].rstrip("u")) == pytest.approx(40.0 / 127, abs=1e-6)


def test_line_in_ngspice(tmp_path):
    stimuli.write_line(tmp_path / "prbs7_line.inc")
    (tmp_path / "check.spice").write_text("""* line-rate stimuli in ngspice
.include prbs7_line.inc
.option num_threads=1
xdata p n data_line
xmean pm nm data_line_mean
rp p 0 1k
rn n 0 1k
rpm pm 0 1k
rnm nm 0 1k
.control
tran 10p 2.532u
let idiff = (v(p) - v(n)) / 1k
let imean = (v(pm) - v(nm)) / 1k
set wr_singlescale
set wr_vecnames
wrdata out.txt idiff imean
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "check.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    time, columns = read_wrdata(tmp_path / "out.txt", ["idiff", "imean"], 1000)
    idiff, imean = columns["idiff"], columns["imean"]

    quiet = time < 500e-9
    assert np.all(idiff[quiet] == 0) and np.all(imean[quiet] == 0)
    assert np.max(idiff) == pytest.approx(80e-6, rel=1e-6)
    assert np.min(idiff) == pytest.approx(-80e-6, rel=1e-6)

    # Over the 20 whole periods the data carries the mean step's charge. The edges lag the bit
    # boundaries by 40 ps, which takes 3 fC out of the window.
    data = (time >= 500e-9) & (time <= 2.532e-6)
    charge = area(time[data], idiff[data])
    assert charge / 2.032e-6 == pytest.approx(80e-6 / 127, rel=5e-3)
    assert area(time[data], imean[data]) == pytest.approx(charge, rel=5e-3)
