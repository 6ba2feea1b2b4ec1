import shutil

import numpy as np
import pytest

import datasheet
import lin
import long as runs
from bench import at_range
from postrun import CASES, write_wrdata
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


def baseline(folder, start_ns, end_ns, step=False):
    """Peak error and recovery of one run, as model/long.py scores each run."""
    return runs.peak_and_recovery(runs.error_trace(folder, start_ns, end_ns, step=step))


def test_baseline_peak_and_recovery(tmp_path):
    step = 0.8e-9
    t = np.arange(0, 20e-6, step)
    # 2 uA (10 mV at 5 kOhm) of offset, then a 6 uA bump from 10 us decaying with 1 us
    icorr = 2e-6 + np.where(t >= 10e-6, 6e-6 * np.exp(-(t - 10e-6) / 1e-6), 0)
    write_record(tmp_path, t, icorr)
    peak, back = baseline(tmp_path, 10e3, 10e3)
    period = 127 * 0.8e-9 / 1e-6
    assert peak == pytest.approx(30 * (1 - np.exp(-period)) / period, rel=0.01)
    assert back == pytest.approx(np.log(3), rel=0.1)


def test_baseline_that_never_settles(tmp_path):
    t = np.arange(0, 20e-6, 0.8e-9)
    write_record(tmp_path, t, np.where(t >= 10e-6, 5e-6, 0))
    peak, back = baseline(tmp_path, 10e3, 10e3)
    assert peak == pytest.approx(25, rel=0.01)
    assert np.isnan(back)


def test_baseline_needs_an_even_grid(tmp_path):
    t = np.sort(np.random.default_rng(1).uniform(0, 20e-6, 5000))
    write_record(tmp_path, t, np.zeros_like(t))
    with pytest.raises(MeasureError, match="even time grid"):
        baseline(tmp_path, 10e3, 10e3)


def test_missing_loop_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        baseline(tmp_path, 10e3, 10e3)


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
    peak, back = baseline(tmp_path, 10e3, 10e3, step=True)
    assert peak == pytest.approx(350, rel=0.05)
    assert back == pytest.approx(np.log(35), rel=0.05)
    peak, back = baseline(tmp_path, 10e3, 10e3)
    assert peak == pytest.approx(350, rel=0.01)
    assert np.isnan(back)


def test_linear_model_keeps_gm0_and_drops_the_shape():
    cards = ".model integrator karlin_int gm0=6.7e-06 vl=0.77 c3=0.39 c5=0.77 vos=0 ro=6e9"
    fields = runs.linear(cards).split()
    assert "gm0=6.7e-06" in fields and "vl=1000" in fields and "c3=0" in fields and "c5=0" in fields
    assert not any(field in fields for field in ("vl=0.77", "c3=0.39", "c5=0.77"))


def test_cards_without_integrator_fail():
    with pytest.raises(MeasureError, match="integrator"):
        runs.linear(".model buffer karlin_buf a0=1e5")


# SPLIT INTO LINEAR AND EVEN PARTS
STEP = 0.8e-9
TIME = np.arange(0, 20e-6, STEP)
SMOOTHING = (1 - np.exp(-127 * STEP / 1e-6)) / (127 * STEP / 1e-6)


def bump(start_us, amplitude):
    """A step of the correction current at start_us that decays with 1 us."""
    return np.where(TIME >= start_us * 1e-6, amplitude * np.exp(-(TIME - start_us * 1e-6) / 1e-6), 0)


def pair(tmp_path, odd, even):
    traces = []
    for name, sign in (("pattern", 1), ("inverse", -1)):
        (tmp_path / name).mkdir()
        write_record(tmp_path / name, TIME, -35e-6 + sign * odd + even)
        traces.append(runs.error_trace(tmp_path / name, 10e3, 10e3))
    return traces


def test_linear_response_has_no_even_part(tmp_path):
    scores = runs.scores(*pair(tmp_path, bump(10, 6e-6), 0))
    assert scores["linear_mv"] == pytest.approx(30 * SMOOTHING, rel=1e-3)
    assert abs(scores["even_mv"]) < 1e-9
    assert scores["peak_mv"] == pytest.approx(scores["peak_inverse_mv"], rel=1e-9)


