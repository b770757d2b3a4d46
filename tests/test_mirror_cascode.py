# ----------------------------------------------------------------------------
# test_mirror_cascode.py    cascode mirror options, OTA variants and bad cases
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from furl import kit, spice
from furl.checks import structure
from furl.layout import mirror_cascode

ROOT     = Path(__file__).resolve().parents[1]
FOLDER   = ROOT / "tests" / "cases" / "layout"
OTA      = FOLDER / "ota_mirror_variants.spice"
VARIANTS = FOLDER / "mirror_variants.spice"
PLAIN    = ROOT / "cells" / "furl_mirror_cascode.spice"
PIN      = re.compile(r"Metal\d\.pin")

TWO  = {"input": "MI", "output": "MO", "input_cascode": "MCI", "output_cascode": "MCO",
        "source_dummy": "MDS", "cascode_dummy": "MDC"}
TAIL = {"cascode": False, "diode": False, "devices": {"output": "MO", "source_dummy": "MDS"}}
LOAD = {"cascode": False, "diode": True, "ratio": 1,
        "devices": {"input": "MI", "output": "MO", "source_dummy": "MDS"}}
FOLD = {"cascode": True, "diode": False, "ratio": 1, "cascode_gates": "shared", "devices": TWO}
SINK = dict(FOLD, cascode_gates="split")
PLAIN_CASE = {"ratio": 2, "devices": TWO}


def variant(path, name):
    if path == PLAIN:
        return spice.read(path, "furl_mirror_cascode")
    return spice.read(path, f"furl_mirror_cascode__{name}")


def counts(mirror):
    return {name: (len(row["a"]), len(row["b"]), len(row["dummy"])) for name, row in mirror.rows.items()}


# ============================================================================
# OTA variants
# ============================================================================

@pytest.mark.parametrize("name, case, rows", [
    ("x2_tail",         TAIL, {"source": (0, 96, 2)}),
    ("x2_booster_tail", TAIL, {"source": (0, 3, 2)}),
    ("x2_booster_load", LOAD, {"source": (1, 1, 2)}),
    ("x2_fold",         FOLD, {"source": (96, 96, 2), "cascode": (16, 16, 2)}),
    ("x2_sink",         SINK, {"source": (48, 48, 2), "cascode": (2, 2, 2)}),
    ("hold_sink",       SINK, {"source": (9, 9, 2), "cascode": (1, 1, 2)}),
])
def test_ota_variant_accepted(name, case, rows):
    mirror = mirror_cascode.devices(case, variant(OTA, name))
    assert counts(mirror) == rows
    assert not mirror.stack


def test_plain_case_keeps_its_stacks():
    mirror = mirror_cascode.devices(PLAIN_CASE, variant(PLAIN, None))
    assert (mirror.cascode, mirror.diode, mirror.split, mirror.stack) == (True, True, False, True)
    assert mirror.drains == {"a": "iin", "b": "iout"} and mirror.inner == {"a": "xi", "b": "xo"}


@pytest.mark.parametrize("inputs, outputs, pattern", [
    (1, 2, "bab"),
    (2, 2, "baab"),
    (6, 6, "bababaababab"),
    (3, 3, "baabab"),
    (2, 4, "babbab"),
    (0, 3, "bbb"),
])
def test_order(inputs, outputs, pattern):
    assert "".join(mirror_cascode.order(inputs, outputs)) == pattern


@pytest.mark.parametrize("units", [2, 4, 6, 16, 48, 96])
def test_order_of_even_branches_is_centred(units):
    placed = mirror_cascode.order(units, units)
    a = sum(index for index, role in enumerate(placed) if role == "a")
    b = sum(index for index, role in enumerate(placed) if role == "b")
    assert a == b


# ============================================================================
# Folded rows
# ============================================================================

@pytest.mark.parametrize("count", [3, 5, 7, 9])
def test_odd_rows_balance_about_a_centre_dummy(count):
    pattern = mirror_cascode.centred(count, count)
    assert len(pattern) == 2 * count + 1 and pattern[count] == "dummy"
    a = sum(index for index, role in enumerate(pattern) if role == "a")
    b = sum(index for index, role in enumerate(pattern) if role == "b")
    assert a == b == count * count


def test_one_unit_a_branch_keeps_the_plain_order():
    assert mirror_cascode.centred(1, 1) == mirror_cascode.order(1, 1)


@pytest.mark.parametrize("inputs, outputs", [(4, 4), (2, 4), (0, 3)])
def test_even_or_unequal_rows_keep_the_plain_order(inputs, outputs):
    assert mirror_cascode.centred(inputs, outputs) == mirror_cascode.order(inputs, outputs)


