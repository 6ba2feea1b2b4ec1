import random
import re
import subprocess
import sys

import gdstk
import pytest

from kitrules import (ACTIV, CONT, GDS_MAGIC, IND, METAL1, METAL2, METAL3, NSD_BLOCK, NWELL, PSD,
                      PWELL_BLOCK, SPACING_RULES, TOPMETAL2)
from postrun import ROOT

LINE = re.compile(r"^(\S+)\s+(\S+)\s+(none|no tie|over \S+ um|\S+ um)\s+(?:min|max) \S+ um\s+(PASS|FAIL)"
                  r"(?:\s+at \(\S+, \S+\))?$")
RULES = ["LU.b"] + [rule[0] for rule in SPACING_RULES]
BASE_REACH = 3.0    # um, from the far side of the base N+ area to its tie


def run_rules(path, *arguments):
    return subprocess.run([sys.executable, "tools/kitrules.py", str(path), *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def results(output):
    rows = {}
    for line in output.splitlines():
        match = LINE.match(line)
        assert match, f"unexpected line: {line!r}"
        rule, _, figure, verdict = match.groups()
        rows[rule] = (None if figure in ("none", "no tie") or figure.startswith("over") else float(figure.split()[0]),
                      verdict)
    assert list(rows) == RULES
    return rows


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x, y, contact=True, metal=True):
    box(cell, ACTIV, x, y, x + 2, y + 2)
    box(cell, PSD, x - 0.5, y - 0.5, x + 2.5, y + 2.5)
    if contact:
        box(cell, CONT, x + 0.92, y + 0.92, x + 1.08, y + 1.08)
    if metal:
        box(cell, METAL1, x + 0.5, y + 0.5, x + 1.5, y + 1.5)


def new_core():
    library = gdstk.Library()
    return library, library.new_cell("core")


def base():
    """A 2 um N+ area 1 um from its tie, which meets LU.b."""
    library, cell = new_core()
    tie(cell, 0, 0)
    box(cell, ACTIV, 3, 0, 5, 2)
    return library, cell


def measure(library, path, failing=()):
    library.write_gds(path)
    result = run_rules(path)
    assert result.returncode == (1 if failing else 0), result.stdout + result.stderr
    rows = results(result.stdout)
    for rule in RULES:
        assert rows[rule][1] == ("FAIL" if rule in failing else "PASS"), rule
    return rows


# LU.B

@pytest.mark.parametrize("reach, failing", [(25.0, True), (15.0, False)])
def test_lu_b_far_side_of_nplus(tmp_path, reach, failing):
    library, cell = new_core()
    tie(cell, 0, 0)
    box(cell, ACTIV, reach, 0, reach + 2, 2)
    rows = measure(library, tmp_path / "case.gds", ["LU.b"] if failing else [])
    assert rows["LU.b"][0] == pytest.approx(reach, abs=0.01)


def test_lu_b_measures_every_part_of_a_long_area(tmp_path):
    # The kit's LU.b passes this strip, because its near end lies within reach of the tie.
    library, cell = new_core()
    tie(cell, 0, 0)
    box(cell, ACTIV, 7, 0, 32, 1)
    path = tmp_path / "case.gds"
    rows = measure(library, path, ["LU.b"])
    assert rows["LU.b"][0] == pytest.approx(30.0, abs=0.01)
    place = re.search(r"at \((\S+), (\S+)\)", run_rules(path).stdout.splitlines()[0])
    assert float(place[1]) == pytest.approx(32.0, abs=0.01)


@pytest.mark.parametrize("offset, failing", [(14.0, False), (16.0, True)])
def test_lu_b_is_euclidean_past_a_corner(tmp_path, offset, failing):
    library, cell = new_core()
    tie(cell, 0, 0)
    box(cell, ACTIV, offset, offset, offset + 2, offset + 2)
    rows = measure(library, tmp_path / "case.gds", ["LU.b"] if failing else [])
    assert rows["LU.b"][0] == pytest.approx(offset * 2 ** 0.5, abs=0.01)


@pytest.mark.parametrize("opening, failing", [(50.0, True), (30.0, False)])
def test_lu_b_inside_a_guard_ring(tmp_path, opening, failing):
    library, cell = new_core()
    for layer, margin in ((ACTIV, 0.0), (PSD, 0.5)):
        outer = gdstk.rectangle((-2 - margin, -2 - margin), (opening + 2 + margin, opening + 2 + margin))
        inner = gdstk.rectangle((margin, margin), (opening - margin, opening - margin))
        cell.add(*gdstk.boolean(outer, inner, "not", layer=layer[0], datatype=layer[1]))
    box(cell, CONT, -1.08, 10, -0.92, 10.16)
    box(cell, METAL1, -1.5, 9, -0.5, 11)
    middle = opening / 2
    box(cell, ACTIV, middle - 1, middle - 1, middle + 1, middle + 1)
    rows = measure(library, tmp_path / "case.gds", ["LU.b"] if failing else [])
    assert rows["LU.b"][0] == pytest.approx(middle, abs=0.01)


@pytest.mark.parametrize("contact, metal, well, reach", [
    (True, True, False, 4.0),
    (False, True, False, 25.0),
    (True, False, False, 25.0),
    (True, True, True, 25.0),
])
def test_lu_b_counts_contacted_substrate_ties_only(tmp_path, contact, metal, well, reach):
    library, cell = new_core()
    tie(cell, 0, 0)
    box(cell, ACTIV, 25, 0, 27, 2)
    tie(cell, 29, 0, contact, metal)
    if well:
        box(cell, NWELL, 28, -1, 32, 3)
    rows = measure(library, tmp_path / "case.gds", ["LU.b"] if reach > 20 else [])
    assert rows["LU.b"][0] == pytest.approx(reach, abs=0.01)


def test_lu_b_skips_nwell_and_blocked_areas(tmp_path):
    library, cell = base()
    for x, layer in ((60, NWELL), (80, PWELL_BLOCK), (100, NSD_BLOCK)):
        box(cell, ACTIV, x, 0, x + 2, 2)
        box(cell, layer, x - 1, -1, x + 3, 3)
    rows = measure(library, tmp_path / "case.gds")
    assert rows["LU.b"][0] == pytest.approx(BASE_REACH, abs=0.01)
    assert all(rows[rule][0] is None for rule in RULES[1:])


def test_lu_b_without_any_tie(tmp_path):
    library, cell = new_core()
    box(cell, ACTIV, 0, 0, 2, 2)
    path = tmp_path / "case.gds"
    library.write_gds(path)
    result = run_rules(path)
    assert result.returncode == 1
    assert re.match(r"^LU\.b\s+Activ\s+no tie\s.*FAIL$", result.stdout.splitlines()[0])


# WIDE-LINE SPACING

@pytest.mark.parametrize("layer, rule, width, space, run, other, failing", [
    (METAL1, "M1.e", 0.5, 0.20, 2.0, 0.2, True),
    (METAL1, "M1.e", 0.5, 0.25, 2.0, 0.2, False),
    (METAL2, "M2.e", 0.5, 0.22, 2.0, 0.2, True),
    (METAL2, "M2.e", 0.5, 0.26, 2.0, 0.2, False),
    (METAL3, "M3.f", 12.0, 0.5, 12.0, 1.0, True),
    (METAL3, "M3.f", 12.0, 0.7, 12.0, 1.0, False),
    (TOPMETAL2, "TM2.bR", 6.0, 4.0, 60.0, 2.0, True),
    (TOPMETAL2, "TM2.bR", 6.0, 5.5, 60.0, 2.0, False),
])
def test_wide_line_spacing(tmp_path, layer, rule, width, space, run, other, failing):
    library, cell = base()
    box(cell, layer, 0, 10, run, 10 + width)
    box(cell, layer, 0, 10 + width + space, run, 10 + width + space + other)
    rows = measure(library, tmp_path / "case.gds", [rule] if failing else [])
    assert rows[rule][0] == pytest.approx(space, abs=0.002)
    assert rows["LU.b"][0] == pytest.approx(BASE_REACH, abs=0.01)


@pytest.mark.parametrize("width, run", [(0.5, 1.0), (0.3, 2.0)])
def test_metal1_close_lines_outside_wide_rule(tmp_path, width, run):
    library, cell = base()
    box(cell, METAL1, 0, 10, run, 10 + width)
    box(cell, METAL1, 0, 10.2 + width, run, 10.4 + width)
    rows = measure(library, tmp_path / "case.gds")
    assert rows["M1.e"][0] is None


def test_spacing_beyond_search_reads_over_twice_the_rule(tmp_path):
    library, _ = base()
    path = tmp_path / "case.gds"
    library.write_gds(path)
    result = run_rules(path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()[1:]
    for line, (rule, _, _, _, _, space) in zip(lines, SPACING_RULES, strict=True):
        words = line.split()
        assert words[0] == rule and words[2:4] == ["over", f"{2 * space:.2f}"]


def test_topmetal2_inside_inductor_is_not_checked(tmp_path):
    library, cell = base()
    box(cell, TOPMETAL2, 0, 10, 60, 16)
    box(cell, TOPMETAL2, 0, 20, 60, 22)
    box(cell, IND, -5, 5, 65, 15)
    rows = measure(library, tmp_path / "case.gds")
    assert rows["TM2.bR"][0] is None


# UNUSABLE INPUT

def test_missing_gds(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and "no such file" in result.stderr


@pytest.mark.parametrize("kind", ["random", "header", "truncated"])
def test_garbled_gds(tmp_path, kind):
    path = tmp_path / "case.gds"
    noise = random.Random(7).randbytes(4096)
    if kind == "random":
        path.write_bytes(noise)
    elif kind == "header":
        path.write_bytes(GDS_MAGIC + b"\x02\x58" + noise)
    else:
        library, _ = base()
        library.write_gds(path)
        whole = path.read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    result = run_rules(path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1, result.stderr


def test_missing_top_cell(tmp_path):
    library, _ = base()
    path = tmp_path / "case.gds"
    library.write_gds(path)
    result = run_rules(path, "--top", "other")
    assert result.returncode == 2
    assert result.stderr.strip().endswith("no cell other")


def test_missing_activ(tmp_path):
    library, cell = new_core()
    box(cell, METAL1, 0, 0, 2, 2)
    path = tmp_path / "case.gds"
    library.write_gds(path)
    result = run_rules(path)
    assert result.returncode == 2
    assert "no Activ" in result.stderr and result.stdout == ""


def test_named_top_cell_with_placed_tie(tmp_path):
    library = gdstk.Library()
    child = library.new_cell("ptap")
    tie(child, 0, 0)
    cell = library.new_cell("pair")
    cell.add(gdstk.Reference(child, (10, 0)))
    box(cell, ACTIV, 35, 0, 37, 2)
    path = tmp_path / "case.gds"
    library.write_gds(path)
    result = run_rules(path, "--top", "pair")
    assert result.returncode == 1
    assert results(result.stdout)["LU.b"] == (pytest.approx(25.0, abs=0.01), "FAIL")
