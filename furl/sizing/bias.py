# ----------------------------------------------------------------------------
# bias.py    constant-gm bias, bias lines, current budget and leakage
# ----------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from furl import kit, ngspice
from furl.sizing.devices import SizingError, thermal_voltage
from furl.studies import leakage

ROOT    = Path(__file__).resolve().parents[2]
LIMITS  = ROOT / "signoff" / "furl.limits.toml"

# The loop current is the x2 tail over 32, so that every reference line, a
# third of it, divides the currents of both OTAs into whole numbers of units
# (cells.py): the x2 tail and folding sources are 96 lines, its sinks 48.
CORE_CURRENT = 15.5e-6 / 32
COPY_STACK   = 3          # each line's loop copy: three loop devices in series
RATIO        = 4          # K of the constant-gm loop
CORE_LENGTH  = 2.0
RESISTOR_W   = 0.5        # rppd width, um
REFERENCE    = CORE_CURRENT / COPY_STACK   # each reference branch below
LOGIC        = 0.5e-6     # comparators, latches and clock drivers at 1 MHz
WAKE_ON      = 350e-9     # the one-shot from pd release, ending 90 ns before the first sampling phase does
CONVERSION   = 9e-6       # pd release to the ninth residue at 1 MHz
FALLBACK     = 57e-6       # above it at ff_hot the plan moves to one amplifier


# ============================================================================
# Passives of each corner
# ============================================================================

