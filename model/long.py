import argparse
import datetime
import json
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model"), str(ROOT / "tools")]

import stimuli  # noqa: E402
from bench import MODEL_DC_DECK, VOUT0, ngspice  # noqa: E402
from lin import hd3  # noqa: E402
from longrecord import source_commit, write_section  # noqa: E402
from wrdata import MeasureError, read_wrdata  # noqa: E402

CONFIG = "signoff/karlin.toml"
LIMITS = ROOT / "signoff/karlin.limits.toml"
RECORD = ROOT / "runs/long.md"
CSV = ROOT / "runs/long"

R_T = 5e3               # Ohm, the bench TIA's differential transimpedance
IMBALANCE = 35e-6       # A, differential
BIT_NS = stimuli.LINE_BIT_NS
EDGE_NS = stimuli.LINE_EDGE_NS
SETTLE_US = 30.0        # PRBS7 before each event
RECOVER_US = 30.0       # PRBS7 after it
WINDOW_US = 0.5         # mean of the baseline before the event
BAND_MV = 10.0
CID_BITS = 72
PRBS31_BITS = 10**7
NARROW_VL = 0.15        # V, the smaller integrator's linear range
EVENTS = {"cid72": "72 identical digits", "prbs31": "worst PRBS31 stretch", "step": "imbalance +35 to -35 uA"}
AMPLITUDES_MV = np.arange(50, 501, 25)      # 100 to 1000 mVpp
GM_SPAN = 1.0           # V either side for the G_m curve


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


def pattern(event, settle_bits, recover_bits):
    """Settled PRBS7, the event's bits, then PRBS7 again, with the event's first and last bit index."""
    lead = list(stimuli.prbs7(settle_bits))
    tail = list(stimuli.prbs7(recover_bits))
    return lead + list(event) + tail, settle_bits, settle_bits + len(event)


def pwl_subckt(bits):
    """The data from no current at the operating point, where only the imbalance is nulled."""
    points = [(0.0, 0.0)] + [(EDGE_NS + t, value) for t, value in stimuli.data_points(bits, BIT_NS, EDGE_NS)]
    body = "\n".join(f"+ {t:.4f}n {value:.3f}u" for t, value in points)
    return f".subckt data P N\nidata N P PWL(\n{body})\n.ends data\n"


# MODEL RUNS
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

.control
pre_osdi {osdi}
save i(vmp) i(vmn)
tran 0.2n {stop}n
let icorr = i(vmp) - i(vmn)
linearize icorr
set wr_singlescale
set wr_vecnames
wrdata loop.txt icorr
.endc
.end
"""


def narrow(cards):
    """The same integrator with its linear range cut to 150 mV at the same G_m0, and no shaping."""
    lines = []
    for line in cards.splitlines():
        if line.startswith(".model integrator "):
            fields = [f for f in line.split() if not f.startswith(("vl=", "c3=", "c5="))]
            line = " ".join(fields + [f"vl={NARROW_VL}", "c3=0", "c5=0"])
        lines.append(line)
    return "\n".join(lines)


def baseline(folder, start_ns, end_ns, step=False):
    """Peak baseline error and the time back within 10 mV after the event, from the correction current.

    The error is taken from the mean before the event, or for an imbalance step from the mean over
    the run's last stretch, where the correction has taken its new value. The time is NaN where the
    error is still outside 10 mV at the end of the run.
    """
    t, columns = read_wrdata(folder / "loop.txt", ["icorr"], 1000)
    # A mean over one PRBS7 period drops the output capacitance's spikes at the data edges.
    spacing = np.median(np.diff(t))
    if np.max(np.abs(np.diff(t) - spacing)) > 1e-3 * spacing:
        raise MeasureError("loop.txt is not on an even time grid")
    span = max(int(round(127 * BIT_NS * 1e-9 / spacing)), 1)
    error_mv = 1e3 * R_T * np.convolve(columns["icorr"], np.ones(span) / span, mode="valid")
    t = t[span // 2:span // 2 + len(error_mv)]
    start = start_ns * 1e-9 - 0.5 * span * spacing
    before = (t >= start - WINDOW_US * 1e-6) & (t < start)
    if np.count_nonzero(before) < 10:
        raise MeasureError("too few points before the event")
    if step:
        last = t >= t[-1] - WINDOW_US * 1e-6
        error_mv = np.where(t < start, error_mv - np.mean(error_mv[before]),
                            error_mv - np.mean(error_mv[last]))
    else:
        error_mv = error_mv - np.mean(error_mv[before])
    during = t >= start
    peak = float(np.max(np.abs(error_mv[during])))
    after = t >= end_ns * 1e-9
    outside = np.nonzero(after & (np.abs(error_mv) > BAND_MV))[0]
    if len(outside) == 0:
        recover = 0.0
    elif outside[-1] == len(t) - 1:
        recover = float("nan")
    else:
        recover = float(t[outside[-1] + 1] - end_ns * 1e-9) * 1e6
    return peak, recover


def loop_run(folder, title, cards, osdi, bits, start, end, corner, step=False):
    """One pattern through the model loop. With step, the imbalance reverses at the event instead."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "data.inc").write_text(pwl_subckt(bits))
    start_ns, end_ns = EDGE_NS + start * BIT_NS, EDGE_NS + end * BIT_NS
    half = IMBALANCE / 2
    imbalance = (f"pwl(0 {half:g} {start_ns:.4f}n {half:g} {start_ns + 8:.4f}n {-half:g})" if step
                 else f"dc {half:g}")
    ngspice(folder, "loop", LOOP_DECK.format(
        title=title, cards=cards, tia=ROOT / "benches/tia.spice", osdi=Path(osdi).resolve(), vdd=corner["vdd"],
        vtin=corner["params"]["vtin"], vtcm=corner["params"]["vtcm"], imbalance=imbalance,
        stop=len(bits) * BIT_NS))
    return baseline(folder, start_ns, end_ns, step)


