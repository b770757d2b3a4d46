# ----------------------------------------------------------------------------
# ngspice.py    batch ngspice for the project's own studies
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from furl import kit

TIMEOUT = 300
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FAILURES = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find|no such|unknown (model|subckt)"
                      r"|simulation\(s\) aborted|not found", re.I)


class SimulationError(RuntimeError):
    pass


def header(corner="tt", temp=27, vdd=1.2, seed=None, capacitors="cap_typ"):
    """Model sections and conditions for a deck; corner is a cornerMOSlv section.

    A seed fixes the mismatch draw of a *_mismatch section: agauss follows
    .option seed, not the rndseed variable.
    """
    lines = [f".lib cornerMOSlv.lib mos_{corner}", f".lib cornerCAP.lib {capacitors}"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines + [f".temp {temp}", f".param vdd={vdd}"])


def bench_deck(deck, netlist, corner="tt", temp=27, seed=None):
    """A sign-off bench deck with models, conditions and a cell netlist after its title line."""
    title, _, body = deck.partition("\n")
    return "\n".join([title, header(corner, temp, seed=seed), f".include {Path(netlist).resolve()}", body])


def run(deck, folder, timeout=TIMEOUT):
    """Runs one deck in batch mode in folder and returns what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    path = folder / "deck.sp"
    path.write_text(deck)

    environment = dict(os.environ)
    environment["PDK"] = kit.KIT
    environment["PDK_ROOT"] = str(kit.kit_root().parent)
    environment["OMP_THREAD_LIMIT"] = "1"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice timed out after {timeout} s on {path}") from error
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {path}:\n{tail(output)}")
    failures = [line for line in output.splitlines() if FAILURES.search(line)]
    if failures:
        raise SimulationError(f"ngspice reported errors on {path}:\n" + "\n".join(failures[:10]))
    return output


def figures(output, names):
    """The named figures from 'name = value' lines; each must appear once and parse."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, text = match.groups()
            if name in found:
                raise SimulationError(f"figure {name} printed twice")
            try:
                found[name] = float(text)
            except ValueError as error:
                raise SimulationError(f"figure {name} is not a number: '{text}'") from error
            if not math.isfinite(found[name]):
                raise SimulationError(f"figure {name} is not a finite number: '{text}'")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"figures not printed: {', '.join(missing)}")
    return found


def tail(text, lines=15):
    return "\n".join(text.splitlines()[-lines:])
