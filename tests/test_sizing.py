# ----------------------------------------------------------------------------
# test_sizing.py    OTA and bias sizing code and its plain deck
# ----------------------------------------------------------------------------

import dataclasses
import json
import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from furl.sizing import __main__ as report
from furl.sizing import bias, cells, compare, ota, plain
from furl.sizing.devices import SizingError, Tables
from furl.studies import gmid, leakage

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def corners():
    found, core = report.corners(ota.Targets())
    return found, core


@pytest.fixture(scope="module")
def sizes(corners):
    return ota.size(ota.Targets(), corners[0]["tt"].tables)


# ============================================================================
# Sizes file and second simulation
# ============================================================================

def test_committed_sizes_are_current(tmp_path):
    path = tmp_path / "sizes.json"
    assert report.main(["--sizes", str(path)]) == 0
    committed = json.loads((ROOT / "furl" / "sizing" / "sizes.json").read_text())
    assert json.loads(path.read_text()) == committed, "rerun python3 -m furl.sizing"


def test_plain_deck_agrees_at_tt(tmp_path, corners, sizes):
    targets = ota.Targets()
    tt = corners[0]["tt"]
    estimate = ota.gains(targets, sizes, tt, targets.tail_x2)["smallest"]
    settling = ota.settling(targets, sizes, tt)["total"]
    simulated = plain.simulate(tmp_path)
    assert plain.compare(estimate, settling, simulated) == []
    assert 60 < simulated["smallest"] < 90
    assert simulated["step"] == pytest.approx(0.9 * targets.full_scale, rel=0.02)
    assert simulated["faulted"] < 60 < simulated["smallest"]


@pytest.mark.parametrize("gain, settling, misses", [
    (80.00, 230e-9, 0),
    (81.01, 230e-9, 1),
    (74.99, 230e-9, 1),
    (78.00, 230e-9 * 1.199, 0),
    (78.00, 230e-9 * 1.201, 1),
    (78.00, 230e-9 * 0.801, 0),
    (78.00, 230e-9 * 0.799, 1),
])
def test_comparison_limits(gain, settling, misses):
    simulated = {"smallest": 78.0, "settling": 230e-9}
    assert len(plain.compare(gain, settling, simulated)) == misses


