# ----------------------------------------------------------------------------
# test_schematic.py    OTA and bias schematics from the sizes file
# ----------------------------------------------------------------------------

import copy
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from furl import netlist, schematic, spice
from furl.sizing import cells

ROOT  = Path(__file__).resolve().parents[1]
SIZES = ROOT / "furl" / "sizing" / "sizes.json"
FAULT = ROOT / "tests" / "faults" / "ota_cascode_l_min.patch"


@pytest.fixture(scope="module")
def data():
    return schematic.load(SIZES)


def write(path, data):
    path.write_text(json.dumps(data))
    return path


def without(data, *keys):
    changed = copy.deepcopy(data)
    node = changed
    for key in keys[:-1]:
        node = node[key]
    del node[keys[-1]]
    return changed


def devices(name):
    """Instance name to (nets, parameters) of a committed cell netlist."""
    found = {}
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (nets, params)
    return found


# ============================================================================
# Committed views
# ============================================================================

def test_committed_schematics_are_current(data):
    for path, text in schematic.files(data).items():
        assert path.read_text() == text, f"{path.name} is stale, rerun python3 -m furl.schematic"


def test_check_option_passes_on_the_committed_tree():
    assert schematic.main(["--check"]) == 0


def subcircuits(name):
    return spice.subcircuits(ROOT / "cells" / f"{name}.spice")


def test_ota_devices_carry_the_sizes(data):
    found = subcircuits("furl_ota")
    role = data["ota"]["x2"]["devices"]
    for variant, device, name in (("x2_tail", "XMO", "tail"), ("x2_fold", "XMI", "fold"),
                                  ("x2_fold", "XMCO", "pcascode"), ("x2_sink", "XMCI", "ncascode"),
                                  ("x2_sink", "XMO", "sink"), ("x2_booster_tail", "XMO", "booster_tail"),
                                  ("x2_booster", "XMB", "booster_input"), ("x2_booster_load", "XMI", "booster_load")):
        primitive = "furl_diffpair" if variant == "x2_booster" else "furl_mirror_cascode"
        params = found[f"{primitive}__{variant}"].devices[device].params
        assert params["w"] == f"{role[name]['w']:g}u", (variant, device)
        assert params["l"] == f"{role[name]['l']:g}u", (variant, device)
        assert params["ng"] == str(role[name]["ng"]), (variant, device)
        assert found[f"{primitive}__{variant}"].devices[device].model == role[name]["model"]
    assert found["furl_ota"].devices["XPAIR"].nets == ["inp", "inn", "fa", "fb", "tail", "vss"]
    assert found["furl_ota"].devices["XPAIR"].model == "furl_diffpair"


def test_dummies_are_units_of_their_rows(data):
    parts = schematic.variants(data)
    found = subcircuits("furl_ota")["furl_mirror_cascode__x2_fold"].devices
    role = data["ota"]["x2"]["devices"]
    rows = parts["furl_mirror_cascode__x2_fold"].case["rows"]
    assert rows == {"source": 16, "cascode": 4}
    for dummy, name, group in (("XMDS", "fold", "source"), ("XMDC", "pcascode", "cascode")):
        assert set(found[dummy].nets) == {"vdd"}
        count = 2 * rows[group]
        assert found[dummy].w_um == pytest.approx(count * role[name]["w"] / role[name]["ng"], abs=1e-4)
        assert found[dummy].ng == count


def test_odd_rows_get_a_centre_dummy_each(data):
    parts = schematic.variants(data)
    found = subcircuits("furl_ota_hold")["furl_mirror_cascode__hold_sink"].devices
    assert parts["furl_mirror_cascode__hold_sink"].case["rows"] == {"source": 3, "cascode": 1}
    assert found["XMDS"].ng == 3 * 3
    assert found["XMDC"].ng == 2


def test_hold_ota_has_its_own_sizes(data):
    found = subcircuits("furl_ota_hold")
    role = data["ota"]["hold"]["devices"]
    assert found["furl_ota_hold"].devices["XPAIR"].model == "furl_diffpair__hold_input"
    for device in ("XMA", "XMB"):
        assert found["furl_diffpair__hold_input"].devices[device].params["w"] == f"{role['input']['w']:g}u"
    assert found["furl_mirror_cascode__hold_tail"].devices["XMO"].params["w"] == f"{role['tail']['w']:g}u"


