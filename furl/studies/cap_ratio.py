# ----------------------------------------------------------------------------
# cap_ratio.py    capacitor values and stage ratios of the array
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from furl import kit, ngspice, spice

ROOT      = Path(__file__).resolve().parents[2]
NETLIST   = ROOT / "build" / "extracted" / "furl_cap_array.spice"
BENCH     = ROOT / "benches" / "cap_ratio.sp"
SUBCKT    = "furl_cap_array"
MODEL     = "cap_cmim"
DENSITY   = 1.5e-15    # F/um2, the plan's hand figure
DRAWN_TOL = 0.05       # value against drawn area times density
BENCH_TOL = 0.01       # study against the charge bench
SIDES     = ("a", "b")
STAGE     = ("c1", "c2", "c3", "c4")
HOLD      = ("sh",)
NAMES     = tuple(f"{base}{side}" for side in SIDES for base in STAGE + HOLD)

# Feedback capacitor and the two that sample, cycle by cycle of the rotation
ROTATIONS = (("c4", "c1", "c2"), ("c1", "c2", "c4"), ("c2", "c4", "c1"))

# Ratios that the stage's gain depends on
GAIN_NOTE = (
    "stage gain depends on: the x2 gain (Ci + Cj)/Ck of the three rotations and its",
    "  reference term C3/Ck, on each side",
    "sample-and-hold: flip-around, gain 1 whatever C_SH, so no sha or shb ratio enters",
    "  the gain; C_SH sets only the hold's feedback factor and its kT/C noise",
)


class RatioError(ValueError):
    pass


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    units: int = 0
    area: float = 0.0         # um2
    mim: float = 0.0          # F, the cap_cmim devices
    own: float = 0.0          # F, wiring between its own plates
    coupled: float = 0.0      # F, wiring from its bottom plate to the other tops of its node
    top_ground: float = 0.0   # F, top plate wiring to vss
    bottom_ground: float = 0.0

    @property
    def value(self):
        """The charge it moves onto its summing node per volt on its bottom plate."""
        return self.mim + self.own + self.coupled

    @property
    def drawn(self):
        return self.area * DENSITY


# ============================================================================
# Kit model
# ============================================================================

def model_constants(corner="cap_typ"):
    """Area and perimeter capacitance of cap_cmim, F/um2 and F/um, from the kit."""
    models = kit.model_file("capacitors_mod.lib")
    if not models.is_file():
        raise RatioError(f"model file missing: {models}")
    try:
        section = kit.model_section("cornerCAP.lib", corner)
    except kit.KitError as error:
        raise RatioError(str(error)) from error
    area = re.search(r"cap_carea\s*=\s*([-+0-9.eE*]+)", section)
    perimeter = re.search(r"\.model\s+cmim_core\s+C\s*\(.*?CJSW\s*=\s*([-+0-9.eE]+)",
                          models.read_text(), re.I | re.S)
    if not area or not perimeter:
        raise RatioError("cap_carea or the CJSW of cmim_core not found in the kit's models")
    factors = [float(part) for part in area.group(1).split("*")]
    value = 1.0
    for factor in factors:
        value *= factor
    return value, float(perimeter.group(1))


# ============================================================================
# Netlist
# ============================================================================

