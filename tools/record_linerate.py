import argparse
import csv
import datetime
import io
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from longrecord import RecordError, source_commit, write_section

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "runs/long.toml"
SECTION = "linerate"
RESULT = re.compile(r"^linerate (\S+)(?: \S+=\S+)*: (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")

# name: (unit, meaning)
FIGURES = {
    "ishift_na": ("nA", "Shift of the integrator's mean current, data against quiet"),
    "ishift_linear_na": ("nA", "Its linear part, which changes sign with the data"),
    "ishift_dc_na": ("nA", "Shift from the pattern's mean current alone"),
    "ishift_even_na": ("nA", "Its even part, which keeps its sign with the data"),
    "iquiet_na": ("nA", "Integrator current over the quiet stretch"),
    "vint_move_uv": ("uV", "VINT move over the data"),
    "vout_shift_mv": ("mV", "Shift of the mean TIA differential output, data against quiet"),
    "vout_dc_mv": ("mV", "The same from the pattern's mean current alone"),
    "cint_pf": ("pF", "Capacitance on VINT at 10 MHz"),
}
COLUMNS = ["place", "result", "commit", "date", "seconds", "schematics", "reason"] + list(FIGURES)


class RunError(Exception):
    pass


def duration(seconds):
    minutes, seconds = divmod(int(round(float(seconds))), 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


def parse(output, corner):
    """Figures of the one result line that signoff sim printed for this corner."""
    results = [RESULT.match(line) for line in output.splitlines()]
    results = [match for match in results if match and match.group(1) == corner]
    if len(results) != 1:
        lines = [line for line in output.splitlines() if line.strip()]
        raise RunError(lines[-1] if lines else "signoff sim printed nothing")
    text = results[0].group(2)
    matches = [FIGURE.match(field) for field in text.split(", ")]
    if not all(matches):
        raise RunError(text)
    try:
        figures = {match.group(1): float(match.group(2)) for match in matches}
    except ValueError:
        raise RunError(f"not a number in {text!r}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RunError(f"no {', '.join(missing)} in {text!r}")
    return figures


def schematics(output):
    match = re.search(r"Schematic of ([^;]+);", output)
    return match.group(1).strip() if match else ""


def run(command):
    """Run signoff, echo its output as it comes, and return the exit status and the output."""
    lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line)
    return process.returncode, "".join(lines)


# RECORD

def read_rows(path):
    if not path.is_file():
        return []
    rows = list(csv.DictReader(io.StringIO(path.read_text())))
    if rows and list(rows[0]) != COLUMNS:
        raise RecordError(f"{path}: columns {', '.join(rows[0])} are not {', '.join(COLUMNS)}")
    return rows


def write_rows(path, rows):
    text = io.StringIO()
    writer = csv.DictWriter(text, COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(f".{path.name}.tmp")
    scratch.write_text(text.getvalue())
    os.replace(scratch, path)


def run_sentence(row):
    said = f"The {row['place']} run at commit {row['commit']} on {row['date']}"
    if row["result"] != "ran":
        return f"{said} failed after {duration(row['seconds'])}: {row['reason'].rstrip('.')}."
    said += f" took {duration(row['seconds'])}"
    if row["schematics"]:
        return f"{said}, with the schematics of {row['schematics']}."
    return f"{said}, with every block extracted."


def section(rows):
    lines = ["`make linerate` runs benches/linerate.spice through `signoff sim runs/long.toml linerate`, "
             "on transistors with the extraction of every block that has a layout (each run names any block "
             "that ran as a schematic), one corner at a time on one thread. Each run starts "
             "settled at the operating point with +35 uA of imbalance, and 2.032 us of 1.25 Gb/s PRBS7 at "
             "+-40 uA per input follow 0.5 us of quiet. The deck runs the pattern, the pattern inverted and the "
             "pattern's mean current alone (0.315 uA per input), each from the same operating point. The "
             "integrator's current is the capacitance on VINT times VINT's mean slope over each stretch.", ""]
    lines += [run_sentence(row) for row in rows]

    ran = [row for row in rows if row["result"] == "ran"]
    if ran:
        lines += ["", "| Figure | Unit | " + " | ".join(row["place"] for row in ran) + " |",
                  "|---|---|" + "---|" * len(ran)]
        for name, (unit, meaning) in FIGURES.items():
            values = " | ".join(f"{float(row[name]):.4g}" for row in ran)
            lines.append(f"| {meaning} ({name}) | {unit} | {values} |")
        lines += ["", "The linear part is half the difference between the pattern and its inverse. Beyond what the "
                  "pattern's mean current gives, it holds the input filter's response to the first bits of the "
                  "pattern, which the filter has not yet averaged when the data starts. The even part is half their "
                  "sum, which is what the loop rectifies of the data's edges."]
    return "\n".join(lines) + "\n"


def record(record_path, data_path, row):
    """Put the run's row in place of the same place's earlier one, then write the section from every row."""
    rows = read_rows(data_path)
    places = [old["place"] for old in rows]
    if row["place"] in places:
        rows[places.index(row["place"])] = row
    else:
        rows.append(row)
    write_rows(data_path, rows)
    write_section(record_path, SECTION, section(rows))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the line-rate bench at one corner and record it.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--at", action="append", default=[], help="one value, for example vdd=3.0")
    parser.add_argument("--record", default="runs/long.md")
    parser.add_argument("--data", default="runs/long/linerate.csv")
    args = parser.parse_args(argv)
    if any("," in value for value in args.at):
        parser.error("one value for each --at: a record holds one run")

    command = ["signoff", "sim", CONFIG, "linerate", "--corner", args.corner]
    for value in args.at:
        command += ["--at", value]
    command += ["--out", "build/long/linerate/" + "-".join([args.corner] + args.at)]
    row = {"place": " ".join([args.corner] + args.at), "commit": source_commit(ROOT),
           "date": datetime.date.today().isoformat(), "schematics": "", "reason": ""}

    start = time.monotonic()
    try:
        status, output = run(command)
        row["schematics"] = schematics(output)
        row.update(parse(output, args.corner))
        if status != 0:
            raise RunError(f"signoff sim exited with {status}")
        row["result"] = "ran"
    except RunError as error:
        row.update({"result": "failed", "reason": str(error)}, **{name: "" for name in FIGURES})
    except OSError as error:
        row.update({"result": "failed", "reason": f"signoff sim could not start: {error}"})
    row["seconds"] = f"{time.monotonic() - start:.0f}"

    try:
        record(ROOT / args.record, ROOT / args.data, row)
    except (RecordError, OSError) as error:
        print(f"record_linerate.py: {error}", file=sys.stderr)
        return 1
    print(f"record_linerate.py: wrote {row['place']} into {args.data} and section {SECTION} of {args.record}")
    if row["result"] != "ran":
        print(f"record_linerate.py: {row['reason']}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
