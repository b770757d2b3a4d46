# ----------------------------------------------------------------------------
# test_diffpair.py    differential pair generator and its bad cases
# ----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from furl import kit, spice
from furl.layout import diffpair

ROOT      = Path(__file__).resolve().parents[1]
CASE      = ROOT / "tests" / "cases" / "furl_diffpair.json"
BAD_CASES = ROOT / "tests" / "cases" / "layout"
VARIANTS  = BAD_CASES / "ota_variants.spice"
DEVICES   = {"a": "MA", "b": "MB", "dummy": "MD"}
WIRING    = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell("furl_diffpair")


def wiring(layout, top):
    """Metal and via shapes of every labelled net, from the pin labels."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.find_layer(*kit.layer(f"{name}.drawing")), name)
              for name in WIRING}
    for lower, cut, upper in zip(WIRING[::2], WIRING[1::2], WIRING[2::2]):
        extractor.connect(layers[lower])
        extractor.connect(layers[cut])
        extractor.connect(layers[upper])
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    for metal in WIRING[::2]:
        index = layout.find_layer(*kit.layer(f"{metal}.pin"))
        if index is not None:
            extractor.connect(layers[metal], extractor.make_text_layer(index, f"{metal}_labels"))
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(top.name)
    nets = {}
    for net in circuit.each_net():
        if net.name:
            nets[net.name] = {name: extractor.shapes_of_net(net, layer, True).merged()
                              for name, layer in layers.items()}
    return nets


@pytest.fixture(scope="module")
def cell(built_gds):
    return read(built_gds(CASE))


# ============================================================================
# Order and symmetry
# ============================================================================

@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 12])
def test_rows_split_evenly_and_cross(fingers):
    first, second = diffpair.rows(fingers)
    assert len(first) == fingers
    assert first.count("a") == first.count("b") == fingers // 2
    assert second == ["b" if role == "a" else "a" for role in first]


def test_four_fingers_are_abba_over_baab():
    assert diffpair.rows(4) == (list("abba"), list("baab"))


def test_wiring_is_point_symmetric_with_halves_exchanged(cell):
    layout, top = cell
    nets = wiring(layout, top)
    box = top.bbox()
    turn = kdb.Trans(kdb.Trans.R180, kdb.Vector(box.left + box.right, box.bottom + box.top))
    for first, second in (("dp", "dn"), ("inp", "inn"), ("tail", "tail"), ("vss", "vss")):
        for name in WIRING:
            turned = nets[first][name].transformed(turn)
            assert (turned ^ nets[second][name]).is_empty(), f"{first} and {second} differ on {name}"


def test_drains_have_equal_wire(cell):
    layout, top = cell
    nets = wiring(layout, top)
    for name in ("Metal2", "Metal3"):
        assert not nets["dp"][name].is_empty()
        assert nets["dp"][name].area() == nets["dn"][name].area()
        assert nets["dp"][name].perimeter() == nets["dn"][name].perimeter()


def test_every_port_on_a_net_of_its_own(cell):
    layout, top = cell
    nets = wiring(layout, top)
    assert {"inp", "inn", "dp", "dn", "tail", "vss"} <= set(nets)
    assert not [name for name in nets if "," in name], f"shorted labels: {sorted(nets)}"


# ============================================================================
# Limits and bad cases
# ============================================================================

AT_LIMIT = ["pair_gap_limit", "pair_channel_limit", "pair_clearance_limit",
            "pair_two_fingers", "pair_eight_fingers", "pair_p_gap_limit", "pair_p_channel_limit",
            "pair_p_clearance_limit", "pair_p_four_fingers"]

BAD = [
    ("pair_odd",              "XMA3 and XMB3 have 3 fingers each, an odd count cannot be split"),
    ("pair_unequal",          "XMA has 4 fingers and XMB2 2, a common centroid needs equal counts"),
    ("pair_unequal_swapped",  "XMA2 has 2 fingers and XMB 4, a common centroid needs equal counts"),
    ("pair_unit",             "XMB4: unit 4/0.5 um differs from the XMA unit 5/0.5 um"),
    ("pair_unit_swapped",     "XMB: unit 5/0.5 um differs from the XMA4 unit 4/0.5 um"),
    ("pair_narrow",           "XMAN: finger width 0.14 um is below the kit's minimum of 0.15 um"),
    ("pair_short",            "XMAS: L = 0.12 um is below the kit's minimum of 0.13 um"),
    ("pair_tail",             "XMA and XMBT must share their source and bulk nets"),
    ("pair_pmos",             "XMAP: model sg13_lv_pmos, a pair of kind nmos is drawn in sg13_lv_nmos only"),
    ("pair_nmos_as_pmos",     "XMA: model sg13_lv_nmos, a pair of kind pmos is drawn in sg13_lv_pmos only"),
    ("pair_p_nmos_half",      "XMAN: model sg13_lv_nmos, a pair of kind pmos is drawn in sg13_lv_pmos only"),
    ("pair_p_nmos_dummy",     "XMDN: model sg13_lv_nmos, a pair of kind pmos is drawn in sg13_lv_pmos only"),
    ("pair_p_dummy_on_vss",   "XMDS is no dummy: drain, gate, source and bulk must all be on vdd"),
    ("pair_kind_unknown",     "case entry 'kind' must be one of nmos, pmos, got 'cmos'"),
    ("pair_kind_number",      "case entry 'kind' must be one of nmos, pmos, got 1"),
    ("pair_p_gap_narrow",     "gap of 0.535 um is below the 0.54 um"),
    ("pair_p_channel_narrow", "channel of 1.775 um leaves no room for two gate lines, at least 1.78 um"),
    ("pair_p_clearance_narrow", "case entry 'clearance' must be a length of at least 0.21 um, got 0.205"),
    ("pair_dummy_count",      "XMD2 has 2 fingers, which cannot be split over both ends of two rows"),
    ("pair_dummy_size",       "XMD4: unit 4/0.5 um differs from the XMA unit 5/0.5 um"),
    ("pair_dummy_untied",     "XMDG is no dummy"),
    ("pair_no_dummy",         "case entry 'devices' must name the devices a, b, dummy"),
    ("pair_missing_device",   "has no device MX"),
    ("pair_gap_text",         "case entry 'gap' must be a length"),
    ("pair_no_clearance",     "case entry 'clearance' must be a length of at least 0.21 um"),
    ("pair_gap_narrow",       "gap of 0.535 um is below the 0.54 um"),
    ("pair_channel_narrow",   "channel of 1.775 um leaves no room for two gate lines, at least 1.78 um"),
    ("pair_clearance_narrow", "case entry 'clearance' must be a length of at least 0.21 um, got 0.205"),
]

UNREADABLE = [
    ("pair_garbled",          "line 5 column 1"),
    ("pair_absent",           "pair_absent.json"),
]


# ============================================================================
# Kind and the OTA's pairs
# ============================================================================

@pytest.mark.parametrize("name, kind", [("furl_diffpair__hold_input", "nmos"),
                                        ("furl_diffpair__x2_booster", "pmos")])
def test_ota_pair_accepted(name, kind):
    found, units = diffpair.devices({"kind": kind, "devices": DEVICES}, spice.read(VARIANTS, name))
    assert {role: device.name for role, device in found.items()} == \
        {"a": "XMA", "b": "XMB", "dummy": "XMD"}
    assert {device.model for device in found.values()} == {diffpair.MODELS[kind]}
    assert found["dummy"].ng % 4 == 0


def test_kind_defaults_to_nmos():
    found, _ = diffpair.devices({"devices": DEVICES}, spice.read(VARIANTS, "furl_diffpair__hold_input"))
    assert found["a"].model == "sg13_lv_nmos"


@pytest.mark.parametrize("name, kind", [("furl_diffpair__hold_input", "pmos"),
                                        ("furl_diffpair__x2_booster", "nmos")])
def test_ota_pair_of_other_kind_refused(name, kind):
    with pytest.raises(ValueError, match=f"XMA: model .*, a pair of kind {kind} is drawn in "):
        diffpair.devices({"kind": kind, "devices": DEVICES}, spice.read(VARIANTS, name))


@pytest.mark.parametrize("kind", ["NMOS", "p", None, ["pmos"]])
def test_unknown_kind_refused(kind):
    with pytest.raises(ValueError, match="case entry 'kind' must be one of nmos, pmos"):
        diffpair.devices({"kind": kind, "devices": DEVICES}, spice.read(VARIANTS, "furl_diffpair__x2_booster"))


def test_clearance_is_the_same_for_both_kinds():
    assert diffpair.clearance("pmos") == diffpair.clearance("nmos") == pytest.approx(0.21)


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory, build_layout):
    """Every case built once, two at a time."""
    folder = tmp_path_factory.mktemp("cases")
    names = AT_LIMIT + [name for name, _ in BAD + UNREADABLE]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(build_layout, BAD_CASES / f"{name}.json", folder / f"{name}.gds")
                for name in names}
        return {name: (run.result(), folder / f"{name}.gds") for name, run in runs.items()}


def test_absent_case_is_absent():
    assert not (BAD_CASES / "pair_absent.json").exists()


@pytest.mark.parametrize("name", AT_LIMIT)
def test_case_at_its_limit_builds(outcomes, name):
    done, out = outcomes[name]
    assert done.returncode == 0, done.stderr
    assert out.is_file()


@pytest.mark.parametrize("name, message", BAD)
def test_bad_case_fails(outcomes, name, message):
    done, out = outcomes[name]
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("name, message", UNREADABLE)
def test_unreadable_case_file_fails(outcomes, name, message):
    done, out = outcomes[name]
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()
