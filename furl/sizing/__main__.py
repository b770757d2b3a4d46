# ----------------------------------------------------------------------------
# __main__.py    OTA and bias sizing with every budget per corner
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
import tempfile
from pathlib import Path

from furl import kit, ngspice
from furl.sizing import bias, cells, ota, wake
from furl.sizing.devices import MODELS, SizingError, Tables
from furl.studies import cap_ratio, gmid, leakage

ROOT    = Path(__file__).resolve().parents[2]
SIZES   = ROOT / "furl" / "sizing" / "sizes.json"
CORNERS = tuple(gmid.CORNERS)


# Limits that the printout judges, each from the plan's budgets
LIMITS = {
    "gain_db":         (">=", 66.0),      # smallest gain over -R/2 to +R/2
    "gain_full_db":    (">=", 63.0),      # at -R and +R, 0.3 % of stage gain error
    "booster_margin":  (">=", 0.05),      # V, booster output above the cascode gate
    "saturation":      (">",  0.0),       # V, Vds - Vdsat at the swing edges
    "current":         ("<=", 60e-6),     # A, the active current row
    "noise_lsb":       ("<=", 0.5),
    "settling":        ("<=", 330e-9),    # s, schematic budget of the 400 ns row
    "hold_settling":   ("<=", 450e-9),    # s, the hold in its inversion cycle, schematic
    "leakage":         ("<=", 50e-9),     # A, at ff and 27 C
}


def meets(name, value):
    if name not in LIMITS:
        raise SizingError(f"no limit named {name}")
    sense, limit = LIMITS[name]
    return {">=": value >= limit, ">": value > limit, "<=": value <= limit}[sense]


def booster_ok(figures, loop):
    """Margin kept, and the unity gain between the loop bandwidth and the OTA's pole."""
    return meets("booster_margin", figures["margin"]) and loop < figures["unity"] < figures["pole"]


def verdict(ok):
    return "met" if ok else "MISSED"


# ============================================================================
# Corners
# ============================================================================

def corners(targets, folder=None):
    """Tables, bias current scale and capacitor scale of every corner.

    The loop's rppd is chosen by simulation for CORE_CURRENT at tt, and each
    corner's bias current and rppd drop come from simulating the loop there.
    """
    passives = bias.passive_corners()
    typical = cap_ratio.model_constants("cap_typ")[0]
    found = {}
    tt = Tables("tt", folder)
    tables = {name: tt if name == "tt" else Tables(name, folder) for name in CORNERS}
    with tempfile.TemporaryDirectory(prefix="furl_loop_") as scratch:
        core = bias.size_core(tt)
        core = core.calibrated(bias.calibrate_core(core, Path(scratch) / "calibrate"))
        loop = {name: bias.simulate_loop(core, [core.squares * bias.RESISTOR_W], item.process, item.temp,
                                         passives[name][0], Path(scratch) / name)[0]
                for name, item in tables.items()}
    current_tt, drop_tt = loop["tt"]
    for name in CORNERS:
        current, drop = loop[name]
        cap = passives[name][1]
        cap_scale = cap_ratio.model_constants(f"cap_{cap}")[0] / typical
        found[name] = ota.Corner(name, tables[name], current / current_tt, cap_scale,
                                 drop / math.log(bias.RATIO), drop_tt / math.log(bias.RATIO))
    return found, core


# ============================================================================
# Report
# ============================================================================

