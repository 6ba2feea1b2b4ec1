import sys

import numpy as np

from loop import integral
from wrdata import MeasureError, main, read_wrdata

COLUMNS = ["vout", "vint", "sleep", "viref", "idd", "iref", "isleep", "icorp", "icorn"]
BAND = 10e-3            # the TIA output counts as back within 10 mV of its settled value
SETTLED_US = 2.0        # the settled value is the mean over the run's last 2 us
QUIET_US = 10.0         # and the run must end this long inside the band
RUNNING_US = 1.0        # the running means are taken over 1 us before SLEEP rises
WINDOW_US = 100.0       # the power-down means end 50 us before SLEEP falls through VDD/2
MARGIN_US = 50.0
HOLD_US = 10.0          # the droop starts 10 us after SLEEP reaches its high level and ends where it leaves it
TOP = 0.99


def crossing(time, value, level, rising):
    """Time of the one crossing of level in the given direction, by linear interpolation."""
    above = value > level
    steps = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if len(steps) != 1:
        kind = "rising" if rising else "falling"
        raise MeasureError(f"SLEEP has {len(steps)} {kind} crossings of {level:.3g} V, not one")
    index = steps[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean(time, value, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"span {start * 1e6:g} to {stop * 1e6:g} us is outside the run")
    return integral(time, value, np.array([start]), np.array([stop]))[0] / (stop - start)


def at(time, value, moment):
    return float(np.interp(moment, time, value))


def wake_time(time, vout, start):
    """Time from start to the last moment that vout is outside the band around its settled value."""
    stop = time[-1]
    settled = mean(time, vout, stop - SETTLED_US * 1e-6, stop)
    outside = np.abs(vout - settled) > BAND
    after = time >= start
    late = np.flatnonzero(outside & after)
    if len(late) == 0:
        return 0.0, settled
    last = late[-1]
    if time[last] > stop - QUIET_US * 1e-6:
        raise MeasureError(f"the TIA output is still outside the band at {time[last] * 1e6:.1f} us, "
                           f"within {QUIET_US:g} us of the run's end")
    excess = np.abs(vout[last:last + 2] - settled) - BAND
    leave = time[last] + excess[0] / (excess[0] - excess[1]) * (time[last + 1] - time[last])
    return max(leave - start, 0.0), settled


def figures(time, columns):
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    sleep = columns["sleep"]
    level = 0.5 * np.max(sleep)
    rise = crossing(time, sleep, level, True)
    fall = crossing(time, sleep, level, False)
    if fall - rise < 1e-3:
        raise MeasureError(f"power-down lasts {(fall - rise) * 1e6:.1f} us, not 1 ms")

    running_start = time[np.flatnonzero(sleep > 0.01 * level)[0]] - RUNNING_US * 1e-6
    window = (fall - (MARGIN_US + WINDOW_US) * 1e-6, fall - MARGIN_US * 1e-6)

    def running(name):
        return mean(time, columns[name], running_start, running_start + RUNNING_US * 1e-6)

    def asleep(name):
        return mean(time, columns[name], *window)

    wake, settled = wake_time(time, columns["vout"], fall)
    top = np.flatnonzero(sleep > TOP * np.max(sleep))
    high, low = time[top[0]], time[top[-1]]
    wake_edge, _ = wake_time(time, columns["vout"], low)
    vint = columns["vint"]
    held = at(time, vint, high + HOLD_US * 1e-6)
    return {
        "idd_pd_ua": 1e6 * asleep("idd"),
        "icorp_pd_na": 1e9 * abs(asleep("icorp")),
        "icorn_pd_na": 1e9 * abs(asleep("icorn")),
        "iref_pd_ua": 1e6 * asleep("iref"),
        "viref_pd_mv": 1e3 * asleep("viref"),
        "isleep_pd_ua": 1e6 * asleep("isleep"),
        "cm_step_ua": 1e6 * ((running("icorp") + running("icorn")) - (asleep("icorp") + asleep("icorn"))),
        "hold_step_uv": 1e6 * (held - running("vint")),
        "droop_uv": 1e6 * (at(time, vint, low) - held),
        "wake_us": 1e6 * wake,
        "wake_edge_us": 1e6 * wake_edge,
        "settled_mv": 1e3 * settled,
        "before_mv": 1e3 * running("vout"),
    }


def start_figures(time, sleep, vout):
    """Time from the release of SLEEP after a cold start to the TIA output held within the band."""
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    release = crossing(time, sleep, 0.5 * np.max(sleep), False)
    start, settled = wake_time(time, vout, release)
    return {"start_us": 1e6 * start, "settled_mv": 1e3 * settled}


def measure(path):
    time, columns = read_wrdata(path, COLUMNS, 100)
    return figures(time, columns)


def measure_start(path):
    time, columns = read_wrdata(path, ["vout", "sleep"], 100)
    return start_figures(time, columns["sleep"], columns["vout"])


if __name__ == "__main__":
    if sys.argv[1:] == ["start"]:
        sys.exit(main("sleep.py", measure_start, "sleepstart.txt"))
    if sys.argv[1:]:
        print(f"sleep.py: unknown arguments {' '.join(sys.argv[1:])!r}, only 'start' is known", file=sys.stderr)
        sys.exit(1)
    sys.exit(main("sleep.py", measure, "sleep.txt"))
