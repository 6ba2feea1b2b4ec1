import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import fit  # noqa: E402
from lin import hd3  # noqa: E402
from wrdata import MeasureError, read_wrdata, report  # noqa: E402

VA = ROOT / "model/karlin.va"
VOUT0 = 1.0             # V, where the loop keeps VINT
HD3_AMPLITUDE = 0.4     # V, 800 mVpp differential
FREQ = 1e4              # Hz, for the passives' capacitance
RANGE_FOLDER = "range1"  # runs at range = 1, whose decks write the same file names

# TRANSISTOR DECKS
# The integrator's DC transfer and its AC run are the lin and ugf benches' own decks. Every block
# comes from the run's netlist, so the core is its extraction. In the decks below the core's bias
# feeds the buffer and the steering pair, as in karlin, and the outputs sit at the TIA's input level.
# RANGE is low, so the blocks are fitted at the full output stack.
HARNESS = """
vdd VDD 0 dc {vdd} ac {rail_ac}
.param iref=2u
iref VDD IREF {{iref}}
vrange RANGE 0 0
vcm cm 0 {vtcm}
rsp cm INP 50
rsn cm INN 50
xcore VDD 0 IREF INP INN VINT IBUF ISTEER RANGE 0 VCTL mode_hold mode_holdb mode_off mode_offb core
xbuf VDD 0 VINT VCTL VCTL IBUF mode_off mode_offb buf
xsteer VDD 0 VCTL CORP CORN ISTEER mode_hold mode_holdb mode_off mode_offb steer
vcorp CORP 0 {vtin}
vcorn CORN 0 {vtin}
"""

DC_DECK = """karlin model fit: core output and steering pair DC transfers
.include {header}
.include {netlist}
{harness}
vhold VINT 0 {vout0}

.control
save v(VINT) i(vhold) v(VCTL) i(vcorp) i(vcorn)
set wr_singlescale
set wr_vecnames
dc vhold {out_low} {out_high} 5m
let vint = v(VINT)
let iout = i(vhold)
wrdata core_out.txt vint iout
dc vhold 0.2 {ctl_high} 5m
let vctl = v(VCTL)
let idiff = i(vcorp) - i(vcorn)
wrdata steer_dc.txt vctl idiff
.endc
.end
"""

RAIL_DECK = """karlin model fit: rail to buffer output, VINT held
.include {header}
.include {netlist}
{harness}
vhold VINT 0 {vout0}

.control
save v(VCTL)
set wr_singlescale
set wr_vecnames
op
ac dec 20 1 100meg
let kre = real(v(VCTL))
let kim = imag(v(VCTL))
wrdata rail_ac.txt kre kim
.endc
.end
"""

SLEW_DECK = """karlin model fit: buffer steps as a follower
.include {header}
.include {netlist}
{harness}
vhold VINT 0 pwl(0 0.7 1u 0.7 1.001u 1.3 6u 1.3 6.001u 0.7)

.control
save v(VCTL)
set wr_singlescale
set wr_vecnames
tran 2n 11u
let vctl = v(VCTL)
wrdata slew_tran.txt vctl
.endc
.end
"""

# The buffer's loop is closed for DC only, through 1 GH and 1 F.
OPEN_DECK = """karlin model fit: buffer open loop with its steering-pair load
.include {header}
.include {netlist}
vdd VDD 0 {vdd}
.param iref=2u
iref VDD IREF {{iref}}
vrange RANGE 0 0
vcm cm 0 {vtcm}
rsp cm INP 50
rsn cm INN 50
xcore VDD 0 IREF INP INN VINT IBUF ISTEER RANGE 0 BOUT mode_hold mode_holdb mode_off mode_offb core
vhold VINT 0 {vout0}
vbin BIN 0 dc {vout0} ac 1
xbuf VDD 0 BIN BINM BOUT IBUF mode_off mode_offb buf
lfb BOUT BINM 1e9
cfb BINM 0 1
xsteer VDD 0 BOUT CORP CORN ISTEER mode_hold mode_holdb mode_off mode_offb steer
vcorp CORP 0 {vtin}
vcorn CORN 0 {vtin}
iout 0 BOUT dc 0 ac 0

.control
save v(BOUT) v(BINM)
set wr_singlescale
set wr_vecnames
op
ac dec 20 1 1g
let are = real(v(BOUT) / (1 - v(BINM)))
let aim = imag(v(BOUT) / (1 - v(BINM)))
wrdata open_ac.txt are aim
alter @vbin[acmag] = 0
alter @iout[acmag] = 1
ac dec 20 1 1g
let zre = real(v(BOUT))
let zim = imag(v(BOUT))
wrdata zout_ac.txt zre zim
.endc
.end
"""

