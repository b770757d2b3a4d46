# ----------------------------------------------------------------------------
# mirror_rout.py    mirror output resistance against a hand calculation
# ----------------------------------------------------------------------------

import argparse
import sys
import tempfile
from pathlib import Path

from furl import ngspice

ROOT  = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "mirror.sp"
CELL  = ROOT / "cells" / "furl_mirror_cascode.spice"
NAMES = ("error_0p3_pct", "error_0p6_pct", "rout_mohm")
PARTS = {
    "gm_cascode":   "@n.xdut.xmco.nsg13_lv_nmos[gm]",
    "gmb_cascode":  "@n.xdut.xmco.nsg13_lv_nmos[gmb]",
    "gds_cascode":  "@n.xdut.xmco.nsg13_lv_nmos[gds]",
    "gds_source":   "@n.xdut.xmo.nsg13_lv_nmos[gds]",
    "vds_source":   "@n.xdut.xmo.nsg13_lv_nmos[vds]",
}


def bench(folder, netlist=CELL, corner="tt", temp=27):
    """The three figures of the sign-off bench, run on the given netlist."""
    deck = ngspice.bench_deck(BENCH.read_text(), netlist, corner, temp)
    return ngspice.figures(ngspice.run(deck, folder), NAMES)


def operating_point(folder, netlist=CELL, corner="tt", temp=27):
    """Small-signal values of the output stack, biased exactly as the bench biases it."""
    circuit = BENCH.read_text().split(".control")[0]
    lines = [f"let {name} = {vector}" for name, vector in PARTS.items()]
    deck = ngspice.bench_deck(circuit + "\n".join([".control", "op", *lines,
                                                   f"print {' '.join(PARTS)}", ".endc", ".end"]),
                              netlist, corner, temp)
    values = ngspice.figures(ngspice.run(deck, folder), tuple(PARTS))
    if min(values.values()) <= 0:
        raise ngspice.SimulationError(f"output stack not conducting: {values}")
    return values


def hand(values):
    """Output resistance of a cascode over a source, in MOhm."""
    cascode = 1 / values["gds_cascode"]
    source = 1 / values["gds_source"]
    gain = (values["gm_cascode"] + values["gmb_cascode"]) * cascode
    return (cascode + source + gain * source) / 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description="mirror output resistance against gm ro ro")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    options = parser.parse_args(argv)

    with tempfile.TemporaryDirectory() as folder:
        figures = bench(Path(folder) / "bench", corner=options.corner, temp=options.temp)
        values = operating_point(Path(folder) / "op", corner=options.corner, temp=options.temp)
    estimate = hand(values)
    print(f"corner            {options.corner}, {options.temp:g} C")
    for name, value in values.items():
        if name.startswith("vds"):
            print(f"{name:<17} {value * 1e3:9.1f} mV")
        else:
            print(f"{name:<17} {value * 1e6:9.3f} uS")
    print(f"hand rout         {estimate:9.3f} MOhm")
    print(f"bench rout        {figures['rout_mohm']:9.3f} MOhm")
    print(f"ratio             {figures['rout_mohm'] / estimate:9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