def test_odd_count_above_the_search_is_refused():
    with pytest.raises(ValueError, match="11 units of each branch in one row is odd and above 9"):
        mirror_cascode.centred(11, 11)


@pytest.mark.parametrize("inputs, outputs, length, width, other, rows", [
    (0, 96, 2.0, 0.3, 0.0, (8, 16)),            # x2 tail
    (96, 96, 1.0, 0.445, 0.0, (16, 32)),        # x2 folding sources
    (16, 16, 1.0, 3.695, 48.8, (4, 8)),         # x2 PMOS cascodes over them
    (48, 48, 4.0, 0.6, 0.0, (24, 48)),          # x2 sinks
    (9, 9, 4.0, 0.6, 5.55, (3, 9)),             # hold sinks, about centre dummies
    (1, 1, 1.0, 2.95, 0.0, (1, 2)),             # hold NMOS cascodes
    (0, 13, 1.0, 40.0, 0.0, (1, 2)),            # a tall row of 34.2 um, inside the span
    (0, 14, 1.0, 40.0, 0.0, (2, 4)),            # 36.48 um, just past it
    (0, 22, 1.0, 0.3, 0.0, (1, 2)),             # a short row of 54.72 um, inside the widest
    (0, 23, 1.0, 0.3, 0.0, (23, 46)),           # 57.0 um, past it
])
def test_fold(inputs, outputs, length, width, other, rows):
    assert mirror_cascode.fold(inputs, outputs, length, width, other) == rows


