# ----------------------------------------------------------------------------
# test_cap_ratio.py    capacitor ratio study and its charge bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from furl.studies import cap_ratio

CASES = Path(__file__).resolve().parent / "cases"
ARRAY = CASES / "cap_array_extracted.spice"
UNIT  = 9.075


def edited(tmp_path, change):
    path = tmp_path / "array.spice"
    path.write_text(change(ARRAY.read_text()))
    return path


def wiring(first, second):
    """Sum of the fixture's wire capacitors between two nets, in F."""
    total = 0.0
    for line in ARRAY.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("Cw") and {words[1], words[2]} == {first, second}:
            total += float(words[3])
    return total


def devices(name):
    """cap_cmim of a capacitor's half units by the kit's area and perimeter figures, in F."""
    total = 0.0
    for line in ARRAY.read_text().splitlines():
        words = line.split()
        if words[1:4] == [f"{name}_top", f"{name}_bot", "cap_cmim"]:
            length, width = (float(word.split("=")[1].rstrip("u")) for word in words[4:6])
            total += 1.5e-15 * width * length + 40e-18 * 2 * (width + length)
    return total


# ============================================================================
# Values
# ============================================================================

def test_values_by_name():
    values = cap_ratio.values(ARRAY)
    assert sorted(values) == sorted(cap_ratio.NAMES)
    assert len(values) == 10
    node = sum(wiring("c1a_bot", f"{base}a_top") for base in ("c2", "c3", "c4"))
    assert node > 0
    assert values["c1a"] == pytest.approx(devices("c1a") + wiring("c1a_bot", "c1a_top") + node,
                                          rel=1e-9)
    unit = 1.5e-15 * UNIT ** 2 + 40e-18 * 4 * UNIT
    assert devices("c2a") == pytest.approx(2 * unit, rel=1e-9)
    assert devices("c1a") == pytest.approx(unit + 1.5e-15 * UNIT * 9.2554 + 40e-18 * 2 * (UNIT + 9.2554),
                                           rel=1e-9)


def test_hold_node_holds_its_own_top_plate_only():
    # the fixture has wiring from sha's bottom plate to x2 stage top plates and to shb's
    assert wiring("sha_bot", "c2a_top") > 0 and wiring("sha_bot", "shb_top") > 0
    found = cap_ratio.read(ARRAY)
    for name in ("sha", "shb"):
        assert found[name].coupled == 0
        assert found[name].value == pytest.approx(devices(name) + wiring(f"{name}_bot", f"{name}_top"),
                                                  rel=1e-9)


def test_kit_density_is_the_plan_figure():
    area, perimeter = cap_ratio.model_constants()
    assert area == pytest.approx(1.5e-15)
    assert perimeter == pytest.approx(40e-18)


def test_values_near_drawn_area():
    ratios = cap_ratio.against_drawn(cap_ratio.read(ARRAY))
    assert all(1.0 < ratio < 1.03 for ratio in ratios.values())


def test_doubled_value_fails_against_drawn(tmp_path):
    path = edited(tmp_path, lambda text: text.replace(".ends", "Cw999 c1a_bot c1a_top 2.6e-13\n.ends"))
    with pytest.raises(cap_ratio.RatioError, match="c1a is 2.0"):
        cap_ratio.against_drawn(cap_ratio.read(path))


def test_own_wiring_is_not_counted_to_ground():
    found = cap_ratio.read(ARRAY)
    assert found["c3b"].top_ground == pytest.approx(wiring("c3b_top", "vss"), rel=1e-9)
    assert found["c3b"].bottom_ground == pytest.approx(wiring("c3b_bot", "vss"), rel=1e-9)
    assert found["shb"].top_ground == pytest.approx(wiring("shb_top", "vss"), rel=1e-9)
    assert found["c3b"].own == pytest.approx(wiring("c3b_bot", "c3b_top"), rel=1e-9)


# ============================================================================
# Couplings
# ============================================================================

def nets():
    found = set()
    for line in ARRAY.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("Cw"):
            found |= {words[1], words[2]}
    return found


def between(first, second):
    return sum(wiring(a, b) for a in first for b in second)


TOPS    = {side: [f"c{index}{side}_top" for index in range(1, 5)] for side in "ab"}
BOTTOMS = {side: [f"c{index}{side}_bot" for index in range(1, 5)] for side in "ab"}


