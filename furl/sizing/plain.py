# ----------------------------------------------------------------------------
# plain.py    transistor-level OTA deck from the sizes file
# ----------------------------------------------------------------------------

# The same sizes as the sizing code, in a deck with an ideal tail current, ideal
# reference currents and an ideal common-mode loop, so that gain and settling
# can be set beside the sizing code's estimates.

import argparse
import json
import sys
import tempfile
from pathlib import Path

from furl import ngspice
from furl.sizing import ota, wake
from furl.sizing.devices import SizingError, Tables

ROOT      = Path(__file__).resolve().parents[2]
SIZES     = ROOT / "furl" / "sizing" / "sizes.json"
NEEDED    = ("input", "fold", "pcascode", "ncascode", "sink", "booster_input", "booster_load",
             "booster_tail", "replica")
GAIN_TOL  = 3.0      # dB
SETTLE_TOL = 0.20
STOP      = 600e-9
FAULT_LENGTH = 0.13
STEP_AT   = 50e-9


def load(path=SIZES):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizes file missing: {path}")
    try:
        data = json.loads(path.read_text())
        devices = data["ota"]["x2"]["devices"]
    except (ValueError, KeyError, TypeError) as error:
        raise SizingError(f"sizes file garbled: {path}: {error}") from error
    missing = [role for role in NEEDED if role not in devices]
    if missing:
        raise SizingError(f"sizes file {path} lacks {', '.join(missing)}")
    for role in NEEDED:
        entry = devices[role]
        if not isinstance(entry, dict) or not all(
                isinstance(entry.get(key), (int, float)) and entry[key] > 0 for key in ("w", "l")):
            raise SizingError(f"sizes file {path}: {role} has no positive w and l")
    try:
        wake.entries(data)
    except SizingError as error:
        raise SizingError(f"{path}: {error}") from error
    return data


def mos(name, drain, gate, source, bulk, entry):
    return (f"X{name} {drain} {gate} {source} {bulk} {entry['model']} w={entry['w']}u l={entry['l']}u "
            f"ng={entry.get('ng', 1)}")


def amplifier(data, targets, tail, reference):
    """The OTA with real boosters, ideal currents and an ideal common-mode loop."""
    devices = data["ota"]["x2"]["devices"]
    booster = targets.booster_tail
    lines = [
        "* supplies and references",
        f"Vdd vdd 0 {targets.vdd}",
        f"Vcm cm 0 {targets.vcm}",
        "* booster reference at the sizing code's tt level",
        f"Vref ref 0 {reference:.4f}",
        "* input pair and ideal tail",
        mos("min1", "f1", "inp", "tail", "0", devices["input"]),
        mos("min2", "f2", "inn", "tail", "0", devices["input"]),
        f"Itail tail 0 {tail}",
        "* folding sources on a diode of their own size",
        mos("mfd", "bf", "bf", "vdd", "vdd", devices["fold"]),
        f"Ifd bf 0 {tail}",
        mos("mfs1", "f1", "bf", "vdd", "vdd", devices["fold"]),
        mos("mfs2", "f2", "bf", "vdd", "vdd", devices["fold"]),
        "* PMOS cascodes on the tracking replica: rppd drop and a diode copy of the cascode",
        f"Rrep vdd rf {data['ota']['replica_rppd']['ohm']}",
        mos("mrep", "bc", "bc", "rf", "vdd", devices["replica"]),
        f"Irep bc 0 {data['ota']['replica_currents']['x2']}",
        f"Irep2 rf 0 {data['ota']['replica_currents']['hold']}",
        mos("mpc1", "o1", "bc", "f1", "vdd", devices["pcascode"]),
        mos("mpc2", "o2", "bc", "f2", "vdd", devices["pcascode"]),
        "* NMOS cascodes and sinks, the sink gates on an ideal common-mode loop",
        mos("mnc1", "o1", "g1", "s1", "0", devices["ncascode"]),
        mos("mnc2", "o2", "g2", "s2", "0", devices["ncascode"]),
        mos("msk1", "s1", "cmfb", "0", "0", devices["sink"]),
        mos("msk2", "s2", "cmfb", "0", "0", devices["sink"]),
        "Bcm cmfb 0 v=max(0, min(1.2, {vg0} + {kcm} * ((v(o1) + v(o2)) / 2 - v(cm))))",
        ".nodeset v(cmfb)=0.35 v(o1)=0.6 v(o2)=0.6",
    ]
    for side in ("1", "2"):
        lines += [
            f"* booster {side}: PMOS pair on s{side} and ref, NMOS mirror, output on g{side}",
            mos(f"mbt{side}", f"bs{side}", "bt", "vdd", "vdd", devices["booster_tail"]),
            mos(f"mba{side}", f"bd{side}", "ref", f"bs{side}", "vdd", devices["booster_input"]),
            mos(f"mbb{side}", f"g{side}", f"s{side}", f"bs{side}", "vdd", devices["booster_input"]),
            mos(f"mbl{side}", f"bd{side}", f"bd{side}", "0", "0", devices["booster_load"]),
            mos(f"mbm{side}", f"g{side}", f"bd{side}", "0", "0", devices["booster_load"]),
        ]
    lines += [mos("mbtd", "bt", "bt", "vdd", "vdd", devices["booster_tail"]), f"Ibt bt 0 {booster}"]
    return lines


