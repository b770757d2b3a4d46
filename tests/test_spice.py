# ----------------------------------------------------------------------------
# test_spice.py    SPICE numbers and device sizes from netlists
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from furl import spice
from furl.spice import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
SWITCH = ROOT / "cells" / "furl_switch.spice"


# ============================================================================
# Numbers
# ============================================================================

@pytest.mark.parametrize("text, number", [
    ("2u",      2e-6),
    ("0.13u",   0.13e-6),
    ("1meg",    1e6),
    ("1MEG",    1e6),
    ("10",      10.0),
    ("1e-6",    1e-6),
    ("5n",      5e-9),
    (" 3k ",    3e3),
])
def test_value(text, number):
    assert spice.value(text) == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "1..2u", "u", "1.2.3", "2 u"])
def test_garbled_value(text):
    with pytest.raises(NetlistError, match="not a SPICE number"):
        spice.value(text)


# ============================================================================
# Switch netlist
# ============================================================================

def test_switch_devices():
    cell = spice.read(SWITCH)
    assert cell.name == "furl_switch"
    assert cell.ports == ["a", "b", "en", "vdd", "vss"]

    sizes = {name: (device.model, device.w_um, device.l_um, device.ng)
             for name, device in cell.devices.items()}
    assert sizes == {
        "XMN":   ("sg13_lv_nmos",  5.0,   0.13,  2),
        "XMP":   ("sg13_lv_pmos",  10.0,  0.13,  2),
        "XMPI":  ("sg13_lv_pmos",  1.0,   0.13,  1),
        "XMNI":  ("sg13_lv_nmos",  0.5,   0.13,  1),
    }


def test_switch_by_name():
    assert spice.read(SWITCH, "furl_switch").name == "furl_switch"
    with pytest.raises(NetlistError, match="no subcircuit furl_other"):
        spice.read(SWITCH, "furl_other")


def test_device_lookup():
    cell = spice.read(SWITCH)
    assert cell.device("MN") is cell.devices["XMN"]
    assert cell.device("XMN") is cell.devices["XMN"]
    assert cell.device("MN").nets == ["a", "en", "b", "vss"]
    with pytest.raises(NetlistError, match="no device M9"):
        cell.device("M9")


# ============================================================================
# Continuation lines
# ============================================================================

# ngspice also takes a '+' after leading blanks as a continuation.
@pytest.mark.parametrize("name", ["continued.spice", "continued_indented.spice"])
def test_continuation_joined(name):
    device = spice.read(CASES / name).device("M1")
    assert device.w_um == 2.0
    assert device.ng == 2
    assert device.params["m"] == "1"


# ============================================================================
# Bad netlists
# ============================================================================

@pytest.mark.parametrize("name, message", [
    ("absent.spice",              "netlist missing"),
    ("no_subckt.spice",           "no .subckt found"),
    ("early_continuation.spice",  "continuation line before any statement"),
    ("no_nets.spice",             "device line without nets"),
])
def test_bad_netlist(name, message):
    with pytest.raises(NetlistError, match=message):
        spice.read(CASES / name)


def test_upper_case_parameters(tmp_path):
    path = tmp_path / "upper.spice"
    path.write_text(".subckt upper d g s b\nXM1 d g s b sg13_lv_nmos W=1u L=0.13u NG=2\n.ends\n")
    device = spice.read(path).device("M1")
    assert (device.w_um, device.l_um, device.ng) == (1.0, 0.13, 2)
