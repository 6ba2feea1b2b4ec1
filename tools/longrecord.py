import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

NAME = re.compile(r"^[\w.=-]+$")


class RecordError(Exception):
    pass


def source_commit(root):
    """Short HEAD, marked where a file outside the records (runs/, doc/) differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!runs", ":!doc"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with local changes" if changed else head


def markers(name):
    if not NAME.match(name):
        raise RecordError(f"section name {name!r} must be letters, digits and _ . = - only")
    return f"<!-- begin {name} -->", f"<!-- end {name} -->"


def write_section(path, name, text):
    """Replace the section if the file has it, otherwise append it. Every other byte stays."""
    begin, end = markers(name)
    body = text.rstrip("\n")
    if begin in body.splitlines() or end in body.splitlines():
        raise RecordError(f"the text of section {name} holds its own marker")
    section = f"{begin}\n{body}\n{end}\n" if body else f"{begin}\n{end}\n"

    path = Path(path)
    old = path.read_text() if path.exists() else ""
    lines = old.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.rstrip("\r\n") == begin]
    stops = [index for index, line in enumerate(lines) if line.rstrip("\r\n") == end]

    if not starts and not stops:
        separator = "" if not old else ("\n" if old.endswith("\n") else "\n\n")
        new = old + separator + section
    elif len(starts) == 1 and len(stops) == 1 and starts[0] < stops[0]:
        new = "".join(lines[:starts[0]]) + section + "".join(lines[stops[0] + 1:])
    else:
        raise RecordError(f"{path}: section {name} has {len(starts)} begin and {len(stops)} end markers "
                          f"out of order or repeated")

    # Written beside the record and renamed, so that a failure leaves the old file whole.
    scratch = path.with_name(f".{path.name}.tmp")
    scratch.write_text(new)
    os.replace(scratch, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write one section of a record file between its markers.")
    parser.add_argument("record", help="record file, for example runs/long.md")
    parser.add_argument("name", help="section name")
    parser.add_argument("text", help="file whose text goes into the section")
    args = parser.parse_args(argv)
    try:
        write_section(args.record, args.name, Path(args.text).read_text())
    except (RecordError, OSError) as error:
        print(f"longrecord.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
