import argparse
import datetime
import json
import math
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model"), str(ROOT / "tools")]

import stimuli  # noqa: E402
from bench import MODEL_DC_DECK, VOUT0, at_range, ngspice  # noqa: E402
from lin import hd3  # noqa: E402
from longrecord import source_commit, write_section  # noqa: E402
from wrdata import MeasureError, read_wrdata  # noqa: E402

CONFIG = "signoff/karlin.toml"
LIMITS = ROOT / "signoff/karlin.limits.toml"
RECORD = ROOT / "runs/long.md"
CSV = ROOT / "runs/long"

R_T = 5e3               # Ohm, the bench TIA's differential transimpedance
IMBALANCE = 35e-6       # A, differential
SETTLE_US = 30.0        # lead pattern before each event
RECOVER_US = 30.0       # lead pattern after it
WINDOW_US = 0.5         # mean of the baseline before the event
BAND_MV = 10.0
CID_BITS = 72
PRBS31_BITS = 10**7
NARROW_VL = 0.15        # V, the smaller integrator's linear range
LINEAR_VL = 1e3         # V, where V_L tanh(u / V_L) is u within 4e-7 over +-1 V
DENSITY_WORDS = {"density8": (1, 1, 1, 1, 1, 0, 0, 0), "density16": (1,) * 10 + (0,) * 6}
DENSITY_TAUS = 20       # length of a 5-in-8 stretch in loop time constants
AMPLITUDES_MV = np.arange(50, 501, 25)      # 100 to 1000 mVpp
GM_SPAN = 1.0           # V either side for the G_m curve
RANGES = (0, 1)         # RANGE low and high

EVENTS = {"cid72": "72 identical digits", "prbs31": "worst PRBS31 stretch",
          "density8": "5-in-8 stretch with runs of 5 ones", "density16": "5-in-8 stretch with runs of 10 ones",
          "step": "imbalance step from +35 to -35 uA"}
MODELS = {"fitted": "fitted", "vl150": "linear range cut to 150 mV", "linear": "tanh removed"}
POLARITIES = ("pattern", "inverse")
COLUMNS = ["rate_mbps", "pattern", "model", "peak_mv", "peak_inverse_mv", "linear_mv", "even_mv", "added_mv",
           "recover_us", "recover_inverse_us"]


@dataclass(frozen=True)
class Rate:
    mbps: float
    bit_ns: float
    edge_ns: float
    step_ns: float          # print step of the transient
    window_bits: int        # the correction current is taken as a mean over this many bits
    lead: str               # pattern around the event, prbs7 or clock
    imbalance: float        # A, differential
    events: tuple

    @property
    def name(self):
        return f"{self.mbps:g} Mb/s" if self.mbps < 1000 else f"{self.mbps / 1000:g} Gb/s"

    @property
    def key(self):
        return f"{self.mbps:g}mbps"


# A whole PRBS7 period at the line rate drops the output capacitance's spikes at the data edges.
# At 12.5 Mb/s the loop follows the PRBS7 itself, so the event sits in a clock pattern, which
# holds no content within the loop's band, and the mean is over the longer 5-in-8 word. The
# correction has about 15 uA of headroom above +35 uA, so a stretch of ones there would clip the
# steering pair rather than load the integrator, and the slow runs are at balance.
LINE = Rate(1250, stimuli.LINE_BIT_NS, stimuli.LINE_EDGE_NS, 0.2, 127, "prbs7", IMBALANCE, ("cid72", "prbs31", "step"))
SLOW = Rate(12.5, stimuli.BIT_NS, stimuli.EDGE_NS, 2.0, 16, "clock", 0.0, ("cid72", "prbs31", "density8", "density16"))
RATES = (LINE, SLOW)


# PATTERNS
def prbs31(count):
    """x^31 + x^28 + 1 from the all-ones state, as 0 and 1."""
    bits = np.ones(count + 31, dtype=np.uint8)
    for start in range(31, count + 31, 28):
        stop = min(start + 28, count + 31)
        bits[start:stop] = bits[start - 31:stop - 31] ^ bits[start - 28:stop - 28]
    return bits[31:]


