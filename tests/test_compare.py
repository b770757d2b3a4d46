# ----------------------------------------------------------------------------
# test_compare.py    schematic benches against the sizing code
# ----------------------------------------------------------------------------

import pytest

from furl.sizing import compare, plain
from furl.sizing.devices import SizingError

HOLD = {"first": 250e-9, "inverted": 290e-9}


def runs(folder, gain="7.35e+01", settling="2.6036e+02", first="2.6921e+02", inverted="3.0900e+02"):
    logs = {"ota_ac": {"dc_gain_db": gain}, "ota_settle": {"settle_ns": settling},
            "ota_hold_settle": {"settle_first_ns": first, "settle_inverted_ns": inverted}}
    for bench, figures in logs.items():
        log = folder / bench / "tt" / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        lines = [f"{name} = {value}" for name, value in figures.items() if value is not None]
        if lines:
            log.write_text("Note: run\n" + "\n".join(lines) + "\nNote: Simulation executed\n")
    return folder


def test_figures_are_read_from_the_tt_logs(tmp_path):
    found = compare.bench_figures(runs(tmp_path))
    assert found["smallest"] == pytest.approx(73.5)
    assert found["settling"] == pytest.approx(260.36e-9)
    assert found["hold_first"] == pytest.approx(269.21e-9)
    assert found["hold_inverted"] == pytest.approx(309.00e-9)


@pytest.mark.parametrize("absent", [{"settling": None}, {"first": None, "inverted": None}])
def test_missing_log_fails(tmp_path, absent):
    with pytest.raises(SizingError, match="bench log missing"):
        compare.bench_figures(runs(tmp_path, **absent))


@pytest.mark.parametrize("gain", ["seventy", "nan"])
def test_garbled_figure_fails(tmp_path, gain):
    with pytest.raises(SizingError, match="dc_gain_db"):
        compare.bench_figures(runs(tmp_path, gain=gain))


@pytest.mark.parametrize("cycle", ["first", "inverted"])
@pytest.mark.parametrize("value", ["3.09e+0x", "inf"])
def test_garbled_hold_figure_fails(tmp_path, cycle, value):
    with pytest.raises(SizingError, match=f"settle_{cycle}_ns"):
        compare.bench_figures(runs(tmp_path, **{cycle: value}))


def test_log_without_the_figure_fails(tmp_path):
    folder = runs(tmp_path)
    (folder / "ota_settle" / "tt" / "run.log").write_text("settle_pos_ns = 250\n")
    with pytest.raises(SizingError, match="not printed: settle_ns"):
        compare.bench_figures(folder)


@pytest.mark.parametrize("cycle, other", [("first", "inverted"), ("inverted", "first")])
def test_hold_log_without_one_figure_fails(tmp_path, cycle, other):
    folder = runs(tmp_path, **{cycle: None})
    assert f"settle_{other}_ns" in (folder / "ota_hold_settle" / "tt" / "run.log").read_text()
    with pytest.raises(SizingError, match=f"not printed: settle_{cycle}_ns"):
        compare.bench_figures(folder)


@pytest.mark.parametrize("figures", [{"settling": "0"}, {"first": "0"}, {"inverted": "-3.1e+02"}])
def test_zero_or_negative_settling_time_fails(tmp_path, figures):
    with pytest.raises(SizingError, match="no time"):
        compare.bench_figures(runs(tmp_path, **figures))


@pytest.mark.parametrize("cycle", ["first", "inverted"])
@pytest.mark.parametrize("ratio, misses", [(1.199, 0), (1.201, 1), (0.801, 0), (0.799, 1)])
def test_hold_comparison_limits(cycle, ratio, misses):
    bench = {f"hold_{name}": value for name, value in HOLD.items()}
    bench[f"hold_{cycle}"] = HOLD[cycle] / ratio
    found = compare.hold_misses(HOLD, bench)
    assert len(found) == misses
    assert all(compare.CYCLES[cycle] in miss for miss in found)


def test_command_passes_and_fails_on_the_bounds(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plain, "estimates", lambda targets: (71.0, 250e-9))
    monkeypatch.setattr(compare, "hold_estimates", lambda targets: HOLD)
    assert compare.main(["--runs", str(runs(tmp_path / "near", gain="73.99", settling="299",
                                            first="312", inverted="242"))]) == 0
    assert compare.main(["--runs", str(runs(tmp_path / "gain", gain="74.01"))]) == 1
    assert compare.main(["--runs", str(runs(tmp_path / "slow", settling="313"))]) == 1
    assert compare.main(["--runs", str(runs(tmp_path / "first", first="313"))]) == 1
    assert compare.main(["--runs", str(runs(tmp_path / "inverted", inverted="241"))]) == 1
    assert "MISSED" in capsys.readouterr().err
    assert compare.main(["--runs", str(tmp_path / "none")]) == 1
    assert compare.main(["--runs", str(runs(tmp_path / "nohold", first=None, inverted=None))]) == 1

