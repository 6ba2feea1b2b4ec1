import numpy as np

from wrdata import MeasureError

# INTEGRATOR FIT
# The fitted span keeps to the transfer's working range, where the odd polynomial can shape it.
FIT_SPAN = 1.0          # V either side of the null
SLOPE_SPAN = 0.02       # V either side of the null, for G_m0
VL_GRID = np.geomspace(0.05, 20.0, 4000)
MAX_FIT_ERROR = 0.02    # of the largest current in the span


def _sorted_sweep(x, y, name):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError(f"{name}: sweep and result differ in shape")
    if len(x) < 21:
        raise MeasureError(f"{name}: {len(x)} points, at least 21 needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: NaN or infinite value")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: the sweep repeats a value")
    return x, y


def null_and_slope(v, i, span=SLOPE_SPAN):
    """Input where the current crosses zero, and the slope there from a local odd-order polynomial."""
    crossings = np.nonzero(np.diff(np.sign(i)) != 0)[0]
    if len(crossings) == 0:
        raise MeasureError("the current never crosses zero")
    centre = len(v) // 2
    k = crossings[np.argmin(np.abs(crossings - centre))]
    vos = float(v[k] - i[k] * (v[k + 1] - v[k]) / (i[k + 1] - i[k]))
    near = np.abs(v - vos) <= span
    count = np.count_nonzero(near)
    if count < 5:
        raise MeasureError(f"fewer than 5 points within {span * 1e3:g} mV of the null")
    coefficients = np.polyfit(v[near] - vos, i[near], 5 if count >= 9 else 3)
    return vos, float(coefficients[-2])


def shape(u, gm0, vl, c3, c5):
    return gm0 * vl * np.tanh((u + c3 * u**3 + c5 * u**5) / vl)


def _shape_for(u, i, gm0, vl):
    """Best c3 and c5 at one V_L, with the rms error of the current, or None where V_L can't reach."""
    ratio = i / (gm0 * vl)
    if np.max(np.abs(ratio)) >= 1 - 1e-9:
        return None
    excess = vl * np.arctanh(ratio) - u
    # dI/dp weighs each point, so that the fit in p is a fit of the current
    weight = 1 - ratio**2
    basis = np.column_stack([u**3, u**5]) * weight[:, None]
    (c3, c5), *_ = np.linalg.lstsq(basis, excess * weight, rcond=None)
    error = np.sqrt(np.mean((shape(u, gm0, vl, c3, c5) - i) ** 2))
    return float(error), float(c3), float(c5)


def fit_transfer(v, i):
    """G_m0, V_L, c3, c5 and the offset of I = G_m0 V_L tanh(p(v - vos) / V_L).

    G_m0 is the slope at the null. V_L is searched on a log grid and then on a finer one, and at each V_L the
    polynomial is a linear fit of V_L atanh(I / (G_m0 V_L)) - u.
    """
    v, i = _sorted_sweep(v, i, "integrator transfer")
    vos, gm0 = null_and_slope(v, i)
    if gm0 <= 0:
        raise MeasureError(f"G_m0 is {gm0:.3g} S; the current must rise with the input")
    window = np.abs(v - vos) <= FIT_SPAN
    u, current = v[window] - vos, i[window]

    # The shaping trades against V_L, so the error can have more than one dip: refine each.
    trials = [(vl, _shape_for(u, current, gm0, vl)) for vl in VL_GRID]
    trials = [(vl, result) for vl, result in trials if result is not None]
    if not trials:
        raise MeasureError("no V_L reaches the largest current")
    errors = np.array([result[0] for _, result in trials])
    dips = [k for k in range(len(trials))
            if errors[k] <= errors[max(k - 1, 0)] and errors[k] <= errors[min(k + 1, len(trials) - 1)]]
    candidates = []
    for k in sorted(dips, key=lambda k: errors[k])[:5]:
        step = np.searchsorted(VL_GRID, trials[k][0])
        low, high = VL_GRID[max(step - 1, 0)], VL_GRID[min(step + 1, len(VL_GRID) - 1)]
        finer = [(vl, _shape_for(u, current, gm0, vl)) for vl in np.linspace(low, high, 201)]
        candidates += [(vl, result) for vl, result in finer if result is not None]
    vl, (error, c3, c5) = min(candidates, key=lambda t: t[1][0])

    scale = np.max(np.abs(current))
    if error > MAX_FIT_ERROR * scale:
        raise MeasureError(f"fit error {error / scale:.1%} of the largest current, above {MAX_FIT_ERROR:.0%}")
    return {"gm0": gm0, "vl": vl, "c3": c3, "c5": c5, "vos": vos, "fit_error": error / scale}


def gm_ratio(v_full, i_full, v_half, i_half):
    """G_m0 of the second transfer over that of the first, each the slope at its own null."""
    slopes = []
    for v, i, name in ((v_full, i_full, "range 0 transfer"), (v_half, i_half, "range 1 transfer")):
        v, i = _sorted_sweep(v, i, name)
        _, slope = null_and_slope(v, i)
        if slope <= 0:
            raise MeasureError(f"{name}: G_m0 is {slope:.3g} S; the current must rise with the input")
        slopes.append(slope)
    return slopes[1] / slopes[0]


