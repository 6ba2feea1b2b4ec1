import numpy as np
import pytest

import bench
import fit
from wrdata import MeasureError

CASES = bench.ROOT / "tests/cases"


def integrator_transfer(freq, gm, c, sign=1):
    """G_m / (j w C) behind a 400 kHz input pole, as the core's AC run gives it."""
    s = 2j * np.pi * freq
    h = sign * gm / (s * c) / (1 + s / (2 * np.pi * 400e3))
    return h.real, h.imag


# INTEGRATOR FIT
@pytest.mark.parametrize("vl", [0.15, 0.5, 1.2])
def test_tanh_returns_gm0_and_vl(vl):
    v = np.linspace(-1.2, 1.2, 1201)
    result = fit.fit_transfer(v, 6.7e-6 * vl * np.tanh((v - 0.004) / vl))
    assert result["gm0"] == pytest.approx(6.7e-6, rel=1e-3)
    assert result["vl"] == pytest.approx(vl, rel=2e-3)
    assert result["vos"] == pytest.approx(0.004, abs=1e-5)
    assert abs(result["c3"]) < 1e-2 and abs(result["c5"]) < 1e-2


def test_polynomial_is_fitted():
    v = np.linspace(-1, 1, 401)
    current = fit.shape(v, 7e-6, 0.7, 0.4, 0.8)
    result = fit.fit_transfer(v, current)
    assert np.max(np.abs(fit.shape(v, result["gm0"], result["vl"], result["c3"], result["c5"]) - current)) \
        < 1e-3 * np.max(np.abs(current))


def test_falling_transfer_fails():
    v = np.linspace(-1, 1, 401)
    with pytest.raises(MeasureError, match="must rise"):
        fit.fit_transfer(v, -6e-6 * 0.5 * np.tanh(v / 0.5))


def test_short_or_nan_transfer_fails():
    v = np.linspace(-1, 1, 401)
    current = 3e-6 * np.tanh(v / 0.5)
    current[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        fit.fit_transfer(v, current)
    with pytest.raises(MeasureError, match="points"):
        fit.fit_transfer(v[:10], current[:10])


def test_output_resistance():
    vout = np.linspace(0.7, 1.3, 61)
    assert fit.output_resistance(vout, 1e-9 - (vout - 1.0) / 6e9, 1.0) == pytest.approx(6e9, rel=1e-6)


# UNITY-GAIN FREQUENCY
def test_unity_crossing():
    freq = np.geomspace(1, 1e7, 351)
    fu = fit.unity_crossing(freq, *integrator_transfer(freq, 6.7e-6, 20e-12))
    assert fu == pytest.approx(6.7e-6 / (2 * np.pi * 20e-12), rel=0.01)


def test_factor_of_two_in_c_shows():
    freq = np.geomspace(1, 1e7, 351)
    transistors = fit.unity_crossing(freq, *integrator_transfer(freq, 6.7e-6, 20e-12))
    model = fit.unity_crossing(freq, *integrator_transfer(freq, 6.7e-6, 40e-12))
    assert fit.ugf_error_pct(model, transistors) == pytest.approx(50, abs=1)
    assert fit.ugf_error_pct(transistors, model) == pytest.approx(100, abs=2)


def test_swapped_sign_fails():
    freq = np.geomspace(1, 1e7, 351)
    with pytest.raises(MeasureError, match="lag"):
        fit.unity_crossing(freq, *integrator_transfer(freq, 6.7e-6, 20e-12, sign=-1))


# BUFFER AND STEERING PAIR
def test_steering_fit():
    v = np.linspace(0.2, 2.0, 361)
    result = fit.fit_steering(v, 48e-6 * np.tanh(180e-6 * (v - 1.03) / 48e-6))
    assert result["gs"] == pytest.approx(180e-6, rel=1e-3)
    assert result["itail"] == pytest.approx(48e-6, rel=1e-3)
    assert result["vc0"] == pytest.approx(1.03, abs=1e-4)
    with pytest.raises(MeasureError, match="must rise"):
        fit.fit_steering(v, -48e-6 * np.tanh(180e-6 * (v - 1.03) / 48e-6))


def test_rail_coupling():
    freq = np.geomspace(1e3, 1e8, 101)
    k, f = fit.rail_coupling(freq, 0.05 * (freq / 4e7) / np.sqrt(1 + (freq / 4e7) ** 2))
    assert k == pytest.approx(0.05, rel=0.02)
    assert f == pytest.approx(4e7, rel=0.02)


def test_slew_rate_of_a_ramp():
    time = np.linspace(0, 10e-6, 10001)
    rise = np.clip((time - 1e-6) * 2.5e6, 0, 0.6)
    fall = np.clip((time - 6e-6) * 3.0e6, 0, 0.6)
    rates = fit.slew_rate(time, 0.7 + rise - fall)
    assert rates[0] == pytest.approx(2.5e6, rel=0.01)
    assert rates[1] == pytest.approx(3.0e6, rel=0.01)


# NETLIST AND RESULTS
def test_netlist_passives():
    lines = bench.core_lines(CASES / "model_core.spice")
    on_vint = bench.capacitors_on(lines, "VINT")
    assert sum("cap_cmim" in line for line in on_vint) == 2
    assert any(line.startswith("Cw2_VINT VINT VSS") for line in on_vint)
    assert not any("sg13_hv_pmos" in line for line in on_vint)
    assert [line.split()[0] for line in bench.resistor_path(lines, "INN", "innf")] == ["X4", "X3"]


def test_missing_resistor_path_fails():
    lines = bench.core_lines(CASES / "model_core.spice")
    with pytest.raises(MeasureError, match="resistors leave"):
        bench.resistor_path(lines, "INP", "VINT")


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        bench.integrator(tmp_path)


def test_garbled_block_result_fails(tmp_path):
    (tmp_path / "lin.txt").write_text((CASES / "lin_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        bench.integrator(tmp_path)


def test_printed_figure_must_appear_once():
    assert bench.printed("cint = 2.0e-11\n", "cint") == 2.0e-11
    with pytest.raises(MeasureError, match="0 times"):
        bench.printed("cfp = 1\n", "cint")
    with pytest.raises(MeasureError, match="2 times"):
        bench.printed("cint = 1\ncint = 2\n", "cint")
    with pytest.raises(MeasureError, match="not a number"):
        bench.printed("cint = nan(x)\n", "cint")
