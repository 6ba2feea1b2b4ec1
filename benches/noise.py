import sys

import numpy as np

from wrdata import MeasureError, main, read_wrdata

STATES = {"bal": "noise_bal.txt", "pos": "noise_pos.txt"}
SPOTS = {"in100k": 1e5, "in1m": 1e6, "in100m": 1e8}
BAND = (1e5, 1e9)
SLACK = 1e-6            # relative, for band edges printed with ten digits
MINIMUM_POINTS = 10


def check_spectrum(frequency, density, band=BAND):
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if np.any(density <= 0):
        raise MeasureError("noise density must be positive")
    low, high = band
    if frequency[0] > low * (1 + SLACK) or frequency[-1] < high * (1 - SLACK):
        raise MeasureError(f"spectrum covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {low:.4g} to {high:.4g} Hz")


def density_at(frequency, density, spot):
    """Density at one frequency, interpolated linearly in log frequency and log density."""
    if not frequency[0] * (1 - SLACK) <= spot <= frequency[-1] * (1 + SLACK):
        raise MeasureError(f"{spot:.4g} Hz is outside the spectrum")
    return float(np.exp(np.interp(np.log(spot), np.log(frequency), np.log(density))))


def band_power(frequency, density, low, high):
    """Integral of the density squared from low to high, taking each interval as a power law.

    That is exact for flat and 1/f spectra and for any straight line on a log-log plot.
    """
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([density_at(frequency, density, edge) for edge in edges]) ** 2

    span = np.log(edges[1:] / edges[:-1])
    growth = np.log(power[1:] / power[:-1]) + span      # (exponent + 1) x span
    small = np.abs(growth) < 1e-9
    safe = np.where(small, 1.0, growth)
    share = np.where(small, 1.0, np.expm1(safe) / safe)
    return float(np.sum(power[:-1] * edges[:-1] * span * share))


def measure_spectrum(frequency, density):
    """Spot densities in pA/rtHz and the band's rms in nA, from a density in A/rtHz."""
    check_spectrum(frequency, density)
    figures = {spot: 1e12 * density_at(frequency, density, value) for spot, value in SPOTS.items()}
    figures["irms"] = 1e9 * np.sqrt(band_power(frequency, density, *BAND))
    return figures


def measure_states(paths):
    figures = {}
    for state, path in paths.items():
        frequency, columns = read_wrdata(path, ["onoise_spectrum"], MINIMUM_POINTS)
        try:
            spectrum = measure_spectrum(frequency, columns["onoise_spectrum"])
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        for name, value in spectrum.items():
            unit = "na" if name == "irms" else "pa"
            figures[f"{name}_{state}_{unit}"] = value
    return figures


def measure(folder):
    return measure_states({state: folder / name for state, name in STATES.items()})


if __name__ == "__main__":
    sys.exit(main("noise.py", measure, "."))
