# ----------------------------------------------------------------------------
# structure.py    guard rings, dummies and centroids of built cells
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from furl import kit
from furl.checks import run_cases
from furl.layout import route

ROOT       = Path(__file__).resolve().parents[2]
CASES      = ROOT / "tests" / "cases"
GDS        = ROOT / "build" / "gds"
GRID_NM    = round(route.GRID * 1000, 3)
SIZE_TOL   = 0.01
KINDS      = {"nmos": "NMOS", "pmos": "PMOS"}
UNIT_KIND  = "cmim"
RING_KINDS = ("p", "n")
METALS     = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS       = ("Via1", "Via2", "Via3", "Via4", "TopVia1")


class StructureError(RuntimeError):
    pass


class Centred:
    """Position of a found device: the centre of its box."""

    @property
    def x(self):
        return self.box.center().x

    @property
    def y(self):
        return self.box.center().y


@dataclass(frozen=True)
class Transistor(Centred):
    kind: str
    gate: str
    source: str
    drain: str
    width: float
    length: float
    box: kdb.DBox
    active: kdb.DBox

    @property
    def dummy(self):
        return self.gate == self.source == self.drain

    def same_size(self, other):
        return (self.kind == other.kind
                and abs(self.width - other.width) <= SIZE_TOL * other.width
                and abs(self.length - other.length) <= SIZE_TOL * other.length)

    def label(self):
        return f"{self.kind.upper()} {self.width:g}/{self.length:g} um at ({self.x:.3f}, {self.y:.3f})"


@dataclass(frozen=True)
class Unit(Centred):
    top: str
    bottom: str
    box: kdb.DBox
    rectangle: bool = True
    kind: str = UNIT_KIND

    @property
    def active(self):
        return self.box

    @property
    def shorted(self):
        return self.top == self.bottom

    @property
    def size(self):
        return round(self.box.width() * 1000), round(self.box.height() * 1000), self.rectangle

    def label(self):
        return (f"{self.kind} {self.box.width():g} x {self.box.height():g} um "
                f"at ({self.x:.3f}, {self.y:.3f})")


# ============================================================================
# Inputs
# ============================================================================

def load_case(path):
    path = Path(path)
    if not path.is_file():
        raise StructureError(f"case file missing: {path}")
    try:
        case = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise StructureError(f"case file garbled: {path}: {error}") from error
    if not isinstance(case, dict) or not isinstance(case.get("cell"), str):
        raise StructureError(f"case file {path} names no cell")
    structure = case.get("structure")
    if not isinstance(structure, dict):
        raise StructureError(f"case file {path} has no structure section")
    array = structure.get("array")
    if array is not None and (not isinstance(array, dict)
                              or not isinstance(array.get("dummy_net"), str)
                              or not array["dummy_net"] or array.get("ring") not in RING_KINDS):
        raise StructureError(f"case file {path}: structure array must name a dummy net and "
                             f"a ring of p or n")

    # an array case needs no transistor rings
    rings = structure.get("rings")
    if array is not None and rings is None:
        rings = {}
    elif not isinstance(rings, dict) or not rings:
        raise StructureError(f"case file {path}: structure names no guard rings")
    for kind, ring in rings.items():
        if kind not in KINDS or ring not in RING_KINDS:
            raise StructureError(f"case file {path}: ring entry {kind}: {ring} is not "
                                 f"nmos or pmos with p or n")
    matched = structure.get("matched", [])
    if not isinstance(matched, list) or not all(net_list(group) for group in matched):
        raise StructureError(f"case file {path}: structure matched must be a list of net lists")
    groups = structure.get("centroid", [])
    if not isinstance(groups, list) or not all(
            net_list(group) or isinstance(group, dict) for group in groups):
        raise StructureError(f"case file {path}: structure centroid must be a list of net lists")
    for group in groups:
        if isinstance(group, dict):
            if set(group) != {"gate", "halves"} or not isinstance(group["gate"], str) \
                    or not net_list(group["halves"]):
                raise StructureError(f"case file {path}: centroid group {group} must give a gate "
                                     f"net and the halves' diffusion nets")
        halves = group["halves"] if isinstance(group, dict) else group
        if len(halves) != 2:
            raise StructureError(f"case file {path}: centroid group {group} does not have two halves")
    return case