def test_couplings_are_sums_of_wires():
    rows = dict(cap_ratio.couplings(ARRAY))
    assert len(rows) == 12
    assert rows["x2 tops a to x2 tops b"] == pytest.approx(between(TOPS["a"], TOPS["b"]), rel=1e-9)
    assert rows["x2 bottoms a to x2 bottoms b"] == pytest.approx(
        between(BOTTOMS["a"], BOTTOMS["b"]), rel=1e-9)
    assert rows["sha_top to shb_top"] == pytest.approx(wiring("sha_top", "shb_top"), rel=1e-9)
    assert rows["sha_bot to shb_bot"] == pytest.approx(wiring("sha_bot", "shb_bot"), rel=1e-9)
    assert rows["shb_top to vss"] == pytest.approx(wiring("shb_top", "vss"), rel=1e-9)
    assert rows["x2 tops b to vss"] == pytest.approx(between(TOPS["b"], ["vss"]), rel=1e-9)
    assert all(value > 0 for value in rows.values())


@pytest.mark.parametrize("side", ["a", "b"])
def test_loads_leave_out_the_own_plates(side):
    rows = dict(cap_ratio.couplings(ARRAY))
    hold = [net for net in nets() if net not in (f"sh{side}_top", f"sh{side}_bot")]
    assert wiring(f"sh{side}_top", f"sh{side}_bot") > 0
    assert rows[f"sh{side}_top load"] == pytest.approx(between([f"sh{side}_top"], hold), rel=1e-9)
    own = TOPS[side] + BOTTOMS[side]
    assert between(TOPS[side], BOTTOMS[side]) > 0
    assert rows[f"x2 node {side} load"] == pytest.approx(
        between(TOPS[side], [net for net in nets() if net not in own]), rel=1e-9)


def test_coupling_in_either_net_order(tmp_path):
    before = dict(cap_ratio.couplings(ARRAY))["sha_top to shb_top"]
    path = edited(tmp_path, lambda text: text.replace(
        ".ends", "Cw998 shb_top sha_top 1e-15\nCw999 sha_top shb_top 2e-15\n.ends"))
    after = dict(cap_ratio.couplings(path))
    assert after["sha_top to shb_top"] == pytest.approx(before + 3e-15, rel=1e-9)
    assert after["sha_top load"] - dict(cap_ratio.couplings(ARRAY))["sha_top load"] == \
        pytest.approx(3e-15, rel=1e-6)


def test_coupling_without_vss_pin_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace(" shb_bot vss\n", " shb_bot\n", 1))
    with pytest.raises(cap_ratio.RatioError, match="no pins vss"):
        cap_ratio.couplings(path)


@pytest.mark.parametrize("line", ["Cw99 sha_top 3e-16", "Cw99 sha_top vss fF"])
def test_coupling_garbled_line_fails(tmp_path, line):
    path = edited(tmp_path, lambda text: text.replace(".ends", f"{line}\n.ends"))
    with pytest.raises((cap_ratio.RatioError, cap_ratio.spice.NetlistError)):
        cap_ratio.couplings(path)


def test_coupling_on_a_missing_netlist_fails(tmp_path):
    with pytest.raises(cap_ratio.RatioError, match="missing"):
        cap_ratio.couplings(tmp_path / "absent.spice")


def test_study_prints_the_couplings(capsys):
    assert cap_ratio.main(["--netlist", str(ARRAY)]) == 0
    printed = capsys.readouterr().out
    assert "x2 tops a to x2 tops b" in printed and "shb_top load" in printed


# ============================================================================
# Worst ratio
# ============================================================================

def stage(**changes):
    value = {name: 250e-15 for name in cap_ratio.NAMES}
    value.update({name: 250e-15 * (1 + change) for name, change in changes.items()})
    return cap_ratio.ratios(value)


@pytest.mark.parametrize("changes, name, error", [
    ({"c1a": 0.002, "c2b": 0.001},  "(c2a+c4a)/c1a", 100 * (1 / 1.002 - 1)),
    ({"c1a": 0.001, "c2b": 0.002},  "(c4b+c1b)/c2b", 100 * (1 / 1.002 - 1)),
    ({"c3a": -0.003, "c3b": 0.001}, "c3a/c4a",       -0.3),
    ({"c3a": 0.001, "c3b": -0.003}, "c3b/c4b",       -0.3),
])
def test_worst_ratio_in_both_orders(changes, name, error):
    worst = cap_ratio.worst_stage(stage(**changes))
    assert worst[0] == name
    assert worst[1] == pytest.approx(error, rel=1e-6)


def test_worst_keeps_its_sign():
    assert cap_ratio.worst_stage(stage(c3a=-0.002, c3b=0.001))[1] < 0
    assert cap_ratio.worst_stage(stage(c3a=0.002, c3b=-0.001))[1] > 0


def test_hold_and_side_ratios_are_not_stage_ratios():
    assert cap_ratio.worst_stage(stage(sha=0.01))[1] == pytest.approx(0)
    assert cap_ratio.worst_stage(stage(c1a=0.01, c1b=0.01, c2a=0.01, c2b=0.01, c3a=0.01, c3b=0.01,
                                       c4a=0.01, c4b=0.01))[1] == pytest.approx(0)


