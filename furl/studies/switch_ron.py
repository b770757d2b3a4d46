# ----------------------------------------------------------------------------
# switch_ron.py    switch on-resistance against a hand calculation
# ----------------------------------------------------------------------------

import argparse
import sys
import tempfile
from pathlib import Path

from furl import ngspice

ROOT  = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "switch_ron.sp"
CELL  = ROOT / "cells" / "furl_switch.spice"
NAMES = ("ron_0p4", "ron_0p6", "ron_0p8")


def bench(folder, netlist=CELL, corner="tt", temp=27):
    """The three figures of the sign-off bench, run on the given netlist."""
    deck = ngspice.bench_deck(BENCH.read_text(), netlist, corner, temp)
    return ngspice.figures(ngspice.run(deck, folder), NAMES)


def hand(folder, netlist=CELL, level=0.6, corner="tt", temp=27):
    """1 / (gds_n + gds_p) of the pass pair at the operating point, both ends at level."""
    deck = "\n".join([
        "* switch operating point",
        ngspice.header(corner, temp),
        f".include {Path(netlist).resolve()}",
        "Vsupply vdd 0 {vdd}",
        "Venable en  0 {vdd}",
        f"Va      a   0 {level}",
        f"Vb      b   0 {level}",
        "Xswitch a b en vdd 0 furl_switch",
        ".control",
        "op",
        "let gds_n = @n.xswitch.xmn.nsg13_lv_nmos[gds]",
        "let gds_p = @n.xswitch.xmp.nsg13_lv_pmos[gds]",
        "print gds_n gds_p",
        ".endc",
        ".end",
    ])
    values = ngspice.figures(ngspice.run(deck, folder), ("gds_n", "gds_p"))
    if values["gds_n"] <= 0 or values["gds_p"] <= 0:
        raise ngspice.SimulationError(f"pass devices not conducting: {values}")
    return 1.0 / (values["gds_n"] + values["gds_p"]), values


def main(argv=None):
    parser = argparse.ArgumentParser(description="switch on-resistance against gds_n + gds_p")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    options = parser.parse_args(argv)

    with tempfile.TemporaryDirectory() as folder:
        figures = bench(Path(folder) / "bench", corner=options.corner, temp=options.temp)
        estimate, conductances = hand(Path(folder) / "hand", corner=options.corner, temp=options.temp)
    ratio = figures["ron_0p6"] / estimate
    print(f"corner          {options.corner}, {options.temp:g} C")
    print(f"gds_n           {conductances['gds_n'] * 1e6:8.1f} uS")
    print(f"gds_p           {conductances['gds_p'] * 1e6:8.1f} uS")
    print(f"hand ron_0p6    {estimate:8.1f} ohm")
    print(f"bench ron_0p6   {figures['ron_0p6']:8.1f} ohm")
    print(f"ratio           {ratio:8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
