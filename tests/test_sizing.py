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
from furl.sizing import bias, cells, compare, ota, plain, wake
from furl.sizing.devices import SizingError, Tables
from furl.studies import gmid, leakage

ROOT  = Path(__file__).resolve().parents[1]
SIZES = ROOT / "furl" / "sizing" / "sizes.json"
BENCH = ROOT / "tests" / "cases" / "ota_wake_tt.txt"

# A bench line of fixed figures for the reader's own cases, apart from the
# committed bench figures, which follow the design
SAMPLE = ("time_loop_nmos_ns=351.01  time_loop_pmos_ns=350.81  time_tail_x2_ns=470.64  time_fold_x2_ns=499.04  "
          "time_cascode_x2_ns=1169.4  time_sink_x2_ns=1193.8  time_cm_x2_ns=1092.8  time_tail_hold_ns=405.27  "
          "time_fold_hold_ns=351.21  time_cascode_hold_ns=843.04  time_sink_hold_ns=515.64  "
          "time_cm_hold_ns=555.84  time_booster_tail_ns=275.29  time_booster_reference_ns=356.47")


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


def test_sizes_file_without_its_wake_entries_is_refused(tmp_path):
    data = json.loads(SIZES.read_text())
    del data["bias"]["wake"]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SizingError, match="lacks bias.wake"):
        plain.load(path)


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


def test_pair_roles_get_an_even_finger_count(sizes):
    for role in ota.PAIRS:
        assert sizes.fingers[role] % 2 == 0, role


@pytest.mark.parametrize("width, even, expected", [
    (0.7,  True,  (0.7, 2)),
    (0.7,  False, (0.7, 1)),
    (10.0, True,  (10.0, 2)),
    (10.1, True,  (10.1, 2)),
    (20.1, True,  (20.2, 4)),
    (20.1, False, (20.1, 3)),
])
def test_split_into_fingers(width, even, expected):
    total, count = ota.split(width, even)
    assert (round(total, 4), count) == expected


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


# ============================================================================
# Wake-up
# ============================================================================

def sizes_data():
    return json.loads(SIZES.read_text())


def test_wake_estimate_against_the_bench_at_tt(corners):
    estimate = wake.estimate(sizes_data(), corners[0]["tt"], ota.Targets())
    bench = wake.bench_times(BENCH)
    assert bench["nbs_x2"] == pytest.approx(1176.8e-9)
    assert wake.compare(estimate.times, bench) == []


@pytest.mark.parametrize("estimated, misses", [
    (1299e-9, 0),
    (1301e-9, 1),
    (701e-9,  0),
    (699e-9,  1),
])
def test_wake_comparison_limits(estimated, misses):
    bench = {"loop": 350e-9, "nbs_x2": 1000e-9, "pbc_x2": 900e-9}
    assert len(wake.compare({"loop": 100e-9, "pbc_x2": estimated, "nbt_x2": 400e-9}, bench)) == misses


@pytest.mark.parametrize("times, expected", [
    ({"nbs_x2": 1.1e-6, "pbc_x2": 1.2e-6}, ("pbc_x2", 1.2e-6)),
    ({"pbc_x2": 1.2e-6, "nbs_x2": 1.1e-6}, ("pbc_x2", 1.2e-6)),
    ({"loop": 2e-6, "nbt_x2": 0.4e-6, "pbb": 0.3e-6}, ("nbt_x2", 0.4e-6)),
])
def test_slowest_line_in_both_orders(times, expected):
    assert wake.slowest(times) == expected


@pytest.mark.parametrize("times", [{}, {"loop": 1e-6}])
def test_slowest_of_no_line_fails(times):
    with pytest.raises(SizingError, match="no line"):
        wake.slowest(times)


def bench_file(tmp_path, text):
    path = tmp_path / "ota_wake.txt"
    path.write_text("# signoff sim signoff/furl.toml ota_wake --schematic --corner tt\n" + text + "\n")
    return path


@pytest.mark.parametrize("sink, common, expected", [(900, 700, 900e-9), (700, 900, 900e-9)])
def test_bench_common_mode_counts_with_its_sink_line(tmp_path, sink, common, expected):
    text = SAMPLE.replace("time_sink_x2_ns=1193.8", f"time_sink_x2_ns={sink}")
    text = text.replace("time_cm_x2_ns=1092.8", f"time_cm_x2_ns={common}")
    assert wake.bench_times(bench_file(tmp_path, text))["nbs_x2"] == pytest.approx(expected)