def parse(path):
    """Ports, cap_cmim devices (top, bottom, w, l in um) and wires of the array's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise RatioError(f"extracted netlist missing: {path} (run signoff extract)")
    units, wires, ports, inside = [], [], None, False
    for line in spice.logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == SUBCKT
            if inside:
                ports = words[2:]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("x"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) != 3 or positional[2] != MODEL or not {"w", "l"} <= set(params):
                raise RatioError(f"{path}: not a {MODEL} device: {line}")
            width, length = spice.value(params["w"]) * 1e6, spice.value(params["l"]) * 1e6
            if width <= 0 or length <= 0:
                raise RatioError(f"{path}: {MODEL} of zero size: {line}")
            units.append((positional[0], positional[1], width, length))
        elif keyword.startswith("c") and len(words) == 4:
            wires.append((words[1], words[2], spice.value(words[3])))
        else:
            raise RatioError(f"{path}: line not understood: {line}")
    if ports is None:
        raise RatioError(f"{path}: no subcircuit {SUBCKT}")
    return ports, units, wires


def read(path=NETLIST, corner="cap_typ"):
    """Capacitors of the extracted array by name, with their wiring."""
    ports, units, wires = parse(path)
    area_density, perimeter_density = model_constants(corner)

    # capacitors from their two pins
    found = {}
    for name in NAMES:
        top, bottom = f"{name}_top", f"{name}_bot"
        if top not in ports or bottom not in ports:
            raise RatioError(f"{path}: capacitor {name} has no pins {top} and {bottom}")
        found[name] = Capacitor(name, top, bottom)
    by_nets = {(item.top, item.bottom): item for item in found.values()}
    for top, bottom, width, length in units:
        if top == bottom:
            continue
        item = by_nets.get((top, bottom))
        if item is None:
            raise RatioError(f"{path}: {MODEL} between {top} and {bottom} belongs to no capacitor")
        item.units += 1
        item.area += width * length
        item.mim += area_density * width * length + 2 * perimeter_density * (width + length)

    # wiring: own plates, bottom to the node's other tops, each plate to vss
    node = {item.top: nodes_of(item.name) for item in found.values()}
    for first, second, value in wires:
        for a, b in ((first, second), (second, first)):
            for item in found.values():
                if a == item.bottom and b == item.top:
                    item.own += value
                elif a == item.bottom and b in node and item.name in node[b] and b != item.top:
                    item.coupled += value
                elif a == item.top and b == "vss":
                    item.top_ground += value
                elif a == item.bottom and b == "vss":
                    item.bottom_ground += value

    for item in found.values():
        if item.units == 0:
            raise RatioError(f"{path}: capacitor {item.name} has no {MODEL} device")
        if item.value <= 0 or item.area <= 0:
            raise RatioError(f"{path}: capacitor {item.name} has no value")
    return found


def nodes_of(name):
    """The capacitors whose top plates share a summing node in the stage."""
    # the flip-around hold's summing node holds its own top plate only
    if name[:-1] in HOLD:
        return {name}
    return {f"{base}{name[-1]}" for base in STAGE}


def values(path=NETLIST, corner="cap_typ"):
    """Capacitor values in F by name (c1a ... shb), for the behavioural loop."""
    return {name: item.value for name, item in read(path, corner).items()}


# ============================================================================
# Couplings
# ============================================================================

def couplings(path=NETLIST):
    """Wiring between the two sides' nodes and to vss, in F, as (row, value) in order.

    A node's load counts its wiring to every net but the plates of its own
    capacitors, whose wiring enters their values.
    """
    ports, _, wires = parse(path)
    missing = [net for net in [f"{name}_{plate}" for name in NAMES for plate in ("top", "bot")]
               + ["vss"] if net not in ports]
    if missing:
        raise RatioError(f"{path}: no pins {' '.join(missing)}")

    def between(first, second):
        first, second = set(first), set(second)
        return sum(value for a, b, value in wires
                   if (a in first and b in second) or (a in second and b in first))

    def load(node, own):
        node, own = set(node), set(own) | set(node)
        return sum(value for a, b, value in wires
                   if (a in node and b not in own) or (b in node and a not in own))

    tops = {side: [f"{base}{side}_top" for base in STAGE] for side in SIDES}
    bottoms = {side: [f"{base}{side}_bot" for base in STAGE] for side in SIDES}
    return [
        ("x2 tops a to x2 tops b",       between(tops["a"], tops["b"])),
        ("x2 bottoms a to x2 bottoms b", between(bottoms["a"], bottoms["b"])),
        ("sha_top to shb_top",           between(["sha_top"], ["shb_top"])),
        ("sha_bot to shb_bot",           between(["sha_bot"], ["shb_bot"])),
        ("sha_top to vss",               between(["sha_top"], ["vss"])),
        ("shb_top to vss",               between(["shb_top"], ["vss"])),
        ("x2 tops a to vss",             between(tops["a"], ["vss"])),
        ("x2 tops b to vss",             between(tops["b"], ["vss"])),
        ("sha_top load",                 load(["sha_top"], ["sha_bot"])),
        ("shb_top load",                 load(["shb_top"], ["shb_bot"])),
        ("x2 node a load",               load(tops["a"], bottoms["a"])),
        ("x2 node b load",               load(tops["b"], bottoms["b"])),
    ]


# ============================================================================
# Ratios
# ============================================================================

def ratios(value):
    """Every ratio the stage uses as (kind, name, ratio, ideal)."""
    table = []
    for side in SIDES:
        for feedback, first, second in ROTATIONS:
            table.append(("gain", f"({first}{side}+{second}{side})/{feedback}{side}",
                          (value[first + side] + value[second + side]) / value[feedback + side], 2.0))
        for feedback, _, _ in ROTATIONS:
            table.append(("reference", f"c3{side}/{feedback}{side}",
                          value["c3" + side] / value[feedback + side], 1.0))
    for base in STAGE + HOLD:
        table.append(("sides", f"{base}a/{base}b", value[base + "a"] / value[base + "b"], 1.0))
    return table


def error_pct(ratio, ideal):
    return 100.0 * (ratio / ideal - 1.0)


def worst_stage(table):
    """The x2 stage ratio (gain or reference) furthest from its ideal, signed, in %."""
    stage = [(name, error_pct(ratio, ideal)) for kind, name, ratio, ideal in table
             if kind in ("gain", "reference")]
    if not stage:
        raise RatioError("no x2 stage ratio to judge")
    return max(stage, key=lambda entry: abs(entry[1]))


# ============================================================================
# Second figures
# ============================================================================

def against_drawn(found):
    """Each value over its drawn area times the plan's density; refuses a stray one."""
    misses = [f"{item.name} is {item.value / item.drawn:.3f} times its drawn figure"
              for item in found.values() if abs(item.value / item.drawn - 1) > DRAWN_TOL]
    if misses:
        raise RatioError("; ".join(misses))
    return {name: item.value / item.drawn for name, item in found.items()}


