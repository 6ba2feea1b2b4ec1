import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names, minimum_rows=2):
    """Scale and named columns of a file written by wrdata with wr_singlescale and wr_vecnames.

    The first header field names the scale (time, frequency, v-sweep). A complex vector takes two
    columns under one name, so it is refused: the deck must write real and imaginary parts as vectors
    of their own.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0].split()
    for name in names:
        if header.count(name) != 1:
            found = "twice (complex vector)" if header.count(name) > 1 else "no"
            raise MeasureError(f"{path.name}: {found} column {name!r} in header {' '.join(header)!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path.name} line {number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number: {line.strip()[:60]!r}") from None
    if len(rows) < minimum_rows:
        raise MeasureError(f"{path.name}: {len(rows)} data rows, at least {minimum_rows} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: NaN or infinite value")
    return data[:, 0], {name: data[:, header.index(name)] for name in names}


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(script, measure, file_name):
    """Run a post script: measure the run folder's file, print its figures, or exit 1 with one line."""
    try:
        report(measure(run_file(file_name)))
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    return 0
