import csv
import json
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

import linerate
from postrun import CASES, ROOT, assert_fails, figures, run_post, write_wrdata
from stimuli import LINE_BIT_NS, LINE_PERIODS, LINE_START_NS

CINT = 20e-12
BIT = 0.8e-9
VINT = 0.825


def record(path, quiet_na, data_na, vout_quiet=-0.03e-3, vout_data=3.2e-3, cint=CINT, stop=2.532e-6):
    """VINT ramps at quiet_na over the quiet stretch and at data_na over the data; vout steps between
    two means, with a +-400 mV triangle of two bits' period on top during the data."""
    quiet_time = np.linspace(0, 0.5e-6, 501)
    data_time = 0.5e-6 + np.arange(int(round((stop - 0.5e-6) / BIT)) + 1) * BIT
    data_time = data_time[data_time <= stop * (1 + 1e-12)]
    time = np.concatenate([quiet_time, data_time])

    quiet_slope, data_slope = quiet_na * 1e-9 / cint, data_na * 1e-9 / cint
    vint = np.where(time <= 0.5e-6, VINT + quiet_slope * time,
                    VINT + quiet_slope * 0.5e-6 + data_slope * (time - 0.5e-6))
    triangle = np.where(np.arange(len(data_time)) % 2 == 0, -0.4, 0.4)
    vout = np.concatenate([np.full(len(quiet_time), vout_quiet), vout_data + triangle])
    write_wrdata(path, "time", time, {"vint": vint, "vout": vout})


def capacitance(path, cint=CINT, frequency=10e6):
    write_wrdata(path, "frequency", np.array([frequency]),
                 {"yre": np.array([-1.3e-6]), "yim": np.array([2 * np.pi * frequency * cint])})


def folder(tmp_path, pattern=(0.02, 5.0), inverse=(0.02, -3.0), mean=(0.02, 13.0), cint=CINT):
    record(tmp_path / "linerate.txt", *pattern, cint=cint)
    record(tmp_path / "linerate_inverse.txt", *inverse, vout_data=-3.0e-3, cint=cint)
    record(tmp_path / "linerate_mean.txt", *mean, vout_data=2.8e-3, cint=cint)
    capacitance(tmp_path / "linerate_cap.txt", cint)
    return tmp_path


# CONSTANTS

def test_window_matches_stimuli_and_deck():
    assert linerate.START == pytest.approx(LINE_START_NS * 1e-9)
    assert linerate.STOP == pytest.approx(2.532e-6)
    assert (linerate.STOP - linerate.START) / (127 * LINE_BIT_NS * 1e-9) == pytest.approx(LINE_PERIODS)
    deck = (ROOT / "benches" / "linerate.spice").read_text()
    stops = re.findall(r"^tran \S+ (\S+)u$", deck, re.M)
    assert len(stops) == 3
    assert all(float(stop) * 1e-6 == pytest.approx(linerate.STOP) for stop in stops)


# CURRENT FROM THE SLOPE

def test_ramp_returns_its_current(tmp_path):
    record(tmp_path / "linerate.txt", 0.02, 5.0)
    quiet, shift, move, vout_shift = linerate.stretches(tmp_path / "linerate.txt", CINT)
    assert 1e9 * quiet == pytest.approx(0.02, rel=0.01)
    assert 1e9 * shift == pytest.approx(4.98, rel=0.01)
    assert 1e6 * move == pytest.approx(5e-9 * 2.032e-6 / CINT * 1e6, rel=0.01)
    assert 1e3 * vout_shift == pytest.approx(3.23, rel=0.01)


@pytest.mark.parametrize("scale", [2.0, -1.0])
def test_scaled_or_swapped_slope_shows(tmp_path, scale):
    record(tmp_path / "linerate.txt", 0.0, 5.0 * scale)
    _, shift, move, _ = linerate.stretches(tmp_path / "linerate.txt", CINT)
    assert 1e9 * shift == pytest.approx(5.0 * scale, rel=0.01)
    assert 1e6 * move == pytest.approx(508.0 * scale, rel=0.01)


def test_capacitance_from_admittance(tmp_path):
    capacitance(tmp_path / "cap.txt", 20.12e-12)
    assert linerate.capacitance(tmp_path / "cap.txt") == pytest.approx(20.12e-12, rel=1e-6)
    capacitance(tmp_path / "cap.txt", 20.12e-12, frequency=1e6)
    assert linerate.capacitance(tmp_path / "cap.txt") == pytest.approx(20.12e-12, rel=1e-6)


# POST SCRIPT