PASSIVES_DECK = """karlin model fit: the core's integration and filter passives, from its netlist
.include {header}
.subckt cint_parts VINT VSS
{cint_lines}
.ends
.subckt cfilter_parts inpf innf VSS
{cfilter_lines}
.ends
.subckt rfilter_parts INP inpf INN innf VSS
{rfilter_lines}
.ends
xcint cint 0 cint_parts
xcf cfp cfn 0 cfilter_parts
xrf rp 0 rn 0 0 rfilter_parts
vcint cint 0 dc 0 ac 1
vcfp cfp 0 dc 0 ac 1
vcfn cfn 0 dc 0 ac 0
vrp rp 0 1
vrn rn 0 1

.control
op
let rfp = -1 / i(vrp)
let rfn = -1 / i(vrn)
print rfp rfn
ac lin 1 {freq} {freq}
let cint = imag(-i(vcint)) / (2 * pi * {freq})
let cfp = imag(-i(vcfp)) / (2 * pi * {freq})
print cint cfp
.endc
.end
"""

# MODEL DECKS
MODEL_AC_DECK = """karlin model: integrator AC
{cards}
.option num_threads=1
vcm cm 0 {vtcm}
vid id 0 dc {vos} ac 1
ep sp cm id 0 0.5
en sn cm id 0 -0.5
rsp sp INP 50
rsn sn INN 50
nint INP INN VINT 0 integrator

.control
pre_osdi {osdi}
op
ac dec 50 1 10meg
let hre = real(v(VINT))
let him = imag(v(VINT))
set wr_singlescale
set wr_vecnames
wrdata model_ac.txt hre him
.endc
.end
"""

MODEL_DC_DECK = """karlin model: integrator DC transfer
{cards}
.option num_threads=1
vcm cm 0 {vtcm}
vid id 0 0
ep sp cm id 0 0.5
en sn cm id 0 -0.5
rsp sp INP 50
rsn sn INN 50
nint INP INN VINT 0 integrator
vhold VINT 0 {vout0}

.control
pre_osdi {osdi}
dc vid -1 1 1m
let vid = v(id)
let iout = i(vhold)
set wr_singlescale
set wr_vecnames
wrdata model_dc.txt vid iout
.endc
.end
"""


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VTCM", "SIGNOFF_VTIN"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def ngspice(folder, name, text):
    """Run one deck in the run folder and fail on any error line or a non-zero exit."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    content = log.read_text(errors="replace")
    errors = [line for line in content.splitlines() if re.match(r"\s*(Error|error:|Fatal|Warning: source stepping failed)", line)]
    if status != 0 or errors:
        raise MeasureError(f"ngspice {deck.name} failed (exit {status}): {errors[0] if errors else 'see ' + log.name}")
    return content


def project_deck(name, header, netlist, level=None):
    """A bench of the project with the run's header and netlist included under its title line.

    With a level, the deck's range parameter is set again ahead of its .end, as signoff does for a
    row at another range, and the later value is the one that ngspice takes.
    """
    title, body = (ROOT / f"benches/{name}.spice").read_text().split("\n", 1)
    if level is not None:
        lines = body.rstrip("\n").split("\n")
        if lines[-1].strip().lower() != ".end" or not any(line.startswith(".param range=") for line in lines):
            raise MeasureError(f"benches/{name}.spice has no .param range= and final .end")
        body = "\n".join(lines[:-1] + [f".param range={level}", lines[-1]]) + "\n"
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def printed(log, name):
    match = re.findall(rf"^{name}\s*=\s*(\S+)", log, flags=re.MULTILINE)
    if len(match) != 1:
        raise MeasureError(f"{name} is printed {len(match)} times, once needed")
    try:
        return float(match[0])
    except ValueError:
        raise MeasureError(f"{name} = {match[0]!r} is not a number") from None


# NETLIST PASSIVES
def core_lines(netlist):
    """Element lines of the core subcircuit, with continuation lines joined."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        if re.match(r"\.subckt\s+core\s", raw, flags=re.IGNORECASE):
            inside = True
            continue
        if inside and re.match(r"\.ends", raw, flags=re.IGNORECASE):
            return lines
        if inside and raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif inside and raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    raise MeasureError("no complete core subcircuit in the netlist")


def capacitors_on(lines, net):
    """cap_cmim instances from net to VSS, and wiring capacitors on net with their far end to VSS."""
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[3].lower() == "cap_cmim" and net in fields[1:3]:
            if "VSS" not in fields[1:3]:
                raise MeasureError(f"capacitor {fields[0]} on {net} does not go to VSS")
            found.append(line)
        elif fields[0].upper().startswith("C") and net in fields[1:3]:
            far = fields[2] if fields[1] == net else fields[1]
            if far != net:
                found.append(f"{fields[0]}_{net} {net} VSS {fields[3]}")
    return found


