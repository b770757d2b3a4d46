# ----------------------------------------------------------------------------
# test_compare.py    schematic benches against the sizing code
# ----------------------------------------------------------------------------

import pytest

from furl.sizing import compare, plain
from furl.sizing.devices import SizingError


def runs(folder, gain="7.35e+01", settling="2.6036e+02"):
    for bench, name, value in (("ota_ac", "dc_gain_db", gain), ("ota_settle", "settle_ns", settling)):
        log = folder / bench / "tt" / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        if value is not None:
            log.write_text(f"Note: run\n{name} = {value}\nNote: Simulation executed\n")
    return folder


def test_figures_are_read_from_the_tt_logs(tmp_path):
    found = compare.bench_figures(runs(tmp_path))
    assert found["smallest"] == pytest.approx(73.5)
    assert found["settling"] == pytest.approx(260.36e-9)


def test_missing_log_fails(tmp_path):
    folder = runs(tmp_path, settling=None)
    with pytest.raises(SizingError, match="bench log missing"):
        compare.bench_figures(folder)


@pytest.mark.parametrize("gain", ["seventy", "nan"])
def test_garbled_figure_fails(tmp_path, gain):
    with pytest.raises(SizingError, match="dc_gain_db"):
        compare.bench_figures(runs(tmp_path, gain=gain))


def test_log_without_the_figure_fails(tmp_path):
    folder = runs(tmp_path)
    (folder / "ota_settle" / "tt" / "run.log").write_text("settle_pos_ns = 250\n")
    with pytest.raises(SizingError, match="not printed: settle_ns"):
        compare.bench_figures(folder)


def test_zero_settling_time_fails(tmp_path):
    with pytest.raises(SizingError, match="no time"):
        compare.bench_figures(runs(tmp_path, settling="0"))


def test_command_passes_and_fails_on_the_bounds(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plain, "estimates", lambda targets: (71.0, 250e-9))
    assert compare.main(["--runs", str(runs(tmp_path / "near", gain="73.99", settling="299"))]) == 0
    assert compare.main(["--runs", str(runs(tmp_path / "gain", gain="74.01"))]) == 1
    assert compare.main(["--runs", str(runs(tmp_path / "slow", settling="313"))]) == 1
    assert "MISSED" in capsys.readouterr().err
    assert compare.main(["--runs", str(tmp_path / "none")]) == 1
