# ----------------------------------------------------------------------------
# test_target.py    resolution recomputed from the pressure span
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from furl.target import HIGH_MBAR, LOW_MBAR, LSB_MBAR, resolution

ROOT = Path(__file__).resolve().parents[1]


def span_of(steps):
    return resolution(LOW_MBAR, LOW_MBAR + steps * LSB_MBAR, LSB_MBAR)


# ============================================================================
# Dissertation's table 6.1
# ============================================================================

def test_table_6_1():
    result = resolution(LOW_MBAR, HIGH_MBAR, LSB_MBAR)
    assert result.steps == 400
    assert result.levels == 401
    assert result.bits == pytest.approx(8.647, abs=0.0005)
    assert result.converter_bits == 9
    assert result.rsd_cycles == 8


def test_inputs_as_text():
    result = resolution(" 746.48", "1279.68 ", "1.333")
    assert result.levels == 401


# ============================================================================
# Partial LSBs and the 512-level step
# ============================================================================

@pytest.mark.parametrize("steps, levels", [
    (400.0,         401),
    (400.0 + 1e-9,  401),
    (400.0 - 1e-9,  401),
    (400.01,        402),
    (400.99,        402),
    (401.0,         402),
    (401.01,        403),
])
def test_one_lsb_more(steps, levels):
    result = span_of(steps)
    assert result.levels == levels
    assert result.bits == pytest.approx(math.log2(levels))
    assert result.converter_bits == 9


@pytest.mark.parametrize("steps, levels, converter_bits", [
    (510.0,   511, 9),
    (510.99,  512, 9),
    (511.0,   512, 9),
    (511.01,  513, 10),
    (512.0,   513, 10),
])
def test_converter_bits_at_512_levels(steps, levels, converter_bits):
    result = span_of(steps)
    assert result.levels == levels
    assert result.converter_bits == converter_bits
    assert result.rsd_cycles == converter_bits - 1
    assert math.ceil(result.bits) == converter_bits


# ============================================================================
# Bad inputs
# ============================================================================

@pytest.mark.parametrize("low, high, lsb, message", [
    (LOW_MBAR,   HIGH_MBAR,      0,             "LSB must be positive"),
    (LOW_MBAR,   HIGH_MBAR,      -LSB_MBAR,     "LSB must be positive"),
    (LOW_MBAR,   LOW_MBAR,       LSB_MBAR,      "span must be positive"),
    (HIGH_MBAR,  LOW_MBAR,       LSB_MBAR,      "span must be positive"),
    (LOW_MBAR,   "1279,68",      LSB_MBAR,      "high pressure is not a number"),
    ("mbar",     HIGH_MBAR,      LSB_MBAR,      "low pressure is not a number"),
    (LOW_MBAR,   HIGH_MBAR,      "",            "LSB is not a number"),
    (LOW_MBAR,   HIGH_MBAR,      None,          "LSB is not a number"),
    (LOW_MBAR,   HIGH_MBAR,      True,          "LSB is not a number"),
    (LOW_MBAR,   HIGH_MBAR,      "nan",         "LSB is not a finite number"),
    (LOW_MBAR,   float("inf"),   LSB_MBAR,      "high pressure is not a finite number"),
    ("-inf",     HIGH_MBAR,      LSB_MBAR,      "low pressure is not a finite number"),
    (LOW_MBAR,   HIGH_MBAR,      1e-320,        "too many LSBs"),
])
def test_bad_input(low, high, lsb, message):
    with pytest.raises(ValueError, match=message):
        resolution(low, high, lsb)


# ============================================================================
# Command line
# ============================================================================

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "furl.target", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=30)


def test_command_prints_table_6_1():
    done = run()
    assert done.returncode == 0, done.stderr
    printed = {line[:16].strip(): line[16:] for line in done.stdout.splitlines()}
    assert printed["levels"] == "401"
    assert printed["bits"] == "8.647"
    assert printed["converter bits"] == "9"


def test_command_refuses_garbled_input():
    done = run("746.48", "1279.68", "1,333")
    assert done.returncode == 1
    assert "LSB is not a number" in done.stderr