def passive_corners(path=LIMITS):
    """Resistor and capacitor sections (typ, wcs, bcs) of each locked corner."""
    if not Path(path).is_file():
        raise SizingError(f"limits file missing: {path}")
    try:
        corners = tomllib.loads(Path(path).read_text())["corner"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise SizingError(f"{path}: no corners: {error}") from error
    table = {entry["name"]: (entry.get("res", "typ"), entry.get("cap", "typ")) for entry in corners}
    table.setdefault("sf", ("typ", "typ"))
    table.setdefault("fs", ("typ", "typ"))
    return table


def sheet_resistance(section):
    """rppd sheet resistance of a cornerRES.lib section, ohm per square."""
    try:
        text = kit.model_section("cornerRES.lib", f"res_{section}")
    except kit.KitError as error:
        raise SizingError(str(error)) from error
    value = re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", text)
    if not value:
        raise SizingError(f"no rsh_rppd in section res_{section} of cornerRES.lib")
    return float(value.group(1))


# ============================================================================
# Constant-gm loop
# ============================================================================

@dataclass
class Core:
    resistance: float    # ohm at tt
    squares: float
    slope: float         # n at tt
    nmos_width: float    # narrow NMOS of the loop; the wide one is RATIO of them
    pmos_width: float    # each PMOS of the mirror on top

    def calibrated(self, length):
        """The same loop with the rppd of the given drawn length, um."""
        squares = length / RESISTOR_W
        return Core(squares * sheet_resistance("typ"), squares, self.slope, self.nmos_width,
                    self.pmos_width)


CORE_GM_ID   = (22.0, 12.0)  # NMOS and PMOS of the loop at tt

# Start-up: a chain of long PMOS, always on, pulls the sense node up; a copy of
# the loop's narrow NMOS pulls it down once the loop runs; the sense node drives
# the injector that pulls the PMOS gate line down from the zero state.
STARTUP_CHAIN    = 16               # PMOS 0.15/4 um in series, gates on VSS
STARTUP_PULLUP   = (0.15, 4.0)
STARTUP_INJECTOR = (0.15, 2.0)      # NMOS W and L, two in series
STARTUP_INJECTORS = 2
STARTUP_SWITCH   = (0.15, 0.13)     # W and L of the PMOS that opens the chain at the sense
                                    # node in power-down and the NMOS that clears the node


def slope_factor(tables, length=CORE_LENGTH):
    """Weak-inversion slope n from the largest gm/ID the table reaches."""
    return 1.0 / (thermal_voltage(tables.temp) * tables.limit("nmos", length, 0.3))


def size_core(tables):
    """rppd of the loop for the core current at tt, I = n UT ln(K) / R."""
    slope = slope_factor(tables)
    resistance = slope * thermal_voltage(tables.temp) * math.log(RATIO) / CORE_CURRENT
    nmos = tables.width_for("nmos", CORE_LENGTH, 0.3, CORE_GM_ID[0], CORE_CURRENT)
    pmos = tables.width_for("pmos", CORE_LENGTH, 0.3, CORE_GM_ID[1], CORE_CURRENT)
    return Core(resistance, resistance / sheet_resistance("typ"), slope, nmos, pmos)


# ============================================================================
# The loop in ngspice
# ============================================================================

# The expression n UT ln(K) / R holds in weak inversion only. The loop devices
# run in moderate inversion, where the kit's loop carries about 1.5 times that
# current, so the rppd is chosen by simulating the loop, and each corner's
# current and resistor drop come from the same simulation.
LOOP_SPAN = (0.8, 2.4)      # rppd lengths tried, against the expression's
LOOP_TRIES = 33


def loop_lines(core, length, tag=""):
    """The loop's devices, with rppd of the given drawn length in um."""
    fingers = COPY_STACK
    return [f"Xn1{tag} ng{tag} ng{tag} 0 0 sg13_lv_nmos w={core.nmos_width}u l={CORE_LENGTH}u ng={fingers}",
            f"Xn2{tag} pg{tag} ng{tag} ns{tag} 0 sg13_lv_nmos w={RATIO * core.nmos_width}u "
            f"l={CORE_LENGTH}u ng={RATIO * fingers}",
            f"Xr{tag} ns{tag} 0 0 rppd w={RESISTOR_W}e-6 l={length:.3f}e-6 m=1 b=0",
            f"Xp1{tag} ng{tag} pg{tag} vdd vdd sg13_lv_pmos w={core.pmos_width}u l={CORE_LENGTH}u "
            f"ng={fingers}",
            f"Xp2{tag} pg{tag} pg{tag} vdd vdd sg13_lv_pmos w={core.pmos_width}u l={CORE_LENGTH}u "
            f"ng={fingers}",
            f".nodeset v(pg{tag})=0.7 v(ng{tag})=0.3"]


def loop_deck(core, lengths, process, temp, res_section):
    lines = [f"bias loop at {process} {temp} C", f".lib cornerMOSlv.lib mos_{process}",
             f".lib cornerRES.lib res_{res_section}", f".temp {temp}", "Vdd vdd 0 1.2"]
    for index, length in enumerate(lengths):
        lines += loop_lines(core, length, f"_{index}")
    lines += [".control", "op"]
    for index in range(len(lengths)):
        lines += [f"let current_{index} = @n.xn1_{index}.nsg13_lv_nmos[ids]",
                  f"let drop_{index} = v(ns_{index})",
                  f"print current_{index} drop_{index}"]
    return "\n".join(lines + [".endc", ".end"])


def simulate_loop(core, lengths, process, temp, res_section, folder):
    """Current and rppd drop of the loop for each drawn rppd length."""
    output = ngspice.run(loop_deck(core, lengths, process, temp, res_section), folder)
    names = [f"{kind}_{index}" for index in range(len(lengths)) for kind in ("current", "drop")]
    found = ngspice.figures(output, names)
    return [(found[f"current_{index}"], found[f"drop_{index}"]) for index in range(len(lengths))]


def calibrate_core(core, folder):
    """The drawn rppd length that gives CORE_CURRENT at tt, by simulation."""
    start = core.resistance / sheet_resistance("typ") * RESISTOR_W
    lengths = [start * (LOOP_SPAN[0] + (LOOP_SPAN[1] - LOOP_SPAN[0]) * index / (LOOP_TRIES - 1))
               for index in range(LOOP_TRIES)]
    found = simulate_loop(core, lengths, "tt", 27, "typ", folder)
    pairs = [(math.log(length), math.log(current)) for length, (current, _) in zip(lengths, found)
             if current > 0]
    target = math.log(CORE_CURRENT)
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if (y0 - target) * (y1 - target) <= 0 and y0 != y1:
            length = math.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0))
            return round(length, 2)
    raise SizingError(f"no rppd between {lengths[0]:.0f} and {lengths[-1]:.0f} um gives "
                      f"{CORE_CURRENT * 1e6:g} uA in the loop at tt")