def worst_stretch(bits, length):
    """Start and disparity (ones less zeros) of the window of `length` bits with the largest |disparity|."""
    level = np.concatenate([[0], np.cumsum(2 * bits.astype(np.int64) - 1)])
    disparity = level[length:] - level[:-length]
    start = int(np.argmax(np.abs(disparity)))
    return start, int(disparity[start])


def density_stretch(word, length):
    """The word repeated over at least `length` bits, in whole words."""
    return list(word) * math.ceil(length / len(word))


def lead_bits(count, rate=LINE):
    if rate.lead == "prbs7":
        return list(stimuli.prbs7(count))
    if rate.lead == "clock":
        return [1 - index % 2 for index in range(count)]
    raise MeasureError(f"no lead pattern {rate.lead!r}")


def pattern(event, settle_bits, recover_bits, rate=LINE):
    """Settled lead pattern, the event's bits, then the lead again, with the event's first and last bit index."""
    return (lead_bits(settle_bits, rate) + list(event) + lead_bits(recover_bits, rate), settle_bits,
            settle_bits + len(event))


def inverse(bits):
    return [1 - bit for bit in bits]


def pwl_subckt(bits, rate=LINE):
    """The data from no current at the operating point, where only the imbalance is nulled."""
    points = [(0.0, 0.0)] + [(rate.edge_ns + t, value)
                             for t, value in stimuli.data_points(bits, rate.bit_ns, rate.edge_ns)]
    body = "\n".join(f"+ {t:.4f}n {value:.3f}u" for t, value in points)
    return f".subckt data P N\nidata N P PWL(\n{body})\n.ends data\n"


# MODEL RUNS
# ngspice takes two OpenMP threads unless told otherwise.
LOOP_DECK = """karlin model: loop with the bench TIA, {title}
{cards}
.param vtin={vtin} vtcm={vtcm}
.include {tia}
.include data.inc
vdd VDD 0 {vdd}
nint TOUT_P TOUT_N VINT 0 integrator
nbuf VINT VCTL VCTL VDD 0 buffer
nst VCTL CORP CORN 0 steering
vmp CORP TIN_P 0
vmn CORN TIN_N 0
xtia TIN_P TIN_N TOUT_P TOUT_N tia
iimb TIN_N TIN_P {imbalance}
xdata TIN_P TIN_N data
.option num_threads=1

.control
pre_osdi {osdi}
save i(vmp) i(vmn)
tran {step}n {stop}n
let icorr = i(vmp) - i(vmn)
linearize icorr
set wr_singlescale
set wr_vecnames
wrdata loop.txt icorr
.endc
.end
"""


def reshape(cards, vl):
    """The integrator's card with V_L replaced and the odd polynomial dropped, G_m0 and the rest kept."""
    lines = []
    for line in cards.splitlines():
        if line.startswith(".model integrator "):
            fields = [f for f in line.split() if not f.startswith(("vl=", "c3=", "c5="))]
            line = " ".join(fields + [f"vl={vl:g}", "c3=0", "c5=0"])
        lines.append(line)
    if lines == cards.splitlines():
        raise MeasureError("the cards hold no .model integrator line")
    return "\n".join(lines)


def narrow(cards):
    """The same integrator with its linear range cut to 150 mV at the same G_m0, and no shaping."""
    return reshape(cards, NARROW_VL)


def linear(cards):
    """The same integrator with the tanh and the polynomial removed, so that I = G_m0 u."""
    return reshape(cards, LINEAR_VL)


@dataclass
class Trace:
    time: np.ndarray        # s, centre of each mean
    error_mv: np.ndarray
    start: float            # s, first centre whose mean holds a bit of the event
    end: float              # s, end of the event


