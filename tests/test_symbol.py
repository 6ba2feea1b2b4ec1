import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "tests/cases/karlin_symbol.sch"


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_ports():
    for line in logical_lines((ROOT / "cells/karlin.spice").read_text()):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == "karlin":
            return [word for word in words[2:] if "=" not in word]
    pytest.fail("cells/karlin.spice has no karlin subcircuit")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    work = tmp_path_factory.mktemp("symbol")
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not installed"

    # xschem makes ~/.xschem on every start, even with -i, so HOME is moved into the run folder.
    home = work / "home"
    home.mkdir()
    library = f'set XSCHEM_LIBRARY_PATH "{ROOT}:$XSCHEM_SHAREDIR/xschem_library"'
    command = [xschem, "-i", "-x", "-q", "-r", "-n", "-s", "-o", str(work), "-N", "karlin_symbol.spice",
               "--tcl", library, str(SCHEMATIC)]
    result = subprocess.run(command, cwd=work, env=dict(os.environ, HOME=str(home)), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"xschem exited with {result.returncode}:\n{log}"
    assert "Symbol not found" not in log, log

    output = work / "karlin_symbol.spice"
    assert output.is_file(), f"xschem wrote no netlist:\n{log}"
    return output.read_text()


def test_call_follows_subcircuit_order(netlist):
    calls = [line.split() for line in logical_lines(netlist)
             if line[:1].lower() == "x" and line.split()[-1] == "karlin"]
    assert len(calls) == 1, f"expected one call of karlin:\n{netlist}"

    # Every port of the test schematic is wired to net_ and the port name in lower case.
    expected = ["net_" + port.lower() for port in subcircuit_ports()]
    assert calls[0][1:-1] == expected


def test_symbol_writes_no_subcircuit(netlist):
    assert not re.search(r"^\.subckt\s+karlin\b", netlist, re.M | re.I)
