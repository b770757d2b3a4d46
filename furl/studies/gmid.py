# ----------------------------------------------------------------------------
# gmid.py    gm/ID tables of the kit's low-voltage MOS devices
# ----------------------------------------------------------------------------

import argparse
import bisect
import math
import re
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from furl import kit, ngspice

ROOT     = Path(__file__).resolve().parents[2]
TABLES   = ROOT / "furl" / "sizing" / "tables"
LIBRARY  = "cornerMOSlv.lib"
COMMAND  = "python3 -m furl.studies.gmid"
WORKERS  = 2

DEVICES = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
}
CORNERS = {
    "tt":       ("tt",  27),
    "ss_cold":  ("ss", -40),
    "ss_hot":   ("ss",  85),
    "ff_cold":  ("ff", -40),
    "ff_hot":   ("ff",  85),
    "sf":       ("sf",  27),
    "fs":       ("fs",  27),
}

# ============================================================================
# Sweep
# ============================================================================

WIDTH      = 10.0
VDD        = 1.2
LENGTHS    = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0)
DRAINS     = (0.15, 0.2, 0.3, 0.4, 0.5, 0.6)
BODIES     = (0.0, 0.2, 0.4, 0.6, 0.8)
GATE_STOP  = 1.2
GATE_STEP  = 0.005
GRID       = tuple(4.0 + 0.5 * step for step in range(83))
BODY_VDS   = 0.3
BODY_GM_ID = 15.0

PARAMETERS   = ("ids", "gm", "gds", "vgs", "vds", "vsb", "vth", "vdss", "cgg", "cgd", "cgsol", "cgdol")
COLUMNS      = ("corner", "l", "vds", "gm_id", "id_w", "gm_gds", "vgs", "vth", "vdsat", "cgg_w", "cgd_w")
REQUIRED     = ("corner", "l", "vds", "gm_id", "id_w", "gm_gds", "vgs", "vth", "cgg_w")
QUANTITIES   = COLUMNS[4:]
POWER_LAW    = ("id_w", "gm_gds", "cgg_w", "cgd_w")
BODY_COLUMNS = ("corner", "l", "vsb", "vth")

# Digits are cut to what sizing needs, to keep each table under 1 MB.
FORMATS = {
    "id_w":   ".4g",
    "gm_gds": ".3g",
    "vgs":    ".4f",
    "vth":    ".4f",
    "vdsat":  ".3f",
    "cgg_w":  ".3g",
    "cgd_w":  ".3g",
}

# A bias read back from the model must match the one applied, to catch a
# source or terminal written the wrong way round.
BIAS_TOLERANCE = 1e-6

# ============================================================================
# Direct check
# ============================================================================

CHECK_POINTS = (
    ("nmos", "tt", 0.5, 0.3, 20.0),
    ("pmos", "tt", 0.5, 0.3, 20.0),
)
CHECK_TOLERANCE = 0.03
GATE_DELTA      = 0.001
DRAIN_DELTA     = 0.01


class TableError(ValueError):
    pass


# ============================================================================
# Corners and kit sections
# ============================================================================

def corner_of(corner):
    if corner not in CORNERS:
        raise TableError(f"unknown corner '{corner}', known: {', '.join(CORNERS)}")
    return CORNERS[corner]


def device_of(device):
    if device not in DEVICES:
        raise TableError(f"unknown device '{device}', known: {', '.join(DEVICES)}")
    return DEVICES[device]


def sections(library=None):
    """The .LIB section names of the kit's MOS corner library, in lower case."""
    path = Path(library) if library else kit.model_file(LIBRARY)
    if not path.is_file():
        raise TableError(f"corner library missing: {path}")
    found = re.findall(r"^\s*\.lib\s+(\S+)\s*$", path.read_text(errors="replace"), re.I | re.M)
    return {name.lower() for name in found}


def section(process, library=None):
    """The kit section of a process, which must exist in the corner library."""
    name = f"mos_{process}"
    if name not in sections(library):
        raise TableError(f"process '{process}' has no section {name} in "
                         f"{Path(library) if library else LIBRARY}")
    return name


# ============================================================================
# Decks
# ============================================================================

def polarity(device):
    return 1 if device_of(device) == DEVICES["nmos"] else -1


