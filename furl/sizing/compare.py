# ----------------------------------------------------------------------------
# compare.py    schematic bench figures at tt against the sizing code
# ----------------------------------------------------------------------------

# Reads the tt runs that `signoff run` leaves for ota_ac, ota_settle and
# ota_hold_settle and holds their gain and settling times to the sizing code's
# estimates, within the same 3 dB and 20 % as the plain deck.

import argparse
import sys
from pathlib import Path

from furl import ngspice
from furl.sizing import cells, ota, plain
from furl.sizing.devices import SizingError

ROOT   = Path(__file__).resolve().parents[2]
RUNS   = ROOT / "build" / "signoff" / "furl" / "spec"
CYCLES = {"first": "first cycle", "inverted": "inversion cycle"}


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
    runs = Path(runs)
    gain = figure(runs / "ota_ac" / corner / "run.log", "dc_gain_db")
    times = {"settling": figure(runs / "ota_settle" / corner / "run.log", "settle_ns")}
    for cycle in CYCLES:
        times[f"hold_{cycle}"] = figure(runs / "ota_hold_settle" / corner / "run.log",
                                        f"settle_{cycle}_ns")
    for name, value in times.items():
        if value <= 0:
            raise SizingError(f"{name} time of {value:g} ns is no time")
    return {"smallest": gain, **{name: value * 1e-9 for name, value in times.items()}}


def hold_estimates(targets):
    """The sizing code's hold settling times at tt, first and inversion cycle."""
    corner = plain.tt_corner()
    sizes = ota.size(targets, corner.tables, level="hold")
    cells.apply_units(targets, sizes, "hold")
    figures = ota.hold_settling(targets, sizes, corner, cells.tail_current(targets, "hold"))
    return {cycle: figures[cycle]["total"] for cycle in CYCLES}


def hold_misses(estimates, bench):
    """Each hold cycle of the bench against the estimate, within the plain deck's 20 %."""
    misses = []
    for cycle in CYCLES:
        simulated = bench[f"hold_{cycle}"]
        if abs(estimates[cycle] / simulated - 1) > plain.SETTLE_TOL:
            misses.append(f"hold settling, {CYCLES[cycle]}: {simulated * 1e9:.1f} ns on the bench "
                          f"against {estimates[cycle] * 1e9:.1f} ns")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furl.sizing.compare",
                                     description="Schematic benches at tt against the sizing code.")
    parser.add_argument("--runs", type=Path, default=RUNS, help="signoff's spec run folder")
    arguments = parser.parse_args(argv)
    targets = ota.Targets()
    try:
        bench = bench_figures(arguments.runs)
        estimate, settling = plain.estimates(targets)
        hold = hold_estimates(targets)
    except SizingError as error:
        print(f"compare: FAILED {error}", file=sys.stderr)
        return 1
    print(f"gain at tt: bench {bench['smallest']:.2f} dB, sizing code {estimate:.2f} dB")
    print(f"settling at tt: bench {bench['settling'] * 1e9:.1f} ns, sizing code {settling * 1e9:.1f} ns")
    for cycle in CYCLES:
        print(f"hold settling at tt, {CYCLES[cycle]}: bench {bench[f'hold_{cycle}'] * 1e9:.1f} ns, "
              f"sizing code {hold[cycle] * 1e9:.1f} ns")
    misses = plain.compare(estimate, settling, bench) + hold_misses(hold, bench)
    for miss in misses:
        print(f"compare: MISSED {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
