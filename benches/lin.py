import sys

import numpy as np

from wrdata import MeasureError, main, read_wrdata

DROP = 0.10             # Gm 10% below its zero-input value
HD3_AMPLITUDE = 0.2     # V, 400 mVpp differential
HD3_SAMPLES = 4096
MINIMUM_POINTS = 21


def check_sweep(vid, iout):
    order = np.argsort(vid)
    vid, iout = vid[order], iout[order]
    if np.any(np.diff(vid) <= 0):
        raise MeasureError("vid repeats a value")
    if not vid[0] < 0 < vid[-1]:
        raise MeasureError(f"sweep {vid[0]:g} V to {vid[-1]:g} V does not span zero")
    return vid, iout


def transconductance(vid, iout):
    """Incremental Gm(v) on the sweep grid, and its value at v = 0 by interpolation."""
    gm = np.gradient(iout, vid)
    gm0 = float(np.interp(0.0, vid, gm))
    if gm0 == 0:
        raise MeasureError("Gm is zero at zero input")
    return gm, gm0


def first_drop(distance, ratio):
    """First distance from zero at which ratio falls to 1 - DROP, or None if it never does."""
    below = np.nonzero(ratio <= 1 - DROP)[0]
    if len(below) == 0:
        return None
    index = below[0]
    if index == 0:
        return float(distance[0])
    share = (ratio[index - 1] - (1 - DROP)) / (ratio[index - 1] - ratio[index])
    return float(distance[index - 1] + share * (distance[index] - distance[index - 1]))


def linear_range(vid, iout):
    """Smaller of the two sides' input magnitudes where Gm first falls 10% below Gm0.

    A side that never falls 10% within the sweep counts as its sweep edge. That is a lower bound
    on its range, so the figure stays honest for a minimum limit.
    """
    vid, iout = check_sweep(vid, iout)
    gm, gm0 = transconductance(vid, iout)
    ratio = gm / gm0
    sides = []
    for mask, order in ((vid > 0, slice(None)), (vid < 0, slice(None, None, -1))):
        distance = np.abs(vid[mask])[order]
        drop = first_drop(distance, ratio[mask][order])
        sides.append(distance[-1] if drop is None else drop)
    return min(sides)


def cubic_interpolate(x, xp, fp):
    """Four-point Lagrange interpolation, so that the grid adds no distortion of its own."""
    index = np.clip(np.searchsorted(xp, x) - 2, 0, len(xp) - 4)
    nodes = index[:, None] + np.arange(4)
    xs, fs = xp[nodes], fp[nodes]
    result = np.zeros_like(x, dtype=float)
    for j in range(4):
        weight = np.ones_like(x, dtype=float)
        for m in range(4):
            if m != j:
                weight *= (x - xs[:, m]) / (xs[:, j] - xs[:, m])
        result += weight * fs[:, j]
    return result


def hd3(vid, iout, amplitude=HD3_AMPLITUDE):
    """Third harmonic over the fundamental, in dBc, for A sin(wt) applied to the DC transfer."""
    vid, iout = check_sweep(vid, iout)
    if vid[0] > -amplitude or vid[-1] < amplitude:
        raise MeasureError(f"sweep does not reach +-{amplitude:g} V")
    phase = 2 * np.pi * np.arange(HD3_SAMPLES) / HD3_SAMPLES
    current = cubic_interpolate(amplitude * np.sin(phase), vid, iout)
    spectrum = np.abs(np.fft.rfft(current))
    if spectrum[1] == 0:
        raise MeasureError("no fundamental in the output current")
    if spectrum[3] == 0:
        raise MeasureError("third harmonic is exactly zero")
    return 20 * np.log10(spectrum[3] / spectrum[1])


def measure(path):
    _, columns = read_wrdata(path, ["vid", "iout"], MINIMUM_POINTS)
    vid, iout = columns["vid"], columns["iout"]
    _, gm0 = transconductance(*check_sweep(vid, iout))
    return {
        "vlin_mv": 1e3 * linear_range(vid, iout),
        "hd3_dbc": hd3(vid, iout),
        "gm0_us": 1e6 * abs(gm0),
    }


if __name__ == "__main__":
    sys.exit(main("lin.py", measure, "lin.txt"))