def resistor_path(lines, start, end):
    """rppd instances on the one resistor path from start to end."""
    edges = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 5 and fields[4].lower() == "rppd":
            edges[fields[0]] = (fields[1], fields[2], line)
    path, node, used = [], start, set()
    while node != end:
        step = [name for name, (a, b, _) in edges.items() if name not in used and node in (a, b)]
        if len(step) != 1:
            raise MeasureError(f"{len(step)} resistors leave {node} on the way from {start} to {end}")
        a, b, line = edges[step[0]]
        used.add(step[0])
        path.append(line)
        node = b if a == node else a
    return path


def passives(folder, env, lines):
    cint_lines = capacitors_on(lines, "VINT")
    if not any("cap_cmim" in line for line in cint_lines):
        raise MeasureError("no cap_cmim on VINT in the netlist")
    cfilter = capacitors_on(lines, "inpf") + capacitors_on(lines, "innf")
    rfilter = resistor_path(lines, "INP", "inpf") + resistor_path(lines, "INN", "innf")
    log = ngspice(folder, "passives", PASSIVES_DECK.format(
        header=env["SIGNOFF_HEADER"], cint_lines="\n".join(cint_lines), cfilter_lines="\n".join(cfilter),
        rfilter_lines="\n".join(rfilter), freq=FREQ))
    values = {name: printed(log, name) for name in ("cint", "cfp", "rfp", "rfn")}
    return {"cint": values["cint"], "cf": values["cfp"], "rf": 0.5 * (values["rfp"] + values["rfn"])}


# BLOCK FITS
def integrator(folder):
    _, dc = read_wrdata(folder / "lin.txt", ["vid", "iout"], 101)
    shape = fit.fit_transfer(dc["vid"], dc["iout"])
    _, out = read_wrdata(folder / "core_out.txt", ["vint", "iout"], 21)
    shape["ro"] = fit.output_resistance(out["vint"], out["iout"], VOUT0)
    return shape


def range_ratio(folder):
    """G_m0 at range 1 over G_m0 at range 0, from the lin deck's DC transfers at each range."""
    _, full = read_wrdata(folder / "lin.txt", ["vid", "iout"], 101)
    _, half = read_wrdata(folder / RANGE_FOLDER / "lin.txt", ["vid", "iout"], 101)
    return fit.gm_ratio(full["vid"], full["iout"], half["vid"], half["iout"])


def buffer(folder):
    freq, open_loop = read_wrdata(folder / "open_ac.txt", ["are", "aim"], 21)
    a0 = fit.low_frequency_gain(freq, open_loop["are"], open_loop["aim"], 1.0)
    gbw = fit.unity_crossing(freq, open_loop["are"], open_loop["aim"])

    freq_z, zout = read_wrdata(folder / "zout_ac.txt", ["zre", "zim"], 21)
    rout = float(np.interp(np.log(gbw), np.log(freq_z), np.hypot(zout["zre"], zout["zim"])))

    time, step = read_wrdata(folder / "slew_tran.txt", ["vctl"], 101)
    rise, fall = fit.slew_rate(time, step["vctl"])

    freq_k, rail = read_wrdata(folder / "rail_ac.txt", ["kre", "kim"], 21)
    kdd, fdd = fit.rail_coupling(freq_k, np.hypot(rail["kre"], rail["kim"]))
    return {"a0": a0, "gbw": gbw, "rout": rout, "sr": min(rise, fall), "kdd": kdd, "fdd": fdd}


def steering(folder):
    _, dc = read_wrdata(folder / "steer_dc.txt", ["vctl", "idiff"], 21)
    return fit.fit_steering(dc["vctl"], dc["idiff"])


# MODEL
def cards(parameters):
    integ, buf, steer = parameters["integrator"], parameters["buffer"], parameters["steering"]
    line = lambda name, kind, values: f".model {name} {kind} " + " ".join(f"{k}={v:.9g}" for k, v in values.items())
    return "\n".join([
        line("integrator", "karlin_int", {k: integ[k] for k in ("gm0", "vl", "c3", "c5", "vos", "ro", "gm_ratio")}
             | {"vout0": VOUT0, "cint": parameters["passives"]["cint"], "rf": parameters["passives"]["rf"],
                "cf": parameters["passives"]["cf"]}),
        line("buffer", "karlin_buf", {k: buf[k] for k in ("a0", "gbw", "sr", "rout", "kdd", "fdd")}),
        line("steering", "karlin_steer", {k: steer[k] for k in ("gs", "itail", "vc0")}),
    ])


