# ----------------------------------------------------------------------------
# compare.py    schematic bench figures at tt against the sizing code
# ----------------------------------------------------------------------------

# Reads the tt runs that `signoff run` leaves for ota_ac and ota_settle and
# holds their gain and settling time to the sizing code's estimates, within the
# same 3 dB and 20 % as the plain deck.

import argparse
import sys
from pathlib import Path

from furl import ngspice
from furl.sizing import ota, plain
from furl.sizing.devices import SizingError

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff" / "furl" / "spec"


def figure(log, name):
    """One figure printed by a bench run, from its log."""
    log = Path(log)
    if not log.is_file():
        raise SizingError(f"bench log missing: {log}")
    try:
        return ngspice.figures(log.read_text(errors="replace"), (name,))[name]
    except ngspice.SimulationError as error:
        raise SizingError(f"{log}: {error}") from error


def bench_figures(runs=RUNS, corner="tt"):
    gain = figure(Path(runs) / "ota_ac" / corner / "run.log", "dc_gain_db")
    settling = figure(Path(runs) / "ota_settle" / corner / "run.log", "settle_ns") * 1e-9
    if settling <= 0:
        raise SizingError(f"settling time of {settling * 1e9:g} ns is no time")
    return {"smallest": gain, "settling": settling}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furl.sizing.compare",
                                     description="Schematic benches at tt against the sizing code.")
    parser.add_argument("--runs", type=Path, default=RUNS, help="signoff's spec run folder")
    arguments = parser.parse_args(argv)
    try:
        bench = bench_figures(arguments.runs)
        estimate, settling = plain.estimates(ota.Targets())
    except SizingError as error:
        print(f"compare: FAILED {error}", file=sys.stderr)
        return 1
    print(f"gain at tt: bench {bench['smallest']:.2f} dB, sizing code {estimate:.2f} dB")
    print(f"settling at tt: bench {bench['settling'] * 1e9:.1f} ns, sizing code {settling * 1e9:.1f} ns")
    misses = plain.compare(estimate, settling, bench)
    for miss in misses:
        print(f"compare: MISSED {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
