import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


def antenna_check(gds, top, folder):
    """The two steps of make antenna on one GDS: the kit's deck, then the summary that fails on a violation.

    The deck itself exits with 1 on a violation, so its report is what is judged."""
    subprocess.run([sys.executable, str(DECK), f"--path={gds}", f"--topcell={top}", f"--run_dir={folder}",
                           "--mp=1", "--antenna_only"], capture_output=True, text=True)
    return subprocess.run([sys.executable, str(ROOT / "tools/drc_summary.py"), str(gds), str(folder)],
                          capture_output=True, text=True)


def gate_under_plate(path, plate):
    """A 0.5 um poly gate whose poly reaches a Metal1 plate of the given side through one contact."""
    library = gdstk.Library("antenna", unit=1e-6, precision=1e-9)
    cell = library.new_cell("antenna_case")
    for layer, box in [(1, (0, 0, 2, 1)), (5, (0.75, -0.5, 1.25, 3)), (5, (0.5, 2, 1.5, 3)),
                       (6, (0.92, 2.42, 1.08, 2.58)), (8, (0, 1.8, plate, 1.8 + plate))]:
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer))
    library.write_gds(str(path))


# A 150 um plate on a 0.25 um^2 gate is far over every ratio of the deck; a 1 um one is not.
def test_long_plate_on_a_gate_fails(tmp_path):
    gate_under_plate(tmp_path / "case.gds", 150)
    result = antenna_check(tmp_path / "case.gds", "antenna_case", tmp_path / "run")
    assert result.returncode == 1
    assert "Ant.b_Metal1" in result.stdout


def test_small_plate_on_a_gate_passes(tmp_path):
    gate_under_plate(tmp_path / "case.gds", 1)
    result = antenna_check(tmp_path / "case.gds", "antenna_case", tmp_path / "run")
    assert result.returncode == 0, result.stdout
    assert "0 violations" in result.stdout


def test_missing_report_fails(tmp_path):
    (tmp_path / "run").mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "tools/drc_summary.py"), "none.gds", str(tmp_path / "run")],
                            capture_output=True, text=True)
    assert result.returncode != 0
