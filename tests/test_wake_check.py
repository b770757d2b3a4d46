# ----------------------------------------------------------------------------
# test_wake_check.py    ota_wake figures against their rows
# ----------------------------------------------------------------------------

import pytest

from furl.checks import wake

ROWS = {"wake_residue":     ("residue_abs_mv", 0.4),
        "wake_strobe":      ("strobe_abs_mv", 1.0),
        "wake_chain_error": ("chain_error_abs_pct", 0.5)}


def output(residue=0.15, strobe=0.03, chain=0.2):
    return (f"ota_wake tt: residue_diff_mv=-{residue}, strobe_diff_mv=0.01, residue_abs_mv={residue}, "
            f"strobe_abs_mv={strobe}, chain_error_pct=-{chain}, chain_error_abs_pct={chain}, "
            f"time_slowest_ns=1193.8\nNot a sign-off. Schematic of furl_bias")


def test_rows_of_the_configuration():
    rows = wake.limits()
    assert rows["wake_residue"] == ("residue_abs_mv", 0.4)
    assert rows["wake_strobe"] == ("strobe_abs_mv", 1.0)


def test_figures_inside_pass():
    assert wake.judge(output(0.4, 1.0, 0.5), ROWS) == []


@pytest.mark.parametrize("case, row", [((0.4001, 0.03, 0.2), "wake_residue"),
                                       ((0.15, 1.0001, 0.2), "wake_strobe"),
                                       ((0.15, 0.03, 0.5001), "wake_chain_error")])
def test_just_past_each_limit_misses(case, row):
    misses = wake.judge(output(*case), ROWS)
    assert len(misses) == 1 and misses[0].startswith(row)


def test_missing_figure_fails():
    with pytest.raises(wake.WakeError, match="no strobe_abs_mv"):
        wake.judge("ota_wake tt: residue_abs_mv=0.1, chain_error_abs_pct=0.1", ROWS)


def test_garbled_figure_fails():
    with pytest.raises(wake.WakeError, match="no number"):
        wake.judge(output().replace("strobe_abs_mv=0.03", "strobe_abs_mv=nan0x"), ROWS)


def test_configuration_without_a_row_fails(tmp_path):
    path = tmp_path / "furl.toml"
    path.write_text('[[spec]]\nname = "wake_residue"\nfigure = "ota_wake.residue_abs_mv"\nmax = 0.4\n')
    with pytest.raises(wake.WakeError, match="no row named wake_strobe"):
        wake.limits(path)


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "furl.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(wake.WakeError, match="garbled"):
        wake.limits(path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(wake.WakeError, match="missing"):
        wake.limits(tmp_path / "none.toml")
