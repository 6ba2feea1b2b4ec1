import shutil

import numpy as np
import pytest

import bench
import fit
from postrun import write_wrdata
from wrdata import MeasureError, read_wrdata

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


# RANGE
SWEEP = np.round(np.linspace(-1, 1, 2001), 9)
CARD = (".model integrator karlin_int gm0=6e-06 vl=0.5 c3=0.3 c5=0.4 vos=0.002 ro=1e6 gm_ratio=0.37 vout0=0.5 "
        "cint=2e-11 rf=1.8e5 cf=2e-12")


def transfers(ratio, shift=0.0):
    """The fitted shape at range 0, and the same shape scaled by ratio and moved by shift at range 1."""
    full = fit.shape(SWEEP - 0.002, 7.6e-6, 0.84, 0.35, 0.46)
    half = ratio * fit.shape(SWEEP - 0.002 - shift, 7.6e-6, 0.84, 0.35, 0.46)
    return full, half


@pytest.mark.parametrize("ratio", [0.5, 0.25, 0.8])
def test_gm_ratio_of_scaled_transfers(ratio):
    full, half = transfers(ratio, shift=3e-4)
    assert fit.gm_ratio(SWEEP, full, SWEEP, half) == pytest.approx(ratio, rel=1e-4)
    assert fit.gm_ratio(SWEEP, half, SWEEP, full) == pytest.approx(1 / ratio, rel=1e-4)


def test_gm_ratio_refuses_a_falling_transfer():
    full, half = transfers(0.5)
    with pytest.raises(MeasureError, match="range 1 transfer.*must rise"):
        fit.gm_ratio(SWEEP, full, SWEEP, -half)
    with pytest.raises(MeasureError, match="range 0 transfer.*must rise"):
        fit.gm_ratio(SWEEP, -full, SWEEP, half)


def write_lin(path, current):
    path.parent.mkdir(parents=True, exist_ok=True)
    write_wrdata(path, "v-sweep", SWEEP, {"vid": SWEEP, "iout": current})


def test_range_ratio_from_the_run_folder(tmp_path):
    full, half = transfers(0.5)
    write_lin(tmp_path / "lin.txt", full)
    write_lin(tmp_path / bench.RANGE_FOLDER / "lin.txt", half)
    assert bench.range_ratio(tmp_path) == pytest.approx(0.5, rel=1e-4)


def test_range_ratio_without_the_range_run_fails(tmp_path):
    write_lin(tmp_path / "lin.txt", transfers(0.5)[0])
    with pytest.raises(MeasureError, match="missing"):
        bench.range_ratio(tmp_path)


@pytest.mark.parametrize("case, words", [("lin_range_garbled.txt", "fields"), ("lin_range_nan.txt", "NaN")])
def test_range_ratio_from_a_garbled_run_fails(tmp_path, case, words):
    write_lin(tmp_path / "lin.txt", transfers(0.5)[0])
    (tmp_path / bench.RANGE_FOLDER).mkdir()
    shutil.copyfile(CASES / case, tmp_path / bench.RANGE_FOLDER / "lin.txt")
    with pytest.raises(MeasureError, match=words):
        bench.range_ratio(tmp_path)


@pytest.mark.parametrize("name", ["lin", "ugf"])
def test_range_is_set_after_the_deck_own(name):
    lines = bench.project_deck(name, "/run/header.spice", "/run/cells.spice", level=1).splitlines()
    own = next(number for number, line in enumerate(lines) if line.startswith(".param range=0"))
    again = lines.index(".param range=1")
    assert own < again and lines[again + 1:] == [".end"]
    assert ".param range=1" not in bench.project_deck(name, "/run/header.spice", "/run/cells.spice")


def test_deck_without_a_range_parameter_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/plain.spice").write_text("plain deck\nr1 a 0 1k\n.end\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="range"):
        bench.project_deck("plain", "h", "n", level=1)


def test_at_range_sets_the_integrator_alone():
    cards = CARD + "\n.model buffer karlin_buf a0=1e5 range=0"
    once = bench.at_range(cards, 1).splitlines()
    assert once[0].split().count("range=1") == 1 and once[1] == ".model buffer karlin_buf a0=1e5 range=0"
    back = bench.at_range("\n".join(once), 0).split()
    assert "range=0" in back and "range=1" not in back
    with pytest.raises(MeasureError, match="0 .model integrator"):
        bench.at_range(".model buffer karlin_buf a0=1e5", 1)


def test_model_scales_current_and_output_resistance_at_range_1(tmp_path, osdi):
    """The card's vout0 sits 0.5 V under the held output, so r_o carries 0.5 uA at range 0."""
    currents = []
    for level in (0, 1):
        folder = tmp_path / f"range{level}"
        folder.mkdir()
        bench.ngspice(folder, "model_dc", bench.MODEL_DC_DECK.format(
            cards=bench.at_range(CARD, level), osdi=osdi, vtcm=1.2, vout0=1.0))
        _, columns = read_wrdata(folder / "model_dc.txt", ["vid", "iout"], 101)
        currents.append(columns["iout"])
    vid = columns["vid"]
    at_null = np.argmin(np.abs(vid - 0.002))
    assert abs(currents[0][at_null]) == pytest.approx(0.5e-6, rel=1e-3)
    assert abs(np.interp(0.002, vid, np.gradient(currents[0], vid))) == pytest.approx(6e-6, rel=1e-3)
    assert np.allclose(currents[1], 0.37 * currents[0], rtol=1e-6, atol=1e-12)
