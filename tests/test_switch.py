# ----------------------------------------------------------------------------
# test_switch.py    switch kinds, devices and their bad cases
# ----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from furl import spice
from furl.layout import switch

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "layout"
VARIANTS = CASES / "ota_variants.spice"
OWN      = CASES / "switch_variants.spice"
GATE     = {"pass_n": "MN", "pass_p": "MP", "inverter_n": "MNI", "inverter_p": "MPI"}


def devices(kind, names, cell, netlist=OWN):
    case = {"devices": names} if kind is None else {"kind": kind, "devices": names}
    return switch.devices(case, spice.read(netlist, cell))


# ============================================================================
# The OTA's switches
# ============================================================================

def test_ota_reset_switch_accepted():
    found = devices("tg", GATE, "furl_switch__x2_reset", VARIANTS)
    assert {role: device.name for role, device in found.items()} == \
        {role: f"X{name}" for role, name in GATE.items()}


def test_ota_pull_switch_accepted():
    found = devices("n", {"pass_n": "MN"}, "furl_switch__x2_pull", VARIANTS)
    assert list(found) == ["pass_n"] and found["pass_n"].nets == ["a", "en", "b", "vss"]


def test_kind_defaults_to_the_gate():
    assert list(devices(None, GATE, "switch_gate")) == list(GATE)


@pytest.mark.parametrize("kind, names", [("n", {"pass_n": "MN"}), ("p", {"pass_p": "MP"}),
                                         ("p", {"pass_p": "MP2"})])
def test_single_device_accepted(kind, names):
    assert list(devices(kind, names, "switch_single")) == list(names)


# ============================================================================
# Refusals
# ============================================================================

@pytest.mark.parametrize("kind", ["nmos", "TG", "", None, 1, ["n"]])
def test_unknown_kind_refused(kind):
    with pytest.raises(ValueError, match="case entry 'kind' must be one of tg, n, p"):
        switch.devices({"kind": kind, "devices": {"pass_n": "MN"}}, spice.read(OWN, "switch_single"))


@pytest.mark.parametrize("kind, names, cell, message", [
    ("n",  {"pass_n": "MN", "inverter_n": "MNI"}, "switch_gate",
     "a switch of kind n has no inverter_n, it holds pass_n only"),
    ("p",  {"pass_p": "MP", "inverter_p": "MPI"}, "switch_gate",
     "a switch of kind p has no inverter_p, it holds pass_p only"),
    ("n",  {"pass_p": "MP"}, "switch_single", "a switch of kind n has no pass_p"),
    ("n",  {}, "switch_single", "a switch of kind n needs pass_n in case entry 'devices'"),
    ("tg", {"pass_n": "MN", "pass_p": "MP"}, "switch_gate",
     "a switch of kind tg needs inverter_n, inverter_p in case entry 'devices'"),
])
def test_devices_that_disagree_with_the_kind(kind, names, cell, message):
    with pytest.raises(ValueError, match=message):
        devices(kind, names, cell)


@pytest.mark.parametrize("names", ["MN", ["MN"], None, {"pass_n": 1}])
def test_garbled_devices_entry(names):
    with pytest.raises(ValueError, match="case entry 'devices' must map roles to device names"):
        devices("n", names, "switch_single")


def test_missing_device():
    with pytest.raises(spice.NetlistError, match="has no device MQ"):
        devices("n", {"pass_n": "MQ"}, "switch_single")


@pytest.mark.parametrize("kind, names, message", [
    ("n", {"pass_n": "MP"}, "XMP: model sg13_lv_pmos, the pass_n device is a sg13_lv_nmos"),
    ("p", {"pass_p": "MN"}, "XMN: model sg13_lv_nmos, the pass_p device is a sg13_lv_pmos"),
])
def test_pass_device_of_the_wrong_type(kind, names, message):
    with pytest.raises(ValueError, match=message):
        devices(kind, names, "switch_single")


@pytest.mark.parametrize("kind, names, bulk", [
    ("n", {"pass_n": "MNA"}, "a"),
    ("n", {"pass_n": "MNG"}, "en"),
    ("n", {"pass_n": "MNX"}, "x"),
    ("p", {"pass_p": "MPB"}, "b"),
])
def test_bulk_off_the_ring_rail(kind, names, bulk):
    with pytest.raises(ValueError, match=f"bulk {bulk} is not the rail of its ring"):
        devices(kind, names, "switch_single")


@pytest.mark.parametrize("change, message", [
    ({"inverter_n": "MNIX"}, r"XMNIX: source and bulk must be on vss, the rail of its ring"),
    ({"inverter_p": "MPIB"}, r"XMPIB: source and bulk must be on vdd, the rail of its ring"),
    ({"pass_p": "MPV", "inverter_p": "MPIV"}, "both rings of the switch are on vss"),
])
def test_gate_inverter_off_its_rail(change, message):
    with pytest.raises(ValueError, match=message):
        devices("tg", {**GATE, **change}, "switch_gate")


# ============================================================================
# Builds
# ============================================================================

BUILDS = {"switch_reset": (6.46, 9.11), "switch_pull": (2.79, 4.38),
          "switch_p_two_fingers": (3.86, 5.44)}

BAD = [
    ("switch_kind_unknown",      "case entry 'kind' must be one of tg, n, p, got 'np'"),
    ("switch_n_with_inverter",   "a switch of kind n has no pass_p, inverter_n, inverter_p"),
    ("switch_p_without_pass",    "a switch of kind p has no pass_n, it holds pass_p only"),
    ("switch_n_bulk_on_channel", "XMNA: bulk a is not the rail of its ring"),
]


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory, build_layout):
    """Every case built once, two at a time."""
    folder = tmp_path_factory.mktemp("switch_cases")
    names = list(BUILDS) + [name for name, _ in BAD]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(build_layout, CASES / f"{name}.json", folder / f"{name}.gds")
                for name in names}
        return {name: (run.result(), folder / f"{name}.gds") for name, run in runs.items()}


@pytest.mark.parametrize("name", BUILDS)
def test_case_builds(outcomes, name):
    done, out = outcomes[name]
    assert done.returncode == 0, done.stderr
    layout = kdb.Layout()
    layout.read(str(out))
    width, height = BUILDS[name]
    assert layout.top_cell().dbbox().width() == pytest.approx(width, abs=0.01)
    assert layout.top_cell().dbbox().height() == pytest.approx(height, abs=0.01)


@pytest.mark.parametrize("name, message", BAD)
def test_bad_case_fails(outcomes, name, message):
    done, out = outcomes[name]
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()
