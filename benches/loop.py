import sys

import numpy as np

from stimuli import prbs7
from wrdata import MeasureError, main, read_wrdata

BITS = 127
PERIOD_US = 10.16               # one PRBS7 period at 12.5 Mb/s
PHASES = ((0, 21), (21, 33))    # periods of +35 uA, then of -35 uA
LAST_PERIODS = 4
WINDOW_MV = 10.0


def check_waveform(time, value):
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    end = PHASES[-1][1] * PERIOD_US * 1e-6
    if time[0] > 0 or time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"data cover {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, not 0 to {end * 1e6:g} us")


def integral(time, value, start, stop):
    """Exact integrals of the piecewise-linear waveform between start and stop (arrays)."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))

    def at(moment):
        index = np.clip(np.searchsorted(time, moment, side="right") - 1, 0, len(time) - 2)
        step = time[index + 1] - time[index]
        share = np.where(step > 0, (moment - time[index]) / np.where(step > 0, step, 1), 0)
        level = value[index] + share * (value[index + 1] - value[index])
        return cumulative[index] + (moment - time[index]) * (value[index] + level) / 2

    return at(np.asarray(stop, dtype=float)) - at(np.asarray(start, dtype=float))


def period_means(time, value):
    """Mean of every pattern period, in V, indexed by period number."""
    check_waveform(time, value)
    period = PERIOD_US * 1e-6
    starts = np.arange(PHASES[-1][1]) * period
    return integral(time, value, starts, starts + period) / period


def residual(means):
    """Larger magnitude of the mean over the last four periods of each phase, in V."""
    return max(abs(np.mean(means[stop - LAST_PERIODS:stop])) for _, stop in PHASES)


def start_time(means):
    """Start of the first period of phase 1 after which every period mean of the phase stays in the window, in s."""
    first, stop = PHASES[0]
    inside = np.abs(means[first:stop]) <= WINDOW_MV * 1e-3
    if not inside[-1]:
        raise MeasureError(f"the last period of phase 1 has a mean of {means[stop - 1] * 1e3:.2f} mV")
    outside = np.nonzero(~inside)[0]
    settled = first if len(outside) == 0 else first + outside[-1] + 1
    return settled * PERIOD_US * 1e-6


def wander(time, value):
    """Pattern wander of the baseline, in V.

    For the last four periods of each phase, vout is averaged over the middle half of every bit.
    The data term is the bit's level (+1 for a one, -1 for a zero, from the PRBS7 sequence aligned
    to t = 0) times an amplitude, fitted by least squares to the steps between neighbouring bits.
    The baseline moves little from one bit to the next, so it barely enters that fit, whereas a fit
    to the levels themselves would absorb the part of the wander that follows the pattern. What is
    left after the data term is subtracted is the baseline. The figure is the largest deviation of
    the baseline from its own period mean, over all eight periods.
    """
    check_waveform(time, value)
    bit = PERIOD_US * 1e-6 / BITS
    levels = np.array([1.0 if bit_value else -1.0 for bit_value in prbs7(BITS)])
    largest = 0.0
    for _, stop in PHASES:
        index = np.arange((stop - LAST_PERIODS) * BITS, stop * BITS)
        centre = integral(time, value, (index + 0.25) * bit, (index + 0.75) * bit) / (bit / 2)
        data = levels[index % BITS]
        amplitude = np.dot(np.diff(centre), np.diff(data)) / np.dot(np.diff(data), np.diff(data))
        baseline = (centre - amplitude * data).reshape(LAST_PERIODS, BITS)
        largest = max(largest, float(np.max(np.abs(baseline - baseline.mean(axis=1, keepdims=True)))))
    return largest


def measure(path):
    time, columns = read_wrdata(path, ["vout"], 1000)
    vout = columns["vout"]
    means = period_means(time, vout)
    return {
        "resid_mv": 1e3 * residual(means),
        "start_us": 1e6 * start_time(means),
        "wander_mv": 1e3 * wander(time, vout),
    }


if __name__ == "__main__":
    sys.exit(main("loop.py", measure, "loop.txt"))