def bench(folder, netlist=NETLIST, corner="tt"):
    """The charge bench run by ngspice on the same netlist, values in F by name."""
    if not Path(netlist).is_file():
        raise RatioError(f"netlist missing: {netlist}")
    deck = ngspice.bench_deck(BENCH.read_text(), netlist, corner)
    names = [f"{name}_ff" for name in NAMES] + ["worst_error_pct"]
    figures = ngspice.figures(ngspice.run(deck, folder), names)
    return {name: figures[f"{name}_ff"] * 1e-15 for name in NAMES}, figures["worst_error_pct"]


def against_bench(found, measured):
    """Largest relative difference between study and bench over the capacitors."""
    differences = {name: measured[name] / found[name].value - 1 for name in NAMES}
    name = max(differences, key=lambda key: abs(differences[key]))
    if abs(differences[name]) > BENCH_TOL:
        raise RatioError(f"{name}: bench {measured[name] * 1e15:.2f} fF against study "
                         f"{found[name].value * 1e15:.2f} fF, {100 * differences[name]:+.2f} %")
    return name, differences[name]


# ============================================================================
# Report
# ============================================================================

def report(found):
    lines = ["capacitor  units  drawn fF   mim fF   own fF  node fF  value fF  /drawn   top-vss  bot-vss"]
    for name in NAMES:
        item = found[name]
        lines.append(f"{name:9s} {item.units:6d} {item.drawn * 1e15:9.2f} {item.mim * 1e15:8.2f} "
                     f"{item.own * 1e15:8.3f} {item.coupled * 1e15:8.3f} {item.value * 1e15:9.2f} "
                     f"{item.value / item.drawn:7.4f} {item.top_ground * 1e15:8.2f} "
                     f"{item.bottom_ground * 1e15:8.2f}")
    table = ratios({name: item.value for name, item in found.items()})
    lines.append("")
    lines.append("ratio               value    ideal   error %")
    for _, name, ratio, ideal in table:
        lines.append(f"{name:18s} {ratio:8.5f} {ideal:7.1f} {error_pct(ratio, ideal):+9.4f}")
    name, error = worst_stage(table)
    lines.append("")
    lines.append(f"worst x2 stage ratio: {name}, {error:+.4f} %")
    lines.append("")
    lines += GAIN_NOTE
    return "\n".join(lines)


def coupling_report(rows):
    lines = [f"{'wiring coupling':34s} {'fF':>8s}"]
    lines += [f"{name:34s} {value * 1e15:8.2f}" for name, value in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furl.studies.cap_ratio",
                                     description="Capacitor values and ratios of the extracted array.")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corner", default="cap_typ", help="cornerCAP.lib section")
    parser.add_argument("--bench", type=Path, metavar="FOLDER",
                        help="also run the charge bench at tt in FOLDER and compare")
    arguments = parser.parse_args(argv)
    try:
        found = read(arguments.netlist, arguments.corner)
        print(report(found))
        print()
        print(coupling_report(couplings(arguments.netlist)))
        against_drawn(found)
        if arguments.bench:
            measured, worst = bench(arguments.bench, arguments.netlist)
            name, difference = against_bench(found, measured)
            print(f"bench at tt: worst x2 stage ratio {worst:+.4f} %, largest difference "
                  f"{name} {100 * difference:+.4f} %")
    except (RatioError, spice.NetlistError, kit.KitError, ngspice.SimulationError) as error:
        print(f"cap_ratio: FAILED {error}", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
