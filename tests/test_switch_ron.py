# ----------------------------------------------------------------------------
# test_switch_ron.py    on-resistance bench and hand calculation
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from furl import ngspice
from furl.studies import switch_ron

CASES = Path(__file__).resolve().parent / "cases"


# ============================================================================
# Bench against the hand calculation
# ============================================================================

def test_bench_matches_conductances_at_mid_level(tmp_path):
    figures = switch_ron.bench(tmp_path / "bench")
    estimate, _ = switch_ron.hand(tmp_path / "hand")
    assert figures["ron_0p6"] == pytest.approx(estimate, rel=0.10)


def test_mid_level_is_the_worst_of_three(tmp_path):
    figures = switch_ron.bench(tmp_path / "bench")
    assert figures["ron_0p6"] > figures["ron_0p4"]
    assert figures["ron_0p6"] > figures["ron_0p8"]


def test_bench_reads_a_known_resistor(tmp_path):
    figures = switch_ron.bench(tmp_path / "bench", netlist=CASES / "ideal_switch.spice")
    for name in switch_ron.NAMES:
        assert figures[name] == pytest.approx(2000.0, rel=1e-3)


# ============================================================================
# Failures
# ============================================================================

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        switch_ron.bench(tmp_path / "bench", netlist=tmp_path / "absent.spice")


def test_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="ron_0p8"):
        ngspice.figures("ron_0p4 = 1.0e3\nron_0p6 = 2.0e3\n", switch_ron.NAMES)


def test_garbled_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.figures("ron_0p4 = 1.0e3\nron_0p6 = nan(x)\nron_0p8 = 3e3\n", switch_ron.NAMES)


def test_nan_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="finite"):
        ngspice.figures("ron_0p4 = 1e3\nron_0p6 = nan\nron_0p8 = 3e3\n", switch_ron.NAMES)


def test_repeated_figure_fails():
    text = "ron_0p4 = 1e3\nron_0p6 = 2e3\nron_0p8 = 3e3\nron_0p4 = 4e3\n"
    with pytest.raises(ngspice.SimulationError, match="twice"):
        ngspice.figures(text, switch_ron.NAMES)
