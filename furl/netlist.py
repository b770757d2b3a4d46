# ----------------------------------------------------------------------------
# netlist.py    xschem netlists of every cell
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from furl import kit

ROOT    = Path(__file__).resolve().parents[1]
TIMEOUT = 60
NOISE   = ("Using run time", "Sourcing", "-----", "MODELS_")
VARIANT = "__"

# Undo is kept in memory because xschem runs started in the same second
# can exit 1 with the undo buffer on disk.
SETTINGS = "set undo_type memory; set top_is_subckt 1"


class NetlistError(Exception):
    pass


# ============================================================================
# Cells and ports
# ============================================================================

def cells(folder):
    return sorted(path.stem for path in folder.glob("*.sch")
                  if path.with_suffix(".sym").is_file())


def symbol_ports(symbol):
    ports = []
    for line in symbol.read_text().splitlines():
        if line.startswith("B 5 "):
            match = re.search(r"\bname=([^\s}]+)", line)
            if match:
                ports.append(match.group(1))
    return ports


# ============================================================================
# Tools
# ============================================================================

def environment(home):
    try:
        kit_rc = kit.kit_root() / "libs.tech" / "xschem" / "xschemrc"
    except kit.KitError as error:
        raise NetlistError(str(error)) from error
    if not kit_rc.is_file():
        raise NetlistError(f"kit xschemrc missing: {kit_rc}")
    if shutil.which("xschem") is None:
        raise NetlistError("xschem not found on PATH")

    env = dict(os.environ)
    env.pop("DISPLAY", None)
    env["PDK"] = kit.KIT
    env["HOME"] = str(home)
    env["PWD"] = str(home)
    return env


# ============================================================================
# One cell
# ============================================================================

def netlist_cell(name, folder, work, env):
    schematic = folder / f"{name}.sch"
    log = work / f"{name}.log"
    netlist = work / f"{name}.spice"
    command = ["xschem", "-n", "-s", "-q", "-x",
               "--rcfile", str(folder / "xschemrc"),
               "--tcl", SETTINGS,
               "-l", str(log),
               "-o", str(work),
               "-N", netlist.name,
               str(schematic)]

    try:
        run = subprocess.run(command, cwd=work, env=env, capture_output=True,
                             text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"{name}: xschem timed out after {TIMEOUT} s")

    if run.returncode != 0:
        detail = log.read_text(errors="replace") if log.is_file() else ""
        messages = [line for line in (detail + run.stderr).splitlines()
                    if line.strip() and not line.startswith(NOISE)]
        raise NetlistError(f"{name}: xschem exited with {run.returncode}\n  "
                           + "\n  ".join(messages or ["(no message)"]))
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise NetlistError(f"{name}: xschem wrote no netlist")

    text = own_cells_dropped(netlist.read_text(), name, cells(folder))
    return check(name, text, symbol_ports(folder / f"{name}.sym"))


def own_cells_dropped(text, name, own):
    """The netlist without the definitions of the project's other cells.

    xschem writes the definition of every subcircuit a schematic places. The
    project's own cells have their own netlists in cells/, so a cell that places
    one keeps only the instance, and no definition stands twice.
    """
    out, skipping, done = [], False, False
    for line in text.splitlines(keepends=True):
        words = line.split()
        if done and line.startswith("*"):
            continue
        if words[:1] == [".ends"] and not skipping:
            done = True
        if (len(words) > 1 and words[0].lower() == ".subckt" and words[1] != name
                and words[1] in own):
            skipping = True
        if not skipping:
            out.append(line)
        elif words and words[0].lower() == ".ends":
            skipping = False
    return "".join(out)


def joined(lines):
    """Lines with SPICE continuation lines (+ ...) joined to the line before."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] = f"{out[-1]} {line[1:].strip()}"
        else:
            out.append(line)
    return out


def check(name, text, ports):
    # A cell with many ports has its .subckt line continued by xschem.
    lines = joined(text.splitlines())
    header = f".subckt {name} {' '.join(ports)}"
    subckt = [line for line in lines if line.lower().startswith(".subckt")]
    if subckt[:1] != [header]:
        raise NetlistError(f"{name}: expected '{header}', found {subckt or 'no .subckt line'}")

    # primitive variants that the cell places follow it
    for line in subckt[1:]:
        if VARIANT not in line.split()[1]:
            raise NetlistError(f"{name}: '{line}' is neither the cell nor a primitive variant")
    if any("IS MISSING" in line for line in lines):
        raise NetlistError(f"{name}: netlist has instances with missing symbols")

    body = lines[lines.index(header) + 1:]
    if ".ends" not in body:
        raise NetlistError(f"{name}: netlist has no .ends")
    devices = [line for line in body[:body.index(".ends")]
               if line.strip() and not line.startswith("*")]
    if not devices:
        raise NetlistError(f"{name}: netlist has no devices")
    return text


# ============================================================================
# Relative paths
# ============================================================================

def relative(text, root):
    # The schematic path is written absolute, so the tree's location is
    # stripped to keep netlists equal wherever the tree is checked out.
    prefix = str(root) + "/"
    text = text.replace(prefix, "")
    if str(root) in text:
        raise NetlistError(f"absolute path {root} left in netlist")
    return text


# ============================================================================
# All cells
# ============================================================================

def netlist_all(out, root=ROOT):
    folder = root / "xschem"
    if not (folder / "xschemrc").is_file():
        raise NetlistError(f"project xschemrc not found in {folder}")
    names = cells(folder)
    if not names:
        raise NetlistError(f"no cell schematics in {folder}")

    failures = []
    written = []
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="furl_netlist_") as scratch:
        scratch = Path(scratch)

        # xschem can exit 1 with no netlist when HOME has no .xschem folder,
        # so each run gets a scratch HOME that holds an empty one.
        home = scratch / "home"
        (home / ".xschem").mkdir(parents=True)
        env = environment(home)

        for name in names:
            work = scratch / name
            work.mkdir()
            try:
                text = relative(netlist_cell(name, folder, work, env), root)
            except NetlistError as error:
                failures.append(str(error))
                continue
            target = out / f"{name}.spice"
            target.write_text(text)
            written.append(target)

    if failures:
        raise NetlistError("\n".join(failures))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furl.netlist",
                                     description="Netlist every cell schematic with xschem.")
    parser.add_argument("--out", type=Path, default=ROOT / "cells",
                        help="output folder (default: cells/)")
    arguments = parser.parse_args(argv)

    try:
        written = netlist_all(arguments.out)
    except NetlistError as error:
        print(f"furl.netlist: FAILED\n{error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