# The ideal common-mode loop holds the output common mode with a gain of 100
# for the operating point. In the transient that gain rings against the folding
# node pole, so the loop is run there as the switched-capacitor one behaves: the
# sink gate keeps its operating-point level and follows the common mode by 0.5.
PARAMETERS = ".param vg0=0.35 kcm=100"


def gain_deck(data, targets, differential, reference):
    """Open-loop gain at a differential output level, held there by a DC loop."""
    half = differential / 2
    body = amplifier(data, targets, targets.tail_x2, reference) + [
        "* DC loop through inductors, the output level set by Vset",
        f"Vset1 o1x o1 {-half}",
        f"Vset2 o2x o2 {half}",
        "L1 o1x inp 1e9",
        "L2 o2x inn 1e9",
        "Cac1 drive inp 1",
        "Cac2 drivem inn 1",
        "Vac drive 0 dc 0 ac 0.5",
        "Eneg drivem 0 drive 0 -1",
        "Co1 o1 0 1p",
        "Co2 o2 0 1p",
        ".control",
        "op",
        "let out_diff = v(o1) - v(o2)",
        "print out_diff",
        "ac dec 2 10 100",
        "let gain = abs((v(o1) - v(o2)) / (v(inp) - v(inn)))",
        "let gain_db = db(gain[0])",
        "print gain_db",
        ".endc",
        ".end",
    ]
    return "\n".join([f"ota gain at {differential:+g} V", ngspice.header("tt", 27), PARAMETERS] + body)


def settle_deck(data, targets, step, reference):
    """The x2 network in its amplify phase: a bottom-plate step makes a 0.9 R output step."""
    unit = targets.unit
    input_wiring = targets.summing_wiring
    load = targets.load + unit + targets.cmfb_sense + targets.wiring
    drive = step / 4
    body = amplifier(data, targets, targets.tail_x2, reference) + [
        "* feedback capacitor, two sampling capacitors and C3 on each side",
        f"Cf1 inp o1 {unit}",
        f"Cf2 inn o2 {unit}",
        f"Cs1 inp b1 {2 * unit}",
        f"Cs2 inn b2 {2 * unit}",
        f"Cr1 inp cm {unit}",
        f"Cr2 inn cm {unit}",
        f"Cw1 inp 0 {input_wiring}",
        f"Cw2 inn 0 {input_wiring}",
        "Rb1 inp cm 1e10",
        "Rb2 inn cm 1e10",
        f"Vb1 b1 0 pwl(0 {targets.vcm} {STEP_AT} {targets.vcm} {STEP_AT + 1e-9} {targets.vcm - drive})",
        f"Vb2 b2 0 pwl(0 {targets.vcm} {STEP_AT} {targets.vcm} {STEP_AT + 1e-9} {targets.vcm + drive})",
        f"Cl1 o1 0 {load}",
        f"Cl2 o2 0 {load}",
        ".control",
        "op",
        "let level = v(cmfb)",
        "alterparam vg0 = $&level",
        "alterparam kcm = 0.5",
        "reset",
        f"tran 0.2n {STOP}",
        "let out_diff = v(o1) - v(o2)",
        "wrdata settle.txt out_diff",
        ".endc",
        ".end",
    ]
    return "\n".join([f"ota settling of a {step:g} V step", ngspice.header("tt", 27), PARAMETERS] + body)