def instance(device):
    return f"n.xm1.n{device_of(device)}"


def sweep_deck(device, corner, length):
    """One device with source-referenced sources, swept over Vgs for each Vds and Vsb."""
    process, temp = corner_of(corner)
    section(process)
    sign = polarity(device)
    bulk = 0 if sign > 0 else VDD
    vectors = " ".join(f"@{instance(device)}[{name}]" for name in PARAMETERS)
    sweep = f"dc vg 0 {sign * GATE_STOP:g} {sign * GATE_STEP:g}"
    lines = [
        f"* gm/ID sweep of {device_of(device)}, L = {length:g} um, {corner}",
        ngspice.header(process, temp, VDD),
        f"vb b 0 {bulk:g}",
        "vs s b 0",
        "vg g s 0",
        f"vd d s {sign * DRAINS[0]:g}",
        f"xm1 d g s b {device_of(device)} w={WIDTH:g}u l={length:g}u",
        ".control",
        f"save {vectors}",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, drain in enumerate(DRAINS):
        lines += [f"alter vd dc = {sign * drain:g}", sweep, f"wrdata drain_{index}.txt {vectors}"]
    lines.append(f"alter vd dc = {sign * BODY_VDS:g}")
    for index, body in enumerate(BODIES):
        lines += [f"alter vs dc = {sign * body:g}", sweep, f"wrdata body_{index}.txt {vectors}"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_sweep(path):
    """Rows of a wrdata file as dicts of the model's parameters."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"sweep output missing: {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    expected = [re.compile(rf"@n\.\S+\[{name}\]$") for name in PARAMETERS]
    if len(names) != len(PARAMETERS) + 1 or not all(pattern.match(name)
                                                     for pattern, name in zip(expected, names[1:])):
        raise ngspice.SimulationError(f"{path}: unexpected columns {names}")
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        entries = line.split()
        if len(entries) != len(names):
            raise ngspice.SimulationError(f"{path}:{line_number}: {len(entries)} fields, expected {len(names)}")
        try:
            values = [float(entry) for entry in entries]
        except ValueError as error:
            raise ngspice.SimulationError(f"{path}:{line_number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise ngspice.SimulationError(f"{path}:{line_number}: value not finite")
        rows.append(dict(zip(PARAMETERS, values[1:])))
    steps = round(GATE_STOP / GATE_STEP) + 1
    if len(rows) != steps:
        raise ngspice.SimulationError(f"{path}: {len(rows)} sweep points, expected {steps}")
    return rows


def point(row, vds, vsb):
    """Table quantities of one operating point, after checking the bias the model saw."""
    if abs(row["vds"] - vds) > BIAS_TOLERANCE or abs(row["vsb"] - vsb) > BIAS_TOLERANCE:
        raise ngspice.SimulationError(f"model saw Vds = {row['vds']:g} V, Vsb = {row['vsb']:g} V, "
                                      f"applied {vds:g} V and {vsb:g} V")
    if row["ids"] <= 0 or row["gm"] <= 0 or row["gds"] <= 0:
        return None
    return {
        "gm_id":  row["gm"] / row["ids"],
        "id_w":   row["ids"] / WIDTH,
        "gm_gds": row["gm"] / row["gds"],
        "vgs":    row["vgs"],
        "vth":    row["vth"],
        "vdsat":  row["vdss"],
        "cgg_w":  (row["cgg"] + row["cgsol"] + row["cgdol"]) / WIDTH,
        "cgd_w":  (row["cgd"] + row["cgdol"]) / WIDTH,
    }


# ============================================================================
# Resampling
# ============================================================================

def branch(curve):
    """The part of a rising-Vgs curve from its gm/ID peak up to the first rise of gm/ID."""
    if not curve:
        raise TableError("empty curve")
    for entry in curve:
        if not all(math.isfinite(value) for value in entry.values()):
            raise TableError(f"curve holds a value that is not finite: {entry}")
    peak = max(range(len(curve)), key=lambda index: curve[index]["gm_id"])
    kept = [curve[peak]]
    for entry in curve[peak + 1:]:
        if entry["gm_id"] >= kept[-1]["gm_id"]:
            break
        kept.append(entry)
    return kept


def resample(curve, grid=GRID):
    """Rows of the curve at every grid gm/ID it spans, interpolated linearly in gm/ID."""
    kept = branch(curve)
    if len(kept) < 2:
        raise TableError("curve has no falling branch of gm/ID")
    falling = [-entry["gm_id"] for entry in kept]
    rows = []
    for value in grid:
        if not (kept[-1]["gm_id"] <= value <= kept[0]["gm_id"]):
            continue
        index = bisect.bisect_left(falling, -value)
        if index == 0:
            rows.append(dict(kept[0], gm_id=value))
            continue
        upper, lower = kept[index - 1], kept[index]
        share = (upper["gm_id"] - value) / (upper["gm_id"] - lower["gm_id"])
        row = {name: upper[name] + share * (lower[name] - upper[name]) for name in upper}
        row["gm_id"] = value
        rows.append(row)
    return rows


def at_gm_id(curve, value):
    """The curve's quantities at one gm/ID on its falling branch."""
    rows = resample(curve, (value,))
    if not rows:
        peak = branch(curve)[0]["gm_id"]
        raise TableError(f"curve does not reach gm/ID = {value:g} 1/V (peak {peak:.3g} 1/V)")
    return rows[0]


# ============================================================================
# Generation
# ============================================================================

def conducting(points):
    """The points above the last one without positive ids, gm and gds."""
    start = max((index + 1 for index, entry in enumerate(points) if entry is None), default=0)
    return points[start:]


def sweep(device, corner, length, folder):
    """Table rows and threshold rows of one device, corner and length."""
    ngspice.run(sweep_deck(device, corner, length), folder)
    rows, notes = [], []
    for index, drain in enumerate(DRAINS):
        curve = conducting([point(row, drain, 0.0) for row in read_sweep(Path(folder) / f"drain_{index}.txt")])
        kept = branch(curve)
        if kept[-1] is not curve[-1]:
            notes.append(f"{device} {corner} L={length:g} Vds={drain:g}: gm/ID rises again at "
                         f"Vgs = {kept[-1]['vgs']:.3f} V, curve cut at {kept[-1]['gm_id']:.2f} 1/V")
        for row in resample(curve):
            rows.append(dict(row, corner=corner, l=length, vds=drain))
    thresholds = []
    for index, body in enumerate(BODIES):
        curve = conducting([point(row, BODY_VDS, body) for row in read_sweep(Path(folder) / f"body_{index}.txt")])
        thresholds.append({"corner": corner, "l": length, "vsb": body,
                           "vth": at_gm_id(curve, BODY_GM_ID)["vth"]})
    return rows, thresholds, notes


def header_lines(device, kind):
    quantity = ("gm/ID table" if kind == "gmid" else
                f"threshold against |Vsb| at |Vds| = {BODY_VDS:g} V and gm/ID = {BODY_GM_ID:g} 1/V")
    bulk = "source and bulk at 0 V" if device == "nmos" else f"source and bulk at {VDD:g} V, magnitudes"
    lines = [
        f"# Generated by {COMMAND}, do not edit.",
        f"# {quantity}",
        f"# device   {device} {device_of(device)}",
        f"# kit      {kit.KIT} {LIBRARY} mos_<process>",
        f"# width    {WIDTH:g} um, {bulk}",
        "# corners  " + " ".join(f"{name}={process}/{temp:g}C" for name, (process, temp) in CORNERS.items()),
        "# lengths  " + " ".join(f"{length:g}" for length in LENGTHS) + " um",
    ]
    if kind == "gmid":
        lines += [
            "# vds      " + " ".join(f"{drain:g}" for drain in DRAINS) + " V",
            f"# sweep    |Vgs| 0 to {GATE_STOP:g} V in {GATE_STEP * 1e3:g} mV steps, resampled at gm/ID "
            f"{GRID[0]:g} to {GRID[-1]:g} 1/V in {GRID[1] - GRID[0]:g} steps",
            "# units    l um, vds V, gm_id 1/V, id_w A/um, gm_gds V/V, vgs vth vdsat V, cgg_w cgd_w F/um",
            "# models   vth and vdsat are the PSP outputs vth and vdss, cgg_w and cgd_w include overlap",
            "# vov      left out, the loader forms it as vgs - vth",
        ]
    else:
        lines += [
            "# vsb      " + " ".join(f"{body:g}" for body in BODIES) + " V",
            "# units    l um, vsb V, vth V",
        ]
    return lines


def number(value, style):
    return re.sub(r"e([+-])0(\d)", r"e\1\2", format(value, style))


def write(device, rows, thresholds, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = header_lines(device, "gmid") + [",".join(COLUMNS)]
    for row in rows:
        table.append(",".join([row["corner"], f"{row['l']:g}", f"{row['vds']:g}", f"{row['gm_id']:g}"]
                              + [number(row[name], FORMATS[name]) for name in QUANTITIES]))
    (folder / f"gmid_{device}.csv").write_text("\n".join(table) + "\n")
    body = header_lines(device, "vth") + [",".join(BODY_COLUMNS)]
    for row in thresholds:
        body.append(f"{row['corner']},{row['l']:g},{row['vsb']:g},{number(row['vth'], FORMATS['vth'])}")
    (folder / f"vth_{device}.csv").write_text("\n".join(body) + "\n")


def generate(folder=TABLES, workers=WORKERS):
    """Every table, runs spread over the workers, each in a temp folder of its own."""
    jobs = [(device, corner, length) for device in DEVICES for corner in CORNERS for length in LENGTHS]
    with tempfile.TemporaryDirectory(prefix="furl_gmid_") as scratch:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            runs = [pool.submit(sweep, device, corner, length,
                                Path(scratch) / f"{device}_{corner}_{length:g}")
                    for device, corner, length in jobs]
            results = [run.result() for run in runs]
    notes = []
    for device in DEVICES:
        rows, thresholds = [], []
        for job, (table, body, cut) in zip(jobs, results):
            if job[0] == device:
                rows += table
                thresholds += body
                notes += cut
        write(device, rows, thresholds, folder)
    return notes


# ============================================================================
# Loading
# ============================================================================

def fields(path, columns, required):
    """The header comments and the rows of a table file, strictly parsed."""
    if not path.is_file():
        raise TableError(f"table missing: {path} (made by {COMMAND})")
    comments, header, rows = [], None, []
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            comments.append(line)
            continue
        if not line.strip():
            raise TableError(f"{path}:{line_number}: blank line")
        cells = line.split(",")
        if header is None:
            header = cells
            unknown = [name for name in header if name not in columns]
            missing = [name for name in required if name not in header]
            if unknown or missing or len(set(header)) != len(header) or header[0] != "corner":
                raise TableError(f"{path}:{line_number}: header {line!r} does not match {','.join(columns)}")
            continue
        if len(cells) != len(header):
            raise TableError(f"{path}:{line_number}: {len(cells)} columns, expected {len(header)}")
        row = {"corner": cells[0]}
        for name, text in zip(header[1:], cells[1:]):
            try:
                row[name] = float(text)
            except ValueError as error:
                raise TableError(f"{path}:{line_number}: {name} is not a number: {text!r}") from error
            if not math.isfinite(row[name]):
                raise TableError(f"{path}:{line_number}: {name} is not finite: {text!r}")
        rows.append(row)
    if header is None:
        raise TableError(f"{path}: no header line")
    return comments, header, rows


def table_paths(device, folder=None):
    folder = Path(folder) if folder else TABLES
    return folder / f"gmid_{device}.csv", folder / f"vth_{device}.csv"


def load(device, corner, folder=None):
    """The tables of one device and corner, read from folder (the committed tables by default)."""
    device_of(device)
    corner_of(corner)
    gmid_path, vth_path = table_paths(device, folder)
    _, header, rows = fields(gmid_path, COLUMNS, REQUIRED)
    _, _, body_rows = fields(vth_path, BODY_COLUMNS, BODY_COLUMNS)
    held = sorted({row["corner"] for row in rows})
    rows = [row for row in rows if row["corner"] == corner]
    body_rows = [row for row in body_rows if row["corner"] == corner]
    if not rows:
        raise TableError(f"corner '{corner}' is not in {gmid_path} (holds {', '.join(held)})")
    if not body_rows:
        raise TableError(f"corner '{corner}' is not in {vth_path}")
    names = [name for name in header if name in QUANTITIES]
    return Table(device, corner, rows, body_rows, names, gmid_path, vth_path)


def weights(values, value, log=False):
    """(index, weight) pairs of linear interpolation in a sorted tuple, zero weights left out."""
    scale = math.log if log else float
    for index, entry in enumerate(values):
        if math.isclose(value, entry, rel_tol=1e-9, abs_tol=1e-12):
            return [(index, 1.0)]
    index = bisect.bisect_left(values, value)
    share = (scale(value) - scale(values[index - 1])) / (scale(values[index]) - scale(values[index - 1]))
    return [(index - 1, 1.0 - share), (index, share)]


class Curve:
    """One resampled curve: quantities on an ascending gm/ID grid."""

    def __init__(self, rows, names, where):
        rows = sorted(rows, key=lambda row: row["gm_id"])
        self.gm_id = tuple(row["gm_id"] for row in rows)
        steps = [upper - lower for lower, upper in zip(self.gm_id, self.gm_id[1:])]
        if steps and (min(steps) <= 0 or not math.isclose(min(steps), max(steps), rel_tol=1e-6)):
            raise TableError(f"{where}: gm/ID steps are not even, a row is missing or repeated")
        self.columns = {name: tuple(row[name] for row in rows) for name in names}
        for name in POWER_LAW:
            if name in self.columns and min(self.columns[name]) <= 0:
                raise TableError(f"{where}: {name} holds a value that is not positive")

    def value(self, gm_id):
        return {name: sum(weight * column[index] for index, weight in weights(self.gm_id, gm_id))
                for name, column in self.columns.items()}


class Table:
    """gm/ID and threshold tables of one device at one corner."""

    def __init__(self, device, corner, rows, body_rows, names, path, body_path):
        self.device, self.corner, self.names = device, corner, tuple(names)
        self.path, self.body_path = path, body_path
        self.lengths = tuple(sorted({row["l"] for row in rows}))
        self.drains = tuple(sorted({row["vds"] for row in rows}))
        self.curves = {}
        for length in self.lengths:
            for drain in self.drains:
                where = f"{path}: {corner} L = {length:g} um, Vds = {drain:g} V"
                cell = [row for row in rows if row["l"] == length and row["vds"] == drain]
                if not cell:
                    raise TableError(f"{where}: no rows")
                self.curves[length, drain] = Curve(cell, self.names, where)
        self.bodies = tuple(sorted({row["vsb"] for row in body_rows}))
        if tuple(sorted({row["l"] for row in body_rows})) != self.lengths:
            raise TableError(f"{body_path}: {corner} lengths differ from those of {path}")
        self.thresholds = {}
        for length in self.lengths:
            for body in self.bodies:
                found = [row["vth"] for row in body_rows if row["l"] == length and row["vsb"] == body]
                if len(found) != 1:
                    raise TableError(f"{body_path}: {corner} L = {length:g} um, Vsb = {body:g} V "
                                     f"has {len(found)} rows, expected one")
                self.thresholds[length, body] = found[0]
        if not self.bodies or self.bodies[0] != 0:
            raise TableError(f"{body_path}: {corner} has no row at Vsb = 0")

    def _span(self, name, values, value, unit):
        if not math.isfinite(value) or not (values[0] * (1 - 1e-9) <= value <= values[-1] * (1 + 1e-9)):
            raise TableError(f"{self.device} {self.corner}: {name} = {value:g} {unit} is outside the "
                             f"table's {values[0]:g} to {values[-1]:g} {unit}")

    def _cells(self, length, vds):
        """Table lengths around L, each with its weight and the table Vds values around Vds."""
        self._span("L", self.lengths, length, "um")
        self._span("Vds", self.drains, vds, "V")
        across = [(self.drains[index], weight) for index, weight in weights(self.drains, vds)]
        return [(self.lengths[index], weight, across) for index, weight in weights(self.lengths, length, log=True)]

    def _curves(self, length, vds):
        return [self.curves[cell_length, drain] for cell_length, _, across in self._cells(length, vds)
                for drain, _ in across]

    def limit(self, length, vds):
        """The largest gm/ID held at L and Vds, the least of the curves interpolated there."""
        return min(curve.gm_id[-1] for curve in self._curves(length, vds))

    def floor(self, length, vds):
        return max(curve.gm_id[0] for curve in self._curves(length, vds))

    def at(self, length, vds, gm_id):
        """Quantities at L, Vds and gm/ID.

        Every quantity is linear in gm/ID and in Vds. Across L, the currents,
        gains and capacitances follow a power law in L and the voltages are
        linear in log L.
        """
        where = f"{self.device} {self.corner} at L = {length:g} um, Vds = {vds:g} V"
        highest, lowest = self.limit(length, vds), self.floor(length, vds)
        if not math.isfinite(gm_id) or gm_id > highest * (1 + 1e-9):
            raise TableError(f"{where}: gm/ID = {gm_id:g} 1/V is above the weak-inversion limit "
                             f"{highest:g} 1/V")
        if gm_id < lowest * (1 - 1e-9):
            raise TableError(f"{where}: gm/ID = {gm_id:g} 1/V is below the grid's {lowest:g} 1/V")
        result = dict.fromkeys(self.names, 0.0)
        for cell_length, along, across in self._cells(length, vds):
            values = dict.fromkeys(self.names, 0.0)
            for drain, weight in across:
                for name, value in self.curves[cell_length, drain].value(gm_id).items():
                    values[name] += weight * value
            for name, value in values.items():
                result[name] += along * (math.log(value) if name in POWER_LAW else value)
        for name in POWER_LAW:
            if name in result:
                result[name] = math.exp(result[name])
        result["vov"] = result["vgs"] - result["vth"]
        return result

    def vth_shift(self, length, vsb):
        """Threshold at |Vsb| less the threshold at Vsb = 0, in V."""
        self._span("L", self.lengths, length, "um")
        if not math.isfinite(vsb) or not (0 <= vsb <= self.bodies[-1] * (1 + 1e-9)):
            raise TableError(f"{self.device} {self.corner}: Vsb = {vsb:g} V is outside the table's "
                             f"0 to {self.bodies[-1]:g} V")
        shift = 0.0
        for first, along in weights(self.lengths, length, log=True):
            cell_length = self.lengths[first]
            vth = sum(weight * self.thresholds[cell_length, self.bodies[index]]
                      for index, weight in weights(self.bodies, vsb))
            shift += along * (vth - self.thresholds[cell_length, 0.0])
        return shift


# ============================================================================
# Direct operating point
# ============================================================================

def direct(device, corner, length, vds, vgs, folder):
    """Drain current, gm and gds of one device from finite steps of its terminal current."""
    process, temp = corner_of(corner)
    section(process)
    sign = polarity(device)
    rail = 0 if sign > 0 else VDD

    def level(magnitude):
        return rail + sign * magnitude

    steps = [("nominal", vgs, vds), ("gate_up", vgs + GATE_DELTA, vds), ("gate_down", vgs - GATE_DELTA, vds),
             ("drain_up", vgs, vds + DRAIN_DELTA), ("drain_down", vgs, vds - DRAIN_DELTA)]
    lines = [
        f"* direct operating point of {device_of(device)}, L = {length:g} um, {corner}",
        ngspice.header(process, temp, VDD),
        f"vrail rail 0 {rail:g}",
        f"vg gate 0 {level(vgs):.6f}",
        f"vd drain 0 {level(vds):.6f}",
        f"xm1 drain gate rail rail {device_of(device)} w={WIDTH:g}u l={length:g}u",
        ".control",
        "set numdgt=12",
    ]
    for name, gate, drain in steps:
        lines += [f"alter vg dc = {level(gate):.6f}", f"alter vd dc = {level(drain):.6f}", "op",
                  f"let id_{name} = {-sign}*i(vd)", f"print id_{name}"]
    deck = "\n".join(lines + [".endc", ".end", ""])
    names = tuple(f"id_{name}" for name, _, _ in steps)
    currents = ngspice.figures(ngspice.run(deck, folder), names)
    if currents["id_nominal"] <= 0:
        raise ngspice.SimulationError(f"{device} drain current {currents['id_nominal']:g} A is not positive")
    gm = (currents["id_gate_up"] - currents["id_gate_down"]) / (2 * GATE_DELTA)
    gds = (currents["id_drain_up"] - currents["id_drain_down"]) / (2 * DRAIN_DELTA)
    return {"id_w": currents["id_nominal"] / WIDTH, "gm_id": gm / currents["id_nominal"], "gm_gds": gm / gds}


def compare(device, corner, length, vds, gm_id, folder, tables=None):
    """Table Vgs, and (table, direct, relative error) of each figure at that Vgs."""
    table = load(device, corner, tables).at(length, vds, gm_id)
    found = direct(device, corner, length, vds, table["vgs"], folder)
    expected = {"id_w": table["id_w"], "gm_id": gm_id, "gm_gds": table["gm_gds"]}
    return table["vgs"], {name: (expected[name], found[name], found[name] / expected[name] - 1)
                          for name in expected}


def agrees(figures, tolerance=CHECK_TOLERANCE):
    return all(abs(error) <= tolerance for _, _, error in figures.values())


# ============================================================================
# Summary
# ============================================================================

SUMMARY_LENGTHS = (0.5, 2.0)
SUMMARY_VDS     = 0.3
SUMMARY_GM_ID   = 20.0


def summary(folder=None):
    """Rows of vth, gm/ID limit, id_w and gm/gds per corner, device and L."""
    rows = []
    for corner in CORNERS:
        for device in DEVICES:
            table = load(device, corner, folder)
            for length in SUMMARY_LENGTHS:
                figures = table.at(length, SUMMARY_VDS, SUMMARY_GM_ID)
                rows.append({"corner": corner, "device": device, "l": length, "vth": figures["vth"],
                             "limit": table.limit(length, SUMMARY_VDS), "id_w": figures["id_w"],
                             "gm_gds": figures["gm_gds"]})
    return rows


def print_summary(folder=None):
    print(f"|Vds| = {SUMMARY_VDS:g} V, id_w and gm/gds at gm/ID = {SUMMARY_GM_ID:g} 1/V")
    print(f"{'corner':<9}{'device':<8}{'L um':>6}{'vth V':>8}{'limit 1/V':>11}{'id_w uA/um':>12}"
          f"{'gm/gds':>8}")
    capped = False
    for row in summary(folder):
        capped = capped or row["limit"] >= GRID[-1]
        limit = f">={GRID[-1]:g}" if row["limit"] >= GRID[-1] else f"{row['limit']:.1f}"
        print(f"{row['corner']:<9}{row['device']:<8}{row['l']:>6g}{row['vth']:>8.3f}{limit:>11}"
              f"{row['id_w'] * 1e6:>12.3f}{row['gm_gds']:>8.1f}")
    print(f"vth at gm/ID = {SUMMARY_GM_ID:g} 1/V" + (f", limits of >={GRID[-1]:g} 1/V end at the grid"
                                                    if capped else ""))


# ============================================================================
# Command line
# ============================================================================

def check(folder=None):
    passed = True
    with tempfile.TemporaryDirectory(prefix="furl_gmid_") as scratch:
        for device, corner, length, vds, gm_id in CHECK_POINTS:
            vgs, figures = compare(device, corner, length, vds, gm_id, Path(scratch) / f"{device}_{corner}",
                                   folder)
            print(f"{device} {corner} L = {length:g} um, Vds = {vds:g} V, gm/ID = {gm_id:g} 1/V, "
                  f"Vgs = {vgs:.4f} V")
            for name, (expected, found, error) in figures.items():
                print(f"    {name:<8}table {expected:11.4g}   direct {found:11.4g}   {error * 100:+7.2f} %")
            passed = passed and agrees(figures)
    print("agree" if passed else f"disagree beyond {CHECK_TOLERANCE * 100:g} %")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_lv_nmos and sg13_lv_pmos")
    parser.add_argument("--out", type=Path, default=TABLES, help="table folder")
    parser.add_argument("--check", action="store_true", help="compare tables with a direct operating point")
    parser.add_argument("--summary", action="store_true", help="print the summary figures")
    options = parser.parse_args(argv)

    if options.check:
        return 0 if check(options.out) else 1
    if options.summary:
        print_summary(options.out)
        return 0
    start = time.monotonic()
    notes = generate(options.out)
    for note in notes:
        print(note)
    for path in sorted(options.out.glob("*.csv")):
        print(f"{path.name:<16}{path.stat().st_size / 1024:8.1f} kB")
    print(f"generated in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