def test_post_prints_figures(tmp_path):
    values = figures(run_post("linerate.py", folder(tmp_path)))
    assert set(values) == {"ishift_na", "ishift_linear_na", "ishift_dc_na", "ishift_even_na", "iquiet_na",
                           "vint_move_uv", "vout_shift_mv", "vout_dc_mv", "cint_pf"}
    assert values["ishift_na"] == pytest.approx(4.98, rel=0.01)
    assert values["ishift_linear_na"] == pytest.approx((4.98 + 3.02) / 2, rel=0.01)
    assert values["ishift_even_na"] == pytest.approx((4.98 - 3.02) / 2, rel=0.01)
    assert values["ishift_dc_na"] == pytest.approx(12.98, rel=0.01)
    assert values["iquiet_na"] == pytest.approx(0.02, rel=0.01)
    assert values["vint_move_uv"] == pytest.approx(508.0, rel=0.01)
    assert values["vout_shift_mv"] == pytest.approx(3.23, rel=0.01)
    assert values["vout_dc_mv"] == pytest.approx(2.83, rel=0.01)
    assert values["cint_pf"] == pytest.approx(20.0, rel=1e-6)


def test_post_follows_the_capacitance(tmp_path):
    folder(tmp_path)
    capacitance(tmp_path / "linerate_cap.txt", 2 * CINT)
    values = figures(run_post("linerate.py", tmp_path))
    assert values["ishift_na"] == pytest.approx(2 * 4.98, rel=0.01)
    assert values["vint_move_uv"] == pytest.approx(508.0, rel=0.01)


def test_post_swapped_runs_show(tmp_path):
    folder(tmp_path, pattern=(0.02, -3.0), inverse=(0.02, 5.0))
    values = figures(run_post("linerate.py", tmp_path))
    assert values["ishift_na"] == pytest.approx(-3.02, rel=0.01)
    assert values["ishift_linear_na"] == pytest.approx(-4.0, rel=0.01)
    assert values["ishift_even_na"] == pytest.approx(0.98, rel=0.01)


@pytest.mark.parametrize("name", ["linerate.txt", "linerate_inverse.txt", "linerate_mean.txt", "linerate_cap.txt"])
def test_post_fails_on_missing_file(tmp_path, name):
    (folder(tmp_path) / name).unlink()
    assert_fails(run_post("linerate.py", tmp_path))


@pytest.mark.parametrize("name", ["linerate.txt", "linerate_inverse.txt", "linerate_mean.txt"])
def test_post_fails_on_garbled_file(tmp_path, name):
    shutil.copy(CASES / "linerate_garbled.txt", folder(tmp_path) / name)
    result = run_post("linerate.py", tmp_path)
    assert_fails(result)
    assert f"{name} line 6: 2 fields" in result.stderr


def test_post_fails_on_short_run(tmp_path):
    folder(tmp_path)
    record(tmp_path / "linerate.txt", 0.02, 5.0, stop=2.0e-6)
    assert_fails(run_post("linerate.py", tmp_path))


def test_post_fails_on_inductive_admittance(tmp_path):
    folder(tmp_path)
    capacitance(tmp_path / "linerate_cap.txt", -CINT)
    assert_fails(run_post("linerate.py", tmp_path))


def test_post_fails_without_signoff_dir(tmp_path):
    assert_fails(run_post("linerate.py", folder(tmp_path), signoff_dir=False))


# RECORD

FIGURE_LINE = ("linerate {place}: ishift_na=5.0914, ishift_linear_na=5.09, ishift_dc_na=13.37, "
               "ishift_even_na=0.0014467, iquiet_na=-2.0521e-05, vint_move_uv=514.24, vout_shift_mv=3.1592, "
               "vout_dc_mv=2.809, cint_pf=20.119\n"
               "Not a sign-off. Schematic of buf, steer; runs in build/long/linerate/tt/spec\n")
BASELINE = "# Long runs\n\n<!-- begin baseline -->\nModel runs, left alone.\n<!-- end baseline -->\n"