def net_list(group):
    return isinstance(group, list) and bool(group) and all(isinstance(net, str) for net in group)


def read_layout(path, cell):
    path = Path(path)
    if not path.is_file():
        raise StructureError(f"layout missing: {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StructureError(f"layout unreadable: {path}: {error}") from error
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(each.name for each in layout.top_cells())) or "none"
        raise StructureError(f"layout {path} holds no cell {cell} (top cells: {names})")
    return layout, top


# ============================================================================
# Extraction
# ============================================================================

def extract(layout, top):
    """Transistors with their nets, and the openings of the p+ and n+ tap rings."""
    transistors, _, openings = extract_cell(layout, top)
    return transistors, openings


def extract_cell(layout, top):
    """Transistors and MIM units with their nets, and the openings of the tap rings."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def polygons(name):
        index = layout.find_layer(*kit.layer(name))
        return extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)

    def texts(name):
        index = layout.find_layer(*kit.layer(name))
        return extractor.make_text_layer(index, name) if index is not None else None

    active = polygons("Activ.drawing")
    poly = polygons("GatPoly.drawing")
    contact = polygons("Cont.drawing")
    well = polygons("NWell.drawing")
    implant = polygons("pSD.drawing")
    metals = [polygons(f"{metal}.drawing") for metal in METALS]
    cuts = [polygons(f"{cut}.drawing") for cut in CUTS]
    mim = polygons("MIM.drawing")
    mim_via = polygons("Vmim.drawing")

    gate = active & poly
    diffusion = active - poly
    n_diffusion = diffusion - well - implant
    p_diffusion = diffusion & well & implant
    n_gate = gate - well
    p_gate = gate & well
    for region, name in ((n_diffusion, "nsd"), (p_diffusion, "psd"), (n_gate, "ngate"), (p_gate, "pgate")):
        extractor.register(region, name)

    extractor.extract_devices(kdb.DeviceExtractorMOS3Transistor(KINDS["nmos"]),
                              {"SD": n_diffusion, "G": n_gate, "P": poly})
    extractor.extract_devices(kdb.DeviceExtractorMOS3Transistor(KINDS["pmos"]),
                              {"SD": p_diffusion, "G": p_gate, "P": poly})

    for region in (n_diffusion, p_diffusion, poly, contact, *metals, *cuts, mim, mim_via):
        extractor.connect(region)
    for region in (n_diffusion, p_diffusion, poly):
        extractor.connect(region, contact)
    extractor.connect(contact, metals[0])
    for lower, cut, upper in zip(metals, cuts, metals[1:]):
        extractor.connect(lower, cut)
        extractor.connect(cut, upper)

    # MIM top plate through Vmim to TopMetal1, never to the Metal5 below it
    extractor.connect(mim, mim_via)
    extractor.connect(mim_via, metals[METALS.index("TopMetal1")])
    # ports on pin labels, inner nets on plain text labels
    for metal, region in zip(METALS, metals):
        for purpose in ("pin", "text"):
            label = texts(f"{metal}.{purpose}")
            if label is not None:
                extractor.connect(region, label)
    extractor.extract_netlist()

    netlist = extractor.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(top.name)
    if circuit is None:
        raise StructureError(f"{top.name}: no circuit extracted")

    dbu = layout.dbu
    actives = region_of(layout, top, "Activ.drawing")
    gate_shapes = (actives & region_of(layout, top, "GatPoly.drawing")).merged()
    diffusions = actives.merged()

    transistors = []
    for device in circuit.each_device():
        kind = next(key for key, name in KINDS.items() if name == device.device_class().name)
        nets = []
        for terminal in ("S", "G", "D"):
            net = device.net_for_terminal(device.device_class().terminal_id(terminal))
            nets.append(net.expanded_name() if net is not None else f"open:{device.expanded_name()}")
        centre = device.trans.disp
        spot = kdb.Region(kdb.Box(round(centre.x / dbu) - 1, round(centre.y / dbu) - 1,
                                  round(centre.x / dbu) + 1, round(centre.y / dbu) + 1))
        shape = gate_shapes.interacting(spot)
        diffusion = diffusions.interacting(spot)
        if shape.count() != 1 or diffusion.count() != 1:
            raise StructureError(f"{top.name}: device at ({centre.x:.3f}, {centre.y:.3f}) has no "
                                 f"single gate and diffusion")
        transistors.append(Transistor(kind, nets[1], nets[0], nets[2], device.parameter("W"),
                                      device.parameter("L"), shape.bbox().to_dtype(dbu),
                                      diffusion.bbox().to_dtype(dbu)))

    # units, probed at their centres
    bottom_plate = metals[METALS.index("Metal5")]
    units = []
    for polygon in region_of(layout, top, "MIM.drawing").merged().each():
        box = polygon.bbox().to_dtype(dbu)
        centre = box.center()
        nets = []
        for plate in (mim, bottom_plate):
            net = extractor.probe_net(plate, centre)
            nets.append(net.expanded_name() if net is not None
                        else f"open:{centre.x:.3f},{centre.y:.3f}")
        units.append(Unit(nets[0], nets[1], box, polygon.is_box()))

    well = region_of(layout, top, "NWell.drawing")
    implant = region_of(layout, top, "pSD.drawing")
    taps = {"p": (actives & implant) - well, "n": (actives & well) - implant}
    return transistors, units, {kind: holes(tap, dbu) for kind, tap in taps.items()}


def region_of(layout, top, name):
    index = layout.find_layer(*kit.layer(name))
    return kdb.Region(top.begin_shapes_rec(index)) if index is not None else kdb.Region()


def holes(tap, dbu):
    """The openings of every closed tap ring, as polygons in um."""
    found = []
    for polygon in tap.merged().each():
        for index in range(polygon.holes()):
            found.append(kdb.Polygon(list(polygon.each_point_hole(index))).to_dtype(dbu))
    return found


# ============================================================================
# Checks
# ============================================================================

def inside(box, hole):
    dbu = 0.001
    return (kdb.Region(box.to_itype(dbu)) - kdb.Region(hole.to_itype(dbu))).is_empty()


def check_rings(transistors, openings, rings):
    """Every device inside the opening of a closed tap ring of the kind its type needs."""
    misses = []
    for transistor in transistors:
        if transistor.kind not in rings:
            misses.append(f"{transistor.label()} has no guard ring kind named in the case")
            continue
        ring = rings[transistor.kind]
        if not any(inside(transistor.active, hole) for hole in openings.get(ring, [])):
            misses.append(f"{transistor.label()} is not inside a closed {ring}+ guard ring")
    return misses


def rows_of(members):
    """Members grouped into rows whose gates overlap in y, bottom row first."""
    rows = []
    for transistor in sorted(members, key=lambda each: (each.box.bottom, each.x)):
        if rows and transistor.box.bottom < max(each.box.top for each in rows[-1]):
            rows[-1].append(transistor)
        else:
            rows.append([transistor])
    return rows


def check_rows(transistors, matched):
    """Each row of matched devices ends in a dummy of their size on both sides."""
    misses = []
    for nets in matched:
        name = "/".join(nets)
        members = [each for each in transistors if each.gate in nets]
        if not members:
            misses.append(f"no device has its gate on {name}")
            continue
        for row in rows_of(members):
            bottom = min(each.box.bottom for each in row)
            top = max(each.box.top for each in row)
            where = f"row of {name} at y = {(bottom + top) / 2:.3f} um"
            reference = row[0]
            if any(not each.same_size(reference) for each in row):
                misses.append(f"{where} holds devices of unequal size")
                continue
            band = [each for each in transistors
                    if each not in row and each.box.bottom < top and each.box.top > bottom]
            lowest = min(each.x for each in row)
            highest = max(each.x for each in row)
            for side, beyond in (("left", [each for each in band if each.x < lowest]),
                                 ("right", [each for each in band if each.x > highest])):
                if not beyond:
                    misses.append(f"{where} has no dummy at its {side} end")
                    continue
                nearest = max(beyond, key=lambda each: each.x) if side == "left" \
                    else min(beyond, key=lambda each: each.x)
                if not nearest.dummy:
                    misses.append(f"{where} has no dummy at its {side} end "
                                  f"(next device {nearest.label()} is not shorted)")
                elif not nearest.same_size(reference):
                    misses.append(f"{where} has no dummy at its {side} end "
                                  f"(next dummy {nearest.label()} differs in size)")
    return misses


def centroid(members):
    area = sum(each.width * each.length for each in members)
    x = sum(each.width * each.length * each.x for each in members) / area
    y = sum(each.width * each.length * each.y for each in members) / area
    return x, y, area


def halves_of(transistors, group):
    """The two halves of a centroid group: by gate net, or by diffusion net on one shared gate."""
    if isinstance(group, dict):
        gate = group["gate"]
        return [[each for each in transistors if each.gate == gate and net in (each.source, each.drain)]
                for net in group["halves"]]
    return [[each for each in transistors if each.gate == net] for net in group]


def check_centroids(transistors, groups):
    """The two halves of each group share their gate-area centroid to under one grid step."""
    misses = []
    for group in groups:
        first, second = group["halves"] if isinstance(group, dict) else group
        halves = halves_of(transistors, group)
        if not all(halves):
            missing = ", ".join(net for net, half in zip((first, second), halves) if not half)
            if isinstance(group, dict):
                misses.append(f"no device on gate {group['gate']} has a diffusion on {missing}")
            else:
                misses.append(f"no device has its gate on {missing}")
            continue
        (xa, ya, area_a), (xb, yb, area_b) = centroid(halves[0]), centroid(halves[1])
        if abs(area_a - area_b) > SIZE_TOL * max(area_a, area_b):
            misses.append(f"{first} and {second} differ in gate area ({area_a:g} and {area_b:g} um2)")
            continue
        distance = round(math.hypot(xa - xb, ya - yb) * 1000, 3)
        if distance >= GRID_NM:
            misses.append(f"centroids of {first} and {second} lie {distance:g} nm apart, "
                          f"one grid step is {GRID_NM:g} nm")
    return misses


# ============================================================================
# Capacitor arrays
# ============================================================================

def lattice(units):
    """Column x and row y centres in um, with a miss for each uneven axis."""
    columns = sorted({round(unit.x * 2000) for unit in units})
    rows = sorted({round(unit.y * 2000) for unit in units})
    misses = []
    for name, keys in (("columns", columns), ("rows", rows)):
        pitches = sorted({upper - lower for lower, upper in zip(keys, keys[1:])})
        if len(pitches) > 1:
            listed = [f"{pitch / 2000:g}" for pitch in pitches]
            listed = ", ".join(listed[:-1]) + " and " + listed[-1]
            misses.append(f"array {name} are not evenly spaced (pitches of {listed} um)")
    return [key / 2000 for key in columns], [key / 2000 for key in rows], misses


def edge_place(column, row, columns, rows):
    """An outer lattice position by its edge, counted from the left or the bottom."""
    vertical = "bottom" if row == 0 else "top" if row == rows - 1 else None
    horizontal = "left" if column == 0 else "right" if column == columns - 1 else None
    if vertical and horizontal:
        return f"its {vertical} {horizontal} corner"
    if vertical:
        return f"column {column + 1} of the {vertical} edge"
    return f"row {row + 1} of the {horizontal} edge"


def check_array(units, dummy_net):
    """One unit size on a regular lattice, a dummy ring on dummy_net and centred groups."""
    sizes = Counter(unit.size for unit in units)
    if len(sizes) > 1:
        listed = ", ".join(f"{width / 1000:g} x {height / 1000:g} um"
                           f"{'' if rectangle else ' (not a rectangle)'} ({number})"
                           for (width, height, rectangle), number in sorted(sizes.items()))
        return [f"array holds units of {len(sizes)} sizes: {listed}"]
    columns, rows, misses = lattice(units)
    if misses:
        return misses

    # dummy ring, and holes inside it
    placed = {(round(unit.x * 2000), round(unit.y * 2000)): unit for unit in units}
    ring = set()
    for row, y in enumerate(rows):
        for column, x in enumerate(columns):
            unit = placed.get((round(x * 2000), round(y * 2000)))
            if row not in (0, len(rows) - 1) and column not in (0, len(columns) - 1):
                if unit is None:
                    misses.append(f"array has no unit at column {column + 1}, row {row + 1}")
                continue
            ring.add(unit)
            where = f"array has no dummy at {edge_place(column, row, len(columns), len(rows))}"
            if unit is None:
                misses.append(where)
            elif not unit.shorted:
                misses.append(f"{where} (the unit there is on {unit.top} and {unit.bottom})")
            elif unit.top != dummy_net:
                misses.append(f"{where} (both plates of the unit there are on {unit.top}, "
                              f"not {dummy_net})")

    # dummies inside the ring
    for unit in units:
        if unit not in ring and unit.shorted and unit.top != dummy_net:
            misses.append(f"{unit.label()} has both plates on {unit.top}, dummies must be "
                          f"on {dummy_net}")

    active = [unit for unit in units if not unit.shorted]
    if not active:
        return misses + ["array holds no active unit"]
    centre = kdb.DPoint((columns[0] + columns[-1]) / 2, (rows[0] + rows[-1]) / 2)
    return misses + check_groups(active, centre)


def check_groups(units, centre):
    """The units of each plate net pair average to the centre to under one grid step."""
    groups = {}
    for unit in units:
        groups.setdefault((unit.top, unit.bottom), []).append(unit)
    misses = []
    for (top, bottom), members in sorted(groups.items()):
        x = sum(unit.x for unit in members) / len(members)
        y = sum(unit.y for unit in members) / len(members)
        dx, dy = (signed(round((value - middle) * 1000, 3)) for value, middle in
                  ((x, centre.x), (y, centre.y)))
        distance = round(math.hypot(x - centre.x, y - centre.y) * 1000, 3)
        if distance >= GRID_NM:
            misses.append(f"centroid of the units on {top} and {bottom} lies {distance:g} nm "
                          f"from the array centre (x {dx} nm, y {dy} nm), one grid step "
                          f"is {GRID_NM:g} nm")
    return misses


def signed(value):
    return "0" if value == 0 else f"{value:+g}"


# ============================================================================
# Cells
# ============================================================================

def check_cell(case_path, gds_folder=GDS):
    """The misses of one test case's cell; raises when the check cannot run."""
    case = load_case(case_path)
    cell = case["cell"]
    layout, top = read_layout(Path(gds_folder) / f"{cell}.gds", cell)
    transistors, units, openings = extract_cell(layout, top)
    structure = case["structure"]
    array = structure.get("array")
    if array is None and not transistors:
        raise StructureError(f"{cell}: no transistor found in the layout")
    if array is not None and not units:
        raise StructureError(f"{cell}: no {UNIT_KIND} unit (MIM) found in the layout")
    misses = (check_rings(transistors, openings, structure.get("rings", {}))
              + check_rows(transistors, structure.get("matched", []))
              + check_centroids(transistors, structure.get("centroid", [])))
    if array is None:
        summary = (f"{len(transistors)} devices, {len(structure.get('matched', []))} matched "
                   f"groups, {len(structure.get('centroid', []))} centroid pairs")
        return cell, misses, summary

    misses += (check_rings(units, openings, {UNIT_KIND: array["ring"]})
               + check_array(units, array["dummy_net"]))
    dummies = sum(unit.shorted and unit.top == array["dummy_net"] for unit in units)
    groups = len({(unit.top, unit.bottom) for unit in units if not unit.shorted})
    summary = f"{len(units)} units, {dummies} dummies on {array['dummy_net']}, {groups} groups"
    return cell, misses, summary


def layout_cases(folder=None):
    found = []
    for path in sorted(Path(folder or CASES).glob("furl_*.json")):
        try:
            if "generator" in json.loads(path.read_text()):
                found.append(path)
        except ValueError:
            found.append(path)
    return found


def case_arguments(module, description, argv):
    """Test cases and the folder of built GDS from a check's command line."""
    parser = argparse.ArgumentParser(prog=f"python3 -m furl.checks.{module}", description=description)
    parser.add_argument("cases", nargs="*", type=Path,
                        help="test cases (default: every layout case in tests/cases)")
    parser.add_argument("--gds", type=Path, default=GDS, help="folder of built GDS (default: build/gds)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = case_arguments("structure", "Guard rings, dummies and centroids of built cells.", argv)
    return run_cases("structure", arguments.cases or layout_cases(),
                     lambda path: check_cell(path, arguments.gds), (StructureError, kit.KitError))


if __name__ == "__main__":
    sys.exit(main())
