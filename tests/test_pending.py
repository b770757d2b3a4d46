# ----------------------------------------------------------------------------
# test_pending.py    reader for the list of open items
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from furl.pending import DEFAULT, KINDS, PendingError, parse, read

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pending"


# ============================================================================
# Project list
# ============================================================================

def test_project_list():
    rows = read(DEFAULT)
    for row in rows:
        if row.release:
            assert row.kind in KINDS
            assert len(row.reason.split()) >= 3


# ============================================================================
# Well-formed cases
# ============================================================================

def test_good_case():
    rows = read(CASES / "good")
    release = {row.key: row for row in rows if row.release}
    signoff = [row.key for row in rows if not row.release]

    assert signoff == ["furl:spec:ota_dc_gain", "furl:spec:residue_error", "furl:lvs",
                       "furl:faults:startup_removed"]
    assert sorted(row.kind for row in release.values()) == sorted(KINDS)
    assert release["release:view:lef/furl_stage.lef"].name == "lef/furl_stage.lef"
    assert release["release:bench:stage_settle"].reason == "the stage schematic does not exist"
    assert release["release:bench:stage_settle"].line == 19


def test_three_word_reason():
    (row,) = read(CASES / "three_words")
    assert (row.kind, row.name, row.reason) == ("cell", "furl_ota", "not built yet")


def test_comments_and_blank_lines_only():
    assert parse("# nothing open\n\n   \n  # indented comment\n") == []


# ============================================================================
# Malformed cases
# ============================================================================

@pytest.mark.parametrize("case, line, message", [
    ("two_words",          1, "needs a reason of at least 3 words"),
    ("no_kind",            1, "release: needs a kind and a name"),
    ("kind_without_name",  1, "release:cell needs a name after its kind"),
    ("empty_name",         1, "release:cell: needs a name after its kind"),
    ("unknown_kind",       1, "unknown kind 'block'"),
    ("wildcard",           1, r"unknown kind '\*'"),
    ("bad_name",           1, "name 'furl_ota:layout'"),
    ("duplicate",          3, r"release:cell:furl_ota is listed twice \(first on line 1\)"),
    ("no_reason",          1, "furl:spec:ota_dc_gain has no reason"),
    ("garbled",            1, "furl is neither NAME:CHECK"),
])
def test_malformed_case(case, line, message):
    with pytest.raises(PendingError, match=message) as caught:
        read(CASES / case)
    assert len(caught.value.errors) == 1
    assert f"{case}:{line}: " in caught.value.errors[0]


def test_every_error_reported():
    text = "release:cell   no name given here\nrelease:block:x   unknown kind here\n"
    with pytest.raises(PendingError) as caught:
        parse(text)
    assert [message.split(":")[1] for message in caught.value.errors] == ["1", "2"]


def test_missing_file():
    with pytest.raises(PendingError, match="can't be read"):
        read(CASES / "absent")


# ============================================================================
# Command line
# ============================================================================

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "furl.pending", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)


def test_command_prints_release_rows():
    done = run("tests/cases/pending/good")
    assert done.returncode == 0, done.stderr
    printed = done.stdout.splitlines()
    assert [line.split()[0] for line in printed[:-1]] == [
        "release:row:gain_error", "release:cell:furl_ota", "release:view:lef/furl_stage.lef",
        "release:study:dnl_9bit", "release:fault:ota_cascode_l_min", "release:bench:stage_settle",
        "release:doc:datasheet.rst", "release:test:rsd-residue_bound"]
    assert printed[-1].endswith("8 release and 4 signoff rows")


@pytest.mark.parametrize("case", ["two_words", "absent"])
def test_command_fails(case):
    done = run(f"tests/cases/pending/{case}")
    assert done.returncode == 1
    assert done.stderr.startswith("error: ")