def startup_deck(core, tables, vn, vp):
    """One corner's start-up branch, running (sense gate at vn) and in the zero state."""
    width, length = STARTUP_PULLUP
    chain = [f"Xu{index} n{index} 0 n{index + 1} vdd sg13_lv_pmos w={width}u l={length}u"
             for index in range(STARTUP_CHAIN)]
    switch_width, switch_length = STARTUP_SWITCH
    injector_width, injector_length = STARTUP_INJECTOR
    stack = [f"Xi{index} {'line' if index == 0 else f'i{index}'} x "
             f"{'0' if index == STARTUP_INJECTORS - 1 else f'i{index + 1}'} 0 sg13_lv_nmos "
             f"w={injector_width}u l={injector_length}u" for index in range(STARTUP_INJECTORS)]
    lines = [f"start-up at {tables.corner}", ngspice.header(tables.process, tables.temp),
             "Vdd vdd 0 1.2", f"Vtop n{STARTUP_CHAIN} 0 1.2", "Vpd pd 0 0", *chain,
             f"Xswitch x pd n0 vdd sg13_lv_pmos w={switch_width}u l={switch_length}u",
             f"Xclear x pd 0 0 sg13_lv_nmos w={switch_width}u l={switch_length}u",
             f"Vn gn 0 {vn:.4f}",
             f"Xsense x gn 0 0 sg13_lv_nmos w={core.nmos_width}u l={CORE_LENGTH}u",
             f"Vline line 0 {vp:.4f}", *stack,
             ".control", "op",
             "let pullup = abs(i(vtop))", "let sense = v(x)", "let running = abs(i(vline))",
             "print pullup sense running",
             "alter vn dc = 0", "alter vline dc = 1.2", "op",
             "let injected = abs(i(vline))", "print injected", ".endc", ".end"]
    return "\n".join(lines)


def startup(core, tables, folder):
    """Static current, sense level and injector currents of the start-up at a corner."""
    vn = tables.point("nmos", core.nmos_width, CORE_LENGTH, CORE_CURRENT, 0.3).vgs
    vp = 1.2 - tables.point("pmos", core.pmos_width, CORE_LENGTH, CORE_CURRENT, 0.3).vgs
    output = ngspice.run(startup_deck(core, tables, vn, vp), folder)
    return ngspice.figures(output, ("pullup", "sense", "running", "injected"))


# ============================================================================
# Current budget
# ============================================================================

# Wake multiples: during the one-shot the wake loop joins the main loop at
# "loop" times its current, and each line runs at its multiple
WAKE_MULTIPLES = {
    "loop":     8,
    "nbt_x2":   6,
    "pbf_x2":   16,
    "pbc_x2":   10,
    "nbs_x2":   30,
    "nbt_hold": 2,
    "pbf_hold": 4,
    "pbc_hold": 6,
    "nbs_hold": 10,
    "pbb":      1,
}

REFERENCES = ("tail_x2", "tail_hold", "fold_x2", "fold_hold", "booster_tail", "sink_x2", "sink_hold")


def budget(targets, scale, replicas, sink_reference, startup=0.0, references=None):
    """Supply current by part, for a bias current scale against tt.

    replicas is the current of both PMOS cascode replicas together at tt.

    references is the sum of the reference branch currents at tt, by default
    one REFERENCE for each of REFERENCES.
    """
    if references is None:
        references = len(REFERENCES) * REFERENCE
    parts = {
        "x2 OTA (two folding sources)":        2 * targets.tail_x2 * scale,
        "sample-and-hold OTA":                 2 * targets.tail_hold * scale,
        "gain boosters, four":                 4 * targets.booster_tail * scale,
        "bias loop and reference branches":    (2 * CORE_CURRENT + references
                                                + replicas + sink_reference) * scale + startup,
        "comparators, latches, clocks":        LOGIC,
    }
    parts["total"] = sum(parts.values())
    return parts


