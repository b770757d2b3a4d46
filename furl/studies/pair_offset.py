# ----------------------------------------------------------------------------
# pair_offset.py    pair offset sigma against Pelgrom's law
# ----------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from furl import kit, ngspice, spice

ROOT      = Path(__file__).resolve().parents[2]
BENCH     = ROOT / "benches" / "pair_offset.sp"
CELL      = ROOT / "cells" / "furl_diffpair.spice"
SUBCKT    = "furl_diffpair"
MISMATCH  = "sg13g2_moslv_mismatch.lib"
PARAMETER = "sg13g2_lv_nmos_delvto_mm"
INPUTS    = ("inp", "inn")
NAMES     = ("offset_mv",)
SAMPLES   = 40
TOLERANCE = 0.35
WORKERS   = 2


class MismatchError(ValueError):
    pass


# ============================================================================
# Pelgrom estimate
# ============================================================================

def a_vt(path=None):
    """The kit's threshold mismatch coefficient, in mV um."""
    path = Path(path) if path else kit.model_file(MISMATCH)
    if not path.is_file():
        raise MismatchError(f"mismatch file missing: {path}")
    pattern = re.compile(rf"^\s*\.param\s+{PARAMETER}\s*=\s*(\S+)\s*$", re.I | re.M)
    found = pattern.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise MismatchError(f"{path}: {PARAMETER} is set {len(found)} times, expected once")
    try:
        value = spice.value(found[0])
    except spice.NetlistError as error:
        raise MismatchError(f"{path}: {PARAMETER} is not a number: '{found[0]}'") from error
    if not math.isfinite(value) or value <= 0:
        raise MismatchError(f"{path}: {PARAMETER} = {found[0]} is not a positive coefficient")

    # delvto sigma is the parameter over sqrt(W L) in um2, so it reads in V um
    return value * 1e3


def pair(netlist=CELL):
    """The devices whose gates are the two inputs, one on each."""
    subcircuit = spice.read(netlist, SUBCKT)
    halves = []
    for net in INPUTS:
        found = [device for device in subcircuit.devices.values()
                 if len(device.nets) == 4 and device.nets[1] == net]
        if len(found) != 1:
            raise spice.NetlistError(f"{netlist}: {len(found)} devices have their gate on {net}, "
                                     f"expected one")
        halves.append(found[0])
    return halves


def area(device):
    """Gate area W L in um2, with W the whole width of every finger and copy."""
    copies = spice.value(device.params.get("m", "1"))
    if copies < 1 or copies != int(copies):
        raise spice.NetlistError(f"{device.name}: m={device.params['m']} is not a whole count")
    return device.w_um * copies * device.l_um


def pelgrom(netlist=CELL, mismatch=None):
    """Sigma of the input offset in mV from A_VT and both gate areas."""
    coefficient = a_vt(mismatch)
    first, second = pair(netlist)
    return coefficient * math.sqrt(1 / area(first) + 1 / area(second))


# ============================================================================
# Mismatch sample
# ============================================================================

def offset(output):
    return ngspice.figures(output, NAMES)["offset_mv"]


def bench(folder, netlist=CELL, corner="tt", temp=27, seed=None):
    """The sign-off bench on a netlist; a seed draws one mismatch sample."""
    section = corner if seed is None else f"{corner}_mismatch"
    deck = ngspice.bench_deck(BENCH.read_text(), netlist, section, temp, seed)
    return offset(ngspice.run(deck, folder))


def sample(folder, netlist=CELL, samples=SAMPLES, first_seed=1, corner="tt", temp=27, workers=WORKERS):
    """Offsets in mV of fixed seeds first_seed onwards, each run in its own folder."""
    if samples < 2:
        raise ValueError(f"a sigma needs at least 2 samples, got {samples}")
    folder = Path(folder)
    seeds = range(first_seed, first_seed + samples)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [pool.submit(bench, folder / f"seed_{seed}", netlist, corner, temp, seed) for seed in seeds]
        return [run.result() for run in runs]


def agrees(simulated, estimate, tolerance=TOLERANCE):
    """True when the simulated sigma lies within the tolerance of the estimate."""
    if not (math.isfinite(simulated) and math.isfinite(estimate)) or estimate <= 0:
        raise ValueError(f"sigmas must be finite and the estimate positive: {simulated}, {estimate}")
    return abs(simulated / estimate - 1) <= tolerance


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="pair offset sigma against Pelgrom's law")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--first-seed", type=int, default=1)
    options = parser.parse_args(argv)

    first, second = pair()
    estimate = pelgrom()
    with tempfile.TemporaryDirectory() as folder:
        nominal = bench(Path(folder) / "nominal")
        offsets = sample(Path(folder), samples=options.samples, first_seed=options.first_seed)
    sigma = statistics.stdev(offsets)
    last = options.first_seed + options.samples - 1
    print(f"A_VT            {a_vt():8.2f} mV um   ({PARAMETER})")
    print(f"{first.name:<16}{first.w_um:g}/{first.l_um:g} um")
    print(f"{second.name:<16}{second.w_um:g}/{second.l_um:g} um")
    print(f"Pelgrom sigma   {estimate:8.3f} mV")
    print(f"offset at tt    {nominal:8.4f} mV")
    print(f"mean            {statistics.mean(offsets):8.3f} mV   (mos_tt_mismatch, seeds "
          f"{options.first_seed} to {last})")
    print(f"sigma           {sigma:8.3f} mV")
    print(f"ratio           {sigma / estimate:8.3f}")
    return 0 if agrees(sigma, estimate) else 1


if __name__ == "__main__":
    sys.exit(main())