def test_split_gives_half_the_difference_and_half_the_sum(tmp_path):
    # 6 uA that follows the data and 2 uA that does not, so 30 mV and 10 mV at their peaks
    scores = runs.scores(*pair(tmp_path, bump(10, 6e-6), bump(12, 2e-6)))
    assert scores["linear_mv"] == pytest.approx(30 * SMOOTHING, rel=1e-3)
    assert scores["even_mv"] == pytest.approx(10 * SMOOTHING, rel=1e-3)
    assert scores["peak_mv"] > scores["peak_inverse_mv"]


def test_swapped_inverse_turns_the_linear_part(tmp_path):
    trace, opposite = pair(tmp_path, bump(10, 6e-6), bump(12, 2e-6))
    right, swapped = runs.scores(trace, opposite), runs.scores(opposite, trace)
    assert swapped["linear_mv"] == pytest.approx(-right["linear_mv"], rel=1e-9)
    assert swapped["even_mv"] == pytest.approx(right["even_mv"], rel=1e-9)
    assert (swapped["peak_mv"], swapped["peak_inverse_mv"]) == (right["peak_inverse_mv"], right["peak_mv"])


def test_negative_parts_keep_their_sign(tmp_path):
    scores = runs.scores(*pair(tmp_path, bump(10, -6e-6), bump(12, -2e-6)))
    assert scores["linear_mv"] == pytest.approx(-30 * SMOOTHING, rel=1e-3)
    assert scores["even_mv"] == pytest.approx(-10 * SMOOTHING, rel=1e-3)


def test_split_refuses_unlike_runs(tmp_path):
    trace, opposite = pair(tmp_path, bump(10, 6e-6), 0)
    short = runs.Trace(opposite.time[:-5], opposite.error_mv[:-5], opposite.start, opposite.end)
    with pytest.raises(MeasureError, match="time grid"):
        runs.split(trace, short)
    moved = runs.Trace(opposite.time, opposite.error_mv, opposite.start, opposite.end + 1e-6)
    with pytest.raises(MeasureError, match="event"):
        runs.split(trace, moved)


def test_missing_inverse_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        runs.error_trace(tmp_path / "inverse", 10e3, 10e3)


@pytest.mark.parametrize("case, words", [("long_loop_garbled.txt", "fields"), ("long_loop_nan.txt", "NaN")])
def test_garbled_loop_record_fails(tmp_path, case, words):
    shutil.copyfile(CASES / case, tmp_path / "loop.txt")
    with pytest.raises(MeasureError, match=words):
        runs.error_trace(tmp_path, 10e3, 10e3)


# COMPARISONS
def row(pattern, model, linear_mv, peak_mv=None, rate=1250):
    peak = abs(linear_mv) if peak_mv is None else peak_mv
    return {"rate_mbps": rate, "pattern": pattern, "model": model, "peak_mv": peak, "peak_inverse_mv": peak,
            "linear_mv": linear_mv, "even_mv": 0.0, "recover_us": 1.0, "recover_inverse_us": 1.0}


def test_added_is_taken_against_the_linear_integrator():
    rows = runs.added([row("cid72", "fitted", -3.0), row("cid72", "vl150", -1.5), row("cid72", "linear", -2.0),
                       row("prbs31", "fitted", 5.0), row("prbs31", "vl150", 8.0), row("prbs31", "linear", 6.0),
                       row("step", "fitted", 1.0)])
    added = {(r["pattern"], r["model"]): r["added_mv"] for r in rows}
    assert added[("cid72", "fitted")] == pytest.approx(1.0)
    assert added[("cid72", "vl150")] == pytest.approx(-0.5)
    assert added[("prbs31", "fitted")] == pytest.approx(-1.0)
    assert added[("prbs31", "vl150")] == pytest.approx(2.0)
    assert added[("prbs31", "linear")] == 0
    assert np.isnan(added[("step", "fitted")])


@pytest.mark.parametrize("narrow, fitted", [(49.8, 61.1), (61.1, 49.8)])
def test_findings_compare_in_both_orders(narrow, fitted):
    rows = runs.added([row("prbs31", "fitted", fitted), row("prbs31", "vl150", narrow),
                       row("prbs31", "linear", 60.0)])
    text = " ".join(runs.findings(rows))
    pair_words = f"({narrow:.1f} against {fitted:.1f} mV)"
    assert pair_words in text
    if narrow > fitted:
        assert "shows more baseline error" in text and "do not show" not in text
    else:
        assert "shows no more baseline error" in text and "do not show what the linear range buys" in text