def output_resistance(vout, i, at):
    """Resistance from the output current's slope against the output level, at one level."""
    vout, i = _sorted_sweep(vout, i, "output sweep")
    slope = float(np.interp(at, vout, np.gradient(i, vout)))
    if slope >= 0:
        raise MeasureError(f"output conductance {slope:.3g} S is not negative")
    return -1.0 / slope


# STEERING PAIR
def fit_steering(vctl, idiff):
    """G_s, I_tail and the balance level of i = I_tail tanh(G_s (v - vc0) / I_tail).

    G_s is the slope at the crossing and I_tail the best fit of the whole sweep with it.
    """
    vctl, idiff = _sorted_sweep(vctl, idiff, "steering transfer")
    vc0, gs = null_and_slope(vctl, idiff, span=0.05)
    if gs <= 0:
        raise MeasureError(f"G_s is {gs:.3g} S; the OUTN current must rise with the control")
    if np.sign(idiff[0]) == np.sign(idiff[-1]):
        raise MeasureError("the steering sweep does not cross balance")
    largest = np.max(np.abs(idiff))
    tails = np.linspace(largest, 2 * largest, 2001)
    errors = [np.sum((itail * np.tanh(gs * (vctl - vc0) / itail) - idiff) ** 2) for itail in tails]
    return {"gs": gs, "itail": float(tails[int(np.argmin(errors))]), "vc0": vc0}


# AC FIGURES
def unity_crossing(freq, real, imag):
    """First frequency where |H| falls through 1, from log-log interpolation.

    The integrator lags there, so a transfer that leads by 90 degrees (a swapped sign) is refused.
    """
    freq, real, imag = (np.asarray(x, dtype=float) for x in (freq, real, imag))
    if len(freq) < 3 or not np.all(np.isfinite(np.concatenate([freq, real, imag]))):
        raise MeasureError("AC result is short or not finite")
    magnitude = np.hypot(real, imag)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise MeasureError("|H| never falls through 1")
    k = below[0]
    lf, lm = np.log(freq[k:k + 2]), np.log(magnitude[k:k + 2])
    fu = float(np.exp(lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))
    phase = np.degrees(np.angle(complex(real[k], imag[k])))
    if not -180 < phase < 0:
        raise MeasureError(f"phase at unity gain is {phase:.0f} deg, not an integrator's lag")
    return fu


def ugf_error_pct(fu_model, fu_transistors):
    if fu_transistors <= 0 or fu_model <= 0:
        raise MeasureError("unity-gain frequencies must be positive")
    return 100.0 * abs(fu_model - fu_transistors) / fu_transistors


def low_frequency_gain(freq, real, imag, at):
    magnitude = np.hypot(np.asarray(real, dtype=float), np.asarray(imag, dtype=float))
    return float(np.interp(np.log(at), np.log(np.asarray(freq, dtype=float)), magnitude))


def rail_coupling(freq, magnitude, low=1e3, high=1e8):
    """k_dd and f_dd of a one-pole high-pass k_dd (f / f_dd) / sqrt(1 + (f / f_dd)^2), fitted in dB.

    The coupling from the rail rises at 20 dB a decade through the band that matters, from a
    capacitive path, and flattens above f_dd.
    """
    freq, magnitude = np.asarray(freq, dtype=float), np.asarray(magnitude, dtype=float)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 5 or np.any(magnitude[band] <= 0):
        raise MeasureError("rail coupling: fewer than 5 points in the band, or a zero")
    f, target = freq[band], np.log(magnitude[band])
    best = None
    for fdd in np.geomspace(low, 10 * high, 1201):
        shape = np.log((f / fdd) / np.sqrt(1 + (f / fdd) ** 2))
        log_k = float(np.mean(target - shape))
        error = float(np.sum((target - shape - log_k) ** 2))
        if best is None or error < best[0]:
            best = (error, float(np.exp(log_k)), float(fdd))
    return best[1], best[2]


def slew_rate(time, v):
    """Rates between 20% and 80% of the first rising and the first falling step, V/s.

    The largest dV/dt would pick up the input's own feed-through at the step, so the middle of
    the transition is taken.
    """
    time, v = np.asarray(time, dtype=float), np.asarray(v, dtype=float)
    low, high = v[0], np.max(v)
    if high - low <= 0:
        raise MeasureError("the step response does not rise")
    rates = []
    for start, rising in ((0, True), (int(np.argmax(v)), False)):
        segment_t, segment_v = time[start:], v[start:]
        share = (segment_v - low) / (high - low) if rising else (high - segment_v) / (high - low)
        try:
            t20 = segment_t[np.nonzero(share >= 0.2)[0][0]]
            t80 = segment_t[np.nonzero(share >= 0.8)[0][0]]
        except IndexError:
            raise MeasureError("a step does not reach 80% of its swing") from None
        if t80 <= t20:
            raise MeasureError("a step's 20% and 80% points are out of order")
        rates.append(0.6 * (high - low) / (t80 - t20))
    return rates[0], rates[1]