def test_common_mode_loop_and_power_down_are_wired(data):
    found = subcircuits("furl_ota")
    top = found["furl_ota"].devices
    # sense capacitors from the outputs, level shift to the sink gates, all on cms
    assert top["XSENSE"].nets == ["cms", "outp", "cms", "outn", "vss"]
    assert top["XSHIFT"].nets == ["cms", "cm", "vss"]
    units = found["furl_cap_array__x2_shift"].devices
    shift = [name for name in units if name.startswith("XCL_")]
    assert len(shift) == data["cells"]["furl_ota"]["shift"]["units"]
    assert top["XSINK"].nets[:5] == ["outn", "outp", "sa", "sb", "cm"]
    # reset switches: sense node to vcm, sink gates to the sink reset line
    assert top["XRS"].nets[:3] == ["cms", "vcm", "rst"]
    assert top["XRG"].nets[:3] == ["cm", "nbs", "rst"]
    # pd clamps the outputs and pulls the sink and cascode gates to VSS
    for instance, net in (("XQP", "outp"), ("XQN", "outn"), ("XQC", "cm"), ("XQA", "ga"), ("XQB", "gb")):
        assert top[instance].nets == [net, "vss", "pd", "vss"]
        assert top[instance].model == "furl_switch__x2_pull"


def test_bias_lines_are_one_finger_of_their_role(data):
    found = devices("furl_bias")
    role = data["ota"]["x2"]["devices"]
    unit = role["fold"]["w"] / role["fold"]["ng"]
    assert float(found["XMD_PBF_X2"][1]["w"].rstrip("u")) == pytest.approx(unit, abs=0.003)
    sink = role["sink"]["w"] / role["sink"]["ng"]
    assert float(found["XMRS_NBS_X2"][1]["w"].rstrip("u")) == pytest.approx(sink, abs=0.003)
    # the start-up chain is as long as the sizes file says
    chain = [name for name in found if name.startswith("XMU") and name[3:].isdigit()]
    assert len(chain) == data["bias"]["startup"]["pullup"]["count"]


# ============================================================================
# Bad input
# ============================================================================

def test_missing_sizes_file_is_refused(tmp_path):
    with pytest.raises(schematic.SchematicError, match="missing"):
        schematic.load(tmp_path / "none.json")


