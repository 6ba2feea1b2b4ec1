import subprocess
import sys

import pytest

import longrecord
from postrun import ROOT

HEAD = "# Long runs\n\nSome text that stays.\n"
TAIL = "\nTrailing notes, untouched.\n"


def section(name, body):
    return f"<!-- begin {name} -->\n{body}\n<!-- end {name} -->\n"


# APPEND

def test_appends_to_existing_file(tmp_path):
    record = tmp_path / "long.md"
    record.write_text(HEAD)
    longrecord.write_section(record, "linerate-tt", "First result.\n")
    assert record.read_text() == HEAD + "\n" + section("linerate-tt", "First result.")


def test_appends_after_file_without_final_newline(tmp_path):
    record = tmp_path / "long.md"
    record.write_text("# Long runs")
    longrecord.write_section(record, "a", "text")
    assert record.read_text() == "# Long runs\n\n" + section("a", "text")


def test_creates_missing_file(tmp_path):
    record = tmp_path / "long.md"
    longrecord.write_section(record, "a", "text\n\n\n")
    assert record.read_text() == section("a", "text")


# REPLACE

def test_replaces_only_its_own_section(tmp_path):
    record = tmp_path / "long.md"
    original = HEAD + "\n" + section("a", "old a\nsecond line") + "\n" + section("b", "old b") + TAIL
    record.write_text(original)
    longrecord.write_section(record, "a", "new a")
    assert record.read_text() == HEAD + "\n" + section("a", "new a") + "\n" + section("b", "old b") + TAIL

    longrecord.write_section(record, "b", "new b\n| table |\n")
    assert record.read_text() == HEAD + "\n" + section("a", "new a") + "\n" + section("b", "new b\n| table |") + TAIL


def test_same_text_twice_changes_nothing(tmp_path):
    record = tmp_path / "long.md"
    record.write_text(HEAD)
    longrecord.write_section(record, "a", "text")
    once = record.read_text()
    longrecord.write_section(record, "a", "text")
    assert record.read_text() == once


def test_similar_name_is_another_section(tmp_path):
    record = tmp_path / "long.md"
    record.write_text(section("linerate-tt", "tt") + "\n" + section("linerate-tt-vdd=3.0", "low"))
    longrecord.write_section(record, "linerate-tt", "tt again")
    assert record.read_text() == section("linerate-tt", "tt again") + "\n" + section("linerate-tt-vdd=3.0", "low")


# REFUSALS

@pytest.mark.parametrize("text", [
    section("a", "x") + section("a", "y"),
    "<!-- begin a -->\nno end\n",
    "<!-- end a -->\n<!-- begin a -->\n",
])
def test_broken_markers_leave_file_alone(tmp_path, text):
    record = tmp_path / "long.md"
    record.write_text(HEAD + text)
    with pytest.raises(longrecord.RecordError):
        longrecord.write_section(record, "a", "new")
    assert record.read_text() == HEAD + text


@pytest.mark.parametrize("name", ["", "two words", "a-->", "a\nb"])
def test_bad_name_is_refused(tmp_path, name):
    with pytest.raises(longrecord.RecordError):
        longrecord.write_section(tmp_path / "long.md", name, "text")
    assert not (tmp_path / "long.md").exists()


def test_text_with_own_marker_is_refused(tmp_path):
    with pytest.raises(longrecord.RecordError):
        longrecord.write_section(tmp_path / "long.md", "a", "x\n<!-- end a -->\ny")


# COMMAND LINE

def run_tool(*arguments):
    return subprocess.run([sys.executable, "tools/longrecord.py", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line(tmp_path):
    record = tmp_path / "long.md"
    record.write_text(HEAD)
    (tmp_path / "text.md").write_text("From a file.\n")
    result = run_tool(record, "linerate-tt", tmp_path / "text.md")
    assert result.returncode == 0, result.stderr
    assert record.read_text() == HEAD + "\n" + section("linerate-tt", "From a file.")


def test_command_line_fails_on_missing_text(tmp_path):
    record = tmp_path / "long.md"
    record.write_text(HEAD)
    result = run_tool(record, "a", tmp_path / "absent.md")
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert record.read_text() == HEAD


def test_source_commit_ignores_the_records(tmp_path):
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    for name in ("cells/a.spice", "runs/long.md", "doc/datasheet.md"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text("first\n")
    git("add", ".")
    git("-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "first")
    head = longrecord.source_commit(tmp_path)
    assert len(head) >= 7 and " " not in head

    (tmp_path / "runs/long.md").write_text("second\n")
    (tmp_path / "doc/datasheet.md").write_text("second\n")
    assert longrecord.source_commit(tmp_path) == head
    (tmp_path / "cells/a.spice").write_text("second\n")
    assert longrecord.source_commit(tmp_path) == f"{head} with local changes"


def test_source_commit_outside_git(tmp_path):
    assert longrecord.source_commit(tmp_path) == "unknown"