def table(title, header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    lines = ["", title, "  ".join(str(item).rjust(width) for item, width in zip(header, widths))]
    lines += ["  ".join(str(item).rjust(width) for item, width in zip(row, widths)) for row in rows]
    return lines


def report(targets, levels, found, core, data):
    out = []
    tt = found["tt"]
    sizes = levels["x2"]
    for level, tail in (("x2", targets.tail_x2), ("hold", targets.tail_hold)):
        currents = ota.branch_currents(targets, tail)
        currents["replica"] = ota.REPLICA_CURRENTS[level]
        item = levels[level]
        rows = [[role, MODELS[item.kinds[role]], f"{item.widths[role]:g}", f"{item.lengths[role]:g}",
                 f"{item.fingers[role]}", f"{currents[role] * 1e6:.3g}"] for role in item.widths]
        out += table(f"Sizes of the {level} OTA at tt (W and L in um, current in uA)",
                     ["role", "model", "W", "L", "fingers", "current"], rows)
        out += [f"note: {note}" for note in item.notes]
    out.append(f"bias loop: {bias.CORE_CURRENT * 1e6:g} uA, K = {bias.RATIO}, rppd "
               f"{core.resistance / 1e3:.1f} kOhm ({core.squares:.0f} squares), n = {core.slope:.3f}, "
               f"NMOS {core.nmos_width:g} and {bias.RATIO} x {core.nmos_width:g} / {bias.CORE_LENGTH:g} um, "
               f"PMOS {core.pmos_width:g} / {bias.CORE_LENGTH:g} um")
    out.append(f"start-up: {bias.STARTUP_CHAIN} PMOS {bias.STARTUP_PULLUP[0]:g}/{bias.STARTUP_PULLUP[1]:g} um "
               f"in series as pull-up, sense NMOS {core.nmos_width:g}/{bias.CORE_LENGTH:g} um, injector "
               f"NMOS {bias.STARTUP_INJECTORS} x {bias.STARTUP_INJECTOR[0]:g}/{bias.STARTUP_INJECTOR[1]:g} um in series, "
               f"pd switch and clear device {bias.STARTUP_SWITCH[0]:g}/{bias.STARTUP_SWITCH[1]:g} um")

    # gain
    smallest = {}
    for title, options in (("DC gain of the x2 OTA by equation 5.89, dB", {}),
                           ("Model-risk gain, PMOS gm/gds derated to NMOS, dB (gates nothing)",
                            {"pmos_from_nmos": True}),
                           ("Estimate with every cascode L at 0.13 um (the planted fault), dB",
                            {"cascode_length": 0.13})):
        rows = []
        for name, corner in found.items():
            figures = ota.gains(targets, sizes, corner, targets.tail_x2, **options)
            smallest.setdefault(title, {})[name] = figures["smallest"]
            ok = meets("gain_db", figures["smallest"]) and meets("gain_full_db", min(figures["-R"],
                                                                                    figures["+R"]))
            rows.append([name] + [f"{figures[key]:.1f}" for key in ("-R", "-R/2", "0", "+R/2", "+R",
                                                                   "smallest")]
                        + [verdict(ok) if not options else ""])
        out += table(title, ["corner", "-R", "-R/2", "0", "+R/2", "+R", "smallest",
                             f"against {LIMITS['gain_db'][1]:g} and {LIMITS['gain_full_db'][1]:g} at R"
                             if not options else ""], rows)
    for title, figures in smallest.items():
        corner, value = ota.weakest(figures)
        out.append(f"weakest corner: {corner}, {value:.1f} dB ({title.split(',')[0].split(' by')[0]})")
    hold = [[name, f"{ota.gains(targets, levels['hold'], corner, targets.tail_hold)['smallest']:.1f}"]
            for name, corner in found.items()]
    out += table("DC gain of the sample-and-hold OTA, smallest over -R/2 to +R/2, dB",
                 ["corner", "gain"], hold)

    # boosters
    rows = []
    for name, corner in found.items():
        figures = ota.booster_figures(targets, sizes, corner, targets.tail_x2)
        loop = ota.settling(targets, sizes, corner)["bandwidth"]
        ok = booster_ok(figures, loop)
        rows.append([name, f"{figures['gate']:.3f}", f"{figures['margin'] * 1e3:.0f}",
                     f"{figures['booster_gain']:.1f}", f"{figures['unity'] / 1e6:.1f}",
                     f"{loop / 1e6:.1f}", f"{figures['pole'] / 1e6:.0f}", verdict(ok)])
    out += table("Boosters of the x2 OTA at the low swing edge (margin of 50 mV or more, "
                 "loop bandwidth < booster unity gain < non-dominant pole)",
                 ["corner", "gate V", "margin mV", "gain", "unity MHz", "loop MHz", "pole MHz", ""], rows)

    # saturation
    roles = list(ota.saturation(targets, sizes, tt, targets.tail_x2))
    rows = []
    for name, corner in found.items():
        margins = ota.saturation(targets, sizes, corner, targets.tail_x2)
        rows.append([name] + [f"{margins[role] * 1e3:.0f}" for role in roles]
                    + [verdict(meets("saturation", min(margins.values())))])
    out += table("Saturation margin Vds - Vdsat of the x2 OTA at outputs of 0.4 and 0.8 V, mV",
                 ["corner"] + roles + [""], rows)

    # start-up
    rows, starts = [], {}
    for name, corner in found.items():
        with tempfile.TemporaryDirectory(prefix="furl_startup_") as folder:
            figures = bias.startup(core, corner.tables, folder)
        starts[name] = figures
        ok = (figures["sense"] < 0.1 and figures["running"] < 0.01 * bias.CORE_CURRENT * corner.scale
              and figures["injected"] > bias.CORE_CURRENT * corner.scale)
        rows.append([name, f"{figures['pullup'] * 1e9:.0f}", f"{figures['sense'] * 1e3:.1f}",
                     f"{figures['running'] * 1e12:.1f}", f"{figures['injected'] * 1e6:.2f}", verdict(ok)])
    out += table("Start-up of the bias loop (ngspice operating points): static pull-up nA, sense node mV "
                 "and injector pA while running, injector uA from the zero state",
                 ["corner", "pull-up", "sense", "running", "injected", ""], rows)

    # reads at the table edge
    for name, corner in found.items():
        for role, notes in ota.edge_reads(targets, sizes, corner, targets.tail_x2).items():
            out.append(f"table edge at {name}: {role} " + ", ".join(sorted(notes)))

    # current
    replica, reference = sum(ota.REPLICA_CURRENTS.values()), ota.SINK_CURRENT
    branches = (len(cells.LINES) + 2 * len(levels)) * bias.REFERENCE
    parts = list(bias.budget(targets, 1.0, replica, reference, references=branches))
    rows = []
    for name, corner in found.items():
        figures = bias.budget(targets, corner.scale, replica, reference, starts[name]["pullup"],
                              branches)
        rows.append([name] + [f"{figures[part] * 1e6:.2f}" for part in parts]
                    + [verdict(meets("current", figures["total"]))])
    out += table("Supply current by part, uA, against 60 uA",
                 ["corner"] + parts + [""], rows)
    rows, means = [], {}
    for name, corner in found.items():
        static = bias.budget(targets, corner.scale, replica, reference, starts[name]["pullup"],
                             branches)["total"]
        charge = wake.charge(data, corner.scale)
        means[name] = static + charge / bias.CONVERSION
        rows.append([name, f"{static * 1e6:.2f}", f"{charge * 1e12:.2f}", f"{means[name] * 1e6:.2f}",
                     verdict(meets("current", means[name]))])
    out += table(f"Mean supply current from pd release to the ninth residue (9 us): static current, "
                 f"charge of the wake loop and copies over the {bias.WAKE_ON * 1e9:.0f} ns one-shot, "
                 f"mean, against 60 uA",
                 ["corner", "static uA", "wake pC", "mean uA", ""], rows)
    hot = means["ff_hot"]
    if hot > bias.FALLBACK:
        out.append(f"ff_hot draws {hot * 1e6:.1f} uA over a conversion, above 57 uA: the plan's fallback "
                   f"is the combined sample-and-hold and x2 stage with one amplifier (figure 5.26), "
                   f"after a design review")
    else:
        out.append(f"ff_hot draws {hot * 1e6:.1f} uA over a conversion, within the 57 uA that keeps "
                   f"the two-amplifier stage")

    # noise
    lsb = 2 * targets.full_scale / 2 ** targets.bits
    hold_tail = cells.tail_current(targets, "hold")
    rows = []
    for name, corner in found.items():
        switch = ota.ktc_noise(targets, corner.tables.temp, targets.unit * corner.cap_scale)
        amplifier, _ = ota.amplifier_noise(targets, levels, corner, hold_tail)
        total = (switch ** 2 + amplifier ** 2) ** 0.5
        rows.append([name, f"{switch * 1e3:.3f}", f"{amplifier * 1e3:.3f}", f"{total * 1e3:.3f}",
                     f"{total / lsb:.3f}", verdict(meets("noise_lsb", total / lsb))])
    out += table("Input-referred noise, mV rms: kT/C by equation 5.68, flip-around hold with C_SH = C, "
                 "amplifiers over their noise bandwidth (equations 5.83 and 5.88)",
                 ["corner", "kT/C", "amplifiers", "total", "LSB", "against 0.5 LSB"], rows)

    # settling
    rows, times = [], {}
    for name, corner in found.items():
        figures = ota.settling(targets, sizes, corner)
        times[name] = figures["total"]
        rows.append([name, f"{figures['beta']:.3f}", f"{figures['load'] * 1e12:.3f}",
                     f"{figures['gm'] * 1e6:.0f}", f"{figures['tau'] * 1e9:.1f}",
                     f"{figures['slewing'] * 1e9:.1f}", f"{figures['linear'] * 1e9:.1f}",
                     f"{figures['total'] * 1e9:.1f}", verdict(meets("settling", figures["total"]))])
    out += table("Settling of a 0.9 R step to 0.1 % (estimate), ns, against 330 ns",
                 ["corner", "beta", "C_L pF", "gm uS", "tau", "slewing", "linear", "total", ""], rows)
    corner, value = ota.slowest(times)
    out.append(f"slowest corner: {corner}, {value * 1e9:.1f} ns")

    # hold settling
    rows, times = [], {}
    for name, corner in found.items():
        figures = ota.hold_settling(targets, levels["hold"], corner, hold_tail)
        times[name] = figures["total"]
        cycles = [f"{figures[cycle][part] * 1e9:.1f}" for cycle in ("first", "inverted")
                  for part in ("slewing", "linear", "total")]
        rows.append([name, f"{figures['beta']:.3f}", f"{figures['load'] * 1e12:.3f}",
                     f"{figures['gm'] * 1e6:.1f}", f"{figures['tau'] * 1e9:.1f}"] + cycles
                    + [verdict(meets("hold_settling", figures["total"]))])
    out += table(f"Flip-around hold to 0.1 % of R (estimate), tail {hold_tail * 1e6:.2f} uA at tt: "
                 f"slewing, linear and total of the first cycle, then of the inversion cycle, ns, "
                 f"against 450 ns",
                 ["corner", "beta", "C_L pF", "gm uS", "tau", "slewing", "linear", "first",
                  "slewing", "linear", "inverted", ""], rows)
    corner, value = ota.slowest(times)
    out.append(f"slowest corner of the hold: {corner}, {value * 1e9:.1f} ns")

    # wake-up
    estimates = {name: wake.estimate(data, corner, targets) for name, corner in found.items()}
    out += wake_tables(estimates)

    # leakage
    for process in ("ff", "tt"):
        paths = bias.leakage_sum(levels, core, process)
        rows = [[path, f"{value * 1e9:.2f}"] for path, value in paths.items()]
        rows[-1].append(verdict(meets("leakage", paths["total"])) if process == "ff" else "")
        out += table(f"Power-down leakage at {process}, 27 C, nA (50 nA at ff)", ["path", "nA", ""],
                     [row + [""] * (3 - len(row)) for row in rows])
    return "\n".join(out)


def wake_tables(estimates):
    """The wake-up estimate in detail at tt and as times at every corner."""
    tt = estimates["tt"]
    loop = tt.loop
    out = [f"joined loop at tt: charges {loop.charges[0] * 1e15:.0f} and {loop.charges[1] * 1e15:.0f} fC "
           f"on {loop.capacitances[0] * 1e15:.0f} and {loop.capacitances[1] * 1e15:.0f} fF (NMOS and PMOS "
           f"gate nodes), start {loop.start * 1e9:.0f} ns, loop gain {loop.gain:.2f}, "
           f"tau {loop.tau * 1e9:.1f} ns"]
    rows = []
    for name, line in tt.lines.items():
        rows.append([name, f"{line.multiple}", f"{line.current * 1e6:.3f}", f"{line.during * 1e15:.0f}",
                     f"{line.after * 1e15:.0f}", f"{(line.after - line.reset) * 1e15:.0f}",
                     f"{line.swing:.3f}", f"{line.start * 1e9:.0f}", f"{tt.errors[name] * 1e3:.2f}",
                     f"{tt.kicks[name] * 1e3:.2f}", f"{tt.times[name] * 1e9:.0f}"])
    out += table("Wake-up at tt (estimate): multiple, line current uA, capacitance fF during the one-shot, "
                  "after it and after the OTA's reset, swing V, start ns, error at the one-shot's end and "
                  "kick of its end mV toward the rail, time to within 2 mV ns",
                  ["line", "M", "current", "C on", "C after", "C reset", "swing", "start", "error", "kick",
                   "time"], rows)
    names = list(tt.times)
    rows = [[name] + [f"{estimate.times[name] * 1e9:.0f}" for estimate in estimates.values()]
            for name in names]
    out += table("Time from pd release to within 2 mV of the level (estimate), ns",
                 ["line"] + list(estimates), rows)
    for corner, estimate in estimates.items():
        name, value = wake.slowest(estimate.times)
        out.append(f"slowest line at {corner}: {name}, {value * 1e9:.0f} ns")
    return out


# ============================================================================
# Sizes file
# ============================================================================

def resistor(ohm):
    """An rppd of the sizes file: width, length at the tt sheet resistance, value."""
    squares = ohm / bias.sheet_resistance("typ")
    return {"w": bias.RESISTOR_W, "l": round(squares * bias.RESISTOR_W, 2), "ohm": round(ohm, 1)}


def sizes_data(targets, levels, core, tt):
    """Everything the schematics and the wake estimate read, as the sizes file holds it."""
    constants = cap_ratio.model_constants("cap_typ")
    sink_gates = {level: ota.half_circuit(targets, levels[level], tt, getattr(targets, ota.LEVELS[level]),
                                          targets.vcm)["devices"]["sink"].cgg for level in levels}
    ota_levels = {}
    for level, sizes in levels.items():
        ota_levels[level] = {
            "tail": getattr(targets, ota.LEVELS[level]),
            "devices": {role: {"model": MODELS[sizes.kinds[role]], "w": sizes.widths[role],
                               "l": sizes.lengths[role], "ng": sizes.fingers[role]}
                        for role in sizes.widths}}
    sizes = levels["x2"]
    data = {
        "generated_by": "python3 -m furl.sizing; do not edit",
        "ota": {**ota_levels,
                "booster_tail": targets.booster_tail,
                "fold_node": targets.fold_node, "sink_margin": targets.sink_margin,
                "replica_currents": ota.REPLICA_CURRENTS,
                "replica_rppd": resistor(sizes.replica_resistance),
                "booster_reference": {"current": ota.SINK_CURRENT,
                                      "rppd": resistor(sizes.reference_resistance),
                                      "level": round(sizes.reference_level, 4)}},
        "bias": {"core_current": bias.CORE_CURRENT, "ratio": bias.RATIO,
                 "core_nmos": {"model": MODELS["nmos"], "w": core.nmos_width, "l": bias.CORE_LENGTH},
                 "core_pmos": {"model": MODELS["pmos"], "w": core.pmos_width, "l": bias.CORE_LENGTH},
                 "startup": {"pullup": {"model": MODELS["pmos"], "w": bias.STARTUP_PULLUP[0],
                                        "l": bias.STARTUP_PULLUP[1], "count": bias.STARTUP_CHAIN},
                             "switch": {"model": MODELS["pmos"], "w": bias.STARTUP_SWITCH[0],
                                        "l": bias.STARTUP_SWITCH[1]},
                             "clear": {"model": MODELS["nmos"], "w": bias.STARTUP_SWITCH[0],
                                       "l": bias.STARTUP_SWITCH[1]},
                             "sense": {"model": MODELS["nmos"], "w": core.nmos_width,
                                       "l": bias.CORE_LENGTH},
                             "injector": {"model": MODELS["nmos"], "w": bias.STARTUP_INJECTOR[0],
                                          "l": bias.STARTUP_INJECTOR[1],
                                          "count": bias.STARTUP_INJECTORS}},
                 "rppd": resistor(core.resistance),
                 "reference": bias.REFERENCE,
                 "wake": {"one_shot": bias.WAKE_ON, "multiples": dict(bias.WAKE_MULTIPLES)}},
        "cells": {"furl_ota": cells.ota_cell(sink_gates["x2"], constants),
                  "furl_ota_hold": cells.ota_cell(sink_gates["hold"], constants),
                  "furl_bias": cells.bias_cell(targets, levels, core, bias.WAKE_MULTIPLES, resistor)},
    }
    return data


def sizes_file(data, path=SIZES):
    path.write_text(json.dumps(data, indent=2) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furl.sizing",
                                     description="Size the OTA and its bias and print every budget.")
    parser.add_argument("--tables", type=Path, help="gm/ID table folder (default: committed tables)")
    parser.add_argument("--sizes", type=Path, default=SIZES)
    arguments = parser.parse_args(argv)
    targets = ota.Targets()
    try:
        found, core = corners(targets, arguments.tables)
        levels = {level: ota.size(targets, found["tt"].tables, level=level) for level in ota.LEVELS}
        for level in levels:
            cells.apply_units(targets, levels[level], level)
        data = sizes_data(targets, levels, core, found["tt"])
        print(report(targets, levels, found, core, data))
        sizes_file(data, arguments.sizes)
    except (SizingError, gmid.TableError, leakage.LeakageError, kit.KitError,
            cap_ratio.RatioError, ngspice.SimulationError) as error:
        print(f"sizing: FAILED {error}", file=sys.stderr)
        return 1
    print(f"\nwrote {arguments.sizes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
