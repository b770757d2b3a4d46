# ----------------------------------------------------------------------------
# wake.py    ota_wake figures against their rows
# ----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
CONFIG  = ROOT / "signoff" / "furl.toml"
ROWS    = ("wake_residue", "wake_strobe", "wake_chain_error")
TIMEOUT = 1800


class WakeError(RuntimeError):
    pass


def limits(config=CONFIG):
    """Figure name and maximum of each wake row of the sign-off configuration."""
    path = Path(config)
    if not path.is_file():
        raise WakeError(f"configuration missing: {path}")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise WakeError(f"{path}: garbled: {error}") from error
    found = {}
    for row in rows:
        if row.get("name") in ROWS:
            bench, _, figure = str(row.get("figure", "")).partition(".")
            limit = row.get("max")
            if bench != "ota_wake" or not figure or isinstance(limit, bool) \
                    or not isinstance(limit, (int, float)):
                raise WakeError(f"{path}: row {row.get('name')} has no ota_wake figure with a max")
            found[row["name"]] = (figure, float(limit))
    missing = [name for name in ROWS if name not in found]
    if missing:
        raise WakeError(f"{path}: no row named {', '.join(missing)}")
    return found


def figures(output):
    """name=value pairs that signoff sim printed for ota_wake."""
    found = {}
    for name, value in re.findall(r"([a-z][a-z0-9_]*)=(\S+?)(?:,|\s|$)", output):
        try:
            found[name] = float(value)
        except ValueError as error:
            raise WakeError(f"figure {name} is no number: {value!r}") from error
    return found


def judge(output, rows):
    """Every row that the figures miss, as a line each; a missing figure fails."""
    found = figures(output)
    misses = []
    for name, (figure, limit) in rows.items():
        if figure not in found:
            raise WakeError(f"ota_wake printed no {figure}")
        if not found[figure] <= limit:
            misses.append(f"{name}: {figure} = {found[figure]:g} above {limit:g}")
    return misses


def simulate(corner, folder):
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "ota_wake", "--schematic",
               "--corner", corner, "--out", str(folder)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise WakeError(f"signoff sim did not run: {error}") from error
    if done.returncode != 0 or "ngspice: Error" in done.stdout:
        raise WakeError(f"signoff sim failed: {done.stdout.strip()} {done.stderr.strip()}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furl.checks.wake",
                                     description="Run ota_wake on the schematic and hold it to its rows.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "wake_check")
    arguments = parser.parse_args(argv)
    try:
        rows = limits()
        misses = judge(simulate(arguments.corner, arguments.out), rows)
    except WakeError as error:
        print(f"wake check: FAILED {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"wake check: missed {miss}")
    if misses:
        return 1
    print(f"wake check: {', '.join(rows)} met at {arguments.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
