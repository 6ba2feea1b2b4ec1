import os
import subprocess
import sys

import numpy as np
import pytest

from postrun import ROOT


def run_tables(tmp_path, *arguments, pdk_root=None):
    environment = dict(os.environ)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, "tools/tables.py", "--out", str(tmp_path), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.fixture(scope="module")
def nmos_1u(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    result = run_tables(folder, "--dev", "nmos", "--length", "1u")
    assert result.returncode == 0, result.stderr
    path = folder / "nmos_L1u.txt"
    return path.read_text(), np.loadtxt(path)


def test_nmos_columns_are_sane(nmos_1u):
    header, table = nmos_1u
    vgs, current, gm_id, gain, delay = table.T
    assert vgs[0] == 0 and vgs[-1] == pytest.approx(3.3)
    assert np.all(np.diff(vgs) > 0)
    assert np.all(np.diff(current) > 0)
    assert np.all(gain > 1)
    assert np.all(delay > 0)

    weak = (vgs > 0.1) & (vgs < 0.4)
    assert np.all((gm_id[weak] > 5) & (gm_id[weak] < 30))
    assert gm_id[np.argmin(abs(vgs - 1.0))] < 0.5 * gm_id[np.argmin(abs(vgs - 0.3))]
    strong = vgs > 1.0
    assert np.all(np.diff(gm_id[strong]) < 0)
    assert gm_id[-1] < 2


def test_nmos_gm_agrees_with_slope_of_current(nmos_1u):
    _, table = nmos_1u
    vgs, current, gm_id = table.T[:3]
    slope = np.gradient(current, vgs) / current
    middle = (vgs > 0.3) & (vgs < 3.0)
    assert gm_id[middle] == pytest.approx(slope[middle], rel=0.03)


def test_nmos_header(nmos_1u):
    header, _ = nmos_1u
    assert "sg13_hv_nmos" in header and "L = 1u" in header
    assert "0.45 um to 10 um" in header
    assert "EXTRAPOLATED" not in header


def test_long_pmos_is_marked_extrapolated(tmp_path):
    result = run_tables(tmp_path, "--dev", "pmos", "--length", "20u")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "pmos_L20u.txt").read_text()
    assert "EXTRAPOLATED: L = 20 um" in text
    assert "0.4 um to 10 um" in text
    table = np.loadtxt(tmp_path / "pmos_L20u.txt")
    assert np.all(np.diff(table[:, 1]) > 0)


def test_missing_kit_fails(tmp_path):
    result = run_tables(tmp_path, "--dev", "nmos", "--length", "1u", pdk_root=tmp_path / "nokit")
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not list(tmp_path.glob("*.txt"))


def test_unset_kit_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "tools/tables.py", "--out", str(tmp_path), "--dev", "nmos",
                             "--length", "1u"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr


def test_bad_length_fails(tmp_path):
    assert run_tables(tmp_path, "--dev", "nmos", "--length", "long").returncode != 0
