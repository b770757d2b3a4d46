# ----------------------------------------------------------------------------
# test_composition.py    OTA cells made only of primitive instances
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from furl import schematic
from furl.checks import composition

ROOT  = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
FAULT = ROOT / "tests" / "faults" / "ota_device_outside.patch"


@pytest.fixture(scope="module")
def data():
    return schematic.load()


def moved_out(text, cell, instance, device):
    """The netlist with one device of a primitive instance moved into the cell itself."""
    lines = text.splitlines()
    top = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {cell} "))
    placed = next(line.split() for line in lines[top:] if line.split()[:1] == [instance])
    model = placed[-1]
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {model} "))
    ports = lines[start].split()[2:]
    nets = dict(zip(ports, placed[1:-1]))
    row = next(index for index in range(start, len(lines)) if lines[index].split()[:1] == [device])
    words = lines.pop(row).split()
    words = [f"{device}_{instance}"] + [nets.get(word, f"{instance}_{word}") for word in words[1:5]] + words[5:]
    end = next(index for index in range(top, len(lines)) if lines[index].strip() == ".ends")
    lines.insert(end, " ".join(words))
    return "\n".join(lines) + "\n"


def write(folder, name, text):
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


# ============================================================================
# The committed cells
# ============================================================================

def test_every_ota_device_sits_in_a_primitive_instance(data):
    result = composition.check(data=data)
    assert set(result) == {"furl_ota", "furl_ota_hold"}
    for cell, placed in result.items():
        assert placed, cell
        assert all(composition.primitive_of(model) for model in placed)


def test_the_x2_pair_is_the_signed_off_primitive_itself(data):
    placed = composition.check(data=data)["furl_ota"]
    assert placed["furl_diffpair"] == ["XPAIR"]
    assert "furl_diffpair" not in composition.check(data=data)["furl_ota_hold"]


def test_the_command_passes_on_the_committed_cells(capsys):
    assert composition.main([]) == 0
    assert "furl_ota_hold:" in capsys.readouterr().out


# ============================================================================
# A device moved out of its primitive
# ============================================================================

@pytest.mark.parametrize("cell, instance, device", [
    ("furl_ota",      "XTAIL", "XMO"),
    ("furl_ota",      "XSHIFT", "XCL_26"),
    ("furl_ota_hold", "XSINK", "XMCO"),
    ("furl_ota_hold", "XRS",   "XMNI"),
])
def test_a_device_moved_out_of_its_primitive_fails(tmp_path, data, cell, instance, device):
    text = moved_out((CELLS / f"{cell}.spice").read_text(), cell, instance, device)
    path = write(tmp_path, cell, text)
    with pytest.raises(composition.CompositionError, match=f"{device}_{instance} .* stands directly"):
        composition.check([path], data)


def test_the_command_fails_on_a_moved_device(tmp_path, capsys):
    text = moved_out((CELLS / "furl_ota.spice").read_text(), "furl_ota", "XQP", "XMN")
    path = write(tmp_path, "furl_ota", text)
    assert composition.main([str(path)]) == 1
    assert "stands directly" in capsys.readouterr().err


def test_the_planted_fault_places_the_tail_in_the_cell(tmp_path, data):
    if shutil.which("patch") is None:
        pytest.fail("patch not found on PATH")
    assert FAULT.read_text().lower().startswith("deliberate test bug")
    (tmp_path / "furl").mkdir()
    shutil.copy(ROOT / "furl" / "schematic.py", tmp_path / "furl" / "schematic.py")
    run = subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    text = (tmp_path / "furl" / "schematic.py").read_text()
    assert 'cell.mos("MT", role["tail"]' in text
    assert 'place(cell, "XTAIL"' not in text


def test_a_kit_device_added_beside_the_primitives_fails(tmp_path, data):
    text = (CELLS / "furl_ota.spice").read_text().replace(
        "XQB gb vss pd vss", "XCX cms vss cap_cmim w=5u l=5u m=1\nXQB gb vss pd vss", 1)
    with pytest.raises(composition.CompositionError, match="XCX .cap_cmim. stands directly"):
        composition.check([write(tmp_path, "furl_ota", text)], data)


# ============================================================================
# Variants
# ============================================================================

def test_a_variant_that_places_a_subcircuit_fails(tmp_path, data):
    text = (CELLS / "furl_ota.spice").read_text().replace(
        "XMO d g vss vss sg13_lv_nmos", "XMO d g vss furl_switch__x2_pull\nXMP d g vss vss sg13_lv_nmos", 1)
    with pytest.raises(composition.CompositionError, match="places subcircuit furl_switch__x2_pull"):
        composition.check([write(tmp_path, "furl_ota", text)], data)


def test_a_variant_unknown_to_the_generator_fails(tmp_path, data):
    text = (CELLS / "furl_ota.spice").read_text().replace("furl_switch__x2_pull", "furl_switch__x2_spare")
    with pytest.raises(composition.CompositionError, match="furl_switch__x2_spare is unknown"):
        composition.check([write(tmp_path, "furl_ota", text)], data)


def test_a_variant_placed_but_not_defined_fails(tmp_path, data):
    text = (CELLS / "furl_ota.spice").read_text().replace(
        "XQP outp vss pd vss furl_switch__x2_pull", "XQP outp vss pd vss furl_switch__x2_clamp")
    with pytest.raises(composition.CompositionError, match="furl_switch__x2_clamp is placed but not defined"):
        composition.check([write(tmp_path, "furl_ota", text)], data)


def test_a_variant_its_generator_cannot_draw_fails(tmp_path, data):
    # an odd finger count cannot be crossed over the pair's two rows
    text = (CELLS / "furl_ota_hold.spice").read_text().replace(
        "XMA dp inp tail vss sg13_lv_nmos w=2.4u l=0.5u ng=4", "XMA dp inp tail vss sg13_lv_nmos w=1.8u l=0.5u ng=3")
    with pytest.raises(composition.CompositionError, match="furl_diffpair cannot draw it"):
        composition.check([write(tmp_path, "furl_ota_hold", text)], data)


def test_a_name_that_only_looks_like_a_primitive_fails(tmp_path, data):
    text = (CELLS / "furl_ota.spice").read_text().replace("furl_switch__x2_pull", "furl_switchx2_pull")
    with pytest.raises(composition.CompositionError, match="furl_switchx2_pull.*stands directly"):
        composition.check([write(tmp_path, "furl_ota", text)], data)


# ============================================================================
# Bad input
# ============================================================================

def test_a_missing_netlist_fails(tmp_path, data):
    with pytest.raises(composition.CompositionError, match="netlist missing"):
        composition.check([tmp_path / "furl_ota.spice"], data)


def test_a_netlist_without_the_cell_fails(tmp_path, data):
    path = write(tmp_path, "furl_ota", ".subckt other a b\nXQ a b vss furl_switch__x2_pull\n.ends\n")
    with pytest.raises(composition.CompositionError, match="no subcircuit furl_ota"):
        composition.check([path], data)


def test_a_garbled_line_fails(tmp_path, data):
    text = (CELLS / "furl_ota.spice").read_text().replace("XQB gb vss pd vss", "VQB gb vss pd vss", 1)
    with pytest.raises(composition.CompositionError, match="unparsed line 'VQB"):
        composition.check([write(tmp_path, "furl_ota", text)], data)


def test_an_empty_cell_fails(tmp_path, data):
    path = write(tmp_path, "furl_ota", ".subckt furl_ota a b\n.ends\n")
    with pytest.raises(composition.CompositionError, match="no primitive instance"):
        composition.check([path], data)