@pytest.mark.parametrize("old, new, message", [
    ("time_sink_x2_ns=1193.8", "", "no time_sink_x2_ns"),
    ("time_sink_x2_ns=1193.8", "time_sink_x2_ns=abc", "has no number"),
    ("time_sink_x2_ns=1193.8", "time_sink_x2_ns", "no name=value"),
    ("time_sink_x2_ns=1193.8", "time_sink_x2_ns=0", "no positive number"),
    ("time_cm_hold_ns=555.84", "time_cm_hold_ns=nan", "no positive number"),
])
def test_bench_figures_missing_or_garbled_fail(tmp_path, old, new, message):
    text = SAMPLE.replace(old, new)
    with pytest.raises(SizingError, match=message):
        wake.bench_times(bench_file(tmp_path, text))


def test_bench_file_missing_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        wake.bench_times(tmp_path / "absent.txt")


def test_wake_entries_of_the_committed_sizes():
    one_shot, multiples = wake.entries(sizes_data())
    assert one_shot == bias.WAKE_ON
    assert multiples == bias.WAKE_MULTIPLES


@pytest.mark.parametrize("keys, message", [
    (("bias", "wake"), "lacks bias.wake.one_shot"),
    (("bias", "wake", "multiples"), "lacks bias.wake.multiples"),
    (("bias", "wake", "multiples", "nbs_x2"), "lacks bias.wake.multiples.nbs_x2"),
    (("cells", "furl_bias", "wake_loop"), "lacks cells.furl_bias.wake_loop.multiple"),
    (("cells", "furl_bias", "lines", "pbf_x2", "multiple"), "lacks cells.furl_bias.lines.pbf_x2.multiple"),
    (("cells", "furl_bias", "sink_replicas", "nbs_hold", "multiple"), "sink_replicas.nbs_hold.multiple"),
    (("cells", "furl_bias", "replicas", "pbc_x2", "multiple"), "replicas.pbc_x2.multiple"),
])
def test_sizes_lacking_a_wake_entry_are_refused(corners, keys, message):
    data = sizes_data()
    node = data
    for key in keys[:-1]:
        node = node[key]
    del node[keys[-1]]
    with pytest.raises(SizingError, match=message.replace(".", r"\.")):
        wake.entries(data)
    with pytest.raises(SizingError, match=message.replace(".", r"\.")):
        wake.estimate(data, corners[0]["tt"], ota.Targets())


@pytest.mark.parametrize("change, message", [
    (lambda data: data["bias"]["wake"].update(one_shot="350n"), "one_shot is no positive time"),
    (lambda data: data["bias"]["wake"].update(one_shot=0), "one_shot is no positive time"),
    (lambda data: data["cells"]["furl_bias"]["lines"]["nbt_x2"].update(multiple=5), "bias.wake lists 6"),
    (lambda data: data["bias"]["wake"]["multiples"].update(loop=7), "bias.wake lists 7"),
    (lambda data: data["cells"]["furl_bias"]["wake_loop"].update(multiple=8.0), "no whole number"),
])
def test_garbled_wake_entries_are_refused(change, message):
    data = sizes_data()
    change(data)
    with pytest.raises(SizingError, match=message):
        wake.entries(data)


def test_wake_device_of_another_model_is_refused(corners):
    data = sizes_data()
    data["cells"]["furl_bias"]["wake_loop"]["pmos"]["model"] = "nokit_pmos"
    with pytest.raises(SizingError, match="'nokit_pmos'"):
        wake.estimate(data, corners[0]["tt"], ota.Targets())


def test_wake_charge_by_hand():
    data = sizes_data()
    unit, core, replica = 0.484375e-6 / 3, 0.484375e-6, 0.484375e-6
    current = (2 * 8 * core + (5 + 15 + 1 + 3) * unit + 9 * replica + 5 * replica / 3
               + (29 + 9) * 2 * unit)
    assert wake.charge(data, 1.0) == pytest.approx(current * 350e-9, rel=1e-9)
    assert wake.charge(data, 1.3) == pytest.approx(1.3 * current * 350e-9, rel=1e-9)


