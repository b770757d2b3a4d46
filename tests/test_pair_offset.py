# ----------------------------------------------------------------------------
# test_pair_offset.py    pair offset bench, mismatch sample and Pelgrom
# ----------------------------------------------------------------------------

import math
import statistics
from pathlib import Path

import pytest

from furl import ngspice, spice
from furl.studies import pair_offset

CASES = Path(__file__).resolve().parent / "cases"
PLUS  = CASES / "ideal_pair_plus.spice"
MINUS = CASES / "ideal_pair_minus.spice"


def mismatch_file(folder, text):
    path = folder / "mismatch.lib"
    path.write_text(text)
    return path


def pair_netlist(folder, first="w=20u l=0.5u ng=4 m=1", second="w=20u l=0.5u ng=4 m=1"):
    path = folder / "pair.spice"
    path.write_text("\n".join([
        ".subckt furl_diffpair inp inn dp dn tail vss",
        f"XMA dp inp tail vss sg13_lv_nmos {first}",
        f"XMB dn inn tail vss sg13_lv_nmos {second}",
        "XMD vss vss vss vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1",
        ".ends",
    ]) + "\n")
    return path


# ============================================================================
# Simulated sigma against Pelgrom
# ============================================================================

def test_simulated_sigma_near_pelgrom(tmp_path):
    offsets = pair_offset.sample(tmp_path)
    assert len(offsets) == pair_offset.SAMPLES
    sigma = statistics.stdev(offsets)
    assert pair_offset.agrees(sigma, pair_offset.pelgrom())


def test_seed_repeats_and_differs(tmp_path):
    first = pair_offset.bench(tmp_path / "first", seed=7)
    again = pair_offset.bench(tmp_path / "again", seed=7)
    other = pair_offset.bench(tmp_path / "other", seed=8)
    assert first == again
    assert first != other


def test_nominal_pair_has_no_offset(tmp_path):
    assert abs(pair_offset.bench(tmp_path)) < 1e-3


@pytest.mark.parametrize("ratio, expected", [
    (1.0, True), (1.34, True), (1.36, False), (0.66, True), (0.64, False),
    (2.0, False), (0.5, False),
])
def test_agreement_limits(ratio, expected):
    assert pair_offset.agrees(ratio * 1.7, 1.7) is expected


@pytest.mark.parametrize("simulated, estimate", [(math.nan, 1.7), (1.7, 0.0), (1.7, math.inf)])
def test_agreement_refuses_bad_sigmas(simulated, estimate):
    with pytest.raises(ValueError):
        pair_offset.agrees(simulated, estimate)


def test_sample_needs_two_runs(tmp_path):
    with pytest.raises(ValueError, match="at least 2 samples"):
        pair_offset.sample(tmp_path, samples=1)


# ============================================================================
# Pelgrom estimate
# ============================================================================

def test_kit_coefficient():
    assert pair_offset.a_vt() == pytest.approx(3.9)


def test_pelgrom_of_the_cell():
    assert pair_offset.pelgrom() == pytest.approx(math.sqrt(2) * 3.9 / math.sqrt(20 * 0.5))


@pytest.mark.parametrize("first, second", [("w=20u l=0.5u ng=4 m=1", "w=10u l=0.5u ng=2 m=1"),
                                           ("w=10u l=0.5u ng=2 m=1", "w=20u l=0.5u ng=4 m=1")])
def test_pelgrom_of_unequal_halves(tmp_path, first, second):
    netlist = pair_netlist(tmp_path, first, second)
    expected = 3.9 * math.sqrt(1 / 10 + 1 / 5)
    assert pair_offset.pelgrom(netlist) == pytest.approx(expected)


def test_pelgrom_counts_copies(tmp_path):
    netlist = pair_netlist(tmp_path, "w=10u l=0.5u ng=2 m=2")
    assert pair_offset.pelgrom(netlist) == pytest.approx(math.sqrt(2) * 3.9 / math.sqrt(10))


# ============================================================================
# Bench on stand-in pairs of known offset
# ============================================================================

@pytest.mark.parametrize("netlist, expected", [(PLUS, 3.0), (MINUS, -3.0)])
def test_bench_reads_a_known_offset(tmp_path, netlist, expected):
    assert pair_offset.bench(tmp_path, netlist) == pytest.approx(expected, abs=0.005)


def test_bench_interpolates_between_steps(tmp_path):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(PLUS.read_text().replace("- 3m)", "- 1.234m)"))
    assert pair_offset.bench(tmp_path / "run", netlist) == pytest.approx(1.234, abs=0.005)


# ============================================================================
# Failures
# ============================================================================

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        pair_offset.bench(tmp_path / "bench", netlist=tmp_path / "absent.spice")
    with pytest.raises(spice.NetlistError, match="netlist missing"):
        pair_offset.pelgrom(tmp_path / "absent.spice")


def test_pair_without_an_input_device_fails(tmp_path):
    netlist = pair_netlist(tmp_path)
    netlist.write_text(netlist.read_text().replace("XMB dn inn", "XMB dn vss"))
    with pytest.raises(spice.NetlistError, match="0 devices have their gate on inn"):
        pair_offset.pelgrom(netlist)


@pytest.mark.parametrize("text, message", [
    (".param sg13g2_lv_nmos_delvto_mm = abc\n",        "not a number"),
    (".param sg13g2_lv_nmos_delvto_mm = -0.0039\n",    "not a positive coefficient"),
    (".param sg13g2_lv_nmos_factuo_mm = 0.005\n",      "set 0 times"),
    (".param sg13g2_lv_nmos_delvto_mm = 0.0039\n" * 2, "set 2 times"),
    ("\x00\x01 garbled\n",                              "set 0 times"),
])
def test_garbled_mismatch_file_fails(tmp_path, text, message):
    with pytest.raises(pair_offset.MismatchError, match=message):
        pair_offset.a_vt(mismatch_file(tmp_path, text))


def test_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(pair_offset.MismatchError, match="mismatch file missing"):
        pair_offset.a_vt(tmp_path / "absent.lib")


@pytest.mark.parametrize("output, message", [
    ("offset_mv = 1.2.3\n",           "not a number"),
    ("offset_mv = nan\n",             "finite"),
    ("offset = 1.2e-3\n",             "offset_mv"),
    ("offset_mv = 1\noffset_mv = 2\n", "twice"),
])
def test_garbled_figure_fails(output, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        pair_offset.offset(output)
