import sys

import numpy as np

from wrdata import MeasureError, main, read_wrdata

MINIMUM_POINTS = 10


def crossings(frequency, ratio):
    """Unity-gain crossings of the return ratio T as (frequency, phase margin in degrees).

    The phase is unwrapped from the lowest frequency on, where it is taken within (-270, 90]
    degrees. A negative-feedback loop lags by at most 90 degrees there (an integrator), so a loop
    made positive, whose T starts near 180 or +90 degrees, gets a margin at or below zero instead
    of passing. Each crossing is interpolated linearly in log frequency and log |T| between the two
    points around it.
    """
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    magnitude = np.abs(ratio)
    if np.any(magnitude == 0):
        raise MeasureError("|T| is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at the lowest frequency, no loop gain to cross")
    level = np.log(magnitude)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if phase[0] > 90:
        phase -= 360
    result = []
    for index in range(len(level) - 1):
        low, high = level[index], level[index + 1]
        if (low > 0 >= high) or (low < 0 <= high):
            share = low / (low - high)
            log_f = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            result.append((float(np.exp(log_f)), float(180 + angle)))
    return result


def worst_crossing(frequency, ratio):
    found = crossings(frequency, ratio)
    if not found:
        raise MeasureError(f"|T| never crosses 1 up to {frequency[-1]:.4g} Hz")
    return min(found, key=lambda crossing: crossing[1])


def measure(path):
    frequency, columns = read_wrdata(path, ["tre", "tim"], MINIMUM_POINTS)
    fc, pm = worst_crossing(frequency, columns["tre"] + 1j * columns["tim"])
    return {"pm_deg": pm, "fc_khz": fc / 1e3}


if __name__ == "__main__":
    sys.exit(main("stability.py", measure, "loopgain.txt"))
