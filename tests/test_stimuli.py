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