@pytest.mark.parametrize("rows, message", [
    (2, "case entry 'rows' must give a row count for source and cascode, got 2"),
    ({"source": 2}, "case entry 'rows' must give a row count for source and cascode"),
    ({"source": 0, "cascode": 1}, "a whole number of 1 or more for source, got 0"),
    ({"source": True, "cascode": 1}, "a whole number of 1 or more for source, got True"),
    ({"source": 5, "cascode": 1}, "the source group's 96 input and 96 output units cannot be split "
                                  "evenly over 5 rows"),
    ({"source": 2, "cascode": 1}, "the netlist holds 2 source dummy units, 2 rows of 98 places need 4"),
])
def test_bad_rows(rows, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        mirror_cascode.devices(with_(FOLD, rows=rows), variant(OTA, "x2_fold"))


def test_rows_that_fit_the_netlist_are_taken():
    mirror = mirror_cascode.devices(with_(FOLD, rows={"source": 1, "cascode": 1}), variant(OTA, "x2_fold"))
    assert [len(rows) for rows in mirror.folds.values()] == [1, 1]
    assert not mirror.stack


# ============================================================================
# Bad cases
# ============================================================================

def with_(case, **change):
    return {**case, **change}


@pytest.mark.parametrize("path, name, case, message", [
    # ratio in either row
    (VARIANTS, "ratio_source", FOLD,
     "the source row of the netlist holds 6 output and 4 input units, which is not the ratio 1:1"),
    (VARIANTS, "ratio_cascode", FOLD,
     "the cascode row of the netlist holds 3 output and 2 input units, which is not the ratio 1:1"),
    (OTA, "x2_fold", with_(FOLD, ratio=2), "which is not the ratio 1:2 of the case"),

    # units that cannot be placed
    (VARIANTS, "odd_cascode_dummy", FOLD, "3 dummy units cannot be split over both row ends"),

    # diode side
    (VARIANTS, "diode_open", with_(LOAD, ratio=1),
     "the input is not diode-connected: the drain of XMI is x, not the source gate iin"),
    (OTA, "x2_fold", with_(FOLD, diode=True),
     "the input is not diode-connected: the drain of XMCI is da, not the source gate g"),
    (OTA, "x2_tail", with_(TAIL, diode=True), "the case says 'diode': true but names no input device"),
    (PLAIN, None, with_(PLAIN_CASE, diode=False),
     "the case says 'diode': false, but the source gate iin is tied to the drain of XMCI"),
    (OTA, "x2_booster_load", with_(LOAD, diode=False),
     "the case says 'diode': false, but the source gate iin is tied to the drain of XMI"),

    # cascode gates
    (OTA, "x2_sink", with_(SINK, diode=True), "'cascode_gates': split needs 'diode': false"),
    (OTA, "x2_booster_load", with_(LOAD, cascode_gates="split"),
     "'cascode_gates': split needs 'cascode': true"),
    (OTA, "x2_fold", SINK, "the case says 'cascode_gates': split, but XMCI and XMCO share their gate vcas"),
    (OTA, "x2_sink", FOLD,
     "the case says 'cascode_gates': shared, but XMCI has its gate on ca and XMCO on cb"),
    (VARIANTS, "one_branch",
     with_(SINK, ratio=None, devices={"output": "MO", "output_cascode": "MCO", "source_dummy": "MDS",
                                      "cascode_dummy": "MDC"}),
     "'cascode_gates': split needs two branches"),

    # cascode key against the devices named
    (OTA, "x2_fold", with_(FOLD, cascode=False),
     "the case says 'cascode': false but names input_cascode, output_cascode, cascode_dummy"),
    (OTA, "x2_tail", with_(TAIL, cascode=True),
     "the case says 'cascode': true but names no output_cascode, cascode_dummy"),
    (OTA, "x2_fold", with_(FOLD, devices={role: name for role, name in TWO.items()
                                          if role != "input_cascode"}),
     "the case says 'cascode': true but names no input_cascode"),

    # unknown values and roles
    (OTA, "x2_fold", with_(FOLD, cascode="maybe"), "case entry 'cascode' must be true or false, got 'maybe'"),
    (OTA, "x2_fold", with_(FOLD, diode=1), "case entry 'diode' must be true or false, got 1"),
    (OTA, "x2_fold", with_(FOLD, cascode_gates="both"),
     "case entry 'cascode_gates' must be shared or split, got 'both'"),
    (OTA, "x2_tail", with_(TAIL, devices={"output": "MO", "source_dummy": "MDS", "tail": "MO"}),
     "case entry 'devices' names unknown roles tail"),
    (OTA, "x2_tail", with_(TAIL, devices="MO"), "case entry 'devices' must map roles to device names"),
    (OTA, "x2_tail", {key: value for key, value in TAIL.items() if key != "devices"},
     "case entry 'devices' must map roles to device names, got None"),
    (OTA, "x2_tail", with_(TAIL, devices={"output": "MO"}), "case entry 'devices' names no source_dummy"),

    # nets
    (OTA, "x2_tail", with_(TAIL, ratio=1), "a ratio needs an input device, the case names none"),
    (VARIANTS, "dummy_on_gate", TAIL, "XMDS is no dummy: drain, gate, source and bulk must all be on vss"),
])
def test_bad_case(path, name, case, message):
    case = {key: value for key, value in case.items() if value is not None}
    with pytest.raises(ValueError) as error:
        mirror_cascode.devices(case, variant(path, name))
    assert message in str(error.value)


# ============================================================================
# Builds
# ============================================================================

GOOD = ["mirror_four_dummies", "mirror_channel_limit", "mirror_diode_rows", "mirror_stack_buses",
        "mirror_stack_straps", "mirror_one_branch", "ota_tail", "ota_booster_tail", "ota_booster_load",
        "ota_fold", "ota_sink", "ota_hold_sink"]


def pin_labels(layout, top):
    labels = set()
    for name, (number, datatype) in kit.layers().items():
        index = layout.find_layer(number, datatype)
        if PIN.fullmatch(name) and index is not None:
            pins = kdb.Region(top.shapes(index))
            for shape in top.shapes(index).each(kdb.Shapes.STexts):
                text = shape.text
                spot = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
                assert not spot.interacting(pins).is_empty(), f"label {text.string} is off its pin"
                labels.add(text.string)
    return labels


@pytest.mark.parametrize("name", GOOD)
def test_good_case_builds(build_layout, tmp_path, name):
    path = FOLDER / f"{name}.json"
    case = json.loads(path.read_text())
    out = tmp_path / f"{case['cell']}.gds"
    done = build_layout(path, out)
    assert done.returncode == 0, done.stderr

    layout = kdb.Layout()
    layout.read(str(out))
    top = layout.cell(case["cell"])
    ports = spice.read(ROOT / case["netlist"], case["cell"]).ports
    assert pin_labels(layout, top) == set(ports)
    if "structure" in case:
        _, misses, _ = structure.check_cell(path, tmp_path)
        assert misses == []


@pytest.mark.parametrize("name, message", [
    ("mirror_channel_narrow", "channel of 4.115 um cannot hold the gate line and 4 inner buses, "
                              "at least 4.12 um is needed"),
    ("mirror_extra_port",     "ports spare are no net of the mirror"),
    ("mirror_cascode_maybe",  "case entry 'cascode' must be true or false, got 'maybe'"),
])
def test_bad_case_fails_to_build(build_layout, tmp_path, name, message):
    out = tmp_path / "bad.gds"
    done = build_layout(FOLDER / f"{name}.json", out)
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()