def test_no_hold_ratio_in_the_table():
    kinds = {}
    for kind, name, _, _ in stage():
        kinds.setdefault(kind, []).append(name)
    assert sorted(kinds) == ["gain", "reference", "sides"]
    assert len(kinds["gain"]) == 6 and len(kinds["reference"]) == 6
    assert all("sh" not in name for name in kinds["gain"] + kinds["reference"])
    assert "sha/shb" in kinds["sides"]


def test_report_names_the_gain_ratios():
    text = cap_ratio.report(cap_ratio.read(ARRAY))
    assert "(Ci + Cj)/Ck of the three rotations" in text and "C3/Ck" in text
    assert "no sha or shb ratio enters" in text
    assert [line.split()[0] for line in text.splitlines()[1:11]] == list(cap_ratio.NAMES)


# ============================================================================
# Charge bench
# ============================================================================

def test_bench_agrees_with_the_study(tmp_path):
    found = cap_ratio.read(ARRAY)
    measured, worst = cap_ratio.bench(tmp_path / "bench", ARRAY)
    name, difference = cap_ratio.against_bench(found, measured)
    assert abs(difference) < 1e-3
    assert worst == pytest.approx(cap_ratio.worst_stage(cap_ratio.ratios(
        {key: item.value for key, item in found.items()}))[1], abs=0.01)

    # the 2 % cut in one half of c4b shows in c3b/c4b, less the share of the wiring
    loss = 1 - devices("c4b") / devices("c3b")
    assert worst == pytest.approx(100 * loss / (1 - loss), rel=0.01)


@pytest.mark.parametrize("scale", [1.0101, 0.9899])
def test_bench_difference_just_past_the_limit_fails(scale):
    found = cap_ratio.read(ARRAY)
    measured = {name: item.value for name, item in found.items()}
    measured["c2b"] *= scale
    with pytest.raises(cap_ratio.RatioError, match="c2b"):
        cap_ratio.against_bench(found, measured)


def test_bench_difference_just_inside_the_limit_passes():
    found = cap_ratio.read(ARRAY)
    measured = {name: item.value for name, item in found.items()}
    measured["c2b"] *= 1.0099
    assert cap_ratio.against_bench(found, measured)[0] == "c2b"


def test_bench_on_a_missing_netlist_fails(tmp_path):
    with pytest.raises(cap_ratio.RatioError, match="missing"):
        cap_ratio.bench(tmp_path / "bench", tmp_path / "absent.spice")


# ============================================================================
# Bad netlists
# ============================================================================

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(cap_ratio.RatioError, match="missing"):
        cap_ratio.read(tmp_path / "absent.spice")


def test_missing_capacitor_fails(tmp_path):
    path = edited(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if "c3b_top c3b_bot cap_cmim" not in line))
    with pytest.raises(cap_ratio.RatioError, match="c3b has no cap_cmim"):
        cap_ratio.read(path)


def test_missing_pin_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace(" shb_top", "", 1))
    with pytest.raises(cap_ratio.RatioError, match="shb"):
        cap_ratio.read(path)


@pytest.mark.parametrize("line", [
    "Cw99 c1a_bot 3e-16",
    "X99 c1a_top c1a_bot cap_cmim w=9u",
    "X99 c1a_top c1a_bot cap_rfcmim w=9u l=9u",
    "R1 c1a_top vss 10",
    "Cw99 c1a_bot vss fF",
])
def test_garbled_line_fails(tmp_path, line):
    path = edited(tmp_path, lambda text: text.replace(".ends", f"{line}\n.ends"))
    with pytest.raises((cap_ratio.RatioError, cap_ratio.spice.NetlistError)):
        cap_ratio.read(path)


def test_zero_capacitor_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("X18 c1a_top c1a_bot cap_cmim l=9.075u w=9.2554u",
                                                      "X18 c1a_top c1a_bot cap_cmim l=9.075u w=0u"))
    with pytest.raises(cap_ratio.RatioError, match="zero size"):
        cap_ratio.read(path)


def test_device_on_no_capacitor_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace(".ends", "X99 c1a_top c2a_bot cap_cmim l=9u w=9u\n.ends"))
    with pytest.raises(cap_ratio.RatioError, match="belongs to no capacitor"):
        cap_ratio.read(path)


def test_wrong_subcircuit_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace(".subckt furl_cap_array", ".subckt other"))
    with pytest.raises(cap_ratio.RatioError, match="no subcircuit"):
        cap_ratio.read(path)


def test_trailing_unit_letters_are_read_as_spice_does(tmp_path):
    # SPICE ignores letters after a number's scale, so 3e-16x is 3e-16 F.
    path = edited(tmp_path, lambda text: text.replace(".ends", "Cw99 c1a_bot vss 3e-16x\n.ends"))
    assert cap_ratio.read(path)["c1a"].bottom_ground == pytest.approx(wiring("c1a_bot", "vss") + 3e-16)