def test_sizes_file_missing_garbled_or_short(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        plain.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ota: ")
    with pytest.raises(SizingError, match="garbled"):
        plain.load(garbled)
    data = json.loads((ROOT / "furl" / "sizing" / "sizes.json").read_text())
    del data["ota"]["x2"]["devices"]["ncascode"]
    short = tmp_path / "short.json"
    short.write_text(json.dumps(data))
    with pytest.raises(SizingError, match="lacks ncascode"):
        plain.load(short)


# ============================================================================
# Targets and tables
# ============================================================================

@pytest.mark.parametrize("swing, ok", [
    ((0.4, 0.8),     True),
    ((0.4, 0.92),    True),
    ((0.4, 0.921),   False),
    ((0.3, 0.8),     True),
    ((0.299, 0.8),   False),
    ((-0.1, 1.3),    False),
])
def test_swing_against_the_supply(swing, ok):
    targets = dataclasses.replace(ota.Targets(), swing=swing)
    if ok:
        ota.check(targets)
    else:
        with pytest.raises(SizingError, match="swing"):
            ota.check(targets)


def test_folding_node_too_close_to_vdd_fails():
    with pytest.raises(SizingError, match="VDD above the folding node"):
        ota.check(dataclasses.replace(ota.Targets(), fold_node=1.101))


def test_gm_id_above_weak_inversion_fails(corners):
    roles = dict(ota.ROLES)
    roles["input"] = ("nmos", 0.5, 60.0, 0.6)
    with pytest.raises(SizingError, match="weak-inversion limit"):
        ota.size(ota.Targets(), corners[0]["tt"].tables, roles)


def test_gm_id_just_below_the_limit_sizes(corners):
    tables = corners[0]["tt"].tables
    limit = tables.limit("nmos", 0.5, 0.6)
    assert tables.width_for("nmos", 0.5, 0.6, limit - 0.01, 7.75e-6) > 0
    with pytest.raises(SizingError, match="weak-inversion limit"):
        tables.width_for("nmos", 0.5, 0.6, limit + 0.01, 7.75e-6)


def test_unknown_corner_fails():
    with pytest.raises(SizingError, match="xx_cold"):
        Tables("xx_cold")


def test_missing_tables_fail(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        Tables("tt", tmp_path)


def test_garbled_table_fails(tmp_path):
    source = ROOT / "furl" / "sizing" / "tables"
    for name in ("gmid_nmos.csv", "gmid_pmos.csv", "vth_nmos.csv", "vth_pmos.csv"):
        shutil.copy(source / name, tmp_path / name)
    lines = (tmp_path / "gmid_nmos.csv").read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("tt,"))
    lines[index] = lines[index].replace(",", ",x", 1)
    (tmp_path / "gmid_nmos.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(SizingError):
        Tables("tt", tmp_path)


def test_sizing_only_at_tt(corners):
    with pytest.raises(SizingError, match="sized at tt"):
        ota.size(ota.Targets(), corners[0]["ss_hot"].tables)


def test_unknown_level_fails(corners):
    with pytest.raises(SizingError, match="level"):
        ota.size(ota.Targets(), corners[0]["tt"].tables, level="x4")


def test_hold_level_runs_at_the_x2_density(corners, sizes):
    hold = ota.size(ota.Targets(), corners[0]["tt"].tables, level="hold")
    ratio = ota.Targets().tail_hold / ota.Targets().tail_x2
    for role in ("fold", "pcascode", "sink"):
        assert hold.widths[role] == pytest.approx(sizes.widths[role] * ratio, rel=0.1)
    assert hold.fingers["input"] == 4


def test_every_finger_at_most_ten_um_and_on_the_grid(sizes):
    for role, width in sizes.widths.items():
        finger = width / sizes.fingers[role]
        assert 0.15 - 1e-9 <= finger <= 10.0 + 1e-9, role
        assert abs(finger / 0.05 - round(finger / 0.05)) < 1e-6, role


# ============================================================================
# Weakest corner and limits
# ============================================================================

@pytest.mark.parametrize("figures, expected", [
    ({"tt": 70.0, "ff_hot": 68.0}, ("ff_hot", 68.0)),
    ({"ff_hot": 68.0, "tt": 70.0}, ("ff_hot", 68.0)),
    ({"ss_hot": 67.5, "ff_hot": 68.0, "tt": 70.0}, ("ss_hot", 67.5)),
])
def test_weakest_corner_in_both_orders(figures, expected):
    assert ota.weakest(figures) == expected


def test_weakest_of_nothing_fails():
    with pytest.raises(SizingError):
        ota.weakest({})


@pytest.mark.parametrize("figures, expected", [
    ({"tt": 289e-9, "ss_cold": 397e-9}, ("ss_cold", 397e-9)),
    ({"ss_cold": 397e-9, "tt": 289e-9}, ("ss_cold", 397e-9)),
    ({"ff_hot": 222e-9, "ss_hot": 398e-9, "ss_cold": 397e-9}, ("ss_hot", 398e-9)),
])
def test_slowest_corner_in_both_orders(figures, expected):
    assert ota.slowest(figures) == expected


def test_slowest_of_nothing_fails():
    with pytest.raises(SizingError):
        ota.slowest({})


@pytest.mark.parametrize("name, inside, past", [
    ("gain_db",        66.0,     65.99),
    ("gain_full_db",   63.0,     62.99),
    ("booster_margin", 0.050,    0.0499),
    ("saturation",     0.0001,   0.0),
    ("current",        60e-6,    60.01e-6),
    ("noise_lsb",      0.5,      0.5001),
    ("settling",       330e-9,   330.1e-9),
    ("hold_settling",  450e-9,   450.1e-9),
    ("wake",           250e-9,   250.1e-9),
    ("leakage",        50e-9,    50.01e-9),
])
def test_every_limit_just_inside_and_just_past(name, inside, past):
    assert report.meets(name, inside)
    assert not report.meets(name, past)


def test_unknown_limit_fails():
    with pytest.raises(SizingError):
        report.meets("gain", 70)


def test_booster_order_both_ways():
    good = {"margin": 0.05, "unity": 10e6, "pole": 17e6}
    assert report.booster_ok(good, 4e6)
    assert not report.booster_ok(good, 11e6)
    assert not report.booster_ok(dict(good, pole=9e6), 4e6)
    assert not report.booster_ok(dict(good, margin=0.049), 4e6)


def test_wake_copies_count_their_own_gates():
    one = bias.wake_line("line", 1e-12, 10e-15, 0.5, 0.15e-6, 3e-6, 1)
    many = bias.wake_line("line", 1e-12, 10e-15, 0.5, 0.15e-6, 3e-6, 20)
    assert many.capacitance == pytest.approx(1e-12 + 20 * 10e-15)
    assert many.time < one.time
    assert bias.wake_copies("line", 1e-12, 10e-15, 0.5, 0.15e-6, 3e-6) > 1


def test_wake_copies_that_cannot_help_fail():
    with pytest.raises(SizingError, match="diode copies"):
        bias.wake_copies("line", 1e-12, 1e-12, 0.5, 0.15e-6, 3e-6)


# ============================================================================
# Hand figures
# ============================================================================

def test_ktc_against_the_closed_form():
    targets = ota.Targets()
    kt = 1.380649e-23 * 300.15
    unit = 250e-15
    bits = targets.bits
    # (4 + 2) kT/C over i = 1 .. B-2 and 8 kT/C over i = 0 .. B-1, weighted by 4^i
    closed = (9.5 * 4 ** bits - 32) / 3 * kt / unit / 4 ** (bits - 1)
    assert ota.ktc_noise(targets, 27, unit) == pytest.approx(math.sqrt(closed), rel=1e-9)
    assert ota.ktc_noise(targets, 27, unit) == pytest.approx(0.458e-3, rel=0.01)


# A hold OTA of gm = 31 uS and Cgg = 5 fF, a 2.58 uA tail, at typical
# capacitors: beta = 250 / (250 + 5 + 30 + 9) = 0.85034 and
# C_L = 2 x 250 + 40 + 150 + 27 + 100 + 250 (1 - beta) = 854.415 fF
HAND_BETA = 0.850340
HAND_LOAD = 854.415e-15


def fixed_half(monkeypatch, gm=31e-6, cgg=5e-15):
    devices = {"input": SimpleNamespace(gm=gm, cgg=cgg, length=0.5),
               "fold": SimpleNamespace(gm=40e-6), "sink": SimpleNamespace(gm=30e-6)}
    monkeypatch.setattr(ota, "half_circuit", lambda *args, **options: {"gm": gm, "devices": devices})
    tables = SimpleNamespace(temp=27, limit=lambda *args: 25.0)
    return SimpleNamespace(name="hand", tables=tables, scale=1.0, cap_scale=1.0)


def test_hold_settling_by_hand(monkeypatch):
    corner = fixed_half(monkeypatch)
    figures = ota.hold_settling(ota.Targets(), None, corner, 2.58e-6)
    assert figures["beta"] == pytest.approx(HAND_BETA, rel=1e-5)
    assert figures["load"] == pytest.approx(HAND_LOAD, rel=1e-5)

    # tau = 32.413 ns, slew rate 3.0196 V/us, so linear settling starts 97.87 mV
    # from the end and takes tau ln(97.87 / 0.4) = 178.27 ns
    assert figures["tau"] == pytest.approx(32.413e-9, rel=1e-4)
    assert figures["slew_rate"] == pytest.approx(3.0196e6, rel=1e-4)

    # first cycle: the output starts at 37.415 / 854.415 x 0.4 = +17.52 mV
    first = figures["first"]
    assert first["start"] == pytest.approx(17.516e-3, rel=1e-3)
    assert first["slewing"] == pytest.approx(94.25e-9, rel=1e-3)
    assert first["total"] == pytest.approx(272.52e-9, rel=1e-3)

    # inversion cycle: (250 - 37.415) / 854.415 x 0.4 = +99.52 mV against -0.4 V
    inverted = figures["inverted"]
    assert inverted["start"] == pytest.approx(99.523e-3, rel=1e-3)
    assert inverted["step"] == pytest.approx(0.499523, rel=1e-4)
    assert inverted["slewing"] == pytest.approx(133.01e-9, rel=1e-3)
    assert inverted["total"] == pytest.approx(311.28e-9, rel=1e-3)
    assert figures["total"] == inverted["total"]


@pytest.mark.parametrize("gm, tail", [(31e-6, 0.0), (float("nan"), 2.58e-6), (-31e-6, 2.58e-6)])
def test_hold_settling_without_a_current_or_gm_fails(monkeypatch, gm, tail):
    corner = fixed_half(monkeypatch, gm=gm)
    with pytest.raises(SizingError, match="positive gm"):
        ota.hold_settling(ota.Targets(), None, corner, tail)


def test_hold_settling_at_tt(corners):
    targets = ota.Targets()
    hold = ota.size(targets, corners[0]["tt"].tables, level="hold")
    cells.apply_units(targets, hold, "hold")
    tail = cells.tail_current(targets, "hold")
    assert tail == pytest.approx(2.906e-6, rel=1e-3)
    figures = ota.hold_settling(targets, hold, corners[0]["tt"], tail)
    assert 25e-6 < figures["gm"] < 37e-6
    assert 0.78 < figures["beta"] < 0.9
    assert 0.8e-12 < figures["load"] < 0.9e-12
    assert 200e-9 < figures["first"]["total"] < figures["inverted"]["total"] < 300e-9
    assert compare.hold_estimates(targets) == {cycle: figures[cycle]["total"] for cycle in compare.CYCLES}


def test_amplifier_noise_by_hand(monkeypatch):
    corner = fixed_half(monkeypatch)
    kt = 1.380649e-23 * 300.15
    slope = 1 / (kt / 1.602176634e-19 * 25.0)
    density = 2 * 4 * kt * slope * (2 / 3) / 31e-6 * (1 + 40 / 31 + 30 / 31)

    # x2: beta = 250 / (4 x 250 + 5 + 90) and C_L = 1000 + 250 + 250 (1 - beta) + 180 fF
    x2 = density * 31e-6 / (4 * 0.228311 * 1622.92e-15)
    hold = density * 31e-6 / (4 * HAND_BETA * HAND_LOAD)
    weights = (1 - 4.0 ** -8) / 3
    hand = math.sqrt(hold * (1 + 4 * weights) + x2 * weights)
    total, samples = ota.amplifier_noise(ota.Targets(), {"x2": None, "hold": None}, corner, 2.58e-6)
    assert samples["hold"] == pytest.approx(hold, rel=1e-5)
    assert samples["x2"] == pytest.approx(x2, rel=1e-5)
    assert total == pytest.approx(hand, rel=1e-5)


def test_loop_carries_its_current_at_tt(tmp_path, corners):
    found, core = corners
    current, drop = bias.simulate_loop(core, [core.squares * bias.RESISTOR_W], "tt", 27, "typ", tmp_path)[0]
    assert current == pytest.approx(bias.CORE_CURRENT, rel=0.01)
    assert drop == pytest.approx(current * core.resistance, rel=0.05)
    # moderate inversion: the loop needs more rppd than n UT ln(K) / I
    weak = core.slope * 0.025865 * math.log(bias.RATIO) / bias.CORE_CURRENT
    assert 1.2 < core.resistance / weak < 2.0
    assert found["ss_cold"].scale < 1 < found["ff_hot"].scale


@pytest.mark.parametrize("rising", [False, True])
def test_loop_rppd_is_read_where_the_current_crosses(monkeypatch, rising):
    core = bias.Core(100e3, 200.0, 1.3, 2.0, 1.5)
    start = core.resistance / bias.sheet_resistance("typ") * bias.RESISTOR_W

    def simulate(core, lengths, *rest):
        # the current crosses its target at twice the expression's length,
        # falling with length as the loop does, or rising
        ratio = [length / (2 * start) for length in lengths]
        return [(bias.CORE_CURRENT * (value if rising else 1 / value), 0.0) for value in ratio]

    monkeypatch.setattr(bias, "simulate_loop", simulate)
    assert bias.calibrate_core(core, "unused") == pytest.approx(2 * start, rel=0.01)


def test_loop_with_no_crossing_is_refused(monkeypatch):
    core = bias.Core(100e3, 200.0, 1.3, 2.0, 1.5)
    monkeypatch.setattr(bias, "simulate_loop",
                        lambda core, lengths, *rest: [(2 * bias.CORE_CURRENT, 0.0) for _ in lengths])
    with pytest.raises(SizingError, match="no rppd between"):
        bias.calibrate_core(core, "unused")


def test_gain_of_equation_5_89_by_hand(corners, sizes):
    targets = ota.Targets()
    half = ota.half_circuit(targets, sizes, corners[0]["tt"], targets.tail_x2, targets.vcm)
    devices = half["devices"]
    ro = {role: 1 / item.gds for role, item in devices.items()}
    upper = devices["pcascode"].gain * (ro["input"] * ro["fold"] / (ro["input"] + ro["fold"]))
    lower = half["booster_gain"] * devices["ncascode"].gain * ro["sink"]
    hand = devices["input"].gm * upper * lower / (upper + lower)
    assert half["gm"] * half["resistance"] == pytest.approx(hand, rel=1e-9)


def test_leakage_table_missing_or_garbled(tmp_path):
    with pytest.raises(leakage.LeakageError, match="missing"):
        leakage.load(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("kind,process,length_um,vds,channel_a_per_um,gate_a_per_um2\nnmos,tt,0.5,1.2,x,1e-10\n")
    with pytest.raises(leakage.LeakageError, match="garbled"):
        leakage.load(bad)


def test_leakage_path_takes_the_least_leaky_device():
    table = leakage.load()
    alone = bias.path_leakage(table, "ff", [("pmos", 2.0, 100.0)])
    stacked = bias.path_leakage(table, "ff", [("pmos", 2.0, 100.0), ("pmos", 0.13, 1.0)])
    swapped = bias.path_leakage(table, "ff", [("pmos", 0.13, 1.0), ("pmos", 2.0, 100.0)])
    assert stacked == swapped <= alone


# ============================================================================
# Generated tables
# ============================================================================

def test_committed_gmid_tables_are_current(tmp_path):
    gmid.generate(tmp_path)
    for name in ("gmid_nmos.csv", "gmid_pmos.csv", "vth_nmos.csv", "vth_pmos.csv"):
        committed = (ROOT / "furl" / "sizing" / "tables" / name).read_text()
        assert (tmp_path / name).read_text() == committed, f"{name} is stale, rerun python3 -m furl.studies.gmid"


def test_committed_leakage_table_is_current(tmp_path):
    path = leakage.generate(tmp_path / "leakage.csv")
    committed = (ROOT / "furl" / "sizing" / "tables" / "leakage.csv").read_text()
    assert path.read_text() == committed, "rerun python3 -m furl.studies.leakage"
