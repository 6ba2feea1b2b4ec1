import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def write_wrdata(path, scale_name, scale, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale_name] + list(columns)
    data = np.column_stack([scale] + [columns[name] for name in columns])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) + " " for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(script, folder, signoff_dir=True, arguments=()):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, f"benches/{script}", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(result):
    """Figures of a post script that succeeded. Every line of its output must be one figure."""
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
