import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from wrdata import MeasureError, read_wrdata  # noqa: E402

KIT = "ihp-sg13g2"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FITTED_UM = {"nmos": (0.45, 10.0), "pmos": (0.40, 10.0)}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
CAP_FREQUENCY = 1e6     # Hz, low enough that the gate current is purely capacitive


class TableError(Exception):
    pass


def parse_length(text):
    """SPICE length ("20u", "450n", "1e-6") in metres."""
    body = text.strip().lower()
    scale = 1.0
    if body and body[-1] in SUFFIXES:
        scale = SUFFIXES[body[-1]]
        body = body[:-1]
    try:
        value = float(body) * scale
    except ValueError:
        raise TableError(f"cannot read length {text!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise TableError(f"length {text!r} must be positive")
    return value


def kit_paths(pdk_root):
    if not pdk_root:
        raise TableError("PDK_ROOT is not set")
    ngspice = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    corners = ngspice / "models" / "cornerMOShv.lib"
    osdi = [ngspice / "osdi" / name for name in OSDI_FILES]
    for path in [corners] + osdi:
        if not path.is_file():
            raise TableError(f"kit file missing: {path}")
    return corners, osdi


def write_deck(path, dev, length, width, vds, step, corner, temp, corners, osdi):
    sign = -1 if dev == "pmos" else 1
    count = int(round(3.3 / step)) + 1
    inner = f"n.xm.nsg13_hv_{dev}"
    # The kit's own .spiceinit loads these OSDI libraries. HOME may be empty, so the deck loads them itself.
    loads = "\n".join(f"pre_osdi {file}" for file in osdi)
    deck = f"""* {dev} table, L = {length}
.lib {corners} mos_{corner}
.option num_threads=1
.temp {temp}
vd d 0 {sign * vds}
vg g 0 dc 0 ac 1
xm d g 0 0 sg13_hv_{dev} w={width} l={length} ng=1
.save i(vd) i(vg) @{inner}[gm] @{inner}[gds]

.control
{loads}

* DC SWEEP
dc vg 0 {sign * 3.3} {sign * step}
set wr_singlescale
set wr_vecnames
wrdata dc.txt i(vd) @{inner}[gm] @{inner}[gds]

* GATE CAPACITANCE
setplot const
let count = {count}
let gate = vector(count) * {step}
let cap = vector(count) * 0
let k = 0
while k < count
  alter vg dc = {sign} * gate[k]
  ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
  let const.cap[const.k] = abs(imag(i(vg))) / (2 * pi * {CAP_FREQUENCY:g})
  destroy
  let const.k = const.k + 1
end
setplot new
let vgs = const.gate
let cgg = const.cap
wrdata cgg.txt cgg
quit
.endc
.end
"""
    path.write_text(deck)
    return count


def read_columns(path, names):
    """Columns of an ngspice wrdata file by vector name, through the benches' own reader."""
    try:
        return read_wrdata(path, names, 2)
    except MeasureError as error:
        raise TableError(str(error)) from None


def build_table(run, dev, width, count):
    inner = f"@n.xm.nsg13_hv_{dev}"
    gate, dc = read_columns(run / "dc.txt", ["i(vd)", f"{inner}[gm]", f"{inner}[gds]"])
    cap_gate, cap = read_columns(run / "cgg.txt", ["cgg"])
    if len(gate) != count or len(cap_gate) != count:
        raise TableError(f"expected {count} bias points, got {len(gate)} (DC) and {len(cap_gate)} (AC)")
    vgs = np.abs(gate)
    if not np.allclose(vgs, cap_gate, atol=1e-9):
        raise TableError("DC and AC bias grids differ")

    current = np.abs(dc["i(vd)"])
    gm = np.abs(dc[f"{inner}[gm]"])
    gds = np.abs(dc[f"{inner}[gds]"])
    cgg = cap["cgg"]
    if np.any(current <= 0) or np.any(gm <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
        raise TableError("zero drain current, gm, gds or Cgg in the sweep")
    return np.column_stack([vgs, current / width, gm / current, gm / gds, cgg / gm])


def header_text(dev, length_text, length, width, vds, corner, temp):
    low, high = FITTED_UM[dev]
    lines = [f"sg13_hv_{dev}, W = {width * 1e6:g} um, L = {length_text}, ng = 1, {corner}, {temp:g} C, |VDS| = {vds:g} V"]
    if dev == "pmos":
        lines.append("Source and bulk at 0 V. Every column is a magnitude (VSG, source current).")
    else:
        lines.append("Source and bulk at 0 V.")
    lines += [
        "ID is the drain terminal current of a DC sweep of VGS.",
        "gm and gds are the PSP model's operating-point values (gm, gds) at each point of that sweep.",
        f"Cgg is the gate current of an AC run at {CAP_FREQUENCY / 1e6:g} MHz at each point, drain and source",
        "at AC ground, divided by 2 pi f. It includes the overlap and gate-bulk capacitances.",
        f"The kit's models were fitted for L from {low:g} um to {high:g} um. A table outside that range is extrapolated.",
    ]
    if not low <= length * 1e6 <= high:
        lines.append(f"EXTRAPOLATED: L = {length * 1e6:g} um is outside the fitted range.")
    lines.append("vgs_v id_per_w_a_per_m gm_over_id_per_v gm_over_gds cgg_over_gm_s")
    return "\n".join(lines)


def run_tables(dev, length_text, vds=1.5, width_text="10u", step=0.01, corner="tt", temp=27.0,
               out="build/tables", pdk_root=None):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    corners, osdi = kit_paths(pdk_root)
    length = parse_length(length_text)
    width = parse_length(width_text)
    if not 0 < vds <= 3.3:
        raise TableError(f"|VDS| = {vds} V is outside 0 to 3.3 V")
    if not 0 < step <= 0.1 or abs(3.3 / step - round(3.3 / step)) > 1e-6:
        raise TableError(f"VGS step {step} V must divide 3.3 V and be at most 0.1 V")

    run = Path(out) / f"run_{dev}_L{length_text}"
    run.mkdir(parents=True, exist_ok=True)
    for stale in ("dc.txt", "cgg.txt"):
        (run / stale).unlink(missing_ok=True)
    count = write_deck(run / "table.spice", dev, length_text, width_text, vds, step, corner, temp, corners, osdi)

    # HOME points at the run folder so that no .spiceinit of the user's loads the OSDI libraries twice.
    environment = dict(os.environ, HOME=str(run.resolve()))
    result = subprocess.run(["ngspice", "-b", "table.spice"], cwd=run, env=environment,
                            capture_output=True, text=True)
    (run / "ngspice.log").write_text(result.stdout + result.stderr)
    # ngspice exits 0 after errors inside .control, so its log is checked as well.
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise TableError(f"ngspice failed (exit {result.returncode}, {len(errors)} errors), see {run / 'ngspice.log'}")

    table = build_table(run, dev, width, count)
    target = Path(out) / f"{dev}_L{length_text}.txt"
    np.savetxt(target, table, fmt="%.6e", header=header_text(dev, length_text, length, width, vds, corner, temp))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID, intrinsic-gain and delay table of one sg13_hv device")
    parser.add_argument("--dev", required=True, choices=["nmos", "pmos"])
    parser.add_argument("--length", required=True, help="gate length with SPICE suffix, e.g. 20u")
    parser.add_argument("--vds", type=float, default=1.5, help="|VDS| in V")
    parser.add_argument("--width", default="10u")
    parser.add_argument("--step", type=float, default=0.01, help="VGS step in V")
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args(argv)
    try:
        target = run_tables(args.dev, args.length, args.vds, args.width, args.step, args.corner, args.temp, args.out)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
