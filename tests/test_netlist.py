# ----------------------------------------------------------------------------
# test_netlist.py    xschem netlists are reproducible and checked
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TIMEOUT = 120


# ============================================================================
# Helpers
# ============================================================================

def copy_tree(destination):
    for folder in ("xschem", "furl"):
        shutil.copytree(ROOT / folder, destination / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    return destination


def netlist(tree, out):
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "furl.netlist", "--out", str(out)],
                          cwd=tree, env=env, capture_output=True, text=True,
                          timeout=TIMEOUT)


def netlist_ok(tree, out):
    run = netlist(tree, out)
    assert run.returncode == 0, run.stderr
    files = {path.name: path.read_text() for path in out.glob("*.spice")}
    assert files, f"no netlists written into {out}"
    return files


@pytest.fixture(scope="module")
def short_tree(tmp_path_factory):
    return copy_tree(tmp_path_factory.mktemp("a"))


# ============================================================================
# Location independence
# ============================================================================

def test_netlists_equal_in_two_folders(short_tree, tmp_path):
    long_tree = copy_tree(tmp_path / "a_much_longer_folder_name" / "checkout")

    short = netlist_ok(short_tree, short_tree / "out")
    long = netlist_ok(long_tree, long_tree / "out")

    assert short == long
    for text in short.values():
        assert str(short_tree) not in text


# ============================================================================
# Committed netlists
# ============================================================================

def test_committed_netlists_are_current(tmp_path):
    fresh = netlist_ok(ROOT, tmp_path / "cells")
    committed = {path.name: path.read_text() for path in (ROOT / "cells").glob("*.spice")}

    assert sorted(committed) == sorted(fresh)
    for name, text in fresh.items():
        assert committed[name] == text, f"cells/{name} is stale, rerun python3 -m furl.netlist"


# ============================================================================
# Garbled schematic
# ============================================================================

def test_garbled_schematic_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    for suffix in (".sch", ".sym"):
        shutil.copy(CASES / f"garbled{suffix}", tree / "xschem")

    run = netlist(tree, tree / "out")

    assert run.returncode != 0
    assert "garbled" in run.stderr


# ============================================================================
# Continued .subckt lines
# ============================================================================

LONG = """** sch_path: xschem/long.sch
.subckt long a b
+ c vss
XC1 a b cap_cmim w=9u l=9u m=1
.ends
"""


def test_continued_header_is_joined():
    from furl import netlist as module

    assert module.check("long", LONG, ["a", "b", "c", "vss"]) == LONG


def test_continued_header_with_a_wrong_port_fails():
    from furl import netlist as module

    with pytest.raises(module.NetlistError, match="expected"):
        module.check("long", LONG, ["a", "b", "d", "vss"])