def test_decay_by_hand():
    stays = [(math.inf, 1e-12, 0.0)]
    assert wake.decay(8e-3, 0.0, stays, 1e-6, 0.1e-6) == pytest.approx(1e-6 * math.log(4))
    assert wake.decay(1.9e-3, 0.35e-6, stays, 1e-6, 0.1e-6) == pytest.approx(0.35e-6)

    # slews on 0.1 uA from 0.3 V to 0.1 V, then one time constant of 1 us to ln(50)
    assert wake.decay(0.3, 0.0, stays, 1e-6, 0.1e-6) == pytest.approx(2e-6 + 1e-6 * math.log(50))

    # 1 us until 0.5 us, then 0.1 us: 8 mV falls to 4.852 mV, then to 2 mV in 88.6 ns
    reset = [(0.5e-6, 1e-12, 0.0), (math.inf, 0.1e-12, 0.0)]
    assert wake.decay(8e-3, 0.0, reset, 1e-6, 0.1e-6) == pytest.approx(0.5e-6 + 0.1e-6 * math.log(
        8 * math.exp(-0.5) / 2))

    # a series resistance of 1 MOhm doubles the time constant
    series = [(math.inf, 1e-12, 1e6)]
    assert wake.decay(8e-3, 0.0, series, 1e-6, 0.1e-6) == pytest.approx(2e-6 * math.log(4))


def hand_line(charge, start=0.0):
    # 1 pF on a diode of gm/ID 20 at 10 x 0.1 uA: 1/(gm/ID) = 50 mV, tau 50 ns
    return wake.Line("hand", True, 0.25, 0.25, 0.1e-6, 10, 20.0, charge, 1e-12, 1e-12, start=start)


def test_one_shot_by_hand():
    # 0.2 pC less the last 50 fC slews in 150 ns, then 200 ns of 50 ns time constants
    error, inside = hand_line(0.2e-12).one_shot(350e-9)
    assert error == pytest.approx(0.05 * math.exp(-4), rel=1e-9)
    assert inside == pytest.approx(150e-9 + 50e-9 * math.log(25), rel=1e-9)

    # started at 200 ns, 0.15 pC of the 0.2 pC is still to come at the end
    error, inside = hand_line(0.2e-12, start=300e-9).one_shot(350e-9)
    assert error == pytest.approx(0.15, rel=1e-9)
    assert inside is None


def test_switch_charge_pushes_toward_the_rail(corners):
    tables = corners[0]["tt"].tables
    own = sizes_data()["cells"]["furl_bias"]
    low = wake.switch_charge(tables, (own["wake_n"], own["wake_p"]), 0.25, 1.2, True)
    high = wake.switch_charge(tables, (own["wake_n"], own["wake_p"]), 0.95, 1.2, False)
    assert 0.05e-15 < low < 1e-15
    assert 0.05e-15 < high < 1e-15
    assert wake.switch_charge(tables, (own["wake_n"], own["wake_p"]), 0.25, 1.2, False) == pytest.approx(-low)


def test_gate_charge_below_the_operating_capacitance(corners):
    tables = corners[0]["tt"].tables
    found = tables.point("nmos", 0.6, 4.0, 0.161e-6, 0.2)
    charge = wake.gate_charge(tables, found)
    assert 0.3 * found.cgg * found.vgs < charge < found.cgg * found.vgs
    assert wake.gate_charge(tables, found, found.vgs + 0.1) > charge


def test_loop_gain_of_one_is_refused(corners):
    tt = corners[0]["tt"]
    flat = dataclasses.replace(tt, slope_ut=1e-6 * tt.slope_ut)
    with pytest.raises(SizingError, match="loop gain"):
        wake.loop_wake(sizes_data(), flat)


def test_every_corner_wakes_the_loop_before_the_lines(corners):
    for name, corner in corners[0].items():
        estimate = wake.estimate(sizes_data(), corner, ota.Targets())
        assert set(estimate.times) == set(wake.BENCH_NODES), name
        assert 0 < estimate.loop.gain < 1, name
        assert all(value >= estimate.times["loop"] for value in estimate.times.values()), name
        assert estimate.times["nbs_x2"] > wake.RESET_ENDS["x2"], name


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
