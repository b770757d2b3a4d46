# ----------------------------------------------------------------------------
# test_layout.py    klayout builds of the layout test cases
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from furl import kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BAD_CASES = CASES / "layout"
GUARD_RING = CASES / "furl_guard_ring.json"
PIN_LAYER = re.compile(r"(Top)?Metal\d\.pin")


def load(path):
    return json.loads(path.read_text())


def layout_cases():
    return sorted(path for path in CASES.glob("furl_*.json") if "generator" in load(path))


def subckt_ports(netlist, name):
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no .subckt {name} in {netlist}")


def region(layout, cell, name, flat=False):
    index = layout.find_layer(*kit.layer(name))
    assert index is not None, f"{name} is not in the layout"
    if flat:
        return kdb.Region(cell.begin_shapes_rec(index))
    return kdb.Region(cell.shapes(index))


@pytest.fixture(scope="module")
def built(built_gds):
    layouts = {}

    def read(case_path):
        if case_path not in layouts:
            layout = kdb.Layout()
            layout.read(str(built_gds(case_path)))
            layouts[case_path] = layout
        return layouts[case_path]

    return read


def test_cases_found():
    names = [path.stem for path in layout_cases()]
    assert "furl_guard_ring" in names
    assert "furl_switch" in names
    assert "furl_mirror_cascode" in names
    assert "furl_mirror_cascode_p" in names
    assert {"furl_diffpair_p", "furl_switch_n", "furl_switch_p", "furl_cap_array_cmfb"} <= set(names)
    for option in ("simple", "source", "fold", "split", "folded"):
        assert f"furl_mirror_cascode_{option}" in names
    assert {"furl_ota", "furl_ota_hold"} <= set(names)


# ============================================================================
# Top cell and pins
# ============================================================================

@pytest.mark.parametrize("case_path", layout_cases(), ids=lambda path: path.stem)
def test_top_cell(built, case_path):
    layout = built(case_path)
    assert [cell.name for cell in layout.top_cells()] == [load(case_path)["cell"]]


@pytest.mark.parametrize("case_path", layout_cases(), ids=lambda path: path.stem)
def test_every_port_pinned(built, case_path):
    case = load(case_path)
    name = case["cell"]
    ports = subckt_ports(ROOT / case.get("netlist", f"cells/{name}.spice"), name)
    assert ports

    layout = built(case_path)
    top = layout.cell(name)
    labels = set()
    for layer_name, (number, datatype) in kit.layers().items():
        index = layout.find_layer(number, datatype)
        if not PIN_LAYER.fullmatch(layer_name) or index is None:
            continue
        pins = kdb.Region(top.shapes(index))
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            text = shape.text
            spot = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            assert not spot.interacting(pins).is_empty(), \
                f"label {text.string} is off its {layer_name} shape"
            labels.add(text.string)

    missing = [port for port in ports if port not in labels]
    assert not missing, f"ports without a pin label: {missing}"


# ============================================================================
# Guard ring
# ============================================================================

def test_guard_ring_closed(built):
    layout = built(GUARD_RING)
    top = layout.cell(load(GUARD_RING)["cell"])

    # ring alone, from the top cell's own shapes
    ring = region(layout, top, "Activ.drawing").merged()
    assert ring.count() == 1
    outline = next(iter(ring.each()))
    assert outline.holes() == 1
    hole = kdb.Region(kdb.Polygon(list(outline.each_point_hole(0))))

    # ring with the transistor flattened in
    active = region(layout, top, "Activ.drawing", flat=True).merged()
    ringed = [polygon for polygon in active.each() if polygon.holes()]
    assert len(ringed) == 1 and ringed[0] == outline

    gate = region(layout, top, "GatPoly.drawing", flat=True) & active
    device = active - ring
    assert not gate.is_empty()
    assert not device.is_empty()
    assert (gate - hole).is_empty()
    assert (device - hole).is_empty()


# ============================================================================
# Bad cases
# ============================================================================

@pytest.mark.parametrize("name, message", [
    ("missing_device.json",      "has no device M2"),
    ("missing_netlist.json",     "netlist missing"),
    ("absent_case.json",         "case file missing"),
    ("garbled_case.json",        "case file garbled"),
    ("mirror_ratio_zero.json",   "ratio must be a whole number of 1 or more, got 0"),
    ("mirror_ratio_wrong.json",  "not the ratio 1:3 of the case"),
    ("mirror_small.json",        "finger width 0.1 um is below the kit's minimum of 0.15 um"),
    ("mirror_odd_dummy.json",    "3 dummy units cannot be split over both row ends"),
    ("array_odd.json",           "group p has 3 half units, an odd count"),
    ("array_name_twice.json",    "group name p is used twice"),
    ("array_device_twice.json",  "device XCP_1 is listed in group p and in group q"),
    ("array_device_twice_in_group.json", "device XCP_0 is listed twice in group p"),
    ("array_small_grid.json",    "a grid of 2 x 1 active units has room for 1 of the 2 pairs"),
    ("array_tiny.json",          "unit 1.13 x 1.13 um is below the kit's minimum side of 1.14 um"),
    ("array_kit_minimum.json",   "unit of 1.14 x 1.14 um is too small for the 1.64 um TopMetal1 strap"),
    ("array_unequal.json",       "units of unequal size"),
    ("array_dummies.json",       "the array draws 12 dummy units, the netlist holds 11"),
    ("array_groups_text.json",   "case entry 'groups' must be a list of groups"),
    ("array_channel_narrow.json", "channel of 4.73 um cannot hold 7 tracks, at least 4.735 um"),
    ("array_room_unknown.json",  "case entry 'bus_room' names r, which is no group"),
    ("array_room_negative.json", "'bus_room' must give p a whole number of empty bus slots, got -1"),
    ("array_room_text.json",     "'bus_room' must map group names to counts of empty bus slots"),
    ("array_gap_narrow.json",    "case entry 'gap' must be a length of at least 0.21 um"),
    ("array_dummy_size.json",    "units of unequal size: [(9.0, 9.0), (9.075, 9.075)]"),
    ("array_rows_only.json",     "case entries 'columns' and 'rows' go together, the case gives only 'rows'"),
    ("ota_missing_instance.json", "the netlist lacks XQB, which the floorplan places"),
    ("ota_extra_instance.json",  "the floorplan has no place for XRX"),
    ("ota_unknown_variant.json", "furl_switch__hold_bogus is no primitive or variant of one that a "
                                 "generator can draw"),
])
def test_bad_case_fails(build_layout, tmp_path, name, message):
    out = tmp_path / "bad.gds"
    done = build_layout(BAD_CASES / name, out)
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()