def settling_time(path, band):
    """Time from the step until the output stays within band of its final value."""
    points = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if len(words) >= 2:
            points.append((float(words[0]), float(words[1])))
    if len(points) < 10:
        raise SizingError(f"{path}: no waveform")
    final = points[-1][1]
    start = [value for time, value in points if time < STEP_AT][-1]
    step = abs(final - start)
    if step <= 0:
        raise SizingError("the output did not move")
    last = STEP_AT
    for time, value in points:
        if time >= STEP_AT and abs(value - final) > band * step:
            last = time
    if last > STOP * 0.9:
        raise SizingError(f"the output has not settled by {STOP * 1e9:.0f} ns")
    return last - STEP_AT, step


def faulted(data):
    """The sizes with every cascode of the OTA at 0.13 um, as the planted fault sets them."""
    copy = json.loads(json.dumps(data))
    for role in ("pcascode", "ncascode"):
        copy["ota"]["x2"]["devices"][role]["l"] = FAULT_LENGTH
    return copy


def gains(folder, data, targets, reference):
    """Open-loop gain at -R/2, 0 and +R/2 at tt."""
    found = {}
    for name, level in (("-R/2", -targets.full_scale / 2), ("0", 0.0), ("+R/2", targets.full_scale / 2)):
        output = ngspice.run(gain_deck(data, targets, level, reference), Path(folder) / f"gain{len(found)}")
        found[name] = ngspice.figures(output, ("gain_db",))["gain_db"]
    return found


def simulate(folder, sizes=SIZES, targets=None):
    """Gain at -R/2, 0 and +R/2 and the settling time of a 0.9 R step, at tt."""
    targets = targets or ota.Targets()
    data = load(sizes)
    folder = Path(folder)
    reference = booster_reference(targets)
    found = gains(folder, data, targets, reference)
    fault = gains(folder / "fault", faulted(data), targets, reference)
    step = targets.step * targets.full_scale
    ngspice.run(settle_deck(data, targets, step, reference), folder / "settle")
    time, moved = settling_time(folder / "settle" / "settle.txt", targets.settle_band)
    return {"gains": found, "smallest": min(found.values()), "settling": time, "step": moved,
            "faulted": min(fault.values())}


def compare(estimate_db, estimate_settling, simulated):
    """The sizing code's figures against the plain deck, within 3 dB and 20 %."""
    misses = []
    if abs(simulated["smallest"] - estimate_db) > GAIN_TOL:
        misses.append(f"gain {simulated['smallest']:.1f} dB simulated against {estimate_db:.1f} dB")
    ratio = estimate_settling / simulated["settling"]
    if abs(ratio - 1) > SETTLE_TOL:
        misses.append(f"settling {simulated['settling'] * 1e9:.0f} ns simulated against "
                      f"{estimate_settling * 1e9:.0f} ns")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furl.sizing.plain",
                                     description="Plain-deck gain and settling at tt from the sizes file.")
    parser.add_argument("--sizes", type=Path, default=SIZES)
    arguments = parser.parse_args(argv)
    targets = ota.Targets()
    try:
        with tempfile.TemporaryDirectory(prefix="furl_plain_") as folder:
            figures = simulate(folder, arguments.sizes)
        estimate, settling = estimates(targets)
    except (SizingError, ngspice.SimulationError) as error:
        print(f"plain: FAILED {error}", file=sys.stderr)
        return 1
    for name, value in figures["gains"].items():
        print(f"gain at {name}: {value:.2f} dB")
    print(f"settling of a {figures['step']:.3f} V step to 0.1 %: {figures['settling'] * 1e9:.1f} ns")
    print(f"every cascode at {FAULT_LENGTH} um: smallest gain {figures['faulted']:.2f} dB")
    print(f"sizing code at tt: smallest gain {estimate:.2f} dB, settling {settling * 1e9:.1f} ns")
    misses = compare(estimate, settling, figures)
    for miss in misses:
        print(f"plain: MISSED {miss}", file=sys.stderr)
    return 1 if misses else 0


def tt_corner():
    tables = Tables("tt")
    return ota.Corner("tt", tables, 1.0, 1.0, 1.0, 1.0)


def booster_reference(targets):
    """The sink drain level that the bias sets at tt."""
    corner = tt_corner()
    sizes = ota.size(targets, corner.tables)
    return ota.sink_drain(targets, sizes, corner, ota.branch_currents(targets, targets.tail_x2))


def estimates(targets):
    """The sizing code's smallest gain and settling time at tt."""
    corner = tt_corner()
    sizes = ota.size(targets, corner.tables)
    return (ota.gains(targets, sizes, corner, targets.tail_x2)["smallest"],
            ota.settling(targets, sizes, corner)["total"])


if __name__ == "__main__":
    sys.exit(main())