def run_record(tmp_path, output, status=0, arguments=("--corner", "tt")):
    """Run tools/record_linerate.py against a stand-in signoff that prints output and exits with status."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(exist_ok=True)
    fake = bin_folder / "signoff"
    fake.write_text(f"#!{sys.executable}\n"
                    "import json, os, sys\n"
                    "open(os.environ['FAKE_ARGUMENTS'], 'w').write(json.dumps(sys.argv[1:]))\n"
                    "sys.stdout.write(os.environ['FAKE_OUTPUT'])\n"
                    "sys.exit(int(os.environ['FAKE_STATUS']))\n")
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}",
                       FAKE_ARGUMENTS=str(tmp_path / "arguments.json"), FAKE_OUTPUT=output, FAKE_STATUS=str(status))
    result = subprocess.run([sys.executable, "tools/record_linerate.py", *arguments,
                             "--record", str(tmp_path / "long.md"), "--data", str(tmp_path / "linerate.csv")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    arguments = json.loads((tmp_path / "arguments.json").read_text())
    return result, arguments, (tmp_path / "long.md").read_text()


def linerate_section(text):
    return text[text.index("<!-- begin linerate -->\n"):text.index("<!-- end linerate -->\n")]


def test_record_of_a_run(tmp_path):
    (tmp_path / "long.md").write_text(BASELINE)
    result, arguments, text = run_record(tmp_path, FIGURE_LINE.format(place="tt"))
    assert result.returncode == 0, result.stderr
    assert arguments == ["sim", "runs/long.toml", "linerate", "--corner", "tt", "--out", "build/long/linerate/tt"]
    assert text.startswith(BASELINE + "\n<!-- begin linerate -->\n`make linerate` runs ")
    section = linerate_section(text)
    assert re.search(r"^The tt run at commit [0-9a-f]{7}\b.* on \d{4}-\d\d-\d\d took \d+ s, "
                     r"with the schematics of buf, steer\.$", section, re.M)
    assert "| Figure | Unit | tt |" in section
    assert "(ishift_na) | nA | 5.091 |" in section
    assert "(ishift_even_na) | nA | 0.001447 |" in section
    assert "(cint_pf) | pF | 20.12 |" in section
    assert "failed" not in section
    rows = list(csv.DictReader((tmp_path / "linerate.csv").open()))
    assert [(row["place"], row["result"], row["ishift_na"]) for row in rows] == [("tt", "ran", "5.0914")]


def test_record_at_a_moved_corner(tmp_path):
    result, arguments, text = run_record(tmp_path, FIGURE_LINE.format(place="tt vdd=3.0"),
                                         arguments=("--corner", "tt", "--at", "vdd=3.0"))
    assert result.returncode == 0, result.stderr
    assert arguments[-4:] == ["--at", "vdd=3.0", "--out", "build/long/linerate/tt-vdd=3.0"]
    assert "The tt vdd=3.0 run at commit " in text
    assert "| Figure | Unit | tt vdd=3.0 |" in text


@pytest.mark.parametrize("output, status, reason", [
    ("linerate tt: the post of bench linerate exited with 1: linerate.py: linerate_cap.txt is missing; see post.log\n"
     "Not a sign-off. Configured netlists; runs in build/long/linerate/tt/spec\n", 1, "linerate_cap.txt is missing"),
    ("SIGNOFF ERROR: there is no corner tt\n", 2, "SIGNOFF ERROR: there is no corner tt"),
    (FIGURE_LINE.format(place="tt").replace("cint_pf=20.119", "cint=20.119"), 0, "no cint_pf"),
    (FIGURE_LINE.format(place="tt"), 1, "exited with 1"),
    ("", 0, "printed nothing"),
])
def test_failed_run_is_recorded(tmp_path, output, status, reason):
    result, _, text = run_record(tmp_path, output, status)
    assert result.returncode != 0
    assert reason in result.stderr
    section = linerate_section(text)
    assert re.search(r"^The tt run at commit .* failed after \d+ s: .*" + re.escape(reason), section, re.M)
    assert "| Figure |" not in section
    rows = list(csv.DictReader((tmp_path / "linerate.csv").open()))
    assert [(row["place"], row["result"], row["ishift_na"]) for row in rows] == [("tt", "failed", "")]


def test_corners_share_the_section(tmp_path):
    run_record(tmp_path, FIGURE_LINE.format(place="tt"))
    result, _, text = run_record(tmp_path, "SIGNOFF ERROR: nothing\n", 2, arguments=("--corner", "ss_hot"))
    assert result.returncode != 0
    section = linerate_section(text)
    assert "The tt run at commit " in section and "The ss_hot run at commit " in section
    assert "| Figure | Unit | tt |" in section

    result, _, text = run_record(tmp_path, FIGURE_LINE.format(place="ss_hot").replace("5.0914", "7.5"),
                                 arguments=("--corner", "ss_hot"))
    assert result.returncode == 0, result.stderr
    section = linerate_section(text)
    assert "failed" not in section
    assert "| Figure | Unit | tt | ss_hot |" in section
    assert "(ishift_na) | nA | 5.091 | 7.5 |" in section
    assert text.count("<!-- begin linerate -->") == 1


def test_later_run_replaces_its_corner(tmp_path):
    run_record(tmp_path, "SIGNOFF ERROR: nothing\n", 2)
    result, _, text = run_record(tmp_path, FIGURE_LINE.format(place="tt"))
    assert result.returncode == 0
    assert linerate_section(text).count("The tt run") == 1
    assert "failed" not in text


def test_foreign_data_file_is_refused(tmp_path):
    (tmp_path / "long.md").write_text(BASELINE)
    (tmp_path / "linerate.csv").write_text("corner,value\ntt,1\n")
    result, _, text = run_record(tmp_path, FIGURE_LINE.format(place="tt"))
    assert result.returncode != 0
    assert "columns" in result.stderr
    assert text == BASELINE