def sweep(folder, cards, osdi, vtcm):
    folder.mkdir(parents=True, exist_ok=True)
    ngspice(folder, "sweep", MODEL_DC_DECK.format(cards=cards, osdi=Path(osdi).resolve(), vtcm=vtcm, vout0=VOUT0))
    _, columns = read_wrdata(folder / "model_dc.txt", ["vid", "iout"], 101)
    return columns["vid"], columns["iout"]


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long runs on the fitted model, recorded in runs/long.md.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd")
    parser.add_argument("--temp")
    parser.add_argument("--out", default="build/long")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    table = corners()
    if args.corner not in table:
        print(f"model/long.py: no corner {args.corner} in {LIMITS.name}", file=sys.stderr)
        return 1
    chosen = dict(table[args.corner])
    at = {key: value for key, value in (("vdd", args.vdd), ("temp", args.temp)) if value}
    chosen.update({key: float(value) for key, value in at.items()})
    started, failures, commit = time.time(), [], source_commit(ROOT)

    # FITS AT EVERY CORNER
    # The given corner is fitted apart only where it is moved.
    jobs = {name: ({}, out / "fit" / name) for name in table}
    if at:
        jobs["given"] = (at, out / "fit/given")
    fits = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {key: pool.submit(fit_corner, table[key]["name"] if key != "given" else args.corner, *job)
                   for key, job in jobs.items()}
        for key, future in futures.items():
            try:
                fits[key] = future.result()
            except MeasureError as error:
                failures.append(f"fit {key}: {error}")
    if not at and args.corner in fits:
        fits["given"] = fits[args.corner]

    # LINEARITY SWEEPS
    gm_rows, hd3_rows = [], []
    for name in table:
        if name not in fits:
            continue
        try:
            cards = (fits[name] / "karlin.model").read_text()
            vid, iout = sweep(out / "sweep" / name, cards, fits[name] / "karlin.osdi", table[name]["params"]["vtcm"])
            gm = np.gradient(iout, vid)
            keep = np.abs(vid) <= GM_SPAN
            gm_rows += [(name, 1e3 * v, 1e6 * g) for v, g in zip(vid[keep][::20], gm[keep][::20])]
            hd3_rows += [(name, 2 * a, hd3(vid, iout, a / 1e3)) for a in AMPLITUDES_MV]
        except MeasureError as error:
            failures.append(f"sweep {name}: {error}")

    # PATTERNS AT THE GIVEN CORNER
    baseline_rows = []
    if "given" in fits:
        folder = fits["given"]
        cards = (folder / "karlin.model").read_text()
        fc, tau = loop_time_constant(folder)
        length = int(round(tau / (BIT_NS * 1e-9)))
        bits31 = prbs31(PRBS31_BITS)
        start31, disparity = worst_stretch(bits31, length)
        stretch = bits31[start31:start31 + length]
        settle, recover = int(SETTLE_US * 1e3 / BIT_NS), int(RECOVER_US * 1e3 / BIT_NS)
        events = {"cid72": [1] * CID_BITS, "prbs31": list(stretch), "step": []}
        for label, event in events.items():
            bits, start, end = pattern(event, settle, recover)
            for model, model_cards in (("fitted", cards), ("vl150", narrow(cards))):
                try:
                    peak, back = loop_run(out / "loop" / f"{label}_{model}", f"{label}, {model}", model_cards,
                                          folder / "karlin.osdi", bits, start, end, chosen, label == "step")
                    baseline_rows.append((label, model, peak, back))
                except MeasureError as error:
                    failures.append(f"{label} on {model}: {error}")

    # RECORDS
    CSV.mkdir(parents=True, exist_ok=True)
    head = f"# generated by model/long.py at commit {commit}, corner {args.corner}\n"
    (CSV / "gm.csv").write_text(head + "corner,vin_mv,gm_us\n" + "".join(
        f"{c},{v:.0f},{g:.5g}\n" for c, v, g in gm_rows))
    (CSV / "hd3.csv").write_text(head + "corner,vpp_mv,hd3_dbc\n" + "".join(
        f"{c},{v:.0f},{h:.2f}\n" for c, v, h in hd3_rows))
    (CSV / "baseline.csv").write_text(head + "pattern,model,peak_mv,recover_us\n" + "".join(
        f"{p},{m},{peak:.3g},{back:.3g}\n" for p, m, peak, back in baseline_rows))

    minutes = (time.time() - started) / 60
    where = args.corner + "".join(f", {key} = {value}" for key, value in at.items())
    text = [f"`make long CORNER={args.corner}` ran model/long.py at commit {commit} on "
            f"{datetime.date.today().isoformat()}, in {minutes:.1f} min. It fitted the model with the model bench "
            f"(transistors with the extracted core) at every corner and at {where}, and ran these records on the "
            f"compiled model. The tables are in runs/long/*.csv.\n"]
    if "given" in fits:
        text.append(f"The model's loop corner at {where} is {fc / 1e3:.1f} kHz (f_u R_T G_s with R_T = 5 kOhm), so "
                    f"one loop time constant is {length} bits at 1.25 Gb/s. The worst stretch of that length in the "
                    f"first 10^7 bits of PRBS31 starts at bit {start31} with a disparity of {disparity:+d}. Each "
                    f"event follows {SETTLE_US:g} us of PRBS7 with +35 uA of imbalance and is followed by "
                    f"{RECOVER_US:g} us more. The baseline error is R_T times the move of the differential correction "
                    f"current from its mean over the {WINDOW_US:g} us before the event, taken over one PRBS7 period. "
                    f"The step reverses the imbalance to -35 uA with the PRBS7 running, and its error is taken from "
                    f"the mean over the run's last {WINDOW_US:g} us.\n")
        text.append("| Pattern | Model | Peak baseline error (mV) | Back within 10 mV after the event (us) |\n"
                    "|---|---|---|---|\n" + "".join(
                        f"| {EVENTS[p]} | {'fitted' if m == 'fitted' else 'linear range cut to 150 mV'} | {peak:.2f} | "
                        f"{back:.2f} |\n".replace("| nan |", f"| not within {RECOVER_US:g} |")
                        for p, m, peak, back in baseline_rows))
    if hd3_rows:
        worst = {}
        for c, v, h in hd3_rows:
            worst[v] = max(worst.get(v, -999), h)
        text.append("HD3 of the integrator current on the model, worst over the corners:\n\n"
                    "| Amplitude (mVpp) | " + " | ".join(f"{v:.0f}" for v in list(worst)[::4]) + " |\n"
                    "|---|" + "---|" * len(list(worst)[::4]) + "\n"
                    "| HD3 (dBc) | " + " | ".join(f"{worst[v]:.1f}" for v in list(worst)[::4]) + " |\n")
    if failures:
        text.append("Failures:\n\n" + "".join(f"- {failure}\n" for failure in failures))
    else:
        text.append("Every step ran.\n")
    write_section(RECORD, "baseline", "\n".join(text))
    for failure in failures:
        print(f"model/long.py: {failure}", file=sys.stderr)
    print((CSV / "baseline.csv").read_text())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