def test_findings_take_the_worse_polarity():
    rows = runs.added([row("cid72", "fitted", 2.0, peak_mv=2.5), row("cid72", "vl150", 2.0, peak_mv=2.4),
                       row("cid72", "linear", 2.0)])
    rows[1]["peak_inverse_mv"] = 3.0
    assert "(3.00 against 2.50 mV)" in " ".join(runs.findings(rows))


# EVENTS
def test_slow_events_follow_the_time_constant():
    tau = 41 * runs.SLOW.bit_ns * 1e-9
    found, length, notes = runs.events(runs.SLOW, tau)
    assert length == 41
    assert found["cid72"] == [1] * 72
    for label in ("density8", "density16"):
        word = runs.DENSITY_WORDS[label]
        bits = found[label]
        assert len(bits) % len(word) == 0 and 20 * 41 <= len(bits) < 20 * 41 + len(word)
        assert 8 * sum(bits) == 5 * len(bits)
    assert len(found["prbs31"]) == 41 and "41-bit" in notes["prbs31"]


def test_clock_lead_and_inverse():
    bits, start, end = runs.pattern([1, 1, 1], 4, 2, runs.SLOW)
    assert bits == [1, 0, 1, 0, 1, 1, 1, 1, 0] and (start, end) == (4, 7)
    assert runs.inverse(bits) == [0, 1, 0, 1, 0, 0, 0, 0, 1]
    line, _, _ = runs.pattern([], 7, 0)
    assert line == list(runs.stimuli.prbs7(7))


def test_findings_name_the_largest_even_part_and_the_step():
    rows = [row("prbs31", "fitted", 51.0), row("prbs31", "vl150", 42.7), row("prbs31", "linear", 51.2),
            row("step", "fitted", -1.4), row("step", "vl150", -2.2), row("step", "linear", -1.3)]
    for model, even in (("fitted", 10.11), ("vl150", -12.5), ("linear", 10.16)):
        rows[["fitted", "vl150", "linear"].index(model)]["even_mv"] = even
    rows[3]["even_mv"] = -349.0
    rows[3]["recover_us"], rows[4]["recover_us"], rows[5]["recover_us"] = 13.95, float("nan"), 13.92
    text = " ".join(runs.findings(runs.added(rows)))
    assert ("even part of the data patterns is at most 12.5 mV, on the worst PRBS31 stretch at 1.25 Gb/s "
            "(linear range cut to 150 mV model), where the linear integrator gives 10.2 mV.") in text
    assert "in 13.9 us on the fitted model, more than 30 us on the 150 mV one and 13.9 us on the linear one" in text


# LINEARITY SWEEPS AT BOTH RANGES
SWEEP = np.round(np.linspace(-1, 1, 2001), 9)
CARD = (".model integrator karlin_int gm0=6e-06 vl=0.5 c3=0.3 c5=0.4 vos=0 ro=5e9 gm_ratio=0.37 vout0=1 "
        "cint=2e-11 rf=1.8e5 cf=2e-12")


def write_sweep(folder, current):
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "model_dc.txt", "v-sweep", SWEEP, {"vid": SWEEP, "iout": current})


def at_zero(points):
    vin, gm = min(points, key=lambda point: abs(point[0]))
    assert abs(vin) < 1e-6
    return gm


