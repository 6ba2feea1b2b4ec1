import sys

import numpy as np

from loop import integral
from wrdata import MeasureError, main, read_wrdata

# TOGGLES
# As in benches/rangestep.spice: RANGE up and down with 10 ns edges, with 1 us edges and with 50 us ramps.
TOGGLES_US = {"rise_fast": 5.0, "fall_fast": 45.0, "rise_slow": 85.0, "fall_slow": 125.0,
              "rise_ramp": 165.0, "fall_ramp": 255.0}
STOP_US = 345.0
SETTLED_US = 1.0        # the reference is the mean over this span before the first toggle
WINDOW_NS = 100.0
GRID_NS = 10.0


def check_waveform(time):
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if time[0] > 0 or time[-1] < STOP_US * 1e-6 * (1 - 1e-9):
        raise MeasureError(f"data cover {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, not 0 to {STOP_US:g} us")


def window_means(time, value, start, stop):
    """Means over 100 ns windows that start every 10 ns from start until the last one ends at stop."""
    window = WINDOW_NS * 1e-9
    starts = np.arange(start, stop - window + 1e-15, GRID_NS * 1e-9)
    return integral(time, value, starts, starts + window) / window


def mean_before(time, value, moment):
    """Mean over the SETTLED_US span that ends at moment."""
    span = SETTLED_US * 1e-6
    return integral(time, value, np.array([moment - span]), np.array([moment]))[0] / span


def deviations(time, value):
    """Largest deviation of the 100 ns means from the settled level after each toggle, in V."""
    check_waveform(time)
    settled = mean_before(time, value, min(TOGGLES_US.values()) * 1e-6)
    moments = sorted(TOGGLES_US.items(), key=lambda item: item[1])
    ends = [moment for _, moment in moments[1:]] + [STOP_US]
    found = {"settled": settled}
    for (name, begin), end in zip(moments, ends):
        means = window_means(time, value, begin * 1e-6, end * 1e-6)
        found[name] = float(np.max(np.abs(means - settled)))
    found["end"] = mean_before(time, value, STOP_US * 1e-6) - settled
    return found


def measure(path):
    time, columns = read_wrdata(path, ["vout"], 100)
    found = deviations(time, columns["vout"])
    figures = {f"{name}_mv": 1e3 * found[name] for name in TOGGLES_US}
    figures["range_step_mv"] = max(figures.values())
    figures["settled_mv"] = 1e3 * found["settled"]
    figures["end_mv"] = 1e3 * found["end"]
    return figures


if __name__ == "__main__":
    sys.exit(main("rangestep.py", measure, "rangestep.txt"))
