# ----------------------------------------------------------------------------
# test_kit.py    kit paths, layers and rules
# ----------------------------------------------------------------------------

import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from furl import kit
from furl.kit import KitError

LAYER_FILE = Path("libs.tech") / "klayout" / "tech" / "sg13g2.lyp"
TECH_FILE = Path("libs.tech") / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


@pytest.fixture(autouse=True)
def fresh_tables():
    # The tables are cached per kit name only, so a test that moves
    # PDK_ROOT would otherwise leak its tables into the next test.
    kit.layers.cache_clear()
    kit.rules.cache_clear()
    yield
    kit.layers.cache_clear()
    kit.rules.cache_clear()


def installed_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point to the installed PDK"
    path = Path(root) / kit.KIT
    assert path.is_dir(), f"{kit.KIT} is not installed under PDK_ROOT"
    return path


def fake_kit(root, layer_text=None, tech_text=None):
    folder = root / kit.KIT
    for relative, text in ((LAYER_FILE, layer_text), (TECH_FILE, tech_text)):
        (folder / relative).parent.mkdir(parents=True, exist_ok=True)
        if text is not None:
            (folder / relative).write_text(text)
    return folder


def read_layer_file(path):
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        if name and source:
            number, datatype = source.split("@")[0].split("/")
            table[name] = (int(number), int(datatype))
    return table


# ============================================================================
# Kit names and PDK_ROOT
# ============================================================================

def test_default_kit_root():
    assert kit.kit_root() == installed_kit()
    assert kit.layer_file() == installed_kit() / LAYER_FILE


def test_unknown_kit_name():
    with pytest.raises(KitError, match="kit 'nokit' is not supported"):
        kit.kit_root("nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.layers("nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.rules("nokit")


@pytest.mark.parametrize("value", [None, ""])
def test_pdk_root_unset(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    for lookup in (kit.kit_root, kit.layers, kit.rules):
        with pytest.raises(KitError, match="PDK_ROOT is not set"):
            lookup()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for lookup in (kit.kit_root, kit.layers, kit.rules):
        with pytest.raises(KitError, match="not found under PDK_ROOT"):
            lookup()


# ============================================================================
# Layers
# ============================================================================

@pytest.mark.parametrize("name, numbers", [
    ("Activ.drawing",   (1, 0)),
    ("GatPoly.drawing", (5, 0)),
    ("Metal1.drawing",  (8, 0)),
    ("Metal1.pin",      (8, 2)),
    ("Metal2.pin",      (10, 2)),
])
def test_layer_numbers(name, numbers):
    fresh = read_layer_file(installed_kit() / LAYER_FILE)
    assert fresh[name] == numbers
    assert kit.layer(name) == fresh[name]


def test_whole_layer_table_matches_file():
    fresh = read_layer_file(installed_kit() / LAYER_FILE)
    assert len(fresh) > 100
    assert kit.layers() == fresh


@pytest.mark.parametrize("name", ["Metal9.drawing", "Metal1", "metal1.drawing", ""])
def test_unknown_layer(name):
    with pytest.raises(KitError, match="not in the kit's layer file"):
        kit.layer(name)


# ============================================================================
# Broken layer files
# ============================================================================

def truncated_layer_file():
    text = (installed_kit() / LAYER_FILE).read_text()
    return text[:len(text) // 3]


@pytest.mark.parametrize("text", [
    pytest.param("",                           id="empty"),
    pytest.param("not a layer file\n",         id="text"),
    pytest.param("<layer-properties>\n  <properties>\n    <frame-color>#ffffff</frame-color>\n",
                 id="unclosed"),
    pytest.param("<layer-properties><properties><name>Metal1.drawing</name></properties>"
                 "</layer-properties>\n", id="no-source"),
    pytest.param(None,                         id="truncated"),
])
def test_garbled_layer_file(monkeypatch, tmp_path, text):
    if text is None:
        text = truncated_layer_file()
    fake_kit(tmp_path, layer_text=text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError):
        kit.layers()


def test_missing_layer_file(monkeypatch, tmp_path):
    fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="layer file missing"):
        kit.layers()


# ============================================================================
# Rules
# ============================================================================

def test_contact_size():
    assert kit.rule("Cnt_a") == pytest.approx(0.16)


@pytest.mark.parametrize("name", ["Cnt_zz", "cnt_a", ""])
def test_unknown_rule(name):
    with pytest.raises(KitError, match="not in the kit's technology file"):
        kit.rule(name)


@pytest.mark.parametrize("text", [
    pytest.param("",                id="empty"),
    pytest.param("{ not json",      id="text"),
    pytest.param('{"Layers": {}}',  id="no-rules"),
])
def test_garbled_technology_file(monkeypatch, tmp_path, text):
    fake_kit(tmp_path, tech_text=text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="technology file unreadable"):
        kit.rules()


def test_text_rule_is_a_kit_error():
    with pytest.raises(kit.KitError, match="not a number"):
        kit.rule("techName")


# ============================================================================
# Model library sections
# ============================================================================

def test_model_section_holds_its_parameters():
    assert "rsh_rppd" in kit.model_section("cornerRES.lib", "res_wcs")
    assert "cap_carea" in kit.model_section("cornerCAP.lib", "cap_bcs")


def test_missing_model_section_fails():
    with pytest.raises(KitError, match="no section cap_nokit"):
        kit.model_section("cornerCAP.lib", "cap_nokit")


def test_missing_model_file_fails():
    with pytest.raises(KitError, match="model file missing"):
        kit.model_section("nokit.lib", "cap_typ")