# ============================================================================
# Leakage in power-down
# ============================================================================

SWITCHES_FROM_PINS = {
    # pin: (off transmission gates to a node held at VSS, their voltage)
    "vcm":   (12, 0.6),
    "vrefp": (2, 0.8),
    "vrefm": (2, 0.4),
}
SWITCH = (0.13, 1.0)         # L and W of each half of a transmission gate, um
PULL_DEVICES = 24            # NMOS pd pull-downs and output clamps, gates at VDD
PULL_UPS = 16                # PMOS pd pull-ups of the PMOS lines, gates at VSS
PULL_SIZE = (0.13, 0.5)
THRESHOLD_GATES = 8.0        # um2 of comparator input gate on each threshold pin


def path_leakage(table, process, stack, vds=1.2):
    """A series stack of off devices leaks no more than its least leaky member."""
    return min(leakage.channel(table, kind, process, length, vds) * width
               for kind, length, width in stack)


def leakage_sum(levels, core, process, table=None):
    """Paths from VDD, vcm and the references in power-down, with gate current.

    furl_bias counts only as its loop and reference branches, and its other
    devices carry most of its power-down current, so the sum is no bound.
    """
    table = table or leakage.load()
    paths = {}
    for level, sizes in levels.items():
        paths[f"{level} OTA, folding source and cascode to the clamped output (2)"] = 2 * path_leakage(
            table, process, [off_device(sizes, "fold"), off_device(sizes, "pcascode")])
        paths[f"{level} OTA, folding source, input and tail (2)"] = 2 * path_leakage(
            table, process, [off_device(sizes, "fold"), off_device(sizes, "tail")])
        paths[f"{level} boosters, tail device (2)"] = 2 * path_leakage(
            table, process, [off_device(sizes, "booster_tail")])
    paths["bias loop and reference branches, PMOS off"] = (2 + len(REFERENCES)) * path_leakage(
        table, process, [("pmos", CORE_LENGTH, core.pmos_width)])
    paths["start-up pull-up chain, cut by its pd switch"] = path_leakage(
        table, process, [("pmos", STARTUP_SWITCH[1], STARTUP_SWITCH[0])])
    for pin, (count, voltage) in SWITCHES_FROM_PINS.items():
        each = sum(leakage.channel(table, kind, process, SWITCH[0], nearest_vds(voltage)) * SWITCH[1]
                   for kind in ("nmos", "pmos"))
        paths[f"{pin}, {count} open switches"] = count * each
    area = PULL_SIZE[0] * PULL_SIZE[1]
    paths[f"gate current, {PULL_DEVICES} NMOS pd devices"] = (PULL_DEVICES * area
                                                             * leakage.gate(table, "nmos", process))
    paths[f"gate current, {PULL_UPS} PMOS pd devices"] = (PULL_UPS * area
                                                         * leakage.gate(table, "pmos", process))
    for pin in ("vthp", "vthn"):
        paths[f"{pin}, comparator input gates ({THRESHOLD_GATES:g} um2, read at 1.2 V)"] = (
            THRESHOLD_GATES * max(leakage.gate(table, kind, process) for kind in ("nmos", "pmos")))
    paths["total"] = sum(paths.values())
    return paths


def off_device(sizes, role):
    return sizes.kinds[role], nearest(sizes.lengths[role]), sizes.widths[role]


def nearest(length):
    return min(leakage.LENGTHS, key=lambda value: abs(value - length))


def nearest_vds(voltage):
    return min(leakage.VOLTAGES, key=lambda value: abs(value - voltage) if value >= voltage else 9)