def test_linearity_of_a_scaled_tanh(tmp_path):
    current = 6e-6 * 0.5 * np.tanh(SWEEP / 0.5)
    write_sweep(tmp_path / "full", current)
    write_sweep(tmp_path / "half", 0.37 * current)
    (gm_full, hd3_full), (gm_half, hd3_half) = runs.linearity(tmp_path / "full"), runs.linearity(tmp_path / "half")
    assert at_zero(gm_full) == pytest.approx(6.0, rel=1e-4)
    assert at_zero(gm_half) == pytest.approx(0.37 * 6.0, rel=1e-4)
    assert [v for v, _ in gm_full] == pytest.approx(np.arange(-1000, 1001, 20))
    assert dict(hd3_full)[400] == pytest.approx(lin.hd3(SWEEP, current, 0.2), abs=1e-4)
    assert [h for _, h in hd3_half] == pytest.approx([h for _, h in hd3_full], abs=1e-3)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        runs.linearity(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    shutil.copyfile(CASES / "long_sweep_garbled.txt", tmp_path / "model_dc.txt")
    with pytest.raises(MeasureError, match="fields"):
        runs.linearity(tmp_path)


def test_range_sweeps_on_the_model(tmp_path, osdi):
    results = {level: runs.sweep(tmp_path / runs.sweep_name("tt", level), at_range(CARD, level), osdi, 1.2)
               for level in runs.RANGES}
    (gm_full, hd3_full), (gm_half, hd3_half) = results[0], results[1]
    assert at_zero(gm_full) == pytest.approx(6.0, rel=1e-3)
    assert at_zero(gm_half) == pytest.approx(0.37 * 6.0, rel=1e-3)
    assert [h for _, h in hd3_half] == pytest.approx([h for _, h in hd3_full], abs=0.01)
    assert (tmp_path / "tt_range1/model_dc.txt").is_file()


@pytest.mark.parametrize("order", [1, -1])
def test_worst_hd3_in_both_orders(order):
    rows = [("tt", 400, -60.2), ("ss_hot", 400, -55.1), ("tt", 800, -48.3), ("ss_hot", 800, -50.7)][::order]
    assert runs.worst_hd3(rows) == {400: -55.1, 800: -48.3}


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_ends_in_both_orders(order):
    ratios = dict(list({"tt": 0.5000, "ss_hot": 0.4987, "ff_cold": 0.5012}.items())[::order])
    text = " ".join(runs.linearity_text({}, ratios))
    assert "0.4987 at ss_hot to 0.5012 at ff_cold" in text
    assert "ratio, 0.5000 at tt, and" in " ".join(runs.linearity_text({}, {"tt": 0.5}))


def test_hd3_table_has_a_row_for_each_range():
    rows = {0: [("tt", 100, -80.0), ("ss_hot", 100, -78.6)], 1: [("tt", 100, -79.9), ("ss_hot", 100, -78.5)]}
    text = "".join(runs.linearity_text(rows, {"tt": 0.5}))
    assert "| HD3 at range = 0 (dBc) | -78.6 |" in text and "| HD3 at range = 1 (dBc) | -78.5 |" in text


def test_range_tables_read_as_the_datasheet_reads_them(tmp_path):
    head = "# generated by model/long.py at commit 1234567, corner tt\n"
    gm_rows = {0: [("tt", 0.0, 7.64), ("tt", 20.0, 7.63)], 1: [("tt", 0.0, 3.82), ("tt", 20.0, 3.815)]}
    hd3_rows = {0: [("tt", 400.0, -62.1)], 1: [("tt", 400.0, -62.0)]}
    runs.write_sweeps(tmp_path, head, gm_rows, hd3_rows)
    assert (tmp_path / "gm.csv").read_text().startswith(head + "corner,vin_mv,gm_us\n")
    assert (tmp_path / "hd3_range1.csv").read_text().splitlines()[0] == head.rstrip("\n") + ", range = 1"
    for name, suffix, column, value in (("gm", "", "gm_us", 7.64), ("gm", "_range1", "gm_us", 3.82),
                                        ("hd3", "", "hd3_dbc", -62.1), ("hd3", "_range1", "hd3_dbc", -62.0)):
        rows, _ = datasheet.read_long_table(tmp_path / f"{name}{suffix}.csv", datasheet.LONG_TABLES[name])
        assert rows[0][column] == value


def test_fitted_ratio_needs_the_parameter(tmp_path):
    (tmp_path / "params.json").write_text('{"integrator": {"gm0": 7.6e-06, "gm_ratio": 0.4987}}')
    assert runs.fitted_ratio(tmp_path) == 0.4987
    (tmp_path / "params.json").write_text('{"integrator": {"gm0": 7.6e-06}}')
    with pytest.raises(MeasureError, match="gm_ratio"):
        runs.fitted_ratio(tmp_path)
    (tmp_path / "params.json").write_text('{"integrator": {"gm0": 7.6e-06, "gm_')
    with pytest.raises(MeasureError, match="gm_ratio"):
        runs.fitted_ratio(tmp_path)
