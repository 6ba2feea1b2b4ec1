import sys

import numpy as np

from loop import integral
from stimuli import LINE_BIT_NS, LINE_PERIODS, LINE_START_NS
from wrdata import MeasureError, main, read_wrdata

START = LINE_START_NS * 1e-9
STOP = START + LINE_PERIODS * 127 * LINE_BIT_NS * 1e-9
MINIMUM_ROWS = {"linerate.txt": 1000, "linerate_inverse.txt": 1000, "linerate_mean.txt": 100}


def check_record(name, time):
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    if time[0] > 0 or time[-1] < STOP * (1 - 1e-9):
        raise MeasureError(f"{name}: data cover {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, "
                           f"not 0 to {STOP * 1e6:g} us")


def capacitance(path):
    """Capacitance on VINT, in F, from its admittance at the probe frequency."""
    frequency, columns = read_wrdata(path, ["yre", "yim"], 1)
    if len(frequency) != 1 or frequency[0] <= 0:
        raise MeasureError(f"{path.name}: one row at a positive frequency expected")
    value = columns["yim"][0] / (2 * np.pi * frequency[0])
    if value <= 0:
        raise MeasureError(f"{path.name}: VINT's admittance is not capacitive ({value:g} F)")
    return value


def stretches(path, cint):
    """Integrator current over the quiet stretch (A), its shift under data (A), VINT's move over the
    data (V) and the shift of vout's mean (V).

    The current is cint times VINT's slope between the ends of each stretch, which is exactly its
    mean over the stretch.
    """
    time, columns = read_wrdata(path, ["vint", "vout"], MINIMUM_ROWS[path.name])
    check_record(path.name, time)
    vint, vout = columns["vint"], columns["vout"]
    level = np.interp([time[0], START, STOP], time, vint)
    quiet = cint * (level[1] - level[0]) / (START - time[0])
    data = cint * (level[2] - level[1]) / (STOP - START)
    vout_quiet = integral(time, vout, time[0], START) / (START - time[0])
    vout_data = integral(time, vout, START, STOP) / (STOP - START)
    return quiet, data - quiet, level[2] - level[1], vout_data - vout_quiet


def measure(path):
    cint = capacitance(path.with_name("linerate_cap.txt"))
    quiet, shift, move, vout_shift = stretches(path, cint)
    _, inverse, _, _ = stretches(path.with_name("linerate_inverse.txt"), cint)
    _, mean, _, vout_mean = stretches(path.with_name("linerate_mean.txt"), cint)
    return {
        "ishift_na": 1e9 * shift,
        "ishift_linear_na": 1e9 * (shift - inverse) / 2,
        "ishift_dc_na": 1e9 * mean,
        "ishift_even_na": 1e9 * (shift + inverse) / 2,
        "iquiet_na": 1e9 * quiet,
        "vint_move_uv": 1e6 * move,
        "vout_shift_mv": 1e3 * vout_shift,
        "vout_dc_mv": 1e3 * vout_mean,
        "cint_pf": 1e12 * cint,
    }


if __name__ == "__main__":
    sys.exit(main("linerate.py", measure, "linerate.txt"))