def at_range(cards, level):
    """The cards with the integrator set to one range, everything else as fitted."""
    lines = cards.splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith(".model integrator ")]
    if len(found) != 1:
        raise MeasureError(f"the cards hold {len(found)} .model integrator lines, one needed")
    fields = [field for field in lines[found[0]].split() if not field.startswith("range=")]
    lines[found[0]] = " ".join(fields + [f"range={level:d}"])
    return "\n".join(lines)


def unity_gain(path):
    freq, transfer = read_wrdata(path, ["hre", "him"], 21)
    return fit.unity_crossing(freq, transfer["hre"], transfer["him"])


def compile_model(folder):
    osdi = folder / "karlin.osdi"
    result = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed (exit {result.returncode}), see openvaf.log")
    return osdi


def run(folder, env):
    vdd = float(env["SIGNOFF_VDD"])
    values = {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"], "vout0": VOUT0,
              "vtcm": env["SIGNOFF_VTCM"], "vtin": env["SIGNOFF_VTIN"], "vdd": vdd}
    harness = lambda rail_ac=0: HARNESS.format(rail_ac=rail_ac, **values)

    half = folder / RANGE_FOLDER
    half.mkdir(exist_ok=True)
    for name in ("lin", "ugf"):
        ngspice(folder, name, project_deck(name, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
        ngspice(half, name, project_deck(name, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], level=1))
    ngspice(folder, "dc", DC_DECK.format(harness=harness(), out_low=VOUT0 - 0.3, out_high=VOUT0 + 0.3,
                                         ctl_high=round(vdd - 0.6, 3), **values))
    ngspice(folder, "rail", RAIL_DECK.format(harness=harness(rail_ac=1), **values))
    ngspice(folder, "slew", SLEW_DECK.format(harness=harness(), **values))
    ngspice(folder, "open", OPEN_DECK.format(**values))

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": vdd,
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "integrator": integrator(folder) | {"gm_ratio": range_ratio(folder)},
        "passives": passives(folder, env, core_lines(env["SIGNOFF_NETLIST"])),
        "buffer": buffer(folder),
        "steering": steering(folder),
    }
    model_cards = cards(parameters)
    (folder / "karlin.model").write_text(model_cards + "\n")
    (folder / "params.json").write_text(json.dumps(parameters, indent=2) + "\n")
    osdi = compile_model(folder)

    integ = parameters["integrator"]
    model_values = {"cards": model_cards, "osdi": osdi.name, "vtcm": env["SIGNOFF_VTCM"], "vos": integ["vos"],
                    "vout0": VOUT0}
    ngspice(folder, "model_ac", MODEL_AC_DECK.format(**model_values))
    ngspice(folder, "model_dc", MODEL_DC_DECK.format(**model_values))
    ngspice(half, "model_ac", MODEL_AC_DECK.format(**model_values | {"cards": at_range(model_cards, 1),
                                                                     "osdi": osdi.resolve()}))

    fu_transistors = unity_gain(folder / "ugf_ac.txt")
    fu_model = unity_gain(folder / "model_ac.txt")
    fu_transistors_half = unity_gain(half / "ugf_ac.txt")
    fu_model_half = unity_gain(half / "model_ac.txt")
    _, model_dc = read_wrdata(folder / "model_dc.txt", ["vid", "iout"], 101)

    return {
        "ugf_err_pct": fit.ugf_error_pct(fu_model, fu_transistors),
        "hd3_800_dbc": hd3(model_dc["vid"], model_dc["iout"], HD3_AMPLITUDE),
        "fu_model_khz": fu_model / 1e3,
        "fu_transistors_khz": fu_transistors / 1e3,
        "gm0_us": integ["gm0"] * 1e6,
        "vl_mv": integ["vl"] * 1e3,
        "fit_error_pct": integ["fit_error"] * 100,
        "cint_pf": parameters["passives"]["cint"] * 1e12,
        "ro_gohm": integ["ro"] / 1e9,
        "buf_a0_db": 20 * np.log10(parameters["buffer"]["a0"]),
        "buf_gbw_mhz": parameters["buffer"]["gbw"] / 1e6,
        "buf_sr_vus": parameters["buffer"]["sr"] / 1e6,
        "buf_kdd_db": 20 * np.log10(parameters["buffer"]["kdd"]),
        "buf_fdd_mhz": parameters["buffer"]["fdd"] / 1e6,
        "gs_us": parameters["steering"]["gs"] * 1e6,
        "itail_ua": parameters["steering"]["itail"] * 1e6,
        "ugf_err_range_pct": fit.ugf_error_pct(fu_model_half, fu_transistors_half),
        "gm_ratio": integ["gm_ratio"],
        "fu_model_range_khz": fu_model_half / 1e3,
        "fu_transistors_range_khz": fu_transistors_half / 1e3,
    }


def main():
    try:
        env = environment()
        report(run(Path(env["SIGNOFF_DIR"]), env))
    except MeasureError as error:
        print(f"model/bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