def test_garbled_sizes_file_is_refused(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"ota": {"x2": ')
    with pytest.raises(schematic.SchematicError, match="garbled"):
        schematic.load(path)


def test_sizes_file_that_is_no_object_is_refused(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text("[1, 2]")
    with pytest.raises(schematic.SchematicError, match="garbled"):
        schematic.load(path)


@pytest.mark.parametrize("keys", [
    ("ota", "x2", "devices", "sink"),
    ("ota", "hold", "devices", "booster_load"),
    ("bias", "startup", "injector"),
    ("cells", "furl_ota", "shift"),
    ("cells", "furl_bias", "lines", "pbb"),
    ("cells", "furl_bias", "sink_replicas", "nbs_hold"),
    ("cells", "furl_bias", "wake_loop"),
    ("bias", "wake"),
])
def test_sizes_file_lacking_a_device_is_refused(tmp_path, data, keys):
    path = write(tmp_path / "sizes.json", without(data, *keys))
    with pytest.raises(schematic.SchematicError, match="lacks " + r"\.".join(keys)):
        schematic.load(path)


def test_a_line_lacking_its_copies_is_refused(data):
    changed = without(data, "cells", "furl_bias", "lines", "pbf_x2", "diode_copies")
    with pytest.raises(schematic.SchematicError, match="pbf_x2.diode_copies"):
        schematic.cells(changed)


@pytest.mark.parametrize("keys", [
    ("lines", "nbt_x2", "switch_n"),
    ("sink_replicas", "nbs_hold", "switch_p"),
    ("replicas", "pbc_x2", "switch_n"),
    ("wake_loop", "switch_p"),
])
def test_copies_lacking_their_drain_switches_are_refused(data, keys):
    changed = without(data, "cells", "furl_bias", *keys)
    with pytest.raises(schematic.SchematicError, match=r"\.".join(keys[-2:])):
        schematic.cells(changed)


@pytest.mark.parametrize("keys", [
    ("cells", "furl_bias", "wake_loop", "multiple"),
    ("cells", "furl_bias", "lines", "nbt_hold", "multiple"),
    ("cells", "furl_bias", "sink_replicas", "nbs_x2", "multiple"),
    ("cells", "furl_bias", "replicas", "pbc_hold", "multiple"),
])
def test_a_line_lacking_its_wake_multiple_is_refused(data, keys):
    with pytest.raises(schematic.SchematicError, match=f"{keys[-2]} has no whole wake multiple"):
        schematic.cells(without(data, *keys))


@pytest.mark.parametrize("line, multiple, listed", [("pbf_x2", 15, 16), ("nbs_hold", 11, 10)])
def test_a_line_multiple_other_than_bias_wake_is_refused(data, line, multiple, listed):
    changed = copy.deepcopy(data)
    group = "sink_replicas" if line.startswith("nbs") else "lines"
    changed["cells"]["furl_bias"][group][line]["multiple"] = multiple
    with pytest.raises(schematic.SchematicError, match=f"{line} has wake multiple {multiple}, "
                                                       f"bias.wake lists {listed}"):
        schematic.cells(changed)


def test_garbled_wake_multiples_are_refused(data):
    changed = copy.deepcopy(data)
    changed["bias"]["wake"]["multiples"] = [8, 6, 16]
    with pytest.raises(schematic.SchematicError, match="bias.wake.multiples is no table"):
        schematic.cells(changed)


@pytest.mark.parametrize("width", [0, -1.0, "20", None, True])
def test_a_device_without_a_positive_width_is_refused(data, width):
    changed = copy.deepcopy(data)
    changed["ota"]["x2"]["devices"]["fold"]["w"] = width
    with pytest.raises(schematic.SchematicError, match="fold has no positive w"):
        schematic.cells(changed)


def test_a_device_of_another_model_is_refused(data):
    changed = copy.deepcopy(data)
    changed["ota"]["hold"]["devices"]["tail"]["model"] = "nokit_nmos"
    with pytest.raises(schematic.SchematicError, match="tail has model 'nokit_nmos'"):
        schematic.cells(changed)


def test_an_input_pair_other_than_furl_diffpair_is_refused(data):
    changed = copy.deepcopy(data)
    changed["ota"]["x2"]["devices"]["input"]["w"] = 24.0
    with pytest.raises(schematic.SchematicError, match="differs from furl_diffpair"):
        schematic.cells(changed)


@pytest.mark.parametrize("units", [25, 0, "26", None])
def test_a_capacitor_without_an_even_unit_count_is_refused(data, units):
    changed = copy.deepcopy(data)
    changed["cells"]["furl_ota"]["shift"]["units"] = units
    with pytest.raises(schematic.SchematicError, match="shift has no even unit count"):
        schematic.cells(changed)


def test_the_least_even_unit_count_still_builds(data):
    changed = copy.deepcopy(data)
    changed["cells"]["furl_ota_hold"]["shift"]["units"] = 2
    part = schematic.variants(changed)["furl_cap_array__hold_shift"]
    assert [len(group["devices"]) for group in part.case["groups"]] == [2]


def test_capacitors_of_unequal_units_are_refused_in_one_array():
    unit = {"model": "cap_cmim", "w": 5.725, "l": 5.725, "units": 2}
    with pytest.raises(schematic.SchematicError, match="units of unequal size"):
        schematic.array("x2", "sense", [("sa", unit, "SA"), ("sb", dict(unit, w=6.0), "SB")])


def test_sense_and_level_shift_arrays_take_their_own_unit(data):
    changed = copy.deepcopy(data)
    changed["cells"]["furl_ota"]["sense"]["w"] = 6.0
    parts = schematic.variants(changed)
    sense = parts["furl_cap_array__x2_sense"].cell.instances
    shift = parts["furl_cap_array__x2_shift"].cell.instances
    assert {dict(item.params)["w"] for item in sense} == {"6e-6"}
    assert {dict(item.params)["w"] for item in shift} == {"5.725e-6"}


def test_a_cascode_of_the_other_device_type_is_refused(data):
    changed = copy.deepcopy(data)
    changed["ota"]["hold"]["devices"]["ncascode"]["model"] = "sg13_lv_pmos"
    with pytest.raises(schematic.SchematicError, match="ncascode and sink are of two device types"):
        schematic.cells(changed)


def test_a_pull_that_is_no_nmos_is_refused(data):
    changed = copy.deepcopy(data)
    changed["cells"]["furl_ota"]["pull"]["model"] = "sg13_lv_pmos"
    with pytest.raises(schematic.SchematicError, match="pull must be an NMOS"):
        schematic.cells(changed)


def test_command_fails_on_a_bad_sizes_file(tmp_path, capsys):
    path = tmp_path / "sizes.json"
    path.write_text("not json")
    assert schematic.main(["--sizes", str(path), "--check"]) == 1
    assert "FAILED sizes file garbled" in capsys.readouterr().err


def test_check_option_finds_a_stale_file(tmp_path, data, monkeypatch):
    target = tmp_path / "xschem"
    target.mkdir()
    written = schematic.files(data)
    for path, text in written.items():
        (target / path.name).write_text(text)
    (target / "furl_ota.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    monkeypatch.setattr(schematic, "files", lambda data: {target / path.name: text
                                                          for path, text in written.items()})
    assert schematic.main(["--check"]) == 1


# ============================================================================
# Netlists of cells that place cells
# ============================================================================

NESTED = """** sch_path: xschem/furl_ota.sch
.subckt furl_ota a b vss
xpair a b vss furl_diffpair
XM1 a b vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends

* expanding   symbol:  furl_diffpair.sym # of pins=3
** sym_path: xschem/furl_diffpair.sym
.subckt furl_diffpair a b vss
XMA a b vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
"""


def test_definitions_of_own_cells_are_dropped():
    text = netlist.own_cells_dropped(NESTED, "furl_ota", ["furl_ota", "furl_diffpair"])
    assert ".subckt furl_diffpair" not in text
    assert "xpair a b vss furl_diffpair" in text
    assert "expanding" not in text
    assert text.count(".ends") == 1


VARIANTS = """.subckt furl_ota a b vss
XQ a b vss furl_switch__x2_pull
.ends

.subckt furl_switch__x2_pull a b vss
XMN a b vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
"""


def test_a_cell_may_be_followed_by_its_variants():
    assert netlist.check("furl_ota", VARIANTS, ["a", "b", "vss"]) == VARIANTS


def test_a_cell_followed_by_another_subcircuit_is_refused():
    text = VARIANTS.replace("furl_switch__x2_pull", "furl_switch")
    with pytest.raises(netlist.NetlistError, match="'.subckt furl_switch a b vss' is neither the cell nor"):
        netlist.check("furl_ota", text, ["a", "b", "vss"])


def test_a_variant_before_the_cell_is_refused():
    text = VARIANTS.split("\n\n")[1] + "\n" + VARIANTS.split("\n\n")[0] + "\n"
    with pytest.raises(netlist.NetlistError, match="expected '.subckt furl_ota a b vss'"):
        netlist.check("furl_ota", text, ["a", "b", "vss"])


def test_definitions_of_other_subcircuits_stay():
    text = netlist.own_cells_dropped(NESTED, "furl_ota", ["furl_ota"])
    assert ".subckt furl_diffpair" in text


# ============================================================================
# Planted cascode fault
# ============================================================================

def test_cascode_fault_patch_sets_every_cascode_to_the_least_length(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch not found on PATH")
    (tmp_path / "furl" / "sizing").mkdir(parents=True)
    shutil.copy(SIZES, tmp_path / "furl" / "sizing" / "sizes.json")
    run = subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert FAULT.read_text().lower().startswith("deliberate test bug")
    before = json.loads(SIZES.read_text())
    after = json.loads((tmp_path / "furl" / "sizing" / "sizes.json").read_text())
    for level in ("x2", "hold"):
        for role in ("pcascode", "ncascode"):
            assert after["ota"][level]["devices"][role]["l"] == 0.13
            after["ota"][level]["devices"][role]["l"] = before["ota"][level]["devices"][role]["l"]
    assert after == before


# ============================================================================
# Units of the bias lines
# ============================================================================

def test_line_counts_keep_the_folding_sources_equal_to_the_tail():
    from furl.sizing import ota
    for level in ("x2", "hold"):
        counts = cells.line_counts(ota.Targets(), level)
        assert counts["fold"] == counts["tail"] == 2 * counts["sink"]
    assert cells.line_counts(ota.Targets(), "x2")["tail"] == 96


def test_roles_have_one_finger_per_line_and_the_replica_whole_fingers(data):
    from furl.sizing import bias, ota
    for level in ("x2", "hold"):
        counts = cells.line_counts(ota.Targets(), level)
        role = data["ota"][level]["devices"]
        for name, count in counts.items():
            assert role[name]["ng"] == count
            assert role[name]["w"] / count >= cells.UNIT_MIN - 1e-9
        pcascode = role["pcascode"]["w"] / role["pcascode"]["ng"]
        replica = role["replica"]["w"] / role["replica"]["ng"]
        assert replica == pytest.approx(pcascode, abs=1e-3)
        lines = round(ota.REPLICA_CURRENTS[level] / bias.REFERENCE)
        per_finger = counts["sink"] / role["pcascode"]["ng"]
        assert role["replica"]["ng"] * per_finger == pytest.approx(lines)


def test_a_cascode_that_no_finger_count_divides_is_refused():
    from furl.sizing import ota
    from furl.sizing.devices import SizingError
    sizes = ota.Sizes({"tail": 9.0, "fold": 42.0, "sink": 28.0, "booster_tail": 1.2, "pcascode": 0.2,
                       "replica": 0.1},
                      {}, {"tail": "nmos", "fold": "pmos", "sink": "nmos", "booster_tail": "pmos",
                           "pcascode": "pmos", "replica": "pmos"}, fingers={})
    with pytest.raises(SizingError, match="no PMOS cascode finger count"):
        cells.apply_units(ota.Targets(), sizes, "x2")
