# ----------------------------------------------------------------------------
# test_mirror_rout.py    mirror bench and its hand calculation
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from furl import ngspice
from furl.studies import mirror_rout

CASES = Path(__file__).resolve().parent / "cases"


def stand_in(folder, output):
    """The ideal mirror with a fixed output current, as a netlist file."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "mirror.spice"
    path.write_text(f".param output={output}\n" + (CASES / "ideal_mirror.spice").read_text())
    return path


# ============================================================================
# Bench against the hand calculation
# ============================================================================

def test_bench_matches_gm_ro_ro_at_tt(tmp_path):
    figures = mirror_rout.bench(tmp_path / "bench")
    values = mirror_rout.operating_point(tmp_path / "op")
    assert figures["rout_mohm"] == pytest.approx(mirror_rout.hand(values), rel=0.10)


def test_hand_formula():
    values = {"gm_cascode": 100e-6, "gmb_cascode": 10e-6, "gds_cascode": 1e-6, "gds_source": 2e-6}
    assert mirror_rout.hand(values) == pytest.approx(1.0 + 0.5 + 110 * 0.5)


# ============================================================================
# Bench arithmetic on an ideal stand-in
# ============================================================================

@pytest.mark.parametrize("output, low, middle", [
    ("15.554u",  (15.554 + 0.15) / 15.4 - 1,  (15.554 + 0.3) / 15.4 - 1),
    ("15.246u",  (15.246 + 0.15) / 15.4 - 1,  (15.246 + 0.3) / 15.4 - 1),
])
def test_bench_reads_a_known_mirror(tmp_path, output, low, middle):
    figures = mirror_rout.bench(tmp_path / "bench", netlist=stand_in(tmp_path, output))
    assert figures["error_0p3_pct"] == pytest.approx(100 * low, abs=1e-3)
    assert figures["error_0p6_pct"] == pytest.approx(100 * middle, abs=1e-3)
    assert figures["rout_mohm"] == pytest.approx(2.0, rel=1e-3)


# ============================================================================
# Failures
# ============================================================================

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        mirror_rout.bench(tmp_path / "bench", netlist=tmp_path / "absent.spice")


def test_operating_point_without_the_devices_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        mirror_rout.operating_point(tmp_path / "op", netlist=stand_in(tmp_path, "15.4u"))


def test_garbled_figure_fails():
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.figures("error_0p3_pct = 1\nerror_0p6_pct = x2\nrout_mohm = 3\n", mirror_rout.NAMES)