def error_trace(folder, start_ns, end_ns, rate=LINE, step=False):
    """R_T times the move of the correction current, as a mean over rate.window_bits.

    The move is taken from the mean before the event, or for an imbalance step from the mean over
    the run's last stretch, where the correction has taken its new value.
    """
    t, columns = read_wrdata(folder / "loop.txt", ["icorr"], 1000)
    spacing = np.median(np.diff(t))
    if np.max(np.abs(np.diff(t) - spacing)) > 1e-3 * spacing:
        raise MeasureError(f"{folder.name}/loop.txt is not on an even time grid")
    span = max(int(round(rate.window_bits * rate.bit_ns * 1e-9 / spacing)), 1)
    error_mv = 1e3 * R_T * np.convolve(columns["icorr"], np.ones(span) / span, mode="valid")
    t = t[span // 2:span // 2 + len(error_mv)]
    start = start_ns * 1e-9 - 0.5 * span * spacing
    before = (t >= start - WINDOW_US * 1e-6) & (t < start)
    if np.count_nonzero(before) < 10:
        raise MeasureError(f"{folder.name}: too few points before the event")
    if step:
        last = t >= t[-1] - WINDOW_US * 1e-6
        error_mv = np.where(t < start, error_mv - np.mean(error_mv[before]),
                            error_mv - np.mean(error_mv[last]))
    else:
        error_mv = error_mv - np.mean(error_mv[before])
    return Trace(t, error_mv, start, end_ns * 1e-9)


def peak_and_recovery(trace):
    """Largest |error| from the event on, and the time back within 10 mV after it (NaN if never)."""
    t, error_mv = trace.time, trace.error_mv
    peak = float(np.max(np.abs(error_mv[t >= trace.start])))
    outside = np.nonzero((t >= trace.end) & (np.abs(error_mv) > BAND_MV))[0]
    if len(outside) == 0:
        return peak, 0.0
    if outside[-1] == len(t) - 1:
        return peak, float("nan")
    return peak, float(t[outside[-1] + 1] - trace.end) * 1e6


def split(trace, opposite):
    """Linear and even parts of the error: half the difference and half the sum of the two polarities."""
    if len(trace.time) != len(opposite.time) or not np.allclose(trace.time, opposite.time, rtol=0,
                                                                  atol=1e-6 * np.median(np.diff(trace.time))):
        raise MeasureError("the pattern and its inverse are not on the same time grid")
    if (trace.start, trace.end) != (opposite.start, opposite.end):
        raise MeasureError("the pattern and its inverse place the event differently")
    return (trace.error_mv - opposite.error_mv) / 2, (trace.error_mv + opposite.error_mv) / 2


def signed_peak(values):
    """The value of largest magnitude, with its sign."""
    if len(values) == 0:
        raise MeasureError("no points from the event on")
    return float(values[np.argmax(np.abs(values))])


def scores(trace, opposite):
    peak, back = peak_and_recovery(trace)
    peak_inverse, back_inverse = peak_and_recovery(opposite)
    linear_part, even_part = split(trace, opposite)
    during = trace.time >= trace.start
    return {"peak_mv": peak, "peak_inverse_mv": peak_inverse, "linear_mv": signed_peak(linear_part[during]),
            "even_mv": signed_peak(even_part[during]), "recover_us": back, "recover_inverse_us": back_inverse}


def added(rows):
    """What compression adds to the peak of the linear part, against the same pattern on the linear model."""
    reference = {(row["rate_mbps"], row["pattern"]): row for row in rows if row["model"] == "linear"}
    for row in rows:
        base = reference.get((row["rate_mbps"], row["pattern"]))
        row["added_mv"] = abs(row["linear_mv"]) - abs(base["linear_mv"]) if base else float("nan")
    return rows


def loop_run(folder, title, cards, osdi, bits, start, end, corner, rate=LINE, step=False):
    """One pattern through the model loop. With step, the imbalance reverses at the event instead."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "data.inc").write_text(pwl_subckt(bits, rate))
    start_ns, end_ns = rate.edge_ns + start * rate.bit_ns, rate.edge_ns + end * rate.bit_ns
    half = rate.imbalance / 2
    imbalance = (f"pwl(0 {half:g} {start_ns:.4f}n {half:g} {start_ns + 8:.4f}n {-half:g})" if step
                 else f"dc {half:g}")
    ngspice(folder, "loop", LOOP_DECK.format(
        title=title, cards=cards, tia=ROOT / "benches/tia.spice", osdi=Path(osdi).resolve(), vdd=corner["vdd"],
        vtin=corner["params"]["vtin"], vtcm=corner["params"]["vtcm"], imbalance=imbalance,
        step=rate.step_ns, stop=len(bits) * rate.bit_ns))
    return error_trace(folder, start_ns, end_ns, rate, step)


def sweep(folder, cards, osdi, vtcm):
    folder.mkdir(parents=True, exist_ok=True)
    ngspice(folder, "sweep", MODEL_DC_DECK.format(cards=cards, osdi=Path(osdi).resolve(), vtcm=vtcm, vout0=VOUT0))
    return linearity(folder)


def linearity(folder):
    """G_m (uS) against input (mV), every 20 mV within GM_SPAN, and HD3 (dBc) against amplitude (mVpp)."""
    _, columns = read_wrdata(folder / "model_dc.txt", ["vid", "iout"], 101)
    vid, iout = columns["vid"], columns["iout"]
    gm = np.gradient(iout, vid)
    keep = np.abs(vid) <= GM_SPAN
    return ([(1e3 * v, 1e6 * g) for v, g in zip(vid[keep][::20], gm[keep][::20])],
            [(2 * a, hd3(vid, iout, a / 1e3)) for a in AMPLITUDES_MV])


def sweep_name(name, level):
    return name if level == 0 else f"{name}_range{level}"


def fitted_ratio(folder):
    try:
        return float(json.loads((folder / "params.json").read_text())["integrator"]["gm_ratio"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{folder.name}/params.json holds no gm_ratio ({error})") from None


# FITS
def fit_corner(name, at, out):
    """The model bench at one corner; returns its folder with params.json, karlin.model and karlin.osdi."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", name, "--out", str(out)]
    for key, value in at.items():
        command += ["--at", f"{key}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    runs = sorted((out / "spec/model").glob("*/karlin.osdi")) if (out / "spec/model").is_dir() else []
    if result.returncode != 0 or len(runs) != 1:
        raise MeasureError(f"model fit at {name} failed, see {out.name}.log")
    return runs[0].parent


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def loop_time_constant(folder):
    parameters = json.loads((folder / "params.json").read_text())
    gm0, cint = parameters["integrator"]["gm0"], parameters["passives"]["cint"]
    fc = gm0 / (2 * np.pi * cint) * R_T * parameters["steering"]["gs"]
    return fc, 1 / (2 * np.pi * fc)


def events(rate, tau):
    """Each event's bits at one rate, with what the record says about how they were chosen."""
    length = int(round(tau / (rate.bit_ns * 1e-9)))
    found, notes = {}, {}
    for label in rate.events:
        if label == "cid72":
            found[label] = [1] * CID_BITS
        elif label == "prbs31":
            bits = prbs31(PRBS31_BITS)
            start, disparity = worst_stretch(bits, length)
            found[label] = list(bits[start:start + length])
            notes[label] = (f"the worst {length}-bit stretch of the first 10^7 bits of PRBS31 starts at bit {start} "
                            f"with a disparity of {disparity:+d}")
        elif label in DENSITY_WORDS:
            word = DENSITY_WORDS[label]
            found[label] = density_stretch(word, DENSITY_TAUS * length)
            notes[label] = (f"the word {''.join(map(str, word))} runs {len(found[label]) // len(word)} times "
                            f"({len(found[label])} bits)")
        elif label == "step":
            found[label] = []
    return found, length, notes


# RECORD
def worst(row):
    return max(row["peak_mv"], row["peak_inverse_mv"])


def findings(rows):
    """Plain sentences on what the runs show about the linear range, fitted against 150 mV."""
    found = {(row["rate_mbps"], row["pattern"], row["model"]): row for row in rows}
    text, wider, fitted_added, even = [], 0, [], []
    for rate in RATES:
        more, less, changes = [], [], []
        for label in rate.events:
            fitted, small = found.get((rate.mbps, label, "fitted")), found.get((rate.mbps, label, "vl150"))
            if label == "step" or not fitted or not small:
                continue
            words = f"{phrase(label)} ({figure(worst(small))} against {figure(worst(fitted))} mV)"
            (more if worst(small) > worst(fitted) else less).append(words)
            if math.isfinite(small["added_mv"]):
                changes.append(f"{signed(small['added_mv'], 1 if abs(small['added_mv']) >= 10 else 2)} mV on "
                               f"{phrase(label)}")
            if math.isfinite(fitted["added_mv"]):
                fitted_added.append(abs(fitted["added_mv"]))
            even += [(abs(row["even_mv"]), row) for row in (fitted, small)]
        wider += len(more)
        if more and less:
            text.append(f"At {rate.name} the 150 mV model shows more baseline error than the fitted one on "
                        f"{join(more)}, and no more on {join(less)}.")
        elif more:
            text.append(f"At {rate.name} the 150 mV model shows more baseline error than the fitted one on every "
                        f"data pattern: {join(more)}.")
        elif less:
            text.append(f"At {rate.name} the 150 mV model shows no more baseline error than the fitted one on any "
                        f"data pattern: {join(less)}.")
        if changes:
            text.append(f"Against the linear integrator, compression changes the peak of the 150 mV model's linear "
                        f"part at {rate.name} by {join(changes)}.")
    if fitted_added:
        text.append(f"On the fitted model it changes that peak by at most {figure(max(fitted_added))} mV.")
    if even:
        size, row = max(even, key=lambda item: item[0])
        text.append(f"The even part of the data patterns is at most {figure(size)} mV, on {phrase(row['pattern'])} "
                    f"at {rate_name(row['rate_mbps'])} ({MODELS[row['model']]} model)")
        reference = found.get((row["rate_mbps"], row["pattern"], "linear"))
        text[-1] += (f", where the linear integrator gives {figure(abs(reference['even_mv']))} mV." if reference
                     else ".")
    steps = [found.get((LINE.mbps, "step", model)) for model in MODELS]
    if all(steps):
        times = [f"more than {RECOVER_US:g} us" if not math.isfinite(row["recover_us"]) else
                 f"{row['recover_us']:.1f} us" for row in steps]
        text.append(f"After the imbalance step the error is back within 10 mV in {times[0]} on the fitted model, "
                    f"{times[1]} on the 150 mV one and {times[2]} on the linear one.")
    if rows and not wider:
        text.append("On no data pattern does the 150 mV model show more baseline error than the fitted one, so these "
                    "records do not show what the linear range buys.")
    return text


def phrase(label):
    return EVENTS[label] if label == "cid72" else f"the {EVENTS[label]}"


def figure(value):
    return f"{value:.1f}" if abs(value) >= 10 else f"{value:.2f}"


def rate_name(mbps):
    return next(rate.name for rate in RATES if rate.mbps == mbps)


def signed(value, digits=2):
    """Signed, with a rounded zero shown as +0."""
    shown = round(value, digits)
    return f"{shown if shown else 0.0:+.{digits}f}"


def join(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def table(rows, rate):
    lines = ["| Pattern | Model | Peak, pattern (mV) | Peak, inverse (mV) | Linear part (mV) | Even part (mV) | "
             "Compression adds (mV) | Back within 10 mV, pattern and inverse (us) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["rate_mbps"] != rate.mbps:
            continue
        back = " and ".join(f"not within {RECOVER_US:g}" if not math.isfinite(row[key]) else f"{row[key]:.2f}"
                            for key in ("recover_us", "recover_inverse_us"))
        added_cell = "" if row["model"] == "linear" or not math.isfinite(row["added_mv"]) else signed(row["added_mv"])
        lines.append(f"| {EVENTS[row['pattern']]} | {MODELS[row['model']]} | {row['peak_mv']:.2f} | "
                     f"{row['peak_inverse_mv']:.2f} | {signed(row['linear_mv'])} | {signed(row['even_mv'])} | "
                     f"{added_cell} | {back} |")
    return "\n".join(lines) + "\n"


def worst_hd3(rows):
    """The highest HD3 over the corners at each amplitude, in the order of the rows."""
    worst = {}
    for _, vpp, value in rows:
        worst[vpp] = max(worst.get(vpp, -math.inf), value)
    return worst


def linearity_text(hd3_rows, ratios):
    """The HD3 table at both ranges and what the second range changes in the model."""
    text = []
    if ratios:
        low, high = min(ratios, key=ratios.get), max(ratios, key=ratios.get)
        ends = f"{ratios[low]:.4f} at {low}" + (f" to {ratios[high]:.4f} at {high}" if low != high else "")
        text.append(f"At range = 1 (RANGE high) the model's G_m0 is that at range = 0 times the fitted ratio, "
                    f"{ends}, and V_L and the polynomial are kept, so its HD3 is the same at both ranges. The "
                    f"range = 1 sweeps are in runs/long/gm_range1.csv and runs/long/hd3_range1.csv.\n")
    worst = {level: worst_hd3(hd3_rows[level]) for level in RANGES if hd3_rows.get(level)}
    if worst:
        shown = list(next(iter(worst.values())))[::4]
        text.append("HD3 of the integrator current on the model, worst over the corners:\n\n"
                    "| Amplitude (mVpp) | " + " | ".join(f"{v:.0f}" for v in shown) + " |\n"
                    "|---|" + "---|" * len(shown) + "\n" + "".join(
                        f"| HD3 at range = {level} (dBc) | "
                        + " | ".join(f"{values[v]:.1f}" if v in values else "" for v in shown) + " |\n"
                        for level, values in worst.items()))
    return text


def write_sweeps(folder, head, gm_rows, hd3_rows):
    """gm.csv and hd3.csv for range 0, and the same tables with a _range1 suffix for range 1."""
    for level in RANGES:
        suffix = "" if level == 0 else f"_range{level}"
        top = head if level == 0 else head.rstrip("\n") + f", range = {level}\n"
        (folder / f"gm{suffix}.csv").write_text(top + "corner,vin_mv,gm_us\n" + "".join(
            f"{c},{v:.0f},{g:.5g}\n" for c, v, g in gm_rows.get(level, [])))
        (folder / f"hd3{suffix}.csv").write_text(top + "corner,vpp_mv,hd3_dbc\n" + "".join(
            f"{c},{v:.0f},{h:.2f}\n" for c, v, h in hd3_rows.get(level, [])))


def csv_value(value):
    return "" if not math.isfinite(value) else f"{value:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long runs on the fitted model, recorded in runs/long.md.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd")
    parser.add_argument("--temp")
    parser.add_argument("--out", default="build/long")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    table_of_corners = corners()
    if args.corner not in table_of_corners:
        print(f"model/long.py: no corner {args.corner} in {LIMITS.name}", file=sys.stderr)
        return 1
    chosen = dict(table_of_corners[args.corner])
    at = {key: value for key, value in (("vdd", args.vdd), ("temp", args.temp)) if value}
    chosen.update({key: float(value) for key, value in at.items()})
    started, failures, commit = time.time(), [], source_commit(ROOT)

    # FITS AT EVERY CORNER
    # The given corner is fitted apart only where it is moved.
    jobs = {name: ({}, out / "fit" / name) for name in table_of_corners}
    if at:
        jobs["given"] = (at, out / "fit/given")
    fits = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {key: pool.submit(fit_corner, table_of_corners[key]["name"] if key != "given" else args.corner,
                                    *job)
                   for key, job in jobs.items()}
        for key, future in futures.items():
            try:
                fits[key] = future.result()
            except MeasureError as error:
                failures.append(f"fit {key}: {error}")
    if not at and args.corner in fits:
        fits["given"] = fits[args.corner]

    # LINEARITY SWEEPS
    gm_rows, hd3_rows, ratios = {level: [] for level in RANGES}, {level: [] for level in RANGES}, {}
    for name in table_of_corners:
        if name not in fits:
            continue
        try:
            ratios[name] = fitted_ratio(fits[name])
        except MeasureError as error:
            failures.append(f"fit {name}: {error}")
        for level in RANGES:
            try:
                cards = at_range((fits[name] / "karlin.model").read_text(), level)
                gm, distortion = sweep(out / "sweep" / sweep_name(name, level), cards, fits[name] / "karlin.osdi",
                                       table_of_corners[name]["params"]["vtcm"])
                gm_rows[level] += [(name, v, g) for v, g in gm]
                hd3_rows[level] += [(name, v, h) for v, h in distortion]
            except MeasureError as error:
                failures.append(f"sweep {sweep_name(name, level)}: {error}")

    # PATTERNS AT THE GIVEN CORNER
    baseline_rows, notes, lengths = [], {}, {}
    if "given" in fits:
        folder = fits["given"]
        cards = (folder / "karlin.model").read_text()
        parameters = json.loads((folder / "params.json").read_text())["integrator"]
        fc, tau = loop_time_constant(folder)
        headroom = json.loads((folder / "params.json").read_text())["steering"]["itail"] - IMBALANCE
        variants = {"fitted": cards, "vl150": narrow(cards), "linear": linear(cards)}
        runs = {}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for rate in RATES:
                settle, recover = (int(round(us * 1e3 / rate.bit_ns)) for us in (SETTLE_US, RECOVER_US))
                found, lengths[rate.mbps], notes[rate.mbps] = events(rate, tau)
                for label, event in found.items():
                    bits, start, end = pattern(event, settle, recover, rate)
                    for model, model_cards in variants.items():
                        for polarity in POLARITIES:
                            name = f"{rate.key}_{label}_{model}_{polarity}"
                            runs[(rate.mbps, label, model, polarity)] = pool.submit(
                                loop_run, out / "loop" / name, f"{rate.name}, {label}, {model}, {polarity}",
                                model_cards, folder / "karlin.osdi", bits if polarity == "pattern" else inverse(bits),
                                start, end, chosen, rate, label == "step")
            traces = {}
            for key, future in runs.items():
                try:
                    traces[key] = future.result()
                except MeasureError as error:
                    failures.append(f"{key[0]:g} Mb/s {key[1]} on {key[2]}, {key[3]}: {error}")
        for rate in RATES:
            for label in rate.events:
                for model in variants:
                    pair = [traces.get((rate.mbps, label, model, polarity)) for polarity in POLARITIES]
                    if None in pair:
                        continue
                    try:
                        baseline_rows.append({"rate_mbps": rate.mbps, "pattern": label, "model": model,
                                              **scores(*pair)})
                    except MeasureError as error:
                        failures.append(f"{rate.name} {label} on {model}: {error}")
        added(baseline_rows)

    # RECORDS
    CSV.mkdir(parents=True, exist_ok=True)
    head = f"# generated by model/long.py at commit {commit}, corner {args.corner}\n"
    write_sweeps(CSV, head, gm_rows, hd3_rows)
    (CSV / "baseline.csv").write_text(
        head + "# recover_us and recover_inverse_us are empty where the error is still outside 10 mV at the end\n"
        + ",".join(COLUMNS) + "\n" + "".join(
            ",".join([f"{row['rate_mbps']:g}", row["pattern"], row["model"]]
                     + [csv_value(row[column]) for column in COLUMNS[3:]]) + "\n" for row in baseline_rows))

    minutes = (time.time() - started) / 60
    where = args.corner + "".join(f", {key} = {value}" for key, value in at.items())
    text = [f"`make long CORNER={args.corner}` ran model/long.py at commit {commit} on "
            f"{datetime.date.today().isoformat()}, in {minutes:.1f} min. It fitted the model with the model bench "
            f"(transistors with the extracted core) at every corner and at {where}, and ran these records on the "
            f"compiled model. The tables are in runs/long/*.csv.\n"]
    if "given" in fits:
        growth = parameters["c3"] * 0.4**2 + parameters["c5"] * 0.4**4
        text.append(
            f"The model's loop corner at {where} is {fc / 1e3:.1f} kHz (f_u R_T G_s with R_T = 5 kOhm), so one "
            f"loop time constant is {lengths[LINE.mbps]} bits at 1.25 Gb/s and {lengths[SLOW.mbps]} bits at "
            f"12.5 Mb/s. Every event runs on three integrators with the same G_m0 of "
            f"{parameters['gm0'] * 1e6:.2f} uS:\n\n"
            f"- fitted: V_L = {parameters['vl'] * 1e3:.0f} mV, c3 = {parameters['c3']:.3g}, "
            f"c5 = {parameters['c5']:.3g}\n"
            f"- linear range cut to 150 mV: V_L = 150 mV with no polynomial\n"
            f"- tanh removed: V_L = 1 kV with c3 = c5 = 0, so that I = G_m0 u within 4e-7 over +-1 V\n\n"
            f"The last one is the tanh-removed form of both other models. For the fitted model it drops the odd "
            f"polynomial along with the tanh, because the polynomial alone would change the current at 400 mV by "
            f"{100 * growth:+.0f}% from G_m0 u. The 150 mV model has no polynomial.\n")
        text.append(
            f"Each event runs with its data bits as given and again with them inverted, everything else the same. "
            f"The baseline error is R_T times the move of the differential correction current from its mean over "
            f"the {WINDOW_US:g} us before the event, with the current taken as a mean over one PRBS7 period "
            f"({LINE.window_bits} bits) at 1.25 Gb/s and over {SLOW.window_bits} bits at 12.5 Mb/s. A positive "
            f"error is a rise of the correction current. The linear part is half the difference of the two runs' "
            f"errors and the even part is half their sum, each given at its largest magnitude with its sign. "
            f"Compression adds the growth of the linear part's peak over the same pattern on the linear integrator, "
            f"so a negative value means that compression lowers the error. The step reverses the imbalance to "
            f"-35 uA with the data running, and its error is taken from the mean over the run's last "
            f"{WINDOW_US:g} us.\n")
        text.append(
            f"At 1.25 Gb/s every event follows {SETTLE_US:g} us of PRBS7 with +35 uA of imbalance and is followed by "
            f"{RECOVER_US:g} us more. Here {notes[LINE.mbps]['prbs31']}. The 400 kHz input filter keeps the data's "
            f"bit-rate content away from the transconductor at this rate.\n")
        text.append(table(baseline_rows, LINE))
        text.append(
            f"At 12.5 Mb/s the input filter passes the data. Every event sits in a clock pattern (1010), "
            f"{SETTLE_US:g} us of it before and {RECOVER_US:g} us after, at balance. A PRBS7 lead would move the "
            f"loop by itself at this rate, and at +35 uA the steering pair has only {headroom * 1e6:.0f} uA left "
            f"below I_tail, which a stretch of ones would use up. Here {notes[SLOW.mbps]['prbs31']}. Each 5-in-8 "
            f"stretch lasts {DENSITY_TAUS} time constants, because the compressed loop settles more slowly: "
            f"{notes[SLOW.mbps]['density8']} and {notes[SLOW.mbps]['density16']}.\n")
        text.append(table(baseline_rows, SLOW))
        text.append(" ".join(findings(baseline_rows)) + "\n")
    text += linearity_text(hd3_rows, ratios)
    if failures:
        text.append("Failures:\n\n" + "".join(f"- {failure}\n" for failure in failures))
    else:
        text.append("Every run finished.\n")
    write_section(RECORD, "baseline", "\n".join(text))
    for failure in failures:
        print(f"model/long.py: {failure}", file=sys.stderr)
    print((CSV / "baseline.csv").read_text())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
